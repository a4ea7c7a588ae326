# Peak stretcher and ADC follower

## Design

The stretcher is a two-stage Miller OTA that drives a current-mode output into a 1 pF cap_cmim hold. Its input pair (200 uA, long devices for a wide linear range) takes `vin` through a 500 ohm, 1 pF low-pass of about 0.5 ns. The OTA output `gate` drives an NMOS sink on its own follower node `follow`, which always carries a standing current of 100 uA, so the sink stays at full gm in every state. An NMOS cascode, biased from a replica at 0.45 V, is the rectifier between `hold` and `follow`. It passes current out of `hold` only, so `hold` can only be pulled down through it.

While armed, only about 0.5 uA flows into `hold`. Hold therefore falls with `vin` through the rectifier and rises at no more than 0.5 mV/ns, so it is a peak detector before the arm latch sets, and the comparator delay no longer costs peak. The latch only cuts that small current through a 1 um switch. From then on, only leakage moves `hold`. Two diodes clamp `follow` well below vdd while the sink is off, so the standing sources never enter triode.

Reset clears the latch and steers two units (20 uA) of the standing current from `follow` into `hold`. It also shorts the Miller capacitor, which leaves a proportional OTA with a gain of about gm1 x 1.9 kohm and no integrator to wind up. The second-stage load carries the same 200 uA as the input stage, so the first stage cannot pull `gate` down through the nulling resistor while Cc is shorted. The loop then stops `hold` at `vin` through the sink and the rectifier. The sink carries the same current in reset and while armed, so at the release the rectifier current simply drops back to the armed current.

The ADC follower is a PMOS source follower in its own n-well with its bulk at vhold. Its 250 uA source takes its gate from its own 30 uA leg on `vbn`.

| Cell | Ports |
|---|---|
| peak_stretcher | vdd vss vin trigger reset hold vbn vbp (vbn unused) |
| adc_follower | vdd vss hold vhold vbn vbp (vbp unused) |

## Results

All figures are from the schematic. The channel rows come from the whole channel (hand ngspice runs of the flattened signoff decks, bench SiPM at the input, comparator `tpulse` as the trigger), evaluated by `measure.post`. The decks were scratch copies of the flattened signoff decks and are not kept. They carried the amplifier before its mirrors were degenerated. The signed-off figures with the present amplifier are in the README (`signoff run signoff/channel.toml`, schematic): hold ratios 0.86 to 0.96, reset_pct 0.3 to 1.2% and linearity 2.21%.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| pulses | 2 | 2 | 2 | 2 | 2 |
| hold_high | 0.864 | 0.814 | 0.919 | 0.882 | 0.7 to 1.1 |
| hold_low | 0.854 | 0.792 | 0.917 | 0.878 | 0.7 to 1.1 |
| reset_pct | 1.04% | 0.43% | 0.95% | 1.15% | 3% |
| linearity, 1 to 8 PE low range | 1.32% | not run | not run | not run | 3% |

The held/vout ratio is the held amplitude at `vhold` (5 ns before minus 300 ns after the photon) over the `vout` depth below its mean over the 20 ns before the photon (whole channel linearity run at tt, schematic).

| N | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| vout depth, mV | 12.52 | 25.05 | 37.17 | 49.19 | 61.18 | 73.14 | 85.01 | 97.04 |
| held, mV | 10.80 | 21.40 | 31.35 | 41.47 | 51.76 | 62.05 | 72.34 | 82.80 |
| held/vout | 0.863 | 0.854 | 0.843 | 0.843 | 0.846 | 0.848 | 0.851 | 0.853 |

The ratio is not flat. It spreads by 2.4% over N = 1 to 8, with its lowest point at N = 3 and 4. The `vout` depths alone give 2.94% by the same fit, and the ratio's rise above N = 4 happens to offset part of that. With a perfectly linear `vout` the same ratios would give about 2.5%.

| Stretcher loop, loop broken at the OTA hold input | Crossover | Phase margin | Gain margin |
|---|---|---|---|
| tt, tracking, 50 uA through the rectifier | 136 MHz | 51 deg | 10.5 dB |
| tt, armed idle, 0.5 uA through the rectifier | 46 MHz | 42 deg | 15 dB |
| ss_hot, tracking | 101 MHz | 55 deg | 12.3 dB |
| ss_cold, tracking | 167 MHz | 49 deg | 9.3 dB |
| ss_cold, armed idle | 58 MHz | 44 deg | 14 dB |
| ff_cold, tracking | 174 MHz | 45.5 deg | 9.0 dB |

The loop runs were scratch decks and are not kept. The loop is broken with 1 kH to the output and 1 F to the injection, and the tracking case pushes 50 uA into `hold`, which the rectifier takes as it would on a 50 mV/ns edge. At ss_hot and ff_cold the armed idle operating point settles with `follow` at its clamp and `hold` well below `vin`, so no idle margin was found there. The previous cell does the same at ff_cold. The stretcher draws 0.52 mA at tt (same runs, including the 10 uA vbp diode of the bench).

The transient runs are noiseless. In the armed state, `hold` follows negative noise excursions at once but rises at only about 0.5 mV/ns, so it sits near the lowest excursion of the last noise-over-slew window. With 0.78 mV rms at `vout` in the high range that window is about 1.6 ns, roughly the correlation time of 120 MHz noise, so we expect `hold` to idle about 0.5 to 1 rms (0.4 to 0.8 mV) below the noiseless level, and less in the low range. The pedestal read before the photon carries the same offset, so it mostly adds a little spread to the held value rather than a gain error.

The follower gain rows below are from the first cut's scratch benches (vin an ideal source through 30 ohm, vhold loaded by 2 pF), with the 300 uA source. The source is now 250 uA, and the current row is from an operating point at tt. The gain was not rerun.

| Follower figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| follower current | 0.31 mA | | | | 0.3 mA |
| follower gain, hold 0.95 to 1.6 V | 0.990 | 0.982 to 0.990 | 0.981 to 0.991 | 0.991 | near 1 |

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

## Open points

- The held/vout ratio still spreads by 2.4% over N = 1 to 8 at tt. The channel linearity of 1.32% rests partly on the ratio's rise above N = 4 offsetting the curvature of `vout`, so it will move when the amplifier changes. With a linear `vout` this cell would give about 2.5%.
- The flattest ratio came with the higher proportional gain (200 uA pair and 2.7 kohm, residual 0.49%), which had only 40 deg of tracking margin. A second zero or a faster second stage that recovers that margin is the next candidate. A steered standing current through the rectifier is the other, if its latch pedestal can be made independent of the count.
- The held ratio spreads from 0.79 (ss_hot, hold_low) to 0.92 (ss_cold) across corners.
- The armed idle phase margin is 42 deg at tt and 44 deg at ss_cold, and the idle operating point was not found at ss_hot or ff_cold.
- Linearity was not run at ss_hot, ss_cold or ff_cold, and no mismatch run was done.
- The input filter loads `vout` with 500 ohm at high frequency. The `vout` depth at eight photoelectrons fell from 99.1 to 97.0 mV in the linearity run.
- The 8 pF Miller capacitor is 73 by 73 um, and the filter adds a 1 pF cap_cmim.
- The stretcher draws 0.52 mA, up from 0.31 mA.
- The follower takes 0.31 mA against the 0.3 mA budget, and its gain was not rerun with the 250 uA source.
- The noise pedestal above is an estimate. It needs a transient with seeded noise at `vout`.
- The rectifier leaks upward while `follow` sits at its clamp and `hold` is low, and this was not checked at 85 C.
