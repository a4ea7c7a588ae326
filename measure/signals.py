import numpy as np


class MeasureError(Exception):
    pass


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and values must be one-dimensional and of equal length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, y


def value_at(t, y, when):
    t, y = _check(t, y)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, y))


def mean_over(t, y, start, stop):
    t, y = _check(t, y)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def negative_peak(t, y, start, stop, baseline):
    """Depth of the most negative excursion below baseline, and its time."""
    t, y = _check(t, y)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no points from {start:g} to {stop:g} s")
    index = np.argmin(np.where(inside, y, np.inf))
    return float(baseline - y[index]), float(t[index])


def pulse_depth(t, y, photon):
    """Depth below the mean of the 20 ns before the photon, within 30 ns after it."""
    idle = mean_over(t, y, photon - 20e-9, photon - 1e-9)
    return negative_peak(t, y, photon, photon + 30e-9, idle)[0]


def falling_crossing(t, y, level, after):
    """First time after `after` at which y falls through level, and the slope there."""
    t, y = _check(t, y)
    for index in np.nonzero(t >= after)[0][1:]:
        if y[index - 1] > level >= y[index]:
            fraction = (y[index - 1] - level) / (y[index - 1] - y[index])
            when = t[index - 1] + fraction * (t[index] - t[index - 1])
            slope = (y[index] - y[index - 1]) / (t[index] - t[index - 1])
            return float(when), float(slope)
    raise MeasureError(f"the signal never falls through {level:g} after {after:g} s")


def rising_edges(t, y, low, high):
    """Times at which y rises through high, having been below low since the last edge."""
    t, y = _check(t, y)
    if low >= high:
        raise MeasureError("the low level of an edge must lie below its high level")
    edges = []
    armed = y[0] < low
    for index in range(1, len(t)):
        if armed and y[index - 1] < high <= y[index]:
            fraction = (high - y[index - 1]) / (y[index] - y[index - 1])
            edges.append(float(t[index - 1] + fraction * (t[index] - t[index - 1])))
            armed = False
        elif y[index] < low:
            armed = True
    return edges


def edges_in_windows(edges, photons, window):
    """Edges from each photon to `window` after it, and the edges outside every window."""
    in_window = [0] * len(photons)
    outside = []
    for edge in edges:
        hits = [index for index, photon in enumerate(photons) if photon <= edge <= photon + window]
        if hits:
            in_window[hits[0]] += 1
        else:
            outside.append(edge)
    return in_window, outside


def count_pulses(edges, photons, window, start, excluded):
    """Edges in a window after each photon plus dark edges, the excluded span apart."""
    in_window, outside = edges_in_windows([edge for edge in edges if edge >= start], photons, window)
    glitches = sum(1 for edge in outside if excluded[0] <= edge <= excluded[1])
    dark = len(outside) - glitches
    return {
        "pulses": sum(in_window) + dark,
        "range_glitches": glitches,
        "dark_edges": dark,
        "missed_events": sum(1 for count in in_window if count == 0),
    }


def line_deviation_pct(counts, amplitudes):
    """Largest deviation from the least-squares line a + bN, over the line at N."""
    counts = np.asarray(counts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if counts.size < 3 or counts.shape != amplitudes.shape:
        raise MeasureError("a line fit needs at least three points of equal length")
    slope, offset = np.polyfit(counts, amplitudes, 1)
    line = offset + slope * counts
    if np.any(line == 0):
        raise MeasureError("the fitted line crosses zero inside the range")
    return float(np.max(np.abs((amplitudes - line) / line)) * 100)


def residue_pct(before, after, amplitude):
    """How far a level failed to return, in percent of an amplitude, whatever the signs."""
    if amplitude == 0:
        raise MeasureError("a zero amplitude gives no residue")
    return float(abs(after - before) / abs(amplitude) * 100)


def magnitude_at(frequency, response, at):
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.abs(response)))))


def bandwidth(frequency, response, reference):
    """First frequency above reference at which the magnitude falls 3 dB below it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    target = magnitude_at(frequency, response, reference) / np.sqrt(2)
    for index in np.nonzero(frequency > reference)[0]:
        if magnitude[index] < target:
            low, high = magnitude[index - 1], magnitude[index]
            fraction = np.log(low / target) / np.log(low / high)
            return float(np.exp(np.log(frequency[index - 1])
                                + fraction * np.log(frequency[index] / frequency[index - 1])))
    raise MeasureError("the response never falls 3 dB within the sweep")


def peaking_db(frequency, response, reference):
    """Highest magnitude at or above reference, in dB over the magnitude at reference."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    base = magnitude_at(frequency, response, reference)
    above = magnitude[frequency >= reference]
    return float(max(0.0, 20 * np.log10(np.max(above) / base)))


def integrated_rms(frequency, density):
    """Rms of a noise density in V/sqrt(Hz) over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a noise sweep needs rising frequencies")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def jitter_seconds(output_noise, input_noise, slope):
    """Timing sigma: the rms sum of two noises at the output over the output slope."""
    if slope == 0:
        raise MeasureError("a zero slope gives no timing")
    return float(np.hypot(output_noise, input_noise) / abs(slope))
