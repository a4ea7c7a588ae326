import os

import numpy as np

from . import rawfile, settling, signals

SWING = 0.4  # the negative swing that the headroom plan gives vout, and so hold


def slope_range(x, y, low, high):
    """Smallest and largest slope dy/dx over low <= x <= high."""
    x, y = np.real(np.asarray(x, dtype=float)), np.real(np.asarray(y, dtype=float))
    if x.ndim != 1 or x.shape != y.shape or np.any(np.diff(x) <= 0):
        raise signals.MeasureError("a sweep needs rising values of equal length")
    if low < x[0] or high > x[-1]:
        raise signals.MeasureError(f"{low:g} to {high:g} lies outside the sweep ({x[0]:g} to {x[-1]:g})")
    inside = (x >= low) & (x <= high)
    if np.count_nonzero(inside) < 3:
        raise signals.MeasureError(f"fewer than three points from {low:g} to {high:g}")
    slope = np.diff(y[inside]) / np.diff(x[inside])
    return float(np.min(slope)), float(np.max(slope))


# BIAS MIRROR
LINES = ("vbn_tia", "vbp_tia", "vbn_cmp", "vbp_cmp", "vbn_str", "vbp_str")


def bias_start(folder, parameters):
    from .post import emit, need

    ramp, stop = need(parameters, "tramp", "tstop")
    plot = rawfile.single(os.path.join(folder, "bias_start.raw"))
    time = np.real(plot["time"])
    tail = stop - settling.TAIL
    emit("vref_v", signals.mean_over(time, np.real(plot["v(xdut.vref)"]), tail, stop))
    emit("vref_settle_us", settling.settling_time(time, plot["v(xdut.vref)"], ramp, stop) * 1e6)
    latest = 0.0
    for line in LINES:
        wave = plot[f"v(xdut.{line})"]
        seconds = settling.settling_time(time, wave, ramp, stop)
        emit(f"{line}_v", signals.mean_over(time, np.real(wave), tail, stop))
        emit(f"{line}_settle_us", seconds * 1e6)
        latest = max(latest, seconds)
    emit("lines_settle_us", latest * 1e6)
    emit("supply_ma", -signals.mean_over(time, np.real(plot["i(vsupply)"]), tail, stop) * 1e3)


# OUTPUT FOLLOWER
def follower_dc(folder, parameters):
    from .post import emit

    plot = rawfile.single(os.path.join(folder, "follower_dc.raw"))
    hold, vhold = np.real(plot["v(hold)"]), np.real(plot["v(vhold)"])
    idle = float(np.real(plot["v(vref)"])[0])
    low, high = slope_range(hold, vhold, idle - SWING, idle)
    emit("idle_v", idle)
    emit("shift_v", float(np.interp(idle, hold, vhold)) - idle)
    emit("gain_min", low)
    emit("gain_max", high)
