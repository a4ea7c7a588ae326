# Amplifier model design notes

`model/cfa_tia.va` is a small-signal macromodel of the current-feedback amplifier, compiled by OpenVAF (`make model`). It has the ports of `cfa_tia` and no events. Its equations:

- The input buffer holds a node at `vref + vos`. The error current from the anode into it flows through `rin` in series with `lin`, the rise of the diamond's output impedance with frequency. `cin` is the amplifier's own capacitance at the anode.
- The error current is mirrored into the high-impedance node, which idles at `vref`, with `rz` and `cz` to ground. `cz` is `cz_high` or `cz_low` by range.
- A further pole `tau` follows, and the output buffer drives `vout` through `rout`.
- The feedback runs from `fb` to the anode through `rf_high` or `rf_low` (rppd, gate and wiring together), plus `ioff`, the idle current that mirror mismatch leaves in the loop.
- The range select is a tanh of `range_high` against half the supply, 0.1 V wide, so the model stays continuous. The range drivers' make-before-break and gate ramps are not modelled, nor is the charge a range change moves.

The source that holds the buffer node returns its current to `vss`, so the model loads neither `vref` nor the bias lines, and it draws no supply current. It has no noise. The spectrum takes the channel's noise from the transistors.

## Model bench

The command bench `model` (`model/bench.py`) runs at each corner on the netlist that signoff hands it (extracted `cfa_tia`, the other blocks as schematics), in four sub-folders of its run folder.

| Step | Deck | What it gives |
|---|---|---|
| fit | `model/fit_closed.sp` | closed-loop transimpedance from 100 kHz to 1 GHz in both ranges, with the bench SiPM at the anode and without it, the channel's load (comparator, stretcher, follower, probe) on `vout`; the admittances of that load and of the SiPM from 0 V sources in series; idle levels |
| transistors | `model/spe_transistors.sp` | one photoelectron through the whole channel on the board, high range, and `.noise` at `vout` from 10 kHz to 10 GHz |
| model | `model/spe_model.sp` | the same photoelectron with the fitted model in place of `cfa_tia` and every other block on transistors |
| steps | `model/spe_steps.sp` | the model on the bench SiPM with a fitted RC network for the load: 1 to 6 photoelectrons, one cell with R_Q 5% high and one with its breakdown 1% high |

The fit is a least-squares fit of log magnitude and phase of the four curves at once (`measure/modelfit.py`). `rf_high` and `rf_low` are the transimpedances at 100 kHz, so the model keeps the gain exactly. `rz` is held at 2 Mohm, because the closed-loop curves do not see it above about 100 kohm. The load network is a capacitor beside a series RC, the stretcher's input filter being the series branch.

`spe_error_pct` is the model's SPE peak against the transistors', each the depth of `vout` below its idle level within 30 ns of the photon. `model_bw_high_mhz` and `model_peak_high_db` are the fitted model's closed-loop response with the SiPM and the load, by the same rules as the tia_ac bench.

The spectrum (`measure/spectrum.py`) draws 20,000 events with a fixed seed. Each event has a Poisson count of mean 3, its peak is the model's peak for that count, and each fired cell moves its share by its own R_Q (2% spread) and breakdown (0.5% spread) through the slopes from the step runs. Counts above 6 extend the last step. The channel's output noise from `.noise` is added as a Gaussian of its rms, which is an estimate, because the peak of a noisy pulse is not a sample at a fixed time. The histogram has 25 bins per photoelectron and is smoothed by a 3-bin moving average. Each peak is the highest smoothed count within half a photoelectron of its place, and `valley_ratio` is the lowest smoothed count between the first two peaks over the second peak.

## Current figures

Model bench at each corner in the last whole `make test` run on the project (run `final`, `cfa_tia` extracted with capacitance only, the other blocks schematic, the comparator with its larger preamp pair).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rin (ohm) | 114.8 | 145.6 | 117.4 | 98.0 |
| lin (nH) | 34.5 | 37.4 | 32.4 | 29.0 |
| cin (pF) | 1.81 | 1.68 | 1.77 | 1.92 |
| cz high / low (pF) | 1.22 / 5.73 | 1.35 / 6.32 | 1.34 / 6.41 | 1.14 / 5.27 |
| tau (ns) | 0.74 | 0.81 | 0.72 | 0.68 |
| rout (ohm) | 115.4 | 131.7 | 117.3 | 105.3 |
| rf high / low (ohm) | 1975 / 244.1 | 2219 / 277.2 | 2174 / 270.5 | 1766 / 218.2 |
| idle anode minus vref (mV) | -2.3 | -64.1 | -16.5 | 42.3 |
| fit residual (rms of log magnitude and phase) | 0.068 | 0.087 | 0.074 | 0.058 |
| SPE peak, transistors (mV) | 78.25 | 69.85 | 72.32 | 83.90 |
| SPE peak, model (mV) | 75.85 | 66.09 | 69.24 | 82.28 |
| spe_error_pct | 3.07 | 5.37 | 4.26 | 1.93 |
| model bandwidth / peaking, high range (MHz / dB) | 108.0 / 0.37 | 83.3 / 0.14 | 87.0 / 0.01 | 131.5 / 0.67 |
| transistors in the fit deck (MHz / dB) | 111.8 / 0.07 | 86.0 / 0.02 | 87.6 / 0.01 | 136.3 / 0.20 |
| output noise, transistors (mV rms, estimate) | 0.76 | 0.77 | 0.68 | 0.72 |
| valley_ratio | 0 | 0 | 0 | 0 |

The model reads the SPE peak 1.9 to 5.4% low at every corner, which is within the specification's 10%, and its bandwidth 1 to 5 MHz low. Its peaking is higher than the transistors' at tt and ff_cold (0.67 against 0.20 dB at ff_cold), within the 1 dB row. The noise is about 1% of a photoelectron, so the photoelectron peaks do not overlap at all and the valley holds no event.

## Records outside CI

`make spectrum-long` draws the spectrum again with 100,000 events from a model run at tt (folder `build/model/record`, made by `make datasheet` on the present cells). It gives peaks at 77.2 and 149.9 mV and a valley ratio of 0.

`make model-linearity` runs the linearity bench (1 to 8 photoelectrons, low range, 3 uA threshold, `vhold` read 300 ns after each photon) with the fitted tt model in place of the amplifier, and every other block on transistors. It answers design review R9, which put the SiPM's own fast-charge compression at about 2% of the held peak at 1 PE against a line through 1 to 8.

| Run at tt | Held peak linearity | `vout` peak linearity |
|---|---|---|
| model amplifier (`make model-linearity`) | 3.37% | 0.66% |
| transistor amplifier (run `final`, linearity bench at tt) | 1.65% | 0.74% |

With a linear amplifier the `vout` peak bends by only 0.66%, so the SiPM's own share is well below the 2% that R9 estimated. Before the comparator's preamp pair was enlarged the same record read 0.32%; the larger pair's gate capacitance on `vout` changes as the pair switches, and that is part of the bend now. The held peak with the model amplifier is worse than with the transistors and expands (increments from 8.23 to 8.82 mV from 1 to 8 PE). The stretcher holds only what is left after the comparator fires (R11), and that share depends on the pulse's rise, which the model fits in the high range only. So the held-peak record on the model does not isolate the SiPM, and the row is judged on the transistors.

## Failures and fixes

- A first structure with a plain `rin` fitted the four curves with a residual of 0.146 and put 18% of peaking near 65 MHz with the SiPM, where the transistors have none. The diamond's output impedance rises from about 110 ohm at 30 MHz to about 165 ohm at 330 MHz. The series `lin` brought the residual to 0.070.
- An open-loop fit (loop broken at `fb` with 1 H and 1 F) was tried for the forward path. With the loop open `hiz` swings so far that its coupling back into the anode dominates the anode impedance below 10 MHz in the high range, so the open-loop curves do not describe the closed amplifier. A pole-zero pair at `hiz` did not lower the closed-loop residual either. Both were dropped.
- The first step runs carried the transistor load and took 40 s each, 7.5 minutes a corner in all. The step runs now take the fitted load network and the whole bench about 1.5 minutes a corner. A single capacitor for the load read the SPE 2.8% high against the transistor load; the capacitor with a series RC agrees within 0.1%.

- Once the linearity post read the supply from the deck that ran, `make model-linearity` stopped with "the deck sets no vdd", because its deck took the corner from an included header. `model/linearity.py` now writes the header into the deck.

## Planted fault

`tests/faults/starved_amplifier_bias.patch` draws the diode of the amplifier's NMOS bias line in `bias_mirror` at 16u instead of 4u, so every NMOS bias unit of `cfa_tia` runs at about a quarter of its current. `bias_mirror` stays a schematic, so the patch reaches the netlist that the model bench fits. In hand runs of the patched copy the fitted `rin` rose from 113.5 to 161.9 ohm at tt and from 143.7 to 268.7 ohm at ss_hot, and the model peaked by 2.9 and 2.8 dB. The fault is held to the row model_peak_high.
