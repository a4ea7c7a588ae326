import os
import re

import numpy as np

from . import rawfile, settling, signals

FIRING_BRANCH = re.compile(r"^x(\w+)\s+\S+\s+\S+\s+sipm_fire\s+n=(\d+)\s+tphoton=(\S+)(?:\s+\w+=\S+)*\s*$",
                           re.IGNORECASE | re.MULTILINE)


def firing_branches(text):
    """Name, count and photon time of every firing branch of a deck, in time order.

    A branch's name starts with its range, so xhigh_8 is eight photoelectrons
    in the high range and xlow_60 sixty in the low range.
    """
    from .post import spice_number
    branches = [(name.lower(), int(count), spice_number(when))
                for name, count, when in FIRING_BRANCH.findall(text)]
    if not branches:
        raise signals.MeasureError("the deck fires no SiPM branch with a plain photon time")
    return sorted(branches, key=lambda branch: branch[2])


def range_of(name):
    for prefix in ("high", "low"):
        if name.startswith(prefix):
            return prefix
    raise signals.MeasureError(f"branch x{name} names no range (high or low)")


def range_extremes(names, counts):
    """Fewest and most pulses of any event in each range, by branch name."""
    if len(names) != len(counts) or not names:
        raise signals.MeasureError("every branch needs exactly one count")
    by_range = {}
    for name, count in zip(names, counts):
        by_range.setdefault(range_of(name), []).append(count)
    return {name: (min(found), max(found)) for name, found in by_range.items()}


def edges_per_event(edges, photons, window):
    """Edges from each photon to `window` after it, and how many fell outside every window."""
    if window <= 0:
        raise signals.MeasureError("an event window must be longer than zero")
    ordered = sorted(photons)
    if any(later - earlier < window for earlier, later in zip(ordered, ordered[1:])):
        raise signals.MeasureError("event windows overlap")
    counts, outside = signals.edges_in_windows(edges, photons, window)
    return counts, len(outside)


def largest_move(t, y, start, stop, reference_start, reference_stop):
    """Largest excursion of y from start to stop, either sign, from its mean over the reference span."""
    reference = signals.mean_over(t, y, reference_start, reference_stop)
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if start < t[0] or stop > t[-1]:
        raise signals.MeasureError(f"the span from {start:g} to {stop:g} s leaves the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise signals.MeasureError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.max(np.abs(y[inside] - reference)))


def area_below(t, y, baseline, start, stop):
    """Area of baseline - y from start to stop, positive for a negative pulse."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if start < t[0] or stop > t[-1]:
        raise signals.MeasureError(f"the span from {start:g} to {stop:g} s leaves the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(baseline - np.interp(grid, t, y), grid))


def flat_from(t, y, start, stop, tolerance):
    """Earliest time after start from which y stays within tolerance of its value at stop."""
    if tolerance <= 0:
        raise signals.MeasureError("a flatness tolerance must be larger than zero")
    final = signals.value_at(t, y, stop)
    signals.value_at(t, y, start)
    return start + settling.recovery_time(t, y, start, stop, final, tolerance)


def _waves(folder, name, vectors):
    waves = settling.read_waves(os.path.join(folder, name), vectors)
    return waves["time"], [waves[vector] for vector in vectors]


# PULSES PER EVENT
def large_pulses(folder, parameters):
    from .post import deck_text, emit, need, timing_edges
    window, supply = need(parameters, "twindow", "vdd")
    branches = firing_branches(deck_text(folder))
    time, (vout, tpulse) = _waves(folder, "large_pulses.raw", ("v(vout)", "v(tpulse)"))

    counts, outside = edges_per_event(timing_edges(time, tpulse, supply),
                                      [photon for _, _, photon in branches], window)
    for (name, count, photon), pulses in zip(branches, counts):
        emit(f"vout_{name}pe_mv", signals.pulse_depth(time, vout, photon) * 1e3)
        emit(f"pulses_{name}pe", pulses)
    for name, (fewest, most) in sorted(range_extremes([name for name, _, _ in branches], counts).items()):
        emit(f"{name}_fewest", fewest)
        emit(f"{name}_most", most)
    emit("edges_between_events", outside)


# BIAS LINES
def bias_kick(folder, parameters):
    from .post import deck_text, emit, need
    reference, quiet, settle, read, change = need(parameters, "fref", "tquiet", "tsettle", "tarea", "trange")
    breakdown, diode, quench = need(parameters, "vbd", "cd", "cq")
    plot = rawfile.single(os.path.join(folder, "bias_kick_ac.raw"))
    transimpedance = signals.magnitude_at(np.real(plot["frequency"]), plot["v(vout)"], reference)

    branches = firing_branches(deck_text(folder))
    time, (vout, vref, anode, cathode) = _waves(
        folder, "bias_kick.raw", ("v(vout)", "v(xdut.vref)", "v(anode)", "v(cathode)"))

    moves = []
    for name, count, photon in branches:
        during = largest_move(time, vref, photon, photon + quiet, photon - 50e-9, photon - 1e-9)
        move = largest_move(time, vref, photon + quiet, photon + settle, photon - 50e-9, photon - 1e-9)
        emit(f"vref_{name}pe_during_mv", during * 1e3)
        emit(f"vref_{name}pe_mv", move * 1e3)
        moves.append(move)
    emit("vref_pulse_mv", max(moves) * 1e3)
    emit("vref_range_mv", largest_move(time, vref, change, change + settle, change - 50e-9, change - 1e-9) * 1e3)

    name, count, photon = branches[0]
    idle = signals.mean_over(time, vout, photon - 50e-9, photon - 1e-9)
    overdrive = (signals.value_at(time, cathode, photon - 1e-9) - signals.value_at(time, anode, photon - 1e-9)
                 - breakdown)
    charge = count * (diode + quench) * overdrive
    emit("transimpedance_ohm", transimpedance)
    emit("spe_charge_pct", area_below(time, vout, idle, photon, photon + read) / (charge * transimpedance) * 100)


# HELD VALUE TIMING
def hold_timing(folder, parameters):
    from .post import deck_text, emit, need
    read, share = need(parameters, "tread", "tolerance")
    branches = firing_branches(deck_text(folder))
    time, (vhold,) = _waves(folder, "hold_timing.raw", ("v(vhold)",))

    for name, count, photon in branches:
        pedestal = signals.mean_over(time, vhold, photon - 30e-9, photon - 5e-9)
        held = pedestal - signals.value_at(time, vhold, photon + read)
        if held <= 0:
            raise signals.MeasureError(f"x{name} left vhold above its pedestal")
        sample = flat_from(time, vhold, photon, photon + read, share * held)
        droop = signals.value_at(time, vhold, photon + read) - signals.value_at(time, vhold, sample)
        emit(f"held_{name}pe_mv", held * 1e3)
        emit(f"sample_{name}pe_ns", (sample - photon) * 1e9)
        emit(f"droop_{name}pe_mv_per_us", droop / (photon + read - sample) * 1e-3)
