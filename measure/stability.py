import os

import numpy as np

from . import rawfile, signals

CLEAR_CURRENT = 1e-9  # a latch that holds itself clear draws only leakage from the bench source

# Loop name, the driving node, the loaded node and the injecting voltage source.
LOOPS = {
    "high": ("v(vout)", "v(fb)", "i(vcfa)"),
    "low": ("v(vout)", "v(fb)", "i(vcfa)"),
    "track": ("v(hold)", "v(sense)", "i(vstretch)"),
    "armed": ("v(hold)", "v(sense)", "i(vstretch)"),
}


def double_injection(driven, loaded, source_current, injected=1.0):
    """Loop gain from a voltage run (source between the nodes) and a current run (into the driving node).

    The voltage source runs from the driving node to the loaded node, so the
    current that it carries towards the load is minus its own branch current.
    """
    driven, loaded, source_current = (np.asarray(x, dtype=complex) for x in (driven, loaded, source_current))
    if np.any(loaded == 0) or np.any(source_current == 0):
        raise signals.MeasureError("an injection run left the loaded side without signal")
    voltage_gain = -driven / loaded
    forward = -source_current
    current_gain = -(forward - injected) / forward
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margins(frequency, loop):
    """Phase margin at the worst unity-gain crossing, its frequency, and the gain margin above it."""
    frequency = np.real(np.asarray(frequency))
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise signals.MeasureError("a loop gain needs a sweep of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise signals.MeasureError("a loop gain needs rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise signals.MeasureError("the loop gain is not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise signals.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # A negative-feedback loop starts near 0 deg, or near -90 deg with an integrator in it.
    if not -150 < phase[0] < 30:
        raise signals.MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")

    logf = np.log(frequency)
    level = np.log(magnitude)
    crossings = []
    for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossings.append((index, fraction))
    if not crossings:
        raise signals.MeasureError("the loop gain never falls through one within the sweep")
    margin, crossover = min(
        (180 + phase[i] + fraction * (phase[i + 1] - phase[i]),
         np.exp(logf[i] + fraction * (logf[i + 1] - logf[i]))) for i, fraction in crossings)

    gain_margin = phase_crossover = None
    last = crossings[-1][0]
    for index in range(last, len(frequency) - 1):
        if phase[index] > -180 >= phase[index + 1]:
            fraction = (phase[index] + 180) / (phase[index] - phase[index + 1])
            phase_crossover = float(np.exp(logf[index] + fraction * (logf[index + 1] - logf[index])))
            gain_margin = float(-(level[index] + fraction * (level[index + 1] - level[index])) * 20 / np.log(10))
            break
    return {"pm_deg": float(margin), "crossover_hz": float(crossover),
            "gm_db": gain_margin, "phase_crossover_hz": phase_crossover}


def loop_margins(folder, name):
    driven, loaded, current = LOOPS[name]
    voltage_run = rawfile.single(os.path.join(folder, f"stability_{name}_v.raw"))
    current_run = rawfile.single(os.path.join(folder, f"stability_{name}_i.raw"))
    frequency = np.real(voltage_run["frequency"])
    if not np.array_equal(frequency, np.real(current_run["frequency"])):
        raise signals.MeasureError(f"the two injection runs of loop {name} have different sweeps")
    loop = double_injection(voltage_run[driven], voltage_run[loaded], current_run[current])
    return margins(frequency, loop)


def check_state(folder, name, supply):
    """At the operating point of a stretcher loop the arm latch is clear by itself, tpulse is low and reset is in its state."""
    plot = rawfile.single(os.path.join(folder, f"stability_{name}_op.raw"))
    held = float(np.real(plot["i(vclear)"])[0])
    unlatched = float(np.real(plot["v(xdut.xstretcher.unlatched)"])[0])
    tpulse = float(np.real(plot["v(tpulse)"])[0])
    if abs(held) > CLEAR_CURRENT:
        raise signals.MeasureError(f"the arm latch of loop {name} is held clear by {held:.3g} A from the bench")
    if unlatched < 0.9 * supply or tpulse > 0.1 * supply:
        raise signals.MeasureError(
            f"loop {name} starts with unlatched at {unlatched:.3g} V and tpulse at {tpulse:.3g} V")
    reset = float(np.real(plot["v(reset)"])[0])
    if (reset < 0.9 * supply) if name == "track" else (reset > 0.1 * supply):
        raise signals.MeasureError(f"loop {name} runs with reset at {reset:.3g} V")


def stability(folder, parameters):
    from .post import emit, need

    supply, = need(parameters, "vdd")
    found = {}
    for name in LOOPS:
        if name in ("track", "armed"):
            check_state(folder, name, supply)
        found[name] = loop_margins(folder, name)
        emit(f"pm_{name}_deg", found[name]["pm_deg"])
        emit(f"fc_{name}_mhz", found[name]["crossover_hz"] / 1e6)
        if found[name]["gm_db"] is not None:
            emit(f"gm_{name}_db", found[name]["gm_db"])
            emit(f"f180_{name}_mhz", found[name]["phase_crossover_hz"] / 1e6)
    emit("pm_stretch_deg", min(found["track"]["pm_deg"], found["armed"]["pm_deg"]))
