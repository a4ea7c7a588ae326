# athermal-sipm-frontend datasheet

The channel reads the anode of a 20x20 silicon photomultiplier (SiPM) on IHP SG13G2, with sg13_hv devices, rppd resistors and cap_cmim capacitors only. It gives a transimpedance voltage `vout`, a held peak `vhold` for an external ADC and a leading-edge timing pulse `tpulse`. Two ranges are selected by a pin: 2 kohm for single photons and 250 ohm for bursts.

The gain and the bandwidth are set by kit passives around a current-feedback amplifier (`cfa_tia`). Its closed-loop transimpedance is its rppd feedback resistor plus a range gate, and its bandwidth is that resistor against the cap_cmim compensation at the high-impedance node. The single-photoelectron (SPE) response therefore holds untrimmed from -20 to 85 C. The comparator threshold is a pin current through an rppd matched to the 2 kohm feedback resistor, hung from a replica of the amplifier's input stage, so it follows the real idle level at every corner.

## Block diagram

```
 SiPM anode --[ cfa_tia ]-- vout/fb --+--[ peak_stretcher ]-- hold/sense --[ adc_follower ]-- vhold (2 pF)
   rppd 2k / 250 via range gates      |          ^ trigger
                                      +--[ le_comparator ]--+-- tpulse
  ibias 20 uA --[ bias_mirror ]-- vref, vref_thr, and a pair of bias lines for each block
  range_high -> cfa_tia      threshold (current) -> le_comparator      reset -> peak_stretcher
```

| Block | Function |
|---|---|
| `bias_mirror` | cascode mirror of the 20 uA pin current, `vref` from 100 uA into a 13.5 kohm rppd with 5 pF, own bias lines for each block, 29 pF supply decoupling |
| `cfa_tia` (drawn) | diamond input buffer, degenerated cascode mirrors into the high-impedance node, 0.5 pF compensation (4 pF more in the low range), diamond output buffer, 2 kohm and 250 ohm rppd paths through transmission gates, make-before-break range drivers |
| `le_comparator` | half-scale replica of the amplifier input stage driving the threshold rppd, three-stage preamp with a 70 um2 cascoded input pair, hysteresis, 30 ns hold-off timer |
| `peak_stretcher` | two-stage Miller OTA, NMOS rectifier onto a 1 pF cap_cmim hold, arm latch, steered reset current |
| `adc_follower` | PMOS source follower in its own n-well driving the 2 pF ADC load |

Anode current flows into the amplifier's inverting input, so pulses at `vout` go negative from the idle level. The stretcher holds the most negative value of `vout` once the comparator has fired, and only pulses that cross the threshold are held.

The channel contains no synthesised logic. The arm latch in the stretcher and the range drivers in the amplifier are transistor parts of the analog cells and are simulated with them in every bench. A logic flow (self-checking logic bench, reset test in Icarus, OpenROAD flow, logic fault) therefore has nothing to judge.

## Pins

| Pin | Direction | Level | Load or source | Function |
|---|---|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V | bench: 0.5 ohm lead | single supply |
| anode | in | `vref`, 1.35 V at tt (1.21 to 1.50 V over the corners) | 20x20 SiPM, 20 pF below 2 MHz, 5.3 pF above 10 MHz | SiPM anode, amplifier inverting input |
| ibias | in | 20 uA into the pin | bench: current source with 100 Mohm | bias |
| range_high | in | 0 / vdd | bench: driven through 500 ohm | 1 selects 2 kohm, 0 selects 250 ohm |
| threshold | in | 0 to 50 uA out of the pin | bench: current sink with 100 Mohm | threshold depth below idle `vout`, 2.19 mV per uA at tt (1.97 to 2.46 over the corners) |
| reset | in | 0 / vdd | bench: driven through 500 ohm | 1 clears the hold and re-arms the stretcher |
| vout | out | idle near `vref`, negative pulses | 50 fF probe | transimpedance voltage |
| vhold | out | idle about 2.28 V at tt, falls by the held peak | 2 pF ADC load | held peak for the ADC |
| tpulse | out | 0 / vdd | 50 fF | leading-edge timing pulse, held about 30 ns after the comparator releases |

## Operating conditions

Every bench feeds the channel from the bench SiPM (one firing microcell and 399 quiet ones, C_D = 50 fF, C_Q = 18 fF, R_D = 400 ohm, R_Q = 1.2 Mohm, 7 V over a 24 V breakdown) with the pin sources and loads above and a 20 uA bias.

| Corner | MOS | Supply (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| ss_hot | ss | 2.97 | 85 | wcs |
| ss_cold | ss | 2.97 | -20 | wcs |
| ff_cold | ff | 3.63 | -20 | bcs |
| mismatch | tt | 3.3 | 27 | typical, 16 fixed-seed samples |

| Threshold current | Depth at tt | Used by |
|---|---|---|
| 23.5 uA | 51.5 mV, 0.66 of a high-range photoelectron | high-range benches (tia_ac, noise, channel, hold_timing, bias_kick, power, large_pulses) |
| 10 uA | 21.9 mV | second high-range set of large_pulses |
| 3 uA | 6.6 mV below the pin's zero; the comparator fires about 2 mV early (Threshold), so it acts near 4.9 mV, about half a low-range photoelectron | low-range benches (linearity, single_low, startup, large_pulses, range_change going low) |

The jitter bench sets its threshold at half the SPE amplitude found in a first pass.

## Views and runs

Every figure below names its view and its run.

| View | Meaning |
|---|---|
| extracted C | `cfa_tia` from Magic's capacitance-only extraction of the drawn GDS, the other four blocks from their schematics with estimated wire loads. The extraction carries no wire resistance, so the transimpedance reads low by the feedback wiring (8.93 ohm high, 2.24 ohm low at typical metal, from the layout script). The missing wiring also moves the peaking (see the peaking_high row) and the photoelectron peak (cfa_tia design notes, Open points). |
| extracted RC | `cfa_tia` from its rc extraction (configuration of the drawn amplifier): alone with the full bench SiPM and the channel's load on `vout` (bench amplifier_ac), and inside the whole channel with the other four blocks from their schematics (linearity bench and run D14) |
| model | the Verilog-A amplifier model and the spectrum drawn from it |

| Run | Command (from the project root) | Folder |
|---|---|---|
| CI | `signoff run signoff/channel.toml` and `signoff run signoff/cfa_tia.toml` in the last full CI run on a clean clone, figures as given in the project description (athermal-sipm-frontend, Results) | CI log |
| D1 | `signoff sim signoff/channel.toml tia_ac --corner tt --at temp=-20,27,85 --samples 0 -j 2 --out build/datasheet/tia_ac_tt` | build/datasheet/tia_ac_tt |
| D2 | `signoff sim signoff/channel.toml tia_ac --corner ss_hot --at temp=-20,27,85 --samples 0 -j 2 --out build/datasheet/tia_ac_ss` | build/datasheet/tia_ac_ss |
| D3 | `signoff sim signoff/channel.toml tia_ac --corner ff_cold --at temp=-20,27,85 --samples 0 -j 2 --out build/datasheet/tia_ac_ff` | build/datasheet/tia_ac_ff |
| D4 | `signoff sim signoff/channel.toml noise --corner tt --at temp=-20,27,85 --samples 0 -j 2 --out build/datasheet/noise_tt` | build/datasheet/noise_tt |
| D5 | the same with `--corner ss_hot` and `--out build/datasheet/noise_ss` | build/datasheet/noise_ss |
| D6 | the same with `--corner ff_cold` and `--out build/datasheet/noise_ff` | build/datasheet/noise_ff |
| D7 | `signoff sim bench/datasheet.toml datasheet_power --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet/power` | build/datasheet/power |
| D8 | `signoff sim signoff/channel.toml channel --corner tt --samples 0 -j 1 --out build/datasheet/channel_tt` | build/datasheet/channel_tt |
| D9 | `signoff sim signoff/channel.toml linearity --corner tt --samples 0 -j 1 --out build/datasheet/linearity_tt` | build/datasheet/linearity_tt |
| D10 | `signoff sim signoff/channel.toml jitter --corner tt --samples 0 -j 1 --out build/datasheet/jitter_tt` | build/datasheet/jitter_tt |
| D11 | `signoff sim bench/datasheet.toml datasheet_second_pulse --corner tt --samples 0 -j 1 --out build/datasheet/second_pulse_tt` | build/datasheet/second_pulse_tt |
| D12 | `signoff sim bench/datasheet.toml datasheet_threshold --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1 --out build/datasheet/threshold_corners` | build/datasheet/threshold_corners |
| D13 | `signoff sim bench/datasheet.toml datasheet_threshold --corner tt --samples 16 -j 2 --out build/datasheet/threshold_mismatch` | build/datasheet/threshold_mismatch |
| D14 | `signoff sim bench/datasheet_rc.toml datasheet_threshold --corner tt --samples 0 --out build/datasheet/threshold_rc_tt` | build/datasheet/threshold_rc_tt |
| M1 | `signoff sim signoff/channel.toml model --corner tt --out build/model/record`, the model bench of CI at tt, made by `make datasheet` | build/model/record |
| M2 | `make spectrum-long` (100,000 events from a model run at tt) and `make model-linearity` | build/model/record |

D1 to D13 are in the extracted C view and D14 in the extracted RC view. In the `--at temp` runs the corner keeps its process, supply and passives and only the temperature moves, so the ss run at -20 C is the ss_cold corner and the ff run at -20 C is ff_cold. `bench/datasheet.toml` is a short configuration that includes `signoff/channel.toml` and adds three datasheet benches: the decks `bench/datasheet_second_pulse.sp` and `bench/datasheet_threshold.sp`, and the power bench at every corner (the power rows judge tt alone). It also runs `bench/idle.sp`, the idle levels that the amplifier's design notes compare. It holds no row of its own, and D13 draws the same 16 fixed seeds as CI. `bench/datasheet_rc.toml` includes `signoff/cfa_tia.toml` and adds the threshold deck, for D14, and the idle deck. The plots come from `python3 -m measure.plots datasheet` on the folders above.

## Results against the specification

Every row of the specification, from the last full CI run (run CI) unless the run column says otherwise. Limits are the specification's. "Corners" is the range over tt, ss_hot, ss_cold and ff_cold, with the corner at each end where the run gave it. A stretch row is printed and gates nothing.

| Row | Limit | tt | Corners or samples | Status | View | Run |
|---|---|---|---|---|---|---|
| zt_high, transimpedance, high range | 1700 to 2300 ohm | 1975 | 1766 (ff_cold) to 2219 (ss_hot) | met | extracted C | CI |
| zt_low, transimpedance, low range | 212.5 to 287.5 ohm | 244.1 | 218.2 (ff_cold) to 277.2 (ss_hot) | met | extracted C | CI |
| zt_high_mismatch | 1700 to 2300 ohm | | 1970 to 1987 (16 samples) | met | extracted C | CI |
| zt_low_mismatch | 212.5 to 287.5 ohm | | 242.3 to 246.1 (16 samples) | met | extracted C | CI |
| bw_high, -3 dB bandwidth, high range | at least 80 MHz | 112 | 86.3 (ss_hot) to 137 (ff_cold) | met | extracted C | CI |
| bw_high_stretch | at least 150 MHz | 112 | at most 137 (ff_cold) | missed (stretch) | extracted C | CI |
| peaking_high | at most 1 dB | 0.07 | up to 0.20 (ff_cold); drawn amplifier with its rc extraction 0.19 at tt, up to 0.47 (ff_cold, bench amplifier_ac) | met | extracted C; extracted RC | CI |
| peaking_low | at most 1 dB | 0.00 | up to 0.38 (ff_cold) | met | extracted C | CI |
| noise, output rms over the SPE peak, high range (.noise estimate) | at most 3% | 0.97 | up to 1.11 (ss_hot) | met | extracted C | CI |
| jitter, sigma at half a photoelectron (.noise estimate over slope) | at most 50 ps | 17.8 | 13.9 (ff_cold) to 24.0 (ss_hot) | met | extracted C | CI |
| jitter_stretch | at most 25 ps | 17.8 | up to 24.0 (ss_hot) | met (stretch) | extracted C | CI |
| linearity, held peak 1 to 8 PE, low range | at most 3% | 1.65 | tt only | met | extracted C | CI, D9 |
| power_high | at most 18 mW at tt | 17.74 | tt only (see Power) | met | extracted C | CI, D7 |
| power_low | at most 18 mW at tt | 17.76 | tt only (see Power) | met | extracted C | CI, D7 |
| function_tt, timing pulses, 1 PE high and 8 PE low | exactly 2 | 2 | tt only | met | extracted C | CI, D8 |
| function | exactly 2 | 2 | 2 at every corner | met | extracted C | CI |
| function_mismatch | exactly 2 | | 2 in all 16 samples | met | extracted C | CI |
| hold_high_tt, held over `vout` peak, 1 PE high range | 0.7 to 1.1 | 0.844 | tt only | met | extracted C | CI, D8 |
| hold_high | 0.7 to 1.1 | 0.844 | 0.804 (ss_hot) to 0.893 | met | extracted C | CI |
| hold_low_tt, held over `vout` peak, 8 PE low range | 0.7 to 1.1 | 0.833 | tt only | met | extracted C | CI, D8 |
| hold_low | 0.7 to 1.1 | 0.833 | 0.782 (ss_hot) to 0.887 | met | extracted C | CI |
| reset_tt, held output after reset | at most 3% | 0.08 | tt only | met | extracted C | CI, D8 |
| reset | at most 3% | 0.08 | up to 0.10 (ss_hot) | met | extracted C | CI |
| stability_high, phase margin, double injection | at least 45 deg | 61.4 | from 59.0 (ff_cold) | met | extracted C | CI |
| stability_low | at least 45 deg | 63.2 | from 59.9 (ff_cold) | met | extracted C | CI |
| stability_stretcher, worse of armed and tracking | at least 45 deg | 59.9 | from 57.0 (ff_cold) | met | extracted C | CI |
| startup, settling after a supply ramp and a range change | at most 5 us | 1.01 | 1.005 to 1.008 | met | extracted C | CI |
| model_agreement, SPE peak of the model against the transistors | at most 10% | 3.07 | 1.93 (ff_cold) to 5.37 (ss_hot) | met | model against extracted C | CI |
| spectrum, valley over second peak, mean of 3 photons | at most 0.5 | 0 | 0 at every corner | met | model | CI |
| bw_high of the drawn amplifier alone | at least 80 MHz | 110 | 84.5 (ss_hot) to 134 (ff_cold) | met, SIGNOFF PASS | extracted RC | CI |
| linearity, held peak 1 to 8 PE, low range, whole channel around the drawn amplifier | at most 3% | 1.29 to 1.30 | tt only | met, SIGNOFF PASS | extracted RC | CI |

The .noise estimates of the noise and jitter rows include the thermal noise of the 1 kohm state resistor in the bench SiPM model's firing branch, which a quiescent cell does not make, so they overstate the channel's own noise.

The drawn amplifier alone reads 1985 / 246.5 ohm at tt and 1776 to 2228 / 220.6 to 279.5 ohm over the corners (high / low range, extracted RC, run CI). That is the channel figure plus the feedback wiring that the capacitance-only extraction leaves out. The linearity row of the drawn amplifier's configuration runs the linearity deck of the channel around the rc extraction, with the other four blocks as schematics. There the wiring reaches the idle level that the comparator's replica must match, and one photoelectron holds 8.18 mV with one timing pulse.

### Rows of the project

These rows are the project's own, on the same view and run (extracted C, run CI, at the four corners unless stated). Their limits are the project's.

| Row | Limit | Figure | Status |
|---|---|---|---|
| missed, photons with no timing pulse | 0 | 0 at every corner (D8: 0 at tt) | met |
| dark_edges, edges outside the photon windows and the range change | 0 | 0 at every corner (D8: 0 at tt) | met |
| single_low_mismatch, one pulse for one low-range PE at 3 uA, 16 samples | exactly 1 | 1 in 11 samples, 0 in 5 | open, offset of the replica against the amplifier (comparator note) |
| single_low_hold_mismatch, held ratio of the same | 0.7 to 1.1 | 0.80 to 0.87 in 11 samples, the other 5 hold nothing | open, as above |
| startup_pulses, one low-range PE after start-up and a range change | exactly 1 | 1 at every corner | met |
| startup_hold | 0.7 to 1.1 | within the limit at every corner | met |
| range_to_low_pulses, one PE after a change to the low range and a reset | exactly 1 | 1 at every corner | met |
| range_to_low_hold | 0.7 to 1.1 | within the limit at every corner | met |
| range_to_high_pulses | exactly 1 | 1 at every corner | met |
| range_to_high_hold | 0.7 to 1.1 | within the limit at every corner | met |
| large_high_fewest and large_high_most, 1 to 30 PE high range at 23.5 and 10 uA | exactly 1 per event | 1 at every corner | met |
| large_low_fewest and large_low_most, 1 to 60 PE low range at 3 uA | exactly 1 per event | 1 at every corner | met |
| hold_flat_1pe and hold_flat_8pe, time from which `vhold` stays within 1% of its value at 1 us | at most 50 ns | 8.3 to 37.1 ns over the corners, both rows | met |
| model_bw_high, bandwidth of the fitted model with the SiPM and the channel's load, high range | at least 80 MHz | 108 at tt, 83.3 (ss_hot) to 132 (ff_cold) | met |
| model_peak_high, peaking of the same | at most 1 dB | 0.37 at tt, up to 0.67 (ff_cold) | met |
| kick_after_pulse, move of `vref` after a timing pulse | at most 0.3 mV | at most 0.015 mV | met |
| kick_after_range, move of `vref` after a range change | at most 0.3 mV | 0.007 to 0.019 mV | met |
| spe_charge, area of `vout` over charge times transimpedance | 98 to 102% | 99.8% | met |
| linearity_1pe_pulses, timing pulses for one low-range PE in the linearity run around the rc extraction (extracted RC, tt) | exactly 1 | 1 | met |

The CI summary gives no separate figure for the held ratios of the start-up and range-change rows. It states that they are met at every corner.

## Temperature: transimpedance and SPE peak

The headline of the channel is a single-photoelectron response that holds over temperature without trimming. The temperature was swept from -20 to 85 C at each process corner, with the supply and passives of that corner held (runs D1 to D6, extracted C). The SPE peak is the depth of `vout` below idle for one photoelectron in the high range at 23.5 uA, as printed by the noise bench (`spe_peak_mv`).

| Process, supply, passives | Temperature (C) | zt high (ohm) | zt low (ohm) | SPE peak (mV) | bw high (MHz) | noise (% of SPE peak) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, typical | -20 | 1960.2 | 241.96 | 78.85 | 111.6 | 0.899 |
| tt, 3.3 V, typical | 27 | 1975.2 | 244.08 | 78.25 | 112.2 | 0.974 |
| tt, 3.3 V, typical | 85 | 1998.8 | 247.38 | 77.14 | 111.2 | 1.064 |
| ss, 2.97 V, wcs (ss_cold) | -20 | 2173.6 | 270.46 | 72.32 | 87.9 | 0.946 |
| ss, 2.97 V, wcs | 27 | 2191.4 | 273.13 | 71.38 | 87.8 | 1.019 |
| ss, 2.97 V, wcs (ss_hot) | 85 | 2218.9 | 277.22 | 69.85 | 86.3 | 1.105 |
| ff, 3.63 V, bcs (ff_cold) | -20 | 1765.7 | 218.16 | 83.90 | 136.7 | 0.857 |
| ff, 3.63 V, bcs | 27 | 1778.1 | 219.78 | 83.03 | 135.6 | 0.932 |
| ff, 3.63 V, bcs | 85 | 1797.9 | 222.38 | 81.63 | 132.2 | 1.022 |

Temperature coefficients are the slope of a least-squares line through the three temperatures, over the line's value at 27 C.

| Process | zt high (ppm/K) | zt low (ppm/K) | SPE peak (ppm/K) |
|---|---|---|---|
| tt | +187 | +212 | -209 |
| ss | +197 | +236 | -332 |
| ff | +173 | +183 | -263 |

- The transimpedance follows the rppd's own coefficient (about 170 ppm/K), and the range gates add a little more in the low range, where their share of the gain is larger.
- The SPE peak moves the other way, by 2.2% (tt) to 3.5% (ss) from -20 to 85 C. The fast part of the pulse is set by the SiPM's quench charge against the compensation, not by the feedback resistor.
- Over process the SPE peak spans 69.8 mV (ss_hot) to 83.9 mV (ff_cold), -11% and +7% from tt. The rppd and cap_cmim corners set most of this, and temperature adds at most 3.5%.
- Under mismatch the high-range transimpedance has a sigma of 4.4 ohm at tt and 27 C (16 samples, run CI).

![Drift with temperature](plots/athermal.png)

## Curves

Transimpedance in both ranges at the four corners (runs D1 to D3, extracted C).

![Transimpedance per corner](plots/transimpedance_corners.png)

One photoelectron at `vout`, high range, at the four corners (runs D4 to D6, extracted C). The waveforms are the transient part of the noise bench (`noise_spe.raw`).

![SPE response per corner](plots/spe_corners.png)

Held peak for 1 to 8 photoelectrons in the low range at tt, read 300 ns after each photon with reset between (run D9, extracted C). The held amplitudes are 8.45 mV at 1 PE and 65.31 mV at 8 PE, with the largest deviation from the fitted line 1.65%.

![Held peak linearity](plots/linearity.png)

The channel bench at tt, one photoelectron in the high range and eight in the low range (run D8, extracted C).

![Channel bench events](plots/channel_events.png)

Spectrum of the pulse peak at `vout` at a mean of 3 photons, with 2% spread in R_Q and 0.5% in breakdown, from the model fitted at tt (run M1, model). The channel's noise is added as a Gaussian of the rms from .noise (0.76 mV at tt), which is an estimate and includes the bench SiPM model's firing-cell state resistor. Bins are 3.0 mV (a 25th of a photoelectron) and the curve is smoothed over 3 bins. The noise is about 1% of a photoelectron, so no event falls between the peaks at any corner. The 100,000-event record (run M2) gives the same: peaks at 77.2 and 149.9 mV, valley ratio 0.

![Photoelectron spectrum on the model](plots/spectrum.png)

Layout of `cfa_tia`, drawn from the kit's PCells by the layout script (306 x 394 um).

![Layout of cfa_tia](plots/cfa_tia_layout.png)

## Area

Only `cfa_tia` is drawn. Its area is 1.2041e5 um^2 (`cfa_tia.area_um2` of the drawn amplifier's sign-off). The other four blocks are not drawn, so their areas below are estimates. `python3 -m measure.area` sums W x L of every MOS, rppd and cap_cmim in each cell file. The overhead factor 6.15 is the drawn `cfa_tia` over its own device sum. That amplifier carries a wide channel of Metal3 trunks between its transistor rows and its passives, so the factor overstates blocks made mostly of capacitors. The second estimate counts cap_cmim at 1.3 times its plate area (an assumed packing with spacing) and the rest at 6.15.

| Block | MOS W x L (um^2) | rppd (um^2) | cap_cmim (um^2) | Device sum (um^2) | Area at 6.15 (um^2) | Area with packed caps (um^2) |
|---|---|---|---|---|---|---|
| bias_mirror | 608 | 926 | 32547 | 34081 | 210000 (estimate) | 52000 (estimate) |
| cfa_tia | 2694 | 2471 | 14402 | 19567 | 120410 (drawn) | 120410 (drawn) |
| le_comparator | 972 | 864 | 343 | 2179 | 13400 (estimate) | 11700 (estimate) |
| peak_stretcher | 816 | 207 | 14532 | 15555 | 95700 (estimate) | 25200 (estimate) |
| adc_follower | 316 | 0 | 0 | 316 | 1950 (estimate) | 1950 (estimate) |
| Channel | | | | 71698 | 441000 (estimate) | 211000 (estimate) |

The channel's area is therefore about 0.21 to 0.44 mm^2, of which 0.12 mm^2 is drawn. About 60% of the bias mirror's capacitance is the 29 pF of supply decoupling, and most of the stretcher's is its 16 pF Miller capacitor.

## Power

Idle supply power in each range, from the power bench (run D7, extracted C). The specification states power at tt only, where the limit is 18 mW. The other corners are given for the board supply.

| Corner | High range (mW) | Low range (mW) | Supply current (mA) |
|---|---|---|---|
| tt, 3.3 V | 17.74 | 17.76 | 5.38 |
| ss_hot, 2.97 V | 15.74 | 15.76 | 5.30 |
| ss_cold, 2.97 V | 14.99 | 15.01 | 5.05 |
| ff_cold, 3.63 V | 20.04 | 20.05 | 5.52 |

The tt figures agree with run CI (17.74 and 17.76 mW). At ff_cold the channel draws 20.0 mW, above the figure that the specification sets at tt.

## Operation

### Power-up and range change

- Hold `reset` asserted while the supply ramps and for at least 1 us after it reaches its final value. In the start-up bench the supply ramps over 1 us with reset held until 2 us, and every output stays within 2 mV of its final idle value from 1.01 us after the end of the ramp and after the range change that follows (row startup).
- To change the range, assert `reset` before the change and keep it asserted until at least 0.5 us after it. The switching is over about 250 ns after the pin edge at tt. A change to the low range moves `vout` by up to +18.3 mV at tt, and at ss_hot it gave one `tpulse` edge (run CI). Edges in that time are not photons.
- The channel bench changes the range at 800 ns with reset released and counts `tpulse` edges from 800 to 1000 ns as `range_glitches`. At tt it reads 0 (run D8). After the change and a 50 ns reset, one photoelectron is counted and held at every corner (rows range_to_low and range_to_high).

### Threshold

The threshold current is drawn out of the `threshold` pin. It sets the depth below idle `vout` at which the comparator fires, through two rppd segments drawn like the 2 kohm feedback path and the replica's output resistance. The depth per uA is the same in both ranges, but a low-range photoelectron is 8 times smaller, so a setting for the high range is about 8 photoelectrons deep in the low range.

The depth per uA and the static fire point come from a DC sweep of the pin current from 50 to -50 uA in 0.5 uA steps with reset held and no photon (`bench/datasheet_threshold.sp`, run D12, extracted C). The fire point is the pin current at which `tpulse` rises, read to the sweep step.

| Corner | Depth per uA, both ranges (mV) | Depth at 23.5 uA (mV) | SPE peak, high range (mV) | 23.5 uA in high-range photoelectrons | Fire point, high / low range (uA) |
|---|---|---|---|---|---|
| tt | 2.190 | 51.5 | 78.25 | 0.66 | 0.77 / 0.77 |
| ss_hot | 2.457 | 57.8 | 69.85 | 0.83 | 1.25 / 1.25 |
| ss_cold | 2.383 | 56.0 | 72.32 | 0.77 | 0.75 / 0.75 |
| ff_cold | 1.967 | 46.2 | 83.90 | 0.55 | 0.80 / 1.29 |

The depth per uA follows the rppd corner and is deepest at the wcs corners, where the SPE peak is lowest, so one setting spans 0.55 to 0.83 of a high-range photoelectron over the corners.

The same sweep around the rc extraction of the amplifier (run D14, tt) gives 2.190 mV per uA and a fire point of 0.77 uA in both ranges, as above, so the drawn amplifier's wiring leaves the threshold where the capacitance-only view puts it.

![Threshold depth](plots/threshold.png)

A threshold must clear two things: the noise at `vout` and the static error between idle `vout` and the point where the comparator fires.

- Noise. `vout` carries 0.68 to 0.83 mV rms in the high range over the corners and temperatures (runs D4 to D6, .noise estimate from 10 kHz to 10 GHz, which includes the thermal noise of the bench SiPM model's firing-cell state resistor and so overstates the channel's own noise), and the preamp adds 0.36 mV rms referred to its input at tt (run D10). Their rms sum is 0.84 mV at tt, so a depth of 5 sigma is about 4.2 mV.
- Static error at the nominal corners. With no mismatch the comparator fires once the pin current falls below 0.75 to 1.29 uA (table above), so it fires 1.6 to 3.1 mV before `vout` reaches the threshold node. Part of this is deliberate: a 3 uA current in the comparator's preamp moves its fire point about 2 mV above the pin node, so the 3 uA low-range setting acts near half a low-range photoelectron (Leading-edge comparator and bias mirror, Design).
- Static error under mismatch. Over the 16 fixed-seed samples at tt (run D13) the fire point spreads from -6.73 to +5.77 uA in the high range and -3.73 to +2.27 uA in the low range, which is -14.9 to +12.7 mV and -8.2 to +5.0 mV of depth (sigma 6.5 and 3.5 mV). The depth per uA stays within 2.18 to 2.21 mV. The error is the sum of idle `vout` against the comparator's replica, the preamp offset and the later stages; in the high range the amplifier's mirror mismatch, times the 2 kohm feedback resistor, adds to the first part.

The smallest usable threshold rests on the mismatch, not on the noise. It is the largest fire point over the samples plus five noise sigma, 5.77 uA + 4.2 mV / 2.19 mV per uA, or about 7.7 uA (16.8 mV nominal at tt) in the high range, and 2.27 uA + 1.9 uA, or about 4.2 uA (9.2 mV nominal), in the low range. At those settings the 16 samples give 4.2 to 32 mV and 4.2 to 17.5 mV of depth, the shallowest at five noise sigma by construction.

| Range | Smallest threshold | Depth over the 16 samples | In photoelectrons at tt |
|---|---|---|---|
| high | about 7.7 uA | 4.2 to 32 mV | 0.05 to 0.41 of 78 mV |
| low | about 4.2 uA | 4.2 to 17.5 mV | 0.4 to 1.8 of 9.8 mV |

- In the high range the benches' 23.5 uA sits well above this. The 16 samples cover only about two sigma of the static error. A threshold meant for every part should put four sigma of static error (26 mV) and five noise sigma above the mean fire point (-0.19 uA), or about 13.6 uA at tt. The deepest of the 16 samples then sits at 45 mV, 0.58 of a photoelectron.
- In the low range no setting counts single photoelectrons in every sample while it stays five noise sigma deep, because the static error (sigma 3.5 mV, a 13 mV spread over 16 samples) is of the size of one low-range photoelectron (9.8 mV, from the 8 PE pulse of run D8). The low range is for bursts of a few photoelectrons and more.

The benches run at 23.5 uA in the high range (51.5 mV at tt, 0.66 of a photoelectron) and at 3 uA in the low range. The low-range setting misses one photoelectron in 5 of 16 mismatch samples (rows single_low_mismatch and single_low_hold_mismatch, open), and over the 16 samples it acts 1.6 to 14.9 mV below idle (run D13): the earliest sample sits inside the noise and the deepest below a photoelectron.

### Reading vhold

`vhold` idles at about 2.28 V at tt and falls by the held amplitude. The held ratio is 0.78 to 0.89 of the `vout` depth over the corners (rows hold_high and hold_low). Sample `vhold` from 50 ns after the photon, or after the rising edge of `tpulse` plus 50 ns. From that time until 1 us it stays within 1% of its value at 1 us at every corner (earliest flat time 8.3 to 37.1 ns, rows hold_flat_1pe and hold_flat_8pe). Then assert `reset` for at least 50 ns. The reset leaves at most 0.10% of a one-photoelectron held amplitude (row reset).

### A second photon within the hold

The stretcher holds the first event after a reset and ignores later ones until the next reset, whatever their size. The bench runs one photoelectron followed by three photoelectrons 100 ns later, and the reverse order, with no reset between the two, in the high range at 23.5 uA (`bench/datasheet_second_pulse.sp`, run D11, tt, extracted C). Each count alone is run as well, with reset between the groups. `vhold` is read 90 ns after the first photon and 400 ns after the second, and 400 ns after a photon alone.

| Sequence | Held 90 ns after the first photon (mV) | Held 400 ns after the second photon (mV) | First count alone (mV) |
|---|---|---|---|
| 1 PE, then 3 PE | 66.47 | 66.22 | 66.19 (1 PE) |
| 3 PE, then 1 PE | 204.07 | 203.44 | 203.45 (3 PE) |

`vhold` therefore shows the first event, within 0.05% of that event alone, not the larger one. The second photon still gives its own `tpulse` edge 100 ns after the first, so it is counted. While the second pulse passes, `vhold` dips briefly by 20.0 mV (3 PE arriving) or 5.3 mV (1 PE arriving) and comes back within 1% of the held value about 121 ns (3 PE) or 8.1 ns (1 PE) after the second photon (read from the waveform of run D11 against the value 400 ns after the second photon). An ADC sample taken in that time reads low.

![Second photon within the hold](plots/second_pulse.png)

## Open items

- The rows single_low_mismatch and single_low_hold_mismatch are open: 5 of 16 samples miss one low-range photoelectron at 3 uA. The comparator's auto-zero was reviewed and not built, and four recorded attempts at the devices reached 16 of 16 once, with a design that missed other rows (Leading-edge comparator and bias mirror, Failures and fixes).
- The stretch rows: bandwidth reaches 137 MHz at most against 150 MHz, and jitter is met at every corner.
