# Whole-channel notes

The five blocks are wired by `sipm_channel` and driven from the bench SiPM in every bench. These notes keep the failures that showed up only once the blocks were joined.

## Failures and fixes

- **No operating point for the whole channel.** The first `tia_ac` run (schematic, `signoff sim` at tt) failed in Newton, gmin stepping and source stepping, and the default transient operating point then stopped with "timestep too small". With the blocks driven separately every block converged. Removing either the comparator or the stretcher made the channel converge as well, so the two bistable parts (the comparator's hysteretic inverters and the arm latch) let Newton wander between their states. The log also showed a singular matrix at the node between the two rppd segments of the 2 kohm path, where the rppd model loses its conductance far outside its range. We now give a `.nodeset` of `tpulse`, `vout` and `anode` in every deck (bench/nodeset.spice), put a 1 Tohm shunt on every node (1.4 pA at the anode), and let the fallback transient operating point step 1 ns instead of 100 ns. All 16 mismatch samples of `tia_ac` then converged, where 7 had failed.
- **A transient operating point with a supply ramp gave a wrong state.** ngspice's `optran` with its supply ramp ended with `vref` at 0.3 V on some mismatch samples, against 1.26 V from Newton and from a real 1 us power-up transient of the same sample (hand ngspice runs, tt, mismatch sample 1). We do not use the ramp.
- **Reset kicked the reference.** With the first stretcher, asserting reset at 600 ns drove `hold` to about 1.97 V, because the 100 uA armed current went back into `hold` while the OTA was held off and the reset switch tied `hold` to `vout` (whole channel, `signoff sim` at tt). `vout` rose by 29 mV, the anode and `vref` followed by 10 mV, and `vref` took about 300 ns to settle through its 13.5 kohm and 5 pF. The held idle level at 750 ns was then 5.6 mV off the one at 290 ns, a reset_pct of 5.3% against a limit of 3%. The rebuilt stretcher resets by steering 20 uA of its own standing current into `hold` and lets its loop stop `hold` at `vout`, with no switch to `vout`. A clamp on its follower node keeps the standing sources out of triode, so `vbp` no longer moves. reset_pct is now 0.3 to 1.2% over the corners (`signoff run`, schematic).
- **Latch timing moved the held peak.** The same run gave 6.0% linearity in the low range (held 21.6 mV at one photoelectron, then steps of 9.5 to 11.6 mV). The comparator takes 1.0 to 1.9 ns from crossing to `tpulse` at tt, so the arm latch set at or after the peak and its kick of about -6 to -10 mV landed on `hold` with a size that depended on the count. The rebuilt stretcher is a peak detector before the latch sets, and the latch only cuts a 0.5 uA armed current through a small switch. The attempts at the linearity row are kept in linearity.md.
- **The transient operating point stepped the SiPM by 32 V.** Some mismatch samples and ss_cold still failed their operating point, first with "trouble with node anode" and later with "trouble with node vcathode#branch" (hand ngspice runs of the signoff decks). The fallback transient starts with every capacitor empty, so the ideal 32.35 V cathode source put its full step across the SiPM capacitance in the first time step and drove the anode towards 27 V. A board diode pair at the anode (with 10 ohm in series) and a 100 ohm, 1 nF cathode filter now keep the anode within a diode drop of the rails and let the cathode charge in about 0.1 us. Every corner and sample then converged.
- **One mismatch sample sits on the threshold.** With every row met at the corners, mismatch sample 6 of `function_mismatch` counts 3 pulses (`signoff run`, tt, schematic). In that sample `vout` idles at 1.3464 V while the anode sits at 1.3866 V, because about 20 uA of mirror mismatch in the amplifier's 647 uA output pair flows through the 2 kohm feedback resistor. The replica follows the anode (1.3884 V), so the threshold is only about 4 mV below idle `vout`, less than the preamp's own offset, and `tpulse` is stuck or fires late. The amplifier's mirrors are now split into 20 instances each and degenerated with rppd, which cut the spread of `vout` minus anode from 18.9 to 5.2 mV rms over the 16 samples (worst case 9.4 mV), and every sample counts 2 pulses (`signoff run`, tt, schematic).

## Starting state of the stability bench

The stability bench takes a fresh operating point for each of its ten runs (two ranges of the amplifier loop, the stretcher loop while tracking and while armed, each by voltage and by current injection). Before the change below, the armed runs did not reach a Newton operating point at any corner (`signoff sim signoff/channel.toml stability --corner CORNER --samples 0`, extracted amplifier).

| Corner | Armed runs before | Every run after |
|---|---|---|
| tt | dynamic and true gmin stepping failed, source stepping completed (3 runs; none failed once the comparator's preamp got its cross-coupled loads) | Newton, no stepping |
| ss_hot | the same | Newton, no stepping |
| ss_cold | transient fallback (3 runs, and 7 of 10 runs once the comparator's preamp got its cross-coupled loads) | Newton, no stepping |
| ff_cold | transient fallback (3 runs) | Newton, no stepping |

Armed, the stretcher's OTA is an integrator inside a loop whose DC gain we estimate near 1e9, so its first stage is linear only within microvolts. Newton from the default start saturates that loop, and gmin and source stepping lose it too. A DC sweep of the reset pin from the tracking state into the armed state did follow it, so the armed state is a true DC solution that needs a better start.

We tried these starts on the armed operating point at ss_cold (hand ngspice runs of the stability deck):

- Hints on the six block lines and the four master lines alone: every run at ff_cold converged by dynamic gmin stepping, armed ones included, but at ss_cold the low-range runs and the armed runs fell back to the transient operating point.
- Adding `vref`, `hold` and the stretcher's loop nodes: tracking converged, armed still fell back.
- Exact values from the converged armed state, block by block: exact hints on the stretcher, or on the bias and the amplifier, or on everything but the amplifier or but the comparator, all fell back. Exact hints on every named node of all five blocks converged by Newton alone.
- The mean over the four corners of the tracking-state operating point, on every named node of all five blocks: Newton alone at ss_cold and ff_cold. Dropping the comparator's or the amplifier's hints from that set brought the fallback back.

The kept hints are those means (tracking state, high range, reset asserted, each corner converged by gmin stepping from the first hints). A node that sits a fixed drop below the supply is given from `vdd`, whichever of the two has the smaller spread. The widest spreads are 0.40 V (`gn` and its replica), 0.34 V (`vhold`) and 0.29 V (`vref`), so no hint is more than 0.2 V off at any corner. The latch, reset and range-gate nodes get no hint, since the sources set them. If a block's internal nodes are renamed, its hints in bench/stability.sp must follow, or they stop helping.

The loop figures did not move: the armed phase margin at ss_cold reads 59.55 degrees from the Newton operating point against 59.52 degrees from the transient fallback, and every other phase margin agrees to within 0.01 degree.

All hints, the block lines included, sit in bench/stability.sp, and bench/nodeset.spice is unchanged. With the ten line hints in bench/nodeset.spice, tia_ac and channel still took their operating points by dynamic gmin stepping at tt and ff_cold, as before. The range_change bench at tt, however, stopped in its first transient ("Timestep too small" at 1.539 us, trouble with the anode clamp diode) although its operating point agreed with the one without the hints to every printed digit. The same bench on a copy without the hints passed (`signoff sim signoff/channel.toml range_change --corner tt --samples 0`, extracted amplifier), so that transient at 1 ns steps turns on differences in its start below the printed digits (about 10 uV).

Loop figures from the Newton operating points (`signoff sim signoff/channel.toml stability --corner CORNER --samples 0`, extracted amplifier, schematic of the other blocks):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| phase margin, high range (deg) | 61.65 | 63.19 | 65.31 | 59.30 |
| phase margin, low range (deg) | 63.35 | 68.25 | 68.36 | 60.10 |
| phase margin, stretcher tracking (deg) | 60.79 | 64.29 | 59.26 | 57.04 |
| phase margin, stretcher armed (deg) | 59.88 | 61.68 | 59.55 | 57.44 |
| gain margin, stretcher armed (dB) | 17.82 | 19.52 | 16.26 | 16.32 |

Note that every transient run prints "Initial Transient Solution" above its operating point, fallback or not. The fallback shows as "Transient op started".

## Move of vref after a range change

The row kick_after_range (at most 0.3 mV) read 0.21 to 0.31 mV over the corners, 0.31 mV at ff_cold (`signoff sim signoff/channel.toml bias_kick --corner ff_cold --samples 0`, extracted amplifier). `vref` dips from the pin edge on, bottoms about 70 ns later and recovers with the 68 ns of its filter. The dip is a charge of about 4.8 fC, taken from `vref` while the low range's gate line `low_off` ramps from the supply to ground.

That charge goes through the wiring of the drawn amplifier. Its extraction holds 1.32 fF between `low_off` and `vref`, which is nearly all of the coupling from any range net into `vref` (the next, `low_on`, has 0.08 fF). Both are Metal3 trunks in the channel of the layout script, 2.7 um apart, and they run side by side over 90 um (y from 106 to 196 um). The two trunks between them, `vbn` and `vbp`, are only 2 um long, so they shield nothing.

Attempts, each a hand ngspice run at ff_cold of a short copy of the bias_kick deck (range change at 1 us with its 200 ns reset, no photons, 100 ps steps, extracted amplifier), largest move within 1.5 us:

| Attempt | Move of `vref` (mV) | Cost |
|---|---|---|
| as built | 0.310 | |
| the 1.32 fF from `low_off` to `vref` removed from the extraction | 0.027 | diagnosis only |
| `vref` filter capacitor 5 pF to 10 pF (cap_cmim 82 x 82 um) | 0.228 | 3360 um2 more cap_cmim, and twice the settling time of `vref` |
| `vref` trunk moved between the `vss` and `vdd` trunks (layout script on a copy) | 0.019 | none found |

What is left once the coupling is gone (about 0.02 mV) comes from the reset asserted with the range change, the input buffer and the supply together, and we did not split it further.

We took the fix in the layout. In the channel list of the layout script, `vref` moves from between `vbp` and `range_high` to between `vss` and `vdd`, and `hiz` moves from between `vss` and `vdd` to just right of `vdd`. The trunk of `vref` then has a supply trunk on each side, and `low_off` reaches it only through crossings. In the extraction of that copy `low_off` to `vref` falls to 0.087 fF, `vref` gains about 15 fF to `vdd` and `hiz` loses 4 fF to `vss`. The copy passed DRC, LVS and the bandwidth row of the drawn amplifier (`signoff run signoff/cfa_tia.toml`, 82.0 MHz at ss_hot against 81.8 MHz as built), and the feedback wiring printed by the script is unchanged. With the bench itself on that copy (`signoff sim signoff/channel.toml bias_kick --corner CORNER --samples 0`, extracted amplifier):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| move after a range change (mV) | 0.0120 | 0.0076 | 0.0074 | 0.0195 |
| move after a pulse (mV) | 0.0142 | 0.0138 | 0.0136 | 0.0135 |
| SPE charge read from `vout` (%) | 99.76 | 99.77 | 99.77 | 99.78 |

On the same copy the range-change bench keeps its rows at tt and ff_cold (one pulse each way, held ratios 0.838 and 0.844 at tt, 0.898 and 0.895 at ff_cold, against 0.839, 0.844, 0.899 and 0.894 as built), and the start-up bench settles in 1.006 us at tt and 1.005 us at ff_cold (`signoff sim signoff/channel.toml range_change` and `startup`, extracted amplifier). ss_hot and ss_cold were not run for these two benches.

The bias mirror is unchanged. The larger filter capacitor would meet the row at ff_cold with 24% margin, but it treats a wiring fault with area, and the layout fix leaves under a tenth of what the capacitor leaves. The layout script now draws `vref` between the supply trunks. With the committed script the row reads 0.0074 to 0.0195 mV over the corners (`signoff sim signoff/channel.toml bias_kick --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, extracted amplifier), and `signoff run signoff/cfa_tia.toml` ends SIGNOFF PASS.
