# Whole-channel notes

## Design

`cells/sipm_channel.spice` wires the five cells. The amplifier's feedback paths end on the port `fb` and the stretcher's inverting input is the port `sense`. `sipm_channel` joins them to `vout` and `hold`, so that the stability bench can break both loops there.

| Instance | Cell | Connection in the channel |
|---|---|---|
| xbias | bias_mirror | `ibias` in, `vref` and `vref_thr` out, one NMOS and one PMOS line for each block |
| xtia | cfa_tia | `anode`, `vref`, `range_high`, `vout` and `fb` both on `vout`, lines `vbn_tia` and `vbp_tia` |
| xcomparator | le_comparator | `vout` against `vref_thr` and the `threshold` pin, `tpulse` out, lines `vbn_cmp` and `vbp_cmp`, replica on `vbn_tia` and `vbp_tia` |
| xstretcher | peak_stretcher | `vout` in, `tpulse` as trigger, `reset`, `hold` and `sense` both on `hold`, lines `vbn_str` and `vbp_str` |
| xfollower | adc_follower | `hold` in, `vhold` out, lines `vbn_str` and `vbp_str` |

Each block has its own pair of bias lines from a cascoded local leg of `bias_mirror`, so a block that switches does not move `vref` or another block. The comparator's replica takes the amplifier's lines, so that it follows the amplifier's input stage under mismatch (Design review of the channel, Review of the port and bias change, P-1).

Every bench of `signoff/channel.toml` drives the channel from the bench SiPM (400 microcells, of which the firing ones are lumped in branches) through the same board parts (`bench/board_parts.spice`, `bench/fixture.spice`):

| Board part | Value |
|---|---|
| supply lead | 0.5 ohm from the supply source |
| bias and threshold pins | 20 uA into `ibias` and the threshold current out of `threshold`, each with 100 Mohm of source resistance |
| range and reset pins | driven through 500 ohm |
| loads | 50 fF on `vout`, 2 pF on `vhold`, 50 fF on `tpulse` |
| SiPM cathode | 32.35 V through 100 ohm, with 1 nF to ground |
| anode protection | a diode to ground and one to a 3.3 V rail, each with 10 ohm, off in use |

The simulator settings are shared by every configuration of the channel (`signoff/cells.inc.toml`): reltol=1e-4, gear integration, a 1 Tohm shunt on every node (1.4 pA at the anode) and a fallback transient operating point stepping 1 ns. `bench/nodeset.spice` starts `tpulse` low and `vout` and `anode` at 1.35 V and sets gminfactor=2. Every deck drives reset and the range pin through the operating point, so the arm latch starts clear. The stability bench carries hints on the named nodes of all five blocks as well (see the failures below), and those hints stay in `bench/stability.sp`. If a block's internal nodes are renamed, its hints there must follow.

The amplifier is simulated from its capacitance-only extraction in every channel bench, and the other four blocks from their schematics.

## Current figures

`bench/channel.sp` fires one photoelectron in the high range at 300 ns, resets at 600 ns and reads the residue at 750 ns, changes to the low range at 800 ns, resets at 1000 ns and fires eight photoelectrons at 1300 ns, with the 23.5 uA threshold (the last whole `make test` run on the project, run `final`, extracted amplifier, comparator with its enlarged preamp pair).

| channel | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| timing pulses | 2 | 2 | 2 | 2 | exactly 2 |
| missed photons / dark edges | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| hold_high / hold_low | 0.844 / 0.833 | 0.804 / 0.782 | 0.893 / 0.887 | 0.891 / 0.884 | 0.7 to 1.1 |
| reset residue (%) | 0.083 | 0.099 | 0.003 | 0.065 | at most 3 |
| `vout` peak, 1 PE high / 8 PE low (mV) | 78.3 / 78.0 | 69.9 / 68.0 | 72.4 / 72.0 | 84.0 / 86.2 | |

The loop figures come from the stability bench of the same run.

| stability | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| amplifier phase margin, high / low range (deg) | 61.4 / 63.2 | 62.9 / 68.0 | 65.1 / 68.2 | 59.0 / 59.9 | at least 45 |
| stretcher phase margin, tracking / armed (deg) | 60.8 / 59.9 | 64.3 / 61.7 | 59.3 / 59.5 | 57.0 / 57.4 | at least 45 |
| stretcher gain margin, armed (dB) | 17.8 | 19.5 | 16.2 | 16.3 | |

The moves of `vref` and the charge read at `vout` come from the bias_kick bench of the last whole `make test` run on the project (run `final`; extracted amplifier, drawn with `vref` between the supply trunks, comparator with its enlarged preamp pair).

| bias_kick | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| move of `vref` after a range change (mV) | 0.0119 | 0.0070 | 0.0075 | 0.0192 | at most 0.3 |
| move of `vref` after a pulse (mV) | 0.0152 | 0.0154 | 0.0141 | 0.0147 | at most 0.3 |
| SPE charge read from `vout` (%) | 99.76 | 99.77 | 99.76 | 99.77 | 98 to 102 |

The block figures (transimpedance, bandwidth, range change, hold timing) are in the notes of each block. The remaining rows come from `signoff run signoff/channel.toml` in run `final` (extracted amplifier), as in athermal-sipm-frontend, Results:

| Row | tt | Over the corners or samples | Limit |
|---|---|---|---|
| noise over the SPE peak, high range (.noise estimate, %) | 0.97 | up to 1.11 (ss_hot) | at most 3 |
| jitter sigma at half a photoelectron (.noise estimate, ps) | 17.8 | 13.9 (ff_cold) to 24.0 (ss_hot) | at most 50 |
| held peak linearity, 1 to 8 PE low range (%) | 1.65 | tt only | at most 3 |
| power, high / low range (mW) | 17.74 / 17.76 | tt only | at most 18 |
| timing pulses, 1 PE high range and 8 PE low range | 2 | 2 at every corner and in all 16 samples | exactly 2 |
| settling after a supply ramp and a range change (us) | 1.01 | 1.005 to 1.008 | at most 5 |
| one pulse per event, 1 to 30 PE high, 1 to 60 PE low | 1 | 1 at every corner | exactly 1 |
| one low-range photoelectron at 3 uA under mismatch | | 11 of 16 samples give one pulse | exactly 1 |

## Failures and fixes

- **No operating point for the whole channel.** The first `tia_ac` run (schematic, `signoff sim` at tt) failed in Newton, gmin stepping and source stepping, and the fallback transient operating point then stopped with "timestep too small". Each block converged alone, and removing either the comparator or the stretcher made the channel converge, so the two bistable parts let Newton wander between their states. The log also showed a singular matrix between the two rppd segments of the 2 kohm path, where the rppd model loses its conductance far outside its range. A nodeset of `tpulse`, `vout` and `anode`, the 1 Tohm shunt on every node and a 1 ns step for the fallback transient brought all 16 mismatch samples of `tia_ac` to an operating point, where 7 had failed.
- **A ramped transient operating point gave a wrong state.** ngspice's `optran` with its supply ramp ended with `vref` at 0.3 V on some mismatch samples, against 1.26 V from Newton and from a real 1 us power-up of the same sample (hand ngspice runs, tt, mismatch sample 1). The ramp is not used.
- **The fallback transient stepped the SiPM by 32 V.** Some mismatch samples and ss_cold still failed, with "trouble with node anode" and then "trouble with node vcathode#branch" (hand ngspice runs of the signoff decks). The fallback starts with every capacitor empty, so the ideal 32.35 V cathode source put its full step across the SiPM capacitance and drove the anode towards 27 V. The anode protection diodes and the 100 ohm, 1 nF cathode filter keep the anode within a diode drop of the rails and charge the cathode in about 0.1 us, and every corner and sample converged.
- **Transient fallback in the landed channel.** After the block lines were added, Newton and gmin stepping failed at tt and 17 of 64 mismatch samples fell back to the transient operating point, some with the arm latch set (Design review of the channel, Review of the port and bias change, P-6, and Review of the first landing, C6). gminfactor=2 and driving reset and the range pin through the operating point brought every bench but the stability bench to an operating point without the fallback. In the runs of these notes `tia_ac`, `channel`, `range_change` and `hold_timing` reach it by dynamic gmin stepping at every corner.
- **Armed stretcher without a DC start.** Before its hints, the stability bench's armed runs reached no Newton operating point at any corner (`signoff sim signoff/channel.toml stability --corner CORNER --samples 0`, extracted amplifier). At tt and ss_hot gmin stepping failed and source stepping completed (3 runs, none failing at tt once the comparator's preamp got its cross-coupled loads). At ss_cold and ff_cold they fell back to the transient (3 runs, and 7 of 10 at ss_cold with the cross-coupled loads). Armed, the stretcher's OTA is an integrator in a loop whose DC gain is estimated near 1e9, so its first stage is linear only within microvolts, yet a DC sweep of the reset pin from tracking into armed followed the state. In hand runs at ss_cold, hints on the bias lines alone, then on `vref`, `hold` and the stretcher's nodes, and exact hints on the stretcher, on the bias and the amplifier, or on every block but the amplifier or but the comparator all fell back. Only hints on every named node of all five blocks converged by Newton. The kept hints are the means over the four corners of the tracking-state operating point (high range, reset asserted), given from `vdd` for nodes a fixed drop below the supply, and no hint is more than 0.2 V off at any corner (widest spreads 0.40 V at `gn` and its replica, 0.34 V at `vhold` and 0.29 V at `vref`). The loop figures did not move (armed margin at ss_cold 59.55 deg from Newton against 59.52 deg from the fallback).
- **Line hints in the shared nodeset.** With the ten line hints in bench/nodeset.spice, `tia_ac` and `channel` kept their gmin-stepping operating points, but the range-change bench at tt stopped in its first transient ("Timestep too small" at 1.539 us, at the anode clamp diode) although its operating point agreed to every printed digit. Without the hints it passed (`signoff sim signoff/channel.toml range_change --corner tt --samples 0`, extracted amplifier), so that transient turns on differences below about 10 uV. The hints stay in bench/stability.sp only.
- **Reset kicked the reference.** With the first stretcher, asserting reset drove `hold` to about 1.97 V, because the 100 uA armed current went back into `hold` while the OTA was held off and the reset switch tied `hold` to `vout` (whole channel, `signoff sim` at tt, schematic). `vout` rose by 29 mV, `vref` followed by 10 mV and took about 300 ns to settle through its 13.5 kohm and 5 pF, and the reset residue was 5.3%. The rebuilt stretcher steers 20 uA of its own standing current into `hold` and has no switch to `vout`, and a clamp on its follower node keeps its sources out of triode (Peak stretcher and ADC follower, Failures and fixes).
- **Latch timing moved the held peak.** The same run gave 6.0% linearity in the low range (21.6 mV held at one photoelectron, then steps of 9.5 to 11.6 mV), because the comparator took 1.0 to 1.9 ns to fire and the latch kick of -6 to -10 mV landed on `hold` with a size that depended on the count. The rebuilt stretcher is a peak detector before the latch sets (Held-peak linearity).
- **Kicks through the shared bias lines.** After a timing pulse `vref` and the anode swung about -2 mV and +2.5 mV over 200 ns, and a range change moved `vref` about 3 mV for 0.3 to 0.8 us (Design review of the channel, Review of the first landing, C1). The path was the stretcher's swinging nodes on the shared `vbp`. Cascodes in the stretcher, a pair of lines for every block and the low-range compensation plate held at `vout` instead of `vref` brought the move after a pulse under 0.05 mV and the move after a range change to 0.21 to 0.31 mV (the layout entry below took the rest).
- **One mismatch sample sat on the threshold.** Mismatch sample 6 of `function_mismatch` counted 3 pulses (`signoff run`, tt, schematic), because about 20 uA of mirror mismatch in the amplifier's 647 uA output pair put idle `vout` 40 mV below the anode (1.3464 V against 1.3866 V) while the replica followed the anode. The threshold was then only about 4 mV below idle `vout`. Split and degenerated mirrors in the amplifier cut the spread of `vout` minus anode from 18.9 to 5.2 mV rms over 16 samples (worst case 9.4 mV), and every sample counts 2 pulses (cfa_tia design notes, Failures and fixes).
- **`vref` moved by a range change through the layout.** The row kick_after_range read 0.21 to 0.31 mV, 0.31 mV at ff_cold (`signoff sim signoff/channel.toml bias_kick --corner ff_cold --samples 0`, extracted amplifier). `vref` dipped from the pin edge on by about 4.8 fC while `low_off` ramped from the supply to ground, and the extraction held 1.32 fF between the `low_off` and `vref` trunks, 2.7 um apart over 90 um, with only 2 um stubs of `vbn` and `vbp` between them. Hand runs of a short copy of the bias_kick deck at ff_cold (range change at 1 us with its 200 ns reset, no photons, 100 ps steps, extracted amplifier) compared the fixes.

  | Attempt | Move of `vref` (mV) | Cost |
  |---|---|---|
  | as built | 0.310 | |
  | the 1.32 fF removed from the extraction | 0.027 | diagnosis only |
  | `vref` filter capacitor 5 pF to 10 pF (cap_cmim 82 by 82 um) | 0.228 | 3360 um2 more cap_cmim, twice the settling time of `vref` |
  | `vref` trunk between the `vss` and `vdd` trunks | 0.019 | none found |

  The layout script now draws `vref` between the supply trunks and `hiz` just right of `vdd`. `low_off` to `vref` fell to 0.087 fF, `vref` gained about 15 fF to `vdd`, and the drawn amplifier kept its bandwidth (82.0 MHz at ss_hot, `signoff run signoff/cfa_tia.toml`, SIGNOFF PASS). The rest (about 0.02 mV) comes from the reset asserted with the range change, the input buffer and the supply together, and was not split further.
- **bias_kick rows not measured.** Once the bench SiPM took its breakdown as a cell parameter, so that the model bench can step it, the bias_kick post found no breakdown in the deck, and its three rows gave no value at every corner (`make test` on the project). The bias_kick deck now sets the breakdown it fires at and passes it to its branches, and the post accepts cell parameters after the photon time.

## Open points

- One low-range photoelectron at the 3 uA threshold is missed in 5 of 16 mismatch samples, which also hold nothing. The comparator auto-zero was not built, and the attempts with the enlarged preamp pair are in the comparator's design note (Leading-edge comparator and bias mirror, Failures and fixes).
- The comparator and latch take 1.03 ns at ss_hot for a 95 mV step at 47 mV depth (comparator deck, schematic, signoff/pending) against the plan's 0.5 ns budget. The stretcher detects the peak before the latch, so it costs about 0.5 mV a ns, not the peak.
- The channel's transimpedance rows read low by the feedback wiring, because the channel benches simulate the capacitance-only extraction (cfa_tia design notes, Open points).
