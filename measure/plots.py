import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import post, rawfile, signals

RUNS = "build/signoff/channel.sim.{bench}/spec/{bench}/tt"
OUT = "doc/plots"


def run_file(bench, name):
    path = os.path.join(RUNS.format(bench=bench), name)
    if not os.path.exists(path):
        raise rawfile.RawFileError(f"{path} is missing; run 'make bench BENCH={bench}' first")
    return rawfile.single(path)


def transimpedance():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for rangename, style in (("high", "-"), ("low", "--")):
        plot = run_file("tia_ac", f"tia_ac_{rangename}.raw")
        frequency = np.real(plot["frequency"])
        axis.semilogx(frequency, 20 * np.log10(np.abs(plot["v(vout)"])), style,
                      label=f"{rangename} range")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB ohm)")
    axis.set_ylim(20, 75)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Transimpedance with the bench SiPM, tt, schematic")
    return figure, "transimpedance.png"


def channel_events():
    plot = run_file("channel", "channel.raw")
    time = np.real(plot["time"])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, (start, label) in zip(axes, ((300e-9, "1 PE, high range"), (1300e-9, "8 PE, low range"))):
        inside = (time > start - 5e-9) & (time < start + 40e-9)
        shown = (time[inside] - start) * 1e9
        for name in ("v(vout)", "v(vhold)"):
            values = np.real(plot[name])
            before = signals.value_at(time, values, start - 5e-9)
            axis.plot(shown, (values[inside] - before) * 1e3, label=f"{name[2:-1]} change")
        pulse = np.real(plot["v(tpulse)"])[inside]
        axis.plot(shown, pulse / pulse.max() * 20 + 10 if pulse.max() > 0 else pulse, label="tpulse (scaled)")
        axis.set_title(label)
        axis.set_xlabel("time after photon (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("change from idle (mV)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Channel bench, tt, schematic")
    return figure, "channel_events.png"


def linearity():
    folder = RUNS.format(bench="linearity")
    counts, amplitudes = post.held_amplitudes(folder, post.deck_parameters(folder))
    slope, offset = np.polyfit(counts, amplitudes, 1)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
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
    figure.suptitle("Held peak, low range, tt, schematic")
    return figure, "linearity.png"


def main():
    os.makedirs(OUT, exist_ok=True)
    failed = False
    for make in (transimpedance, channel_events, linearity):
        try:
            figure, name = make()
        except (rawfile.RawFileError, signals.MeasureError) as error:
            print(f"plots: {error}", file=sys.stderr)
            failed = True
            continue
        figure.tight_layout()
        figure.savefig(os.path.join(OUT, name), dpi=90)
        plt.close(figure)
        print(f"wrote {OUT}/{name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
