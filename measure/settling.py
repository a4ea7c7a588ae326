import os

import numpy as np

from . import rawfile, signals

TOLERANCE = 2e-3
TAIL = 0.5e-6
DRIFT_LIMIT = 0.1e-3 / 1e-6
SHORTEST_WINDOW = 7e-6  # 2 us past the start-up row's 5 us, so that the row can fail
IDLE_SIGNALS = ("v(vout)", "v(xdut.vref)", "v(vhold)")


def _inside(t, y, start, stop):
    t, y = np.asarray(t, dtype=float), np.real(np.asarray(y))
    if t.ndim != 1 or t.shape != y.shape or np.any(np.diff(t) < 0):
        raise signals.MeasureError("time and values must be one-dimensional, of equal length and in order")
    if start >= stop:
        raise signals.MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise signals.MeasureError(f"the window from {start:g} to {stop:g} s leaves the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise signals.MeasureError(f"fewer than ten points from {start:g} to {stop:g} s")
    return t[inside], y[inside]


def final_and_drift(t, y, stop, tail=TAIL):
    """Mean and least-squares slope over the last `tail` seconds before stop."""
    t, y = _inside(t, y, stop - tail, stop)
    grid = np.linspace(t[0], t[-1], 501)
    slope, _ = np.polyfit(grid - grid[0], np.interp(grid, t, y), 1)
    return signals.mean_over(t, y, t[0], t[-1]), float(slope)


def settling_time(t, y, start, stop, tolerance=TOLERANCE, tail=TAIL, drift_limit=DRIFT_LIMIT):
    """Time from start after which y stays within tolerance of its final value.

    A drift above drift_limit at the end of the window means the signal has not
    settled, and the whole window's length is returned.
    """
    final, drift = final_and_drift(t, y, stop, tail)
    if abs(drift) > drift_limit:
        return stop - start
    return recovery_time(t, y, start, stop, final, tolerance)


def recovery_time(t, y, start, stop, final, tolerance=TOLERANCE):
    """Time from start after which y stays within tolerance of final up to stop."""
    t, y = _inside(t, y, start, stop)
    outside = np.nonzero(np.abs(y - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return stop - start
    error = np.abs(y[last:last + 2] - final)
    fraction = (error[0] - tolerance) / (error[0] - error[1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def largest_excursion(t, y, start, stop, level):
    """The excursion of y from level with the largest magnitude, with its sign."""
    t, y = _inside(t, y, start, stop)
    index = np.argmax(np.abs(y - level))
    return float(y[index] - level)


def low_time(t, y, start, stop, level, tail=TAIL):
    """Time from start after which y stays below level; the window's length if it ends high."""
    final, _ = final_and_drift(t, y, stop, tail)
    if final >= level:
        return stop - start
    t, y = _inside(t, y, start, stop)
    high = np.nonzero(y >= level)[0]
    if high.size == 0:
        return 0.0
    last = high[-1]
    if last == len(t) - 1:
        return stop - start
    fraction = (y[last] - level) / (y[last] - y[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def window_settling(waves, start, stop, supply):
    """Settling time of each idle signal and of tpulse over one window, in seconds."""
    if stop - start < SHORTEST_WINDOW:
        raise signals.MeasureError(
            f"a settling window of {(stop - start) * 1e6:g} us is shorter than {SHORTEST_WINDOW * 1e6:g} us")
    time = waves["time"]
    times = {name: settling_time(time, waves[name], start, stop) for name in IDLE_SIGNALS}
    times["v(tpulse)"] = low_time(time, waves["v(tpulse)"], start, stop, 0.1 * supply)
    return times


def label(name):
    return name[2:-1].split(".")[-1]


def read_waves(path, names):
    plot = rawfile.single(path)
    waves = {"time": np.real(plot["time"])}
    for name in names:
        waves[name] = np.real(plot[name])
    return waves


def photon_after(waves, photon, window, counted_from, excluded, supply):
    """Timing pulses and held ratio of one photon, edges in the excluded span apart."""
    from .post import held_event, timing_edges

    time = waves["time"]
    edges = timing_edges(time, waves["v(tpulse)"], supply)
    counted = signals.count_pulses(edges, [photon], window, counted_from, excluded)
    depth, held = held_event(time, waves["v(vout)"], waves["v(vhold)"], photon)
    if depth <= 0:
        raise signals.MeasureError(f"vout shows no pulse after the photon at {photon:g} s")
    return counted, depth, held


# START-UP
def startup(folder, parameters):
    from .post import emit, need

    ramp, release, change, rearm, width, photon, window, supply = need(
        parameters, "tramp", "trelease", "trange", "trearm", "twidth", "tphoton", "twindow", "vdd")
    waves = read_waves(os.path.join(folder, "startup.raw"), IDLE_SIGNALS + ("v(tpulse)",))

    worst = 0.0
    for name, start, stop in (("ramp", ramp, change), ("range", change, photon)):
        times = window_settling(waves, start, stop, supply)
        for signal, seconds in times.items():
            emit(f"{name}_{label(signal)}_us", seconds * 1e6)
        emit(f"settle_{name}_us", max(times.values()) * 1e6)
        worst = max(worst, *times.values())
    emit("settle_us", worst * 1e6)

    counted, depth, held = photon_after(waves, photon, window, release, (change, rearm + width), supply)
    emit("pulses", counted["pulses"])
    emit("range_glitches", counted["range_glitches"])
    emit("vout_mv", depth * 1e3)
    emit("held_mv", held * 1e3)
    emit("hold", held / depth)


# RANGE CHANGE
def range_change(folder, parameters):
    from .post import emit, need

    release, change, rearm, width, photon, window, supply = need(
        parameters, "trelease", "trange", "trearm", "twidth", "tphoton", "twindow", "vdd")
    for name in ("to_low", "to_high"):
        waves = read_waves(os.path.join(folder, f"range_{name}.raw"), ("v(vout)", "v(vhold)", "v(tpulse)"))
        time, vout = waves["time"], waves["v(vout)"]
        idle = signals.mean_over(time, vout, photon - 100e-9, photon - 5e-9)
        counted, depth, held = photon_after(waves, photon, window, release, (change, rearm + width), supply)
        emit(f"{name}_glitches", counted["range_glitches"])
        emit(f"{name}_excursion_mv", largest_excursion(time, vout, change, rearm, idle) * 1e3)
        # The reset kicks vout by a few mV of its own, so recovery is taken before it.
        emit(f"{name}_recovery_ns", recovery_time(time, vout, change, rearm, idle) * 1e9)
        emit(f"{name}_pulses", counted["pulses"])
        emit(f"{name}_vout_mv", depth * 1e3)
        emit(f"{name}_held_mv", held * 1e3)
        emit(f"{name}_hold", held / depth)
