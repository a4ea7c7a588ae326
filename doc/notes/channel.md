# Whole-channel notes

The five blocks are wired by `sipm_channel` and driven from the bench SiPM in every bench. These notes keep the failures that showed up only once the blocks were joined.

## Failures and fixes

- **No operating point for the whole channel.** The first `tia_ac` run (schematic, `signoff sim` at tt) failed in Newton, gmin stepping and source stepping, and the default transient operating point then stopped with "timestep too small". With the blocks driven separately every block converged. Removing either the comparator or the stretcher made the channel converge as well, so the two bistable parts (the comparator's hysteretic inverters and the arm latch) let Newton wander between their states. The log also showed a singular matrix at the node between the two rppd segments of the 2 kohm path, where the rppd model loses its conductance far outside its range. We now give a `.nodeset` of `tpulse`, `vout` and `anode` in every deck (bench/nodeset.spice), put a 1 Tohm shunt on every node (1.4 pA at the anode), and let the fallback transient operating point step 1 ns instead of 100 ns. All 16 mismatch samples of `tia_ac` then converged, where 7 had failed.
- **A transient operating point with a supply ramp gave a wrong state.** ngspice's `optran` with its supply ramp ended with `vref` at 0.3 V on some mismatch samples, against 1.26 V from Newton and from a real 1 us power-up transient of the same sample (hand ngspice runs, tt, mismatch sample 1). We do not use the ramp.
- **Reset kicked the reference.** With the first stretcher, asserting reset at 600 ns drove `hold` to about 1.97 V, because the 100 uA armed current went back into `hold` while the OTA was held off and the reset switch tied `hold` to `vout` (whole channel, `signoff sim` at tt). `vout` rose by 29 mV, the anode and `vref` followed by 10 mV, and `vref` took about 300 ns to settle through its 13.5 kohm and 5 pF. The held idle level at 750 ns was then 5.6 mV off the one at 290 ns, a reset_pct of 5.3% against a limit of 3%. The rebuilt stretcher resets by steering 20 uA of its own standing current into `hold` and lets its loop stop `hold` at `vout`, with no switch to `vout`. A clamp on its follower node keeps the standing sources out of triode, so `vbp` no longer moves. reset_pct is now 0.3 to 1.2% over the corners (`signoff run`, schematic).
- **Latch timing moved the held peak.** The same run gave 6.0% linearity in the low range (held 21.6 mV at one photoelectron, then steps of 9.5 to 11.6 mV). The comparator takes 1.0 to 1.9 ns from crossing to `tpulse` at tt, so the arm latch set at or after the peak and its kick of about -6 to -10 mV landed on `hold` with a size that depended on the count. The rebuilt stretcher is a peak detector before the latch sets, and the latch only cuts a 0.5 uA armed current through a small switch. The attempts at the linearity row are kept in linearity.md.
- **The transient operating point stepped the SiPM by 32 V.** Some mismatch samples and ss_cold still failed their operating point, first with "trouble with node anode" and later with "trouble with node vcathode#branch" (hand ngspice runs of the signoff decks). The fallback transient starts with every capacitor empty, so the ideal 32.35 V cathode source put its full step across the SiPM capacitance in the first time step and drove the anode towards 27 V. A board diode pair at the anode (with 10 ohm in series) and a 100 ohm, 1 nF cathode filter now keep the anode within a diode drop of the rails and let the cathode charge in about 0.1 us. Every corner and sample then converged.
- **One mismatch sample sits on the threshold.** With every row met at the corners, mismatch sample 6 of `function_mismatch` counts 3 pulses (`signoff run`, tt, schematic). In that sample `vout` idles at 1.3464 V while the anode sits at 1.3866 V, because about 20 uA of mirror mismatch in the amplifier's 647 uA output pair flows through the 2 kohm feedback resistor. The replica follows the anode (1.3884 V), so the threshold is only about 4 mV below idle `vout`, less than the preamp's own offset, and `tpulse` is stuck or fires late. The amplifier's mirrors are now split into 20 instances each and degenerated with rppd, which cut the spread of `vout` minus anode from 18.9 to 5.2 mV rms over the 16 samples (worst case 9.4 mV), and every sample counts 2 pulses (`signoff run`, tt, schematic).
