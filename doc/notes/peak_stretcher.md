# Peak stretcher and ADC follower

## Design

The stretcher is a two-stage Miller OTA that drives a current-mode output into a 1 pF cap_cmim hold. Its input pair (200 uA, long devices for a wide linear range) takes `vin` through a 500 ohm, 1 pF low-pass of about 0.5 ns. The OTA output `gate` drives an NMOS sink on its own follower node `follow`, which always carries a standing current of 100 uA (80 uA and, outside reset, the 20 uA reset current), so the sink stays at full gm in every state. An NMOS cascode, biased from a replica at 0.45 V, is the rectifier between `hold` and `follow`. It passes current out of `hold` only, so `hold` can only be pulled down through it. The OTA's inverting input is the port `sense`, which `sipm_channel` joins to `hold`, so that a stability bench can break the loop there.

While armed, only about 0.5 uA flows into `hold`. Hold therefore falls with `vin` through the rectifier and rises at no more than 0.5 mV/ns, so it is a peak detector before the arm latch sets, and the comparator delay costs little peak. The latch only cuts that small current through a 1 um switch. From then on, only leakage moves `hold`.

Reset clears the latch and steers two units (20 uA) of standing current into `hold`. It also shorts the Miller capacitor, which leaves a proportional OTA with a gain of about gm1 x 1.9 kohm and no integrator to wind up. The second-stage load carries the same 200 uA as the input stage, so the first stage cannot pull `gate` down through the nulling resistor while Cc is shorted. The loop then stops `hold` at `vin` through the sink and the rectifier. The sink carries the same current in reset and while armed, so at the release the rectifier current simply drops back to the armed current.

Every node that swings by a volt is kept off the bias line. The standing source, the second-stage load and the reset source each feed their node through a PMOS cascode whose gate is the local 0.45 V replica node `repl`, so `follow`, `gate` and the steering node move their sources by about 0.14 V at most. The input-pair cascodes sit in wells of their own, so the pair keeps its drain voltage at 3.63 V. After the latch a diode from `first` to `gate` stops the integrator's wind-up near 1 V, which keeps xinn in saturation and its gate charge constant, so `hold` stays flat.

The stretcher and the ADC follower take their bias from their own lines `vbn_str` and `vbp_str`, which `bias_mirror` makes for them alone (see the comparator notes for the lines). The ADC follower is a PMOS source follower in its own n-well with its bulk at vhold. Its 250 uA source takes its gate from its own 30 uA leg on `vbn_str`.

| Cell | Ports |
|---|---|
| peak_stretcher | vdd vss vin trigger reset hold sense vbn vbp (vbn unused) |
| adc_follower | vdd vss hold vhold vbn vbp (vbp unused) |

## Results

All figures are from the schematic. The channel figures come from `signoff sim signoff/channel.toml channel --corner CORNER --samples 0`, the crossings from hand ngspice runs of the same deck with the kit's corner libraries, all evaluated by `measure.post`.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff, 3.63 V, 85 C, bcs | ff, 2.97 V, 85 C, bcs | Limit |
|---|---|---|---|---|---|---|---|
| hold_high | 0.839 | 0.800 | 0.891 | 0.885 | 0.739 | 0.743 | 0.7 to 1.1 |
| hold_low | 0.835 | 0.783 | 0.889 | 0.886 | 0.726 | 0.727 | 0.7 to 1.1 |
| reset_pct | 0.078% | 0.092% | 0.006% | 0.061% | 0.082% | 0.082% | 3% |
| linearity, 1 to 8 PE low range | 1.43% | not run | not run | not run | not run | not run | 3% |

The previous cell gave hold_high 0.882 to 0.956 and hold_low 0.859 to 0.955 over the four corners, reset_pct up to 1.23% and linearity 2.21% (README figures), and 0.659 and 0.647 at ff, 3.63 V, 85 C. The ratio fell by about 0.07 at the corners, mostly from the 16 pF Miller capacitor, which slows the loop between its zero and the crossover. The reset residue fell by more than ten times, because reset no longer moves `vbp` and with it `vref` and `vout`. The corner runs at tt, ss_hot, ss_cold and ff_cold were made before the comparator's replica loads were degenerated, which moves only its threshold.

The held value is flat early. `bench/hold_timing.sp` gives the earliest time after the photon from which `vhold` stays within 1% of the held amplitude until 1 us, and the drift of `vhold` from that time to 1 us (negative when the held amplitude grows).

| Figure (`signoff sim ... hold_timing`, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| earliest sample, 1 PE high range (ns) | 11.1 | 33.7 | 10.3 |
| earliest sample, 8 PE high range (ns) | 12.7 | 13.5 | 11.7 |
| drift after it, 1 PE (mV/us) | -0.69 | +0.60 | -0.79 |
| drift after it, 8 PE (mV/us) | -4.99 | -4.60 | -5.00 |

With the previous cell, `hold` rose by 1.66 mV (one photoelectron) and 15 mV (eight) between 15 and 300 ns after the photon at tt, and with the wind-up clamp it moves by under 0.1 mV at eight (schematic, hand runs of a short deck with one and eight photoelectrons in the high range).

The loop gain was taken by double injection at the `hold`/`sense` pair (a series voltage and a current into `hold`, T = (Tv Ti - 1)/(Tv + Ti + 2)), in hand AC runs of the stretcher with `bias_mirror`, the ADC follower and 2 pF, `vin` driven from `vref` through 10 ohm. Armed is the idle state with the latch clear (0.5 uA through the rectifier), tracking pushes 50 uA into `hold`, which the rectifier takes as on a 50 mV/ns edge, and reset is the state with reset asserted. The previous cell is given for comparison.

| Phase margin in degrees (gain margin in dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| armed | 60.0 (17.1) | 61.7 (18.9) | 59.8 (15.9) | 57.6 (15.8) |
| tracking | 58.4 (12.2) | 62.5 (14.3) | 56.1 (11.2) | 54.2 (11.2) |
| reset | 61.2 (13.8) | 64.7 (15.4) | 59.5 (12.3) | 57.5 (12.2) |
| armed, previous cell | 43.7 (15.8) | 45.4 (17.6) | 45.8 (14.5) | 41.4 (14.1) |
| tracking, previous cell | 53.4 (11.1) | 57.3 (13.1) | 52.0 (10.0) | 49.5 (9.9) |

The crossover is 33 to 56 MHz armed and 94 to 156 MHz tracking.

The stretcher no longer reaches `vref` through the bias lines (see the comparator notes for `bench/bias_kick.sp`). Power at tt is 17.44 mW (high range) and 17.46 mW (low range) with the block lines (`power` bench), against 17.15 mW before.

## Failures and fixes

### Standing current cut at the latch

The hazard from the review was not simulated in the plan's form. We designed around it from the start by steering the armed current. A first check with vin held constant and only the trigger toggled showed -10 mV on hold (schematic, hand ngspice run at tt). The steering itself was not the cause. The charge came from two places:

- the gate edge of the follower-side switch pulls about 10 fC out of `follow`, and the cascode takes it from `hold`
- `follow` has to rise by about 0.2 V to turn the cascode off, and that charge also comes through the cascode

A half-size dummy on `latched` only partly cancels the first part. Dummies on `trigger` or on the delayed release changed it by under 2 mV. The remainder shows up as a constant pedestal (5.7 mV at tt), and linearity is not affected. Cutting the armed current to 30 uA reduced the kick to -3.6 mV, but that loop ran away after the first event, so we did not take it further.

### Break-before-make on the steering pair

The switches were first driven by the two latch outputs directly. The hold-side switch turned off before the follower-side one turned on, and hold fell about 40 mV/ns for 0.2 ns (schematic, hand ngspice run at tt, 1 PE low range). Two inverters now delay the hold-side gate, so the pair is make-before-break.

### Type-2 loop with a zero resistor on hold

The first loop had a 3 kohm rppd in series with the hold capacitor as the zero, and a 1 pF Miller capacitor. The held/vin ratio was 1.02 to 1.11 and rose with amplitude, and the N = 1 deviation was 41% (schematic, hand ngspice run at tt). The OTA integrator and the hold integrator together overshoot past the peak. We removed the resistor and made the OTA mostly proportional with a nulling resistor of about 3 kohm.

### Resistive OTA with a small Miller capacitor

With 2 kohm across 80 fF, the OTA output could swing only about 0.1 V, and idle hold sat 37 mV above vin (schematic, hand ngspice run at tt). We returned to a large Miller capacitor with the nulling resistor.

### Overshoot from the Miller integral

With 2 pF and 3 kohm, the loop lagged on the rising edge and the integral carried hold 28 mV past the peak. The held/vin ratio was 1.28 at 1 PE high range (schematic, hand ngspice run at tt). Raising Cc to 4, 5 and 8 pF gave 1.155, 1.126 and 1.089. We took 8 pF. The 8 pF winds up by about 1 V while holding and needed about 200 ns to recover, which gave a reset residue of 69%. An NMOS switch now shorts Cc during reset, and the residue is 0.03%.

### Hold rising after the peak

Once vin returned above hold, the saturated first stage swung its output by more than 1 V. That swing coupled through the gate-drain capacitance of the 80 um input device into hold, +27 mV over 280 ns after a 95 mV pulse (schematic, hand ngspice run at tt). Cascodes on the input pair drains and a two-diode clamp on `first` brought it to +2.9 mV. A 2 pF decoupling capacitor on vbp inside the cell brought it to +1.6 mV on hold.

### Follower settling on the shared vbp

Vhold moved 18 mV between 20 and 300 ns after the pulse while hold moved 3 mV, and vhold linearity was 4.9% at N = 1 (schematic, hand ngspice run at tt). The source's gate-drain charge moved the shared vbp line, which recovered through a 10 uA diode. A local 30 uA leg from vbn now biases the source. Vhold moves 1.3 mV, and vhold linearity is 0.10%.

### NMOS instead of PMOS follower-diode

The plan names a PMOS follower-diode. In the current-mode output the rectifier has to be a device whose current is set by its source node and not by hold, which an NMOS with its drain on hold does. A PMOS with its source on hold cannot block once its drain node rises above hold. This departs from the wording of the plan, and the design review records it (S3).

### Armed current steered in and out of hold

In the whole channel the first cut gave 6.0% linearity and a reset_pct of 5.3% (whole channel, hand ngspice run at tt, schematic). The comparator takes 1.0 to 1.9 ns from crossing to `tpulse`, so the latch set at or after the peak and its kick of -6 to -10 mV depended on the count. At reset the 100 uA went back into `hold` while the OTA was shorted and the sink was off, and the reset switch tied `hold` to `vin`, which kicked `vout` and `vref`. We replaced the steered 100 uA by a standing current on `follow`, an armed current of about 0.5 uA into `hold` and a steered 20 uA reset current. The reset switch to `vin` is gone.

### Follower node swinging to vdd

With the new structure and no clamp, reset_pct was 8.5% (whole channel, hand ngspice run at tt, schematic). Each time the sink turned off, `follow` rose to vdd and put the 100 uA of standing sources into triode. Their gate charge moved `vbp` by 7 to 8 mV, which moved the `vref` leg current, and `vref` and `vout` drifted by up to 14 mV over some 300 ns. Two diodes now clamp `follow`. With 20u devices reset_pct was 0.61% (an earlier version with 0.3 uA and the 20u cascode), with 5u devices 1.76%, and with the 10u devices we kept it is 1.12%.

### Dead zone at one photoelectron

At idle the rectifier carries only the armed current, so `follow` has to fall by about 0.15 V before `hold` moves. The low-range held/vout ratio was 0.90 at N = 1 and 1.00 above N = 4 with 0.3 uA and the 20u cascode (whole channel linearity run at tt, schematic). A 10u cascode and 0.5 uA gave 0.93 at N = 1 and 0.98 to 0.99 above it. The first 2 mV positive bump of `vout` also pushes `follow` up before the pulse goes negative.

### Higher OTA gain at high frequency

A 6 kohm nulling resistor, meant to move `follow` faster, made the loop ring. The held value was 1.8 to 1.9 times the `vout` depth (whole channel linearity run at tt, schematic). We kept 3 kohm.

### Larger armed current

With 1 uA and 3 uA into `hold`, the dead zone shrank, but the held/vout ratio rose to 1.02 to 1.06 and 1.06 to 1.26 (whole channel linearity runs at tt, schematic). When the latch cuts the armed current while the rectifier is still pulling, the loop takes that current from `hold` until the OTA follows, which gives a pedestal that grows with the current and depends on the count. We kept about 0.5 uA.

### Held ratio spread over temperature

With the 3 kohm nulling resistor hold_high and hold_low were 1.121 and 1.140 at ss_cold and 0.908 and 0.900 at ss_hot (whole channel, hand ngspice runs, schematic). At both corners `hold` lags `vout` by 50 to 60 mV at the peak, because `follow` must fall about 0.2 V before the rectifier conducts. The loop then keeps pulling `hold` down after `vout` turns, and the held value depends on how hard the OTA drives. A stretcher bench driven by the channel's own `vout` and `tpulse` waveforms gave the same figures within 2%. Swapping the `vout` waveforms between ss_cold and ss_hot moved the ratio by under 0.04, so the spread is in the stretcher. The armed current is 0.48 to 0.49 uA at every corner. The ratio follows the proportional gain of the OTA closely (about 0.8 per unit of ln gain), and that gain falls with temperature.

- A 200 uA input stage gave 1.26 and 1.06 at ss_cold and ss_hot, and a 4 kohm resistor 1.39 and 1.15 (stretcher bench).
- Degenerating the input pair with 2 kohm and scaling the resistor to 12 kohm and Cc to 2 pF made the loop unstable (tracking crossover 500 MHz). The hv PMOS pair is not in weak inversion, so 2 kohm degenerates it only partly.
- A triode NMOS with its gate on vdd in series with 1.5 kohm cancelled the temperature spread (1.17 and 1.14 at ss_cold and ss_hot) but tracked the supply (0.99 at tt, 0.84 at ff_cold). With its gate on a local two-diode stack the supply dependence went away (1.06 at tt, 1.00 at ff_cold) but so did the temperature compensation (1.25 at ss_cold, 1.02 at ss_hot).

We reduced the nulling resistor to about 2.7 kohm, which centres the four corners inside the limit (0.84 to 1.07) without reducing the spread.

### Follower current

The 300 uA source drew 0.37 mA with its leg (operating point at tt). A 250 uA source draws 0.31 mA.

### Post-peak drift of hold

`hold` keeps falling by 0.3 to 1 mV for about 50 ns after the peak, then rises by 0.4 to 2 mV until the read at 300 ns (stretcher bench at tt, schematic). The rise grows with N and with the input pair's gate area. It follows the slow wind-up of `first` after the latch, and was not traced further.

### Held/vout ratio over the photoelectron count

The previous cell gave 4.83% linearity (whole channel, hand ngspice run at tt, schematic), with held/vout 0.959, 0.966, 0.964, 0.962, 0.961, 0.959, 0.956 and 0.952 for N = 1 to 8. The `vout` peak depths alone gave 2.64%. The loop lags the 1 ns edge by about 1.5 ns, and the held value is set by how far `hold` overshoots after `vout` turns. A positive step of `vout` ahead of the pulse (5 mV at N = 1, 41 mV at N = 8) first drives `follow` up by up to 0.2 V, and `follow` must come back through the rectifier's dead zone before `hold` moves.

We iterated on a stretcher bench driven by the recorded `vout` and `tpulse` of that run. It reads about 1.7% lower than the whole channel but gives the same shape. The figures below are from it at tt unless stated. Here "spread" is the largest minus the smallest held/vout ratio over N = 1 to 8, relative to their mean, and "residual" is the largest deviation after a fit of held against the actual `vout` depths (a + k x vout), which removes the pedestal.

| Change | Linearity | Spread | Pedestal | Residual |
|---|---|---|---|---|
| previous cell | 5.08% | 1.63% | 0.42 mV | 2.60% |
| input RC 2 kohm, 0.25 pF | 3.75% | 2.68% | 0.50 mV | 1.27% |
| input RC 2 kohm, 0.5 pF | 3.39% | 5.61% | 0.76 mV | 0.82% |
| 3 uA armed current, steered into `follow` at the latch | 3.18% | 14.9% | 2.29 mV | 1.01% |
| 10 uA armed current, steered | 1.66% | 27.7% | 4.14 mV | 0.45% |
| 10 uA steered, PMOS dummy on `latched`, 2 or 4 um | 3.63%, 5.08% | 21.9%, 17.5% | 3.5, 3.1 mV | 1.55%, 3.02% |
| 200 uA input stage, pair l = 1 um | 4.24% | 1.42% | 0.16 mV | 1.76% |
| clamp on `first` removed | 6.78% | 3.08% | 0.78 mV | 4.35% |
| 200 uA, l = 1 um, input RC 2 kohm, 0.25 pF | 2.89% | 1.70% | 0.27 mV | 0.45% |
| same, armed current about 0.35 or 0.25 uA | 3.14%, 1.52% | 2.75%, 2.11% | -0.32, 0.09 mV | 0.48%, 1.19% |
| 100 uA, l = 1 um, input RC 2 kohm, 0.25 pF | 1.13% | 1.73% | -0.37 mV | 3.10% |
| 200 uA, l = 1 um, input RC 500 ohm, 1 pF, 1.9 kohm nulling resistor (this cell) | 1.31% | 1.17% | -0.20 mV | 1.85% |

- The input filter alone lowers the ratio by the filter's own loss (0.93 and 0.80 of the peak, flat over N within 0.4% by a numerical filter of the recorded `vout`). The loop still compresses by about 1.8% from N = 2 to 8.
- A standing rectifier current removes the dead zone and gives the most linear transfer. The armed current must then be steered into `follow` at the latch, or the rectifier keeps drawing it from `hold`. The steering still costs charge while `follow` rises to turn the rectifier off. With `vin` flat and only the trigger toggled, `hold` stepped down by 5.2 mV with 10 uA against 2.2 mV for the previous cell (stretcher bench at tt). That pedestal would take hold_low far above 1.1. The dummy cancels only part of it, because the latch fires while the loop is still pulling and the loop corrects part of the injected charge in a way that depends on N.
- The 200 uA pair with l = 1 um and the 2 kohm, 0.25 pF filter gave a residual of 0.49% in the whole channel (linearity 2.97%, held/vout 0.965, 0.959, 0.950, 0.947, 0.946, 0.946, 0.945, 0.944, hand ngspice run at tt, schematic). Its tracking phase margin was 40 deg and its armed idle margin 38 deg at tt. At ss_hot the loop latched during reset with `hold` at 2.1 V and reset_pct was 899%. With Cc shorted, the 200 uA first stage pulled `gate` down through the nulling resistor against the 100 uA second-stage load.
- Doubling the second-stage load fixes the reset. The 2 kohm filter resistor costs about 6 deg of phase, because the tail pulls `vinf` along through the input device. A 500 ohm, 1 pF filter does the same filtering with less of that. The doubled gm1 still put the crossover at 200 MHz with 38 deg, so the nulling resistor had to come down. With 2.0 kohm the tracking margin was 49 deg at tt but 43.5 deg at ff_cold, and linearity was 1.27%. With 1.9 kohm (this cell) it is 45.5 deg at ff_cold and 1.32%.
- The lower proportional gain brings back the dead zone's expansion. The ratio now rises with N above N = 4 instead of falling. So the channel figure passes, but the ratio is no flatter than before.

### Kicks on the shared bias line

After one photoelectron `vref` and the anode moved -2.3 mV at 50 ns and +2.7 mV at 200 ns, and stayed 0.37 mV off for as long as the latch was set. The comparator was not the path: with its input held off and the latch set by a pulse source the moves were the same (schematic, hand runs at tt). When the latch set, `follow` rose by 1.26 V, and the gate-drain capacitance of the 80 um standing source moved the shared `vbp` by 1.6 mV. `vbp` then set the reference leg's current and the amplifier's input-buffer bias. Reset did the same through the second-stage load, whose drain `gate` jumps by 0.7 V. Cascodes on the standing source, the second-stage load and the reset source, with their gates on `repl`, took the largest move of `vref` from 20 ns after one photoelectron from 2.7 mV to 0.28 mV with the shared line still in place, but eight photoelectrons still moved it by 2.3 mV (schematic, hand runs of `bench/bias_kick.sp` at tt). The block lines of `bias_mirror` now keep what is left inside the stretcher, and the moves are 0.02 mV and 0.14 mV (same bench, final cells).

### Held ratio lost at fast and hot corners

At ff, 3.63 V, 85 C with bcs passives the held ratio was 0.659 (high range) and 0.647 (low range), and at 2.97 V 0.803 and 0.782 (schematic, hand runs of the channel deck). During the capture `gate` rose by only 30 mV for 65 mV of input, because the first stage delivered 24 uA. The input-pair cascodes had their wells on vdd. At 3.63 V their body effect held `fcas` at 1.84 V against a tail at 2.08 V, so xinn ran at 0.24 V across and lost most of its gain, while at 2.97 V it had 0.36 V. With the cascodes in their own wells, xinn keeps about 0.7 V, and the ratio at ff, 3.63 V, 85 C rose to 0.739 and 0.726 and at 2.97 V 0.743 and 0.727 (hand runs of the channel deck with the final cells).

### Hold creeping after the latch

Between 15 and 300 ns after the photon `hold` rose by 1.66 mV at one photoelectron and 15 mV at eight (schematic, hand runs at tt). Once `vin` returned above `hold`, the integrator drove `gate` to vss and `first` up to the two-diode clamp near 1.8 V. `fcas` followed `first`, xinn went into triode, and the change of its gate charge moved `hold`, at the pace of the wind-up. Wider clamp diodes (first near 1.6 V) halved it. A diode from `first` to `gate` stops `first` near 1 V, xinn stays in saturation, and `hold` now moves by under 0.1 mV at eight photoelectrons.

### Armed loop margin

The armed loop had 41.4 deg at ff_cold (double injection), against 49.5 deg tracking. In the armed state the rectifier carries 0.5 uA, so the pole of `follow` sits near the crossover, and the OTA's Rc-Cc zero at 10 MHz gives too little phase there. A lower nulling resistor lowered the crossover but lost phase (39.2 deg), and 1 or 2 uA of armed current gained only 1 deg. A 16 pF Miller capacitor moves the zero to 5 MHz without changing the gain at the crossover, and smaller cascode and clamp devices on `follow` lower its capacitance. Together they give at least 54.2 deg in every state at the four corners.

### Miller capacitor against held ratio

With 16 pF and the wells still on vdd the held ratio fell to 0.826 at tt and 0.588 at ff, 3.63 V, 85 C (schematic, hand runs). 12 pF gave 0.757 at the crossing but only 53.1 deg tracking at ff_cold, and a 1.78 kohm nulling resistor 55.7 deg but 0.694 at the crossing. We kept 16 pF and 1.9 kohm, which leave 54.2 deg and 0.726.

### Sign of the current injection

The first double-injection runs read Ti with the wrong sign and gave 57.9 deg for the previous cell armed at ff_cold, where the correct sum gives 41.4 deg. Ti is the current from the driving side into the node over the current into the loaded side. Both break points (at `sense` and at the sink gate) now give the same margins, as they must with double injection.

## Open points

- The tracking margin at ff_cold is 54.2 deg against the 55 deg aim. The first-stage cascode node and the mirror pole cost about 19 deg at 150 MHz. A cascode bias near 1 V instead of `repl` would raise the cascode's gm and that pole.
- The held ratio at ff, 3.63 V, 85 C is 0.726 in the low range, close to the 0.7 limit. It still follows the OTA's proportional gain over temperature.
- The held/vout ratio spread over the photoelectron count and the linearity figure were not studied again beyond the linearity bench at tt.
- The noise pedestal of the armed peak detector is an estimate. It needs a transient with seeded noise at `vout`.
- The rectifier conducts backwards while `follow` sits at its clamp and `hold` is deep, which was not checked at 85 C. The drift figures above include it.
- The 16 pF Miller capacitor is 103 by 103 um.
