import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import post, rawfile, signals

RUNS = "build/signoff/channel.sim.{bench}/spec/{bench}/tt"
DATASHEET = "build/datasheet"
OUT = "doc/plots"
VIEW = "cfa_tia extracted (C only), other blocks schematic"

# Folder of each datasheet sweep and the run inside it that is each corner.
# The ss sweep keeps 2.97 V and wcs passives, so its -20 C run is ss_cold.
PROCESS_SWEEPS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
TEMPERATURES = (-20.0, 27.0, 85.0)
CORNER_RUNS = {"tt": ("tt", "tt_temp_27.0"), "ss_hot": ("ss", "ss_hot_temp_85.0"),
               "ss_cold": ("ss", "ss_hot_temp_-20.0"), "ff_cold": ("ff", "ff_cold_temp_-20.0")}
CORNER_STYLES = {"tt": "k-", "ss_hot": "r--", "ss_cold": "b--", "ff_cold": "g-."}


def run_file(bench, name, folder=None):
    path = os.path.join(folder or RUNS.format(bench=bench), name)
    if not os.path.exists(path):
        raise rawfile.RawFileError(f"{path} is missing; run 'make bench BENCH={bench}' first")
    return rawfile.single(path)


def sweep_folder(bench, process, run):
    return os.path.join(DATASHEET, f"{bench}_{process}", "spec", bench, run)


def temperature_run(process, temperature):
    return f"{PROCESS_SWEEPS[process]}_temp_{temperature:.1f}"


def printed_figures(folder):
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise rawfile.RawFileError(f"{path} is missing") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def tempco_ppm(temperatures, values):
    slope, offset = np.polyfit(temperatures, values, 1)
    return slope / (offset + slope * 27.0) * 1e6


# TRANSIMPEDANCE
def transimpedance(folder=None):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for rangename, style in (("high", "-"), ("low", "--")):
        plot = run_file("tia_ac", f"tia_ac_{rangename}.raw", folder)
        frequency = np.real(plot["frequency"])
        axis.semilogx(frequency, 20 * np.log10(np.abs(plot["v(vout)"])), style,
                      label=f"{rangename} range")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB ohm)")
    axis.set_ylim(20, 75)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title(f"Transimpedance with the bench SiPM, tt\n{VIEW}", fontsize=9)
    return figure, "transimpedance.png"


def transimpedance_corners():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharex=True)
    for axis, rangename in zip(axes, ("high", "low")):
        for corner, (process, run) in CORNER_RUNS.items():
            plot = run_file("tia_ac", f"tia_ac_{rangename}.raw", sweep_folder("tia_ac", process, run))
            frequency = np.real(plot["frequency"])
            axis.semilogx(frequency, np.abs(plot["v(vout)"]), CORNER_STYLES[corner], lw=1, label=corner)
        axis.set_title(f"{rangename} range")
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e5, 3e9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("transimpedance (ohm)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Transimpedance per corner, bench SiPM at the anode, {VIEW}", fontsize=9)
    return figure, "transimpedance_corners.png"


# SINGLE PHOTOELECTRON
def spe_wave(folder):
    parameters = post.deck_parameters(folder)
    photon, = post.need(parameters, "tphoton")
    plot = run_file("noise", "noise_spe.raw", folder)
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    idle = signals.mean_over(time, vout, photon - 20e-9, photon)
    return (time - photon) * 1e9, (vout - idle) * 1e3


def spe_corners():
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, (process, run) in CORNER_RUNS.items():
        shown, change = spe_wave(sweep_folder("noise", process, run))
        inside = (shown > -5) & (shown < 45)
        axis.plot(shown[inside], change[inside], CORNER_STYLES[corner], lw=1, label=corner)
    axis.set_xlabel("time after photon (ns)")
    axis.set_ylabel("vout change from idle (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"One photoelectron at vout, high range\n{VIEW}", fontsize=9)
    return figure, "spe_corners.png"


def temperature_figures():
    """Transimpedance and SPE peak at each temperature of each process sweep."""
    table = {}
    for process in PROCESS_SWEEPS:
        rows = []
        for temperature in TEMPERATURES:
            run = temperature_run(process, temperature)
            ac = printed_figures(sweep_folder("tia_ac", process, run))
            noise = printed_figures(sweep_folder("noise", process, run))
            rows.append((temperature, ac["zt_high_ohm"], ac["zt_low_ohm"], noise["spe_peak_mv"],
                         ac["bw_high_mhz"], noise["noise_pct"]))
        table[process] = np.array(rows)
    return table


def athermal():
    table = temperature_figures()
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    columns = ((1, "transimpedance, high range"), (2, "transimpedance, low range"), (3, "SPE peak, high range"))
    styles = {"tt": "ko-", "ss": "rs--", "ff": "g^-."}
    names = {"tt": "tt 3.3 V", "ss": "ss 2.97 V wcs", "ff": "ff 3.63 V bcs"}
    for axis, (column, title) in zip(axes, columns):
        for process, rows in table.items():
            values = rows[:, column]
            middle = np.interp(27.0, rows[:, 0], values)
            axis.plot(rows[:, 0], (values / middle - 1) * 100, styles[process], lw=1, ms=4,
                      label=f"{names[process]}, {tempco_ppm(rows[:, 0], values):+.0f} ppm/K")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("change from 27 C (%)")
    figure.suptitle(f"Drift with temperature, {VIEW}", fontsize=9)
    return figure, "athermal.png"


def print_temperature_table():
    table = temperature_figures()
    print("| Process, supply | Temperature (C) | zt high (ohm) | zt low (ohm) | SPE peak (mV) | bw high (MHz) | noise (%) |")
    print("|---|---|---|---|---|---|---|")
    for process, rows in table.items():
        for row in rows:
            print(f"| {process} | {row[0]:.0f} | {row[1]:.1f} | {row[2]:.2f} | {row[3]:.2f} | {row[4]:.1f} | {row[5]:.3f} |")
    print()
    print("| Process | zt high (ppm/K) | zt low (ppm/K) | SPE peak (ppm/K) |")
    print("|---|---|---|---|")
    for process, rows in table.items():
        tempcos = [tempco_ppm(rows[:, 0], rows[:, column]) for column in (1, 2, 3)]
        print(f"| {process} | " + " | ".join(f"{value:+.0f}" for value in tempcos) + " |")


# CHANNEL EVENTS
def plot_changes(axis, plot, time, start, window, baseline, title, xlabel, **style):
    """vout and vhold from window[0] before start to window[1] after it, as changes from baseline."""
    inside = (time > start - window[0]) & (time < start + window[1])
    shown = (time[inside] - start) * 1e9
    for name in ("v(vout)", "v(vhold)"):
        values = np.real(plot[name])
        axis.plot(shown, (values[inside] - baseline(values)) * 1e3, label=f"{name[2:-1]} change", **style)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel)
    axis.grid(True, alpha=0.3)
    return inside, shown


def changes_figure(figure, axes, title, name):
    axes[0].set_ylabel("change from idle (mV)")
    axes[0].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    return figure, name


def channel_events(folder=None):
    plot = run_file("channel", "channel.raw", folder)
    time = np.real(plot["time"])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, (start, label) in zip(axes, ((300e-9, "1 PE, high range"), (1300e-9, "8 PE, low range"))):
        inside, shown = plot_changes(axis, plot, time, start, (5e-9, 40e-9),
                                     lambda values: signals.value_at(time, values, start - 5e-9),
                                     label, "time after photon (ns)")
        pulse = np.real(plot["v(tpulse)"])[inside]
        axis.plot(shown, pulse / pulse.max() * 20 + 10 if pulse.max() > 0 else pulse, label="tpulse (scaled)")
    return changes_figure(figure, axes, f"Channel bench, tt, {VIEW}", "channel_events.png")


# HELD PEAK
def linearity(folder=None):
    folder = folder or RUNS.format(bench="linearity")
    counts, amplitudes = post.held_amplitudes(folder, post.deck_parameters(folder))
    slope, offset = np.polyfit(counts, amplitudes, 1)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    axes[0].plot(counts, amplitudes * 1e3, "o", label="held peak")
    axes[0].plot(counts, (offset + slope * counts) * 1e3, "-", label="fitted line")
    axes[0].set_xlabel("photoelectrons")
    axes[0].set_ylabel("held amplitude (mV)")
    axes[0].legend()
    axes[1].plot(counts, (amplitudes / (offset + slope * counts) - 1) * 100, "o-")
    axes[1].axhline(3, color="r", lw=0.8)
    axes[1].axhline(-3, color="r", lw=0.8)
    axes[1].set_xlabel("photoelectrons")
    axes[1].set_ylabel("deviation from line (%)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Held peak, low range, tt, {VIEW}", fontsize=9)
    return figure, "linearity.png"


def second_pulse():
    folder = os.path.join(DATASHEET, "second_pulse_tt", "spec", "datasheet_second_pulse", "tt")
    plot = run_file("datasheet_second_pulse", "datasheet_second_pulse.raw", folder)
    time = np.real(plot["time"])
    groups = ((400e-9, "1 PE, then 3 PE 100 ns later"), (1300e-9, "3 PE, then 1 PE 100 ns later"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (start, label) in zip(axes, groups):
        plot_changes(axis, plot, time, start, (20e-9, 400e-9),
                     lambda values: signals.mean_over(time, values, start - 15e-9, start - 5e-9),
                     label, "time after first photon (ns)", lw=1)
    return changes_figure(figure, axes, f"Second photon within the hold, high range, tt, {VIEW}", "second_pulse.png")


def threshold_depth():
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNER_RUNS:
        folder = os.path.join(DATASHEET, "threshold_corners", "spec", "datasheet_threshold", corner)
        for rangename, style in (("high", "-"), ("low", ":")):
            plot = run_file("datasheet_threshold", f"datasheet_threshold_{rangename}.raw", folder)
            current = np.real(plot["i(i-sweep)"]) * 1e6
            depth = (np.real(plot["v(vout)"]) - np.real(plot["v(threshold)"])) * 1e3
            shown = current >= 0
            axis.plot(current[shown], depth[shown], CORNER_STYLES[corner][0] + style, lw=1,
                      label=f"{corner}, {rangename}")
    axis.set_xlabel("threshold current (uA)")
    axis.set_ylabel("idle vout minus threshold node (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Threshold depth, DC, {VIEW}", fontsize=9)
    return figure, "threshold.png"


def datasheet_transimpedance():
    return transimpedance(sweep_folder("tia_ac", "tt", "tt_temp_27.0"))


def datasheet_channel_events():
    return channel_events(os.path.join(DATASHEET, "channel_tt", "spec", "channel", "tt"))


def datasheet_linearity():
    return linearity(os.path.join(DATASHEET, "linearity_tt", "spec", "linearity", "tt"))


PLOTS = (transimpedance, channel_events, linearity)
DATASHEET_PLOTS = (datasheet_transimpedance, transimpedance_corners, spe_corners, athermal, datasheet_channel_events,
                   datasheet_linearity, second_pulse, threshold_depth)


def main(arguments):
    datasheet = arguments[:1] == ["datasheet"]
    if datasheet and arguments[1:2] == ["table"]:
        print_temperature_table()
        return 0
    os.makedirs(OUT, exist_ok=True)
    failed = False
    for make in DATASHEET_PLOTS if datasheet else PLOTS:
        try:
            figure, name = make()
        except (rawfile.RawFileError, signals.MeasureError, KeyError) as error:
            print(f"plots: {error}", file=sys.stderr)
            failed = True
            continue
        figure.tight_layout()
        figure.savefig(os.path.join(OUT, name), dpi=90)
        plt.close(figure)
        print(f"wrote {OUT}/{name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
