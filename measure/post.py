import os
import re
import sys

import numpy as np

from . import blocks, events, rawfile, settling, signals, stability

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise signals.MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_text(folder):
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise signals.MeasureError(f"{path}: the deck that ran is missing") from None


def deck_parameters(folder):
    """Plain numeric .param values of the deck that ran, so the sequence is written once."""
    values = {}
    for line in deck_text(folder).splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.][\w.+-]*)", line):
                try:
                    values[name.lower()] = spice_number(value)
                except signals.MeasureError:
                    pass
    return values


def need(parameters, *names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise signals.MeasureError("the deck sets no " + ", ".join(missing))
    return [parameters[name] for name in names]


def emit(name, value):
    if not np.isfinite(value):
        raise signals.MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


# AC TRANSIMPEDANCE
def tia_ac(folder, parameters):
    reference, = need(parameters, "fref")
    for rangename in ("high", "low"):
        plot = rawfile.single(os.path.join(folder, f"tia_ac_{rangename}.raw"))
        frequency = np.real(plot["frequency"])
        response = plot["v(vout)"]  # the deck drives the anode with 1 A of AC current
        emit(f"zt_{rangename}_ohm", signals.magnitude_at(frequency, response, reference))
        emit(f"peak_{rangename}_db", signals.peaking_db(frequency, response, reference))
        if rangename == "high":
            emit("bw_high_mhz", signals.bandwidth(frequency, response, reference) / 1e6)


# DRAWN AMPLIFIER ALONE
def amplifier_ac(folder, parameters):
    reference, = need(parameters, "fref")
    for rangename in ("high", "low"):
        plot = rawfile.single(os.path.join(folder, f"amplifier_ac_{rangename}.raw"))
        frequency = np.real(plot["frequency"])
        response = plot["v(vout)"]  # 1 A of AC current into the anode
        emit(f"zt_{rangename}_ohm", signals.magnitude_at(frequency, response, reference))
        emit(f"peak_{rangename}_db", signals.peaking_db(frequency, response, reference))
        emit(f"bw_{rangename}_mhz", signals.bandwidth(frequency, response, reference) / 1e6)


def spe_amplitude(folder, parameters, name):
    tphoton, = need(parameters, "tphoton")
    plot = rawfile.single(os.path.join(folder, name))
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    idle = signals.mean_over(time, vout, tphoton - 20e-9, tphoton)
    depth, _ = signals.negative_peak(time, vout, tphoton, tphoton + 20e-9, idle)
    return time, vout, idle, depth


# NOISE
def noise(folder, parameters):
    plot = rawfile.single(os.path.join(folder, "noise_spectrum.raw"))
    rms = signals.integrated_rms(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]))
    _, _, _, depth = spe_amplitude(folder, parameters, "noise_spe.raw")
    emit("vout_noise_uv", rms * 1e6)
    emit("spe_peak_mv", depth * 1e3)
    emit("noise_pct", rms / depth * 100)


# JITTER
def jitter(folder, parameters):
    tphoton, = need(parameters, "tphoton")
    time, vout, idle, depth = spe_amplitude(folder, parameters, "jitter_spe.raw")
    _, slope = signals.falling_crossing(time, vout, idle - depth / 2, tphoton)

    output = rawfile.single(os.path.join(folder, "jitter_vout_noise.raw"))
    output_rms = signals.integrated_rms(np.real(output["frequency"]), np.real(output["onoise_spectrum"]))

    preamp = rawfile.read(os.path.join(folder, "jitter_preamp_noise.raw"))
    spectra = {plot.name.lower(): plot for plot in preamp}
    density = next((p for p in preamp if "onoise_spectrum" in p), None)
    referred = next((p for p in preamp if "inoise_spectrum" in p), None)
    if density is None or referred is None:
        raise signals.MeasureError(f"preamp noise file lacks its spectra (has {', '.join(spectra)})")
    frequency = np.real(density["frequency"])
    gain = np.real(density["onoise_spectrum"])[0] / np.real(referred["inoise_spectrum"])[0]
    preamp_rms = signals.integrated_rms(frequency, np.real(density["onoise_spectrum"])) / gain

    emit("slope_mv_per_ns", abs(slope) * 1e-6)
    emit("vout_noise_uv", output_rms * 1e6)
    emit("preamp_noise_uv", preamp_rms * 1e6)
    emit("jitter_ps", signals.jitter_seconds(output_rms, preamp_rms, slope) * 1e12)


# HELD PEAK LINEARITY
def held_amplitudes(folder, parameters):
    """Held amplitude after each count, from the pedestal just before its photon."""
    first, slot, read_after, count = need(parameters, "tfirst", "tslot", "tread", "events")
    plot = rawfile.single(os.path.join(folder, "linearity.raw"))
    time, vhold = np.real(plot["time"]), np.real(plot["v(vhold)"])
    counts = np.arange(1, int(count) + 1)
    amplitudes = []
    for number in counts:
        photon = first + (number - 1) * slot
        pedestal = signals.value_at(time, vhold, photon - 5e-9)
        amplitudes.append(pedestal - signals.value_at(time, vhold, photon + read_after))
    return counts, np.array(amplitudes)


def vout_amplitudes(folder, parameters):
    """Peak of vout below its idle level after each count."""
    first, slot, count = need(parameters, "tfirst", "tslot", "events")
    plot = rawfile.single(os.path.join(folder, "linearity.raw"))
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    return np.array([signals.pulse_depth(time, vout, first + number * slot) for number in range(int(count))])


def pulses_per_count(folder, parameters):
    """Timing edges from each photon to 1 ns before the next one."""
    first, slot, count, supply = need(parameters, "tfirst", "tslot", "events", "vdd")
    plot = rawfile.single(os.path.join(folder, "linearity.raw"))
    time, tpulse = np.real(plot["time"]), np.real(plot["v(tpulse)"])
    photons = [first + number * slot for number in range(int(count))]
    found, _ = events.edges_per_event(timing_edges(time, tpulse, supply), photons, slot - 1e-9)
    return found


def linearity(folder, parameters):
    counts, amplitudes = held_amplitudes(folder, parameters)
    for number, amplitude in zip(counts, amplitudes):
        emit(f"held_{number}pe_mv", amplitude * 1e3)
    for number, found in zip(counts, pulses_per_count(folder, parameters)):
        emit(f"pulses_{number}pe", found)
    emit("linearity_pct", signals.line_deviation_pct(counts, amplitudes))

    # The peak at vout before the stretcher, so a linear amplifier shows the SiPM's part.
    emit("vout_linearity_pct", signals.line_deviation_pct(counts, vout_amplitudes(folder, parameters)))


# POWER
def power(folder, parameters):
    high_from, high_to, low_from, low_to, supply = need(
        parameters, "thigh0", "thigh1", "tlow0", "tlow1", "vdd")
    plot = rawfile.single(os.path.join(folder, "power.raw"))
    time, current = np.real(plot["time"]), np.real(plot["i(vsupply)"])
    emit("power_high_mw", -signals.mean_over(time, current, high_from, high_to) * supply * 1e3)
    emit("power_low_mw", -signals.mean_over(time, current, low_from, low_to) * supply * 1e3)


# WHOLE CHANNEL
def timing_edges(time, tpulse, supply):
    return signals.rising_edges(time, tpulse, 0.3 * supply, 0.5 * supply)


def held_event(time, vout, vhold, photon):
    """Depth of vout below its idle level and the held amplitude 290 ns later."""
    depth = signals.pulse_depth(time, vout, photon)
    held = signals.value_at(time, vhold, photon - 10e-9) - signals.value_at(time, vhold, photon + 290e-9)
    return depth, held


def channel(folder, parameters):
    first, second, quiet0, quiet1, window, dark_start, supply = need(
        parameters, "tphoton1", "tphoton2", "trange", "trearm", "twindow", "tdark", "vdd")
    reset_read, = need(parameters, "treadreset")
    plot = rawfile.single(os.path.join(folder, "channel.raw"))
    time = np.real(plot["time"])
    vout, vhold, tpulse = (np.real(plot[name]) for name in ("v(vout)", "v(vhold)", "v(tpulse)"))

    edges = timing_edges(time, tpulse, supply)
    counted = signals.count_pulses(edges, [first, second], window, dark_start, (quiet0, quiet1))
    for name, value in counted.items():
        emit(name, value)

    held_by_range = {}
    for name, photon in (("high", first), ("low", second)):
        depth, held = held_event(time, vout, vhold, photon)
        held_by_range[name] = held
        emit(f"vout_{name}_mv", depth * 1e3)
        emit(f"held_{name}_mv", held * 1e3)
        emit(f"hold_{name}", held / depth)

    before = signals.value_at(time, vhold, first - 10e-9)
    after = signals.value_at(time, vhold, reset_read)
    emit("reset_pct", signals.residue_pct(before, after, held_by_range["high"]))


# ONE LOW-RANGE PHOTOELECTRON
def single_low(folder, parameters):
    photon, window, dark_start, supply = need(parameters, "tphoton", "twindow", "tdark", "vdd")
    plot = rawfile.single(os.path.join(folder, "single_low.raw"))
    time = np.real(plot["time"])
    vout, vhold, tpulse = (np.real(plot[name]) for name in ("v(vout)", "v(vhold)", "v(tpulse)"))
    counted = signals.count_pulses(timing_edges(time, tpulse, supply), [photon], window, dark_start, (0.0, 0.0))
    emit("pulses", counted["pulses"])
    emit("missed_events", counted["missed_events"])
    depth, held = held_event(time, vout, vhold, photon)
    emit("vout_mv", depth * 1e3)
    emit("held_mv", held * 1e3)
    emit("hold", held / depth)


BENCHES = {"tia_ac": tia_ac, "noise": noise, "jitter": jitter, "linearity": linearity,
           "power": power, "channel": channel, "single_low": single_low, "amplifier_ac": amplifier_ac,
           "startup": settling.startup, "range_change": settling.range_change,
           "stability": stability.stability, "large_pulses": events.large_pulses,
           "bias_kick": events.bias_kick, "hold_timing": events.hold_timing,
           "bias_start": blocks.bias_start, "follower_dc": blocks.follower_dc}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print("usage: python3 -m measure.post {" + ",".join(BENCHES) + "}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("measure.post: SIGNOFF_DIR does not name the run folder", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](folder, deck_parameters(folder))
    except (rawfile.RawFileError, signals.MeasureError) as error:
        print(f"measure.post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
