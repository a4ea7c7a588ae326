"""Model bench: fit the amplifier model at the corner, compare its photoelectron, draw the spectrum."""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from measure import modelfit, rawfile, signals, spectrum
from measure.signals import MeasureError

KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
MODEL_OSDI = "build/model/cfa_tia.osdi"
RQ_STEP = 0.05
BREAKDOWN_STEP = 0.01
SIPM_BREAKDOWN = 24.0
PHOTON = 150e-9
REFERENCE_HZ = 100e3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def prepare(folder, root, header, netlist):
    os.makedirs(folder, exist_ok=True)
    osdi = [f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in KIT_OSDI]
    osdi.append(os.path.join(root, MODEL_OSDI))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        handle.writelines(f"osdi {path}\n" for path in osdi)
        handle.write(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        handle.write("optran 1 1 1 1n 3u 0\n")
    shutil.copyfile(header, os.path.join(folder, "header.spice"))
    if netlist is not None:
        shutil.copyfile(netlist, os.path.join(folder, "cells.spice"))


def run_deck(folder, root, deck, minutes):
    shutil.copyfile(os.path.join(root, "model", deck), os.path.join(folder, deck))
    return run_ngspice(folder, deck, minutes)


def run_ngspice(folder, deck, minutes):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck} ran past {minutes} minutes") from None
    with open(log) as handle:
        text = handle.read()
    failed = re.search(r"^(Error|.*fatal|.*doAnalyses: .*|.*simulation\(s\) aborted)", text,
                       re.MULTILINE | re.IGNORECASE)
    if done.returncode != 0 or failed:
        raise MeasureError(f"{deck} failed in {folder} (see {os.path.basename(log)})")
    if "Transient op started" in text:
        raise MeasureError(f"{deck} took the transient operating point in {folder}")
    return text


def echoed(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"the log prints no {name}")
    return float(match.group(1))


# FIT
def fit(folder, root):
    text = run_deck(folder, root, "fit_closed.sp", 10)
    levels = {name: echoed(text, name) for name in
              ("op_high_vout", "op_high_anode", "op_high_vref")}
    plots = {name: rawfile.single(os.path.join(folder, f"closed_{name}.raw"))
             for name in ("high_sipm", "high_bare", "low_sipm", "low_bare")}
    frequency = np.real(plots["high_sipm"]["frequency"])
    band = frequency <= modelfit.FIT_TOP_HZ
    sipm = plots["high_sipm"]
    y_sipm = -sipm["i(vsipm)"][band] / sipm["v(anode)"][band]
    y_load = sipm["i(vload)"][band] / sipm["v(vout)"][band]
    zt = {(high, sipm): plots[f"{'high' if high else 'low'}_{'sipm' if sipm else 'bare'}"]["v(vout)"][band]
          for high in (True, False) for sipm in (True, False)}
    values = modelfit.fit_amplifier(frequency[band], zt, y_sipm, y_load)
    values["vos"] = levels["op_high_anode"] - levels["op_high_vref"]
    values["ioff"] = (levels["op_high_anode"] - levels["op_high_vout"]) / values["rf_high"]
    values["vref_level"] = levels["op_high_vref"]
    values.update(modelfit.load_network(frequency[band], y_load))

    # bandwidth of the model and of the transistors with the SiPM, high range
    modelled = modelfit.closed_loop(frequency[band], values, True, y_sipm, y_load)
    for name, response in (("model", modelled), ("transistors", zt[(True, True)])):
        values[f"{name}_bw"] = signals.bandwidth(frequency[band], response, REFERENCE_HZ)
        values[f"{name}_peaking"] = signals.peaking_db(frequency[band], response, REFERENCE_HZ)
    return values


def card(values):
    settings = " ".join(f"{name}={values[name]:.6g}" for name in modelfit.PARAMETERS + ("rz", "vos", "ioff"))
    return f".model fitted cfa_tia_model {settings}\n"


def model_cells(folder, netlist, values):
    """The corner's netlist with cfa_tia replaced by the fitted model."""
    with open(netlist) as handle:
        text = handle.read()
    stripped, count = re.subn(r"^\.subckt\s+cfa_tia\s.*?^\.ends[^\n]*\n", "", text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if count != 1:
        raise MeasureError(f"{netlist} holds {count} definitions of cfa_tia, not one")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(stripped)
        handle.write("\n" + card(values))
        handle.write(".include model/cfa_tia_model.spice\n")


def step_cells(folder, values):
    with open(os.path.join(folder, "steps.spice"), "w") as handle:
        handle.write(card(values))
        handle.write(f".param vref_level={values['vref_level']:.6g} c_direct={values['c_direct']:.6g}"
                     f" r_series={values['r_series']:.6g} c_series={values['c_series']:.6g}\n")


# PHOTOELECTRONS
def peak(folder, name):
    plot = rawfile.single(os.path.join(folder, name))
    return signals.pulse_depth(np.real(plot["time"]), np.real(plot["v(vout)"]), PHOTON)


def draw(path, edges, counts, smoothed, spe, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    centres = (edges[:-1] + edges[1:]) / 2
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.step(centres * 1e3, counts, where="mid", color="0.6", linewidth=0.8, label="counts")
    axes.plot(centres * 1e3, smoothed, color="C0", linewidth=1.2, label="smoothed, 3 bins")
    axes.set_xlabel("pulse peak at vout (mV)")
    axes.set_ylabel("events per bin")
    axes.set_title(f"Photoelectron spectrum, model, {corner}, mean of 3, bin {spe / 25 * 1e3:.1f} mV",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def simulate(folder, root, header, netlist):
    """Fit, compare and step the model at the corner; prints the figures."""
    fitting, transistors, model, steps = (os.path.join(folder, name)
                                          for name in ("fit", "transistors", "model", "steps"))
    prepare(fitting, root, header, netlist)
    values = fit(fitting, root)
    for name, scale, unit in modelfit.PRINTED:
        print(f"model_{name}_{unit} = {values[name] * scale:.6g}")
    for name in ("model", "transistors"):
        print(f"{name}_bw_high_mhz = {values[f'{name}_bw'] / 1e6:.6g}")
        print(f"{name}_peak_high_db = {values[f'{name}_peaking']:.6g}")
    print(f"load_direct_ff = {values['c_direct'] * 1e15:.6g}")
    print(f"load_series_ohm = {values['r_series']:.6g}")
    print(f"load_series_ff = {values['c_series'] * 1e15:.6g}")

    prepare(transistors, root, header, netlist)
    run_deck(transistors, root, "spe_transistors.sp", 15)
    transistor_peak = peak(transistors, "spe_1.raw")

    prepare(model, root, header, None)
    model_cells(model, netlist, values)
    run_deck(model, root, "spe_model.sp", 15)
    model_peak = peak(model, "spe_1.raw")
    print(f"spe_transistors_mv = {transistor_peak * 1e3:.6g}")
    print(f"spe_model_mv = {model_peak * 1e3:.6g}")
    print(f"spe_error_pct = {abs(model_peak / transistor_peak - 1) * 100:.6g}")

    prepare(steps, root, header, None)
    step_cells(steps, values)
    run_deck(steps, root, "spe_steps.sp", 10)


def draw_spectrum(folder, events, seed, plot, corner):
    """The spectrum from the step runs and the noise of a finished run folder."""
    steps = os.path.join(folder, "steps")
    noise = rawfile.single(os.path.join(folder, "transistors", "noise_spectrum.raw"))
    noise_rms = signals.integrated_rms(np.real(noise["frequency"]), np.real(noise["onoise_spectrum"]))
    peaks = [0.0] + [peak(steps, f"spe_{count}.raw") for count in range(1, 7)]
    rq_slope = (peak(steps, "spe_rq.raw") / peaks[1] - 1) / RQ_STEP
    breakdown_slope = (peak(steps, "spe_breakdown.raw") / peaks[1] - 1) / BREAKDOWN_STEP
    print(f"spe_model_steps_mv = {peaks[1] * 1e3:.6g}")
    print(f"noise_estimate_mv = {noise_rms * 1e3:.6g}")
    print(f"rq_slope = {rq_slope:.6g}")
    print(f"breakdown_slope = {breakdown_slope:.6g}")

    amplitudes = spectrum.amplitudes(peaks, rq_slope, breakdown_slope, noise_rms, events, seed)
    edges, counts, smoothed = spectrum.histogram(amplitudes, peaks[1])
    centres = (edges[:-1] + edges[1:]) / 2
    ratio, first, second = spectrum.valley_ratio(centres, smoothed, peaks[1])
    print(f"spectrum_events = {events}")
    print(f"peak_1pe_mv = {first * 1e3:.6g}")
    print(f"peak_2pe_mv = {second * 1e3:.6g}")
    print(f"valley_ratio = {ratio:.6g}")
    np.savetxt(os.path.join(folder, f"spectrum_{events}.csv"), np.column_stack([centres, counts, smoothed]),
               delimiter=",", header="peak_v,counts,smoothed", comments="")
    draw(plot or os.path.join(folder, f"spectrum_{events}.png"), edges, counts, smoothed, peaks[1], corner)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--events", type=int, default=20000)
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--from-run", metavar="FOLDER",
                        help="draw the spectrum again from a finished run folder, simulating nothing")
    options = parser.parse_args(arguments)

    if options.from_run:
        corner = os.path.basename(os.path.normpath(options.from_run))
        draw_spectrum(options.from_run, options.events, options.seed, options.plot, corner)
        return 0

    root = os.getcwd()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    if not os.path.isfile(os.path.join(root, MODEL_OSDI)):
        raise MeasureError(f"{MODEL_OSDI} is missing; make model builds it")
    simulate(folder, root, header, netlist)
    draw_spectrum(folder, options.events, options.seed, options.plot, os.environ.get("SIGNOFF_CORNER", ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
