import numpy as np

from measure.signals import MeasureError

MEAN_PHOTONS = 3.0
RQ_SPREAD = 0.02
BREAKDOWN_SPREAD = 0.005
BINS_PER_PHOTOELECTRON = 25
SMOOTHING_BINS = 3


def amplitudes(peaks, rq_slope, breakdown_slope, noise_rms, events, seed):
    """Pulse peaks of a Poisson run of events, in the unit of peaks.

    peaks[n] is the model's peak for n photoelectrons (peaks[0] is 0). Each
    fired cell scales its share by its own R_Q and breakdown through the
    relative slopes, and the channel's noise is added as a Gaussian. Counts
    above the last simulated one extend the last step.
    """
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size < 3 or peaks[0] != 0 or not np.all(np.diff(peaks) > 0):
        raise MeasureError("peaks must start at 0 and rise with the photoelectron count")
    if noise_rms < 0 or events < 1:
        raise MeasureError("the noise must be positive and the run must hold events")
    generator = np.random.default_rng(seed)
    counts = generator.poisson(MEAN_PHOTONS, events)
    step = peaks[-1] - peaks[-2]
    last = peaks.size - 1
    nominal = np.where(counts <= last, peaks[np.minimum(counts, last)], peaks[-1] + (counts - last) * step)

    spread = np.zeros(events)
    for index, count in enumerate(counts):
        if count:
            rq = generator.normal(0, RQ_SPREAD, count)
            breakdown = generator.normal(0, BREAKDOWN_SPREAD, count)
            spread[index] = np.mean(rq_slope * rq + breakdown_slope * breakdown)
    return nominal * (1 + spread) + generator.normal(0, noise_rms, events)


def histogram(values, spe):
    """Counts on bins of a 25th of one photoelectron, and the same smoothed."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or spe <= 0:
        raise MeasureError("the spectrum needs finite values and a positive photoelectron peak")
    width = spe / BINS_PER_PHOTOELECTRON
    edges = np.arange(np.floor(values.min() / width) - 1, np.ceil(values.max() / width) + 2) * width
    counts, edges = np.histogram(values, edges)
    kernel = np.ones(SMOOTHING_BINS) / SMOOTHING_BINS
    return edges, counts, np.convolve(counts, kernel, mode="same")


def valley_ratio(centres, smoothed, spe):
    """Lowest count between the first and second photoelectron peaks over the second peak.

    Each peak is the highest smoothed count within half a photoelectron of
    its nominal place.
    """
    centres = np.asarray(centres, dtype=float)
    smoothed = np.asarray(smoothed, dtype=float)
    if centres.shape != smoothed.shape or centres.size < 3:
        raise MeasureError("centres and counts must be equal arrays")

    def peak(place):
        inside = np.nonzero(np.abs(centres - place * spe) <= spe / 2)[0]
        if inside.size == 0:
            raise MeasureError(f"the spectrum does not reach {place} photoelectrons")
        index = inside[np.argmax(smoothed[inside])]
        if smoothed[index] <= 0:
            raise MeasureError(f"no events near {place} photoelectrons")
        return index

    first, second = peak(1), peak(2)
    if second - first < 2:
        raise MeasureError("the first and second peaks are not apart")
    valley = smoothed[first:second + 1].min()
    return float(valley / smoothed[second]), float(centres[first]), float(centres[second])
