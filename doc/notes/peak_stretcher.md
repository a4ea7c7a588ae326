# Peak stretcher and ADC follower

## Design

The stretcher is a two-stage Miller OTA that drives a current-mode output into a 1 pF cap_cmim hold. The OTA output `gate` drives an NMOS sink on its own follower node `follow`, which always carries a standing current of 100 uA, so the sink stays at full gm in every state. An NMOS cascode, biased from a replica at 0.45 V, is the rectifier between `hold` and `follow`. It passes current out of `hold` only, so `hold` can only be pulled down through it.

While armed, only about 0.5 uA flows into `hold`. Hold therefore falls with `vin` through the rectifier and rises at no more than 0.5 mV/ns, so it is a peak detector before the arm latch sets, and the comparator delay no longer costs peak. The latch only cuts that small current through a 1 um switch. From then on, only leakage moves `hold`. Two diodes clamp `follow` well below vdd while the sink is off, so the standing sources never enter triode.

Reset clears the latch and steers two units (20 uA) of the standing current from `follow` into `hold`. It also shorts the Miller capacitor, which leaves a proportional OTA with a gain of about gm1 x 2 kohm and no integrator to wind up. The loop then stops `hold` at `vin` through the sink and the rectifier. The sink carries the same current in reset and while armed, so at the release the rectifier current simply drops back to the armed current.

The ADC follower is a PMOS source follower in its own n-well with its bulk at vhold. Its 300 uA source takes its gate from its own 30 uA leg on `vbn`.

| Cell | Ports |
|---|---|
| peak_stretcher | vdd vss vin trigger reset hold vbn vbp (vbn unused) |
| adc_follower | vdd vss hold vhold vbn vbp (vbp unused) |

## Results

All figures are from the schematic. The channel rows come from the whole channel (hand ngspice runs of the flattened signoff decks, bench SiPM at the input, comparator `tpulse` as the trigger), evaluated by `measure.post`. The decks are in /work/runs/stretcher3 (`v1_ch_CORNER/run.sp` and `v1_lin_tt/run.sp`, with `cells.spice` holding this cell and the follower).

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| pulses | 2 | 2 | 2 | 2 | 2 |
| hold_high | 0.915 | 0.852 | 1.063 | 0.887 | 0.7 to 1.1 |
| hold_low | 0.918 | 0.843 | 1.071 | 0.905 | 0.7 to 1.1 |
| reset_pct | 1.23% | 1.85% | 1.20% | 0.93% | 3% |
| linearity, 1 to 8 PE low range | 9.45% | not run | not run | not run | 3% |

The held amplitudes at tt are 10.74, 22.62, 33.70, 44.57, 55.24, 65.71, 75.82 and 85.74 mV for 1 to 8 photoelectrons. The held/vout ratio over N was not measured for this version. With the 3 kohm nulling resistor it was 0.928 at N = 1 and 0.982 to 0.991 for N = 2 to 8.

| Stretcher loop, loop broken at the OTA hold input | Crossover | Phase margin | Gain margin |
|---|---|---|---|
| tt, tracking, 50 uA through the rectifier | 149 MHz | 51 deg | 9.8 dB |
| tt, armed idle, 0.5 uA through the rectifier | 49 MHz | 45 deg (44.7) | 15 dB |
| ss_cold, tracking | 191 MHz | 47 deg | 8.0 dB |
| ss_cold, armed idle | 63 MHz | 45 deg (44.7) | 13 dB |

The loop runs are in /work/runs/stretcher3/loop (`v1trk_tt.sp`, `v1idle_tt.sp`, `v1trk_sc.sp`, `v1idle_sc.sp`). The loop is broken with 1 kH to the output and 1 F to the injection, and the tracking case pushes 50 uA into `hold`, which the rectifier takes as it would on a 50 mV/ns edge. The stretcher draws 0.31 mA at tt (same runs).

The transient runs are noiseless. In the armed state, `hold` follows negative noise excursions at once but rises at only about 0.5 mV/ns, so it sits near the lowest excursion of the last noise-over-slew window. With 0.78 mV rms at `vout` in the high range that window is about 1.6 ns, roughly the correlation time of 120 MHz noise, so we expect `hold` to idle about 0.5 to 1 rms (0.4 to 0.8 mV) below the noiseless level, and less in the low range. The pedestal read before the photon carries the same offset, so it mostly adds a little spread to the held value rather than a gain error.

The follower gain rows below are from the first cut's scratch benches (vin an ideal source through 30 ohm, vhold loaded by 2 pF), with the 300 uA source. The source is now 250 uA, and the current row is from an operating point at tt (/work/runs/stretcher3/loop/fol_af_v1.sp). The gain was not rerun.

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

The plan names a PMOS follower-diode. In the current-mode output the rectifier has to be a device whose current is set by its source node and not by hold, which an NMOS with its drain on hold does. A PMOS with its source on hold cannot block once its drain node rises above hold. This departs from the wording of the plan and the specification, and the lead has to accept or reject it.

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

With the 3 kohm nulling resistor hold_high and hold_low were 1.121 and 1.140 at ss_cold and 0.908 and 0.900 at ss_hot (whole channel, hand ngspice runs, schematic). At both corners `hold` lags `vout` by 50 to 60 mV at the peak, because `follow` must fall about 0.2 V before the rectifier conducts. The loop then keeps pulling `hold` down after `vout` turns, and the held value depends on how hard the OTA drives. A stretcher bench driven by the channel's own `vout` and `tpulse` waveforms (/work/runs/stretcher3/ub.py) gave the same figures within 2%. Swapping the `vout` waveforms between ss_cold and ss_hot moved the ratio by under 0.04, so the spread is in the stretcher. The armed current is 0.48 to 0.49 uA at every corner. The ratio follows the proportional gain of the OTA closely (about 0.8 per unit of ln gain), and that gain falls with temperature.

- A 200 uA input stage gave 1.26 and 1.06 at ss_cold and ss_hot, and a 4 kohm resistor 1.39 and 1.15 (stretcher bench).
- Degenerating the input pair with 2 kohm and scaling the resistor to 12 kohm and Cc to 2 pF made the loop unstable (tracking crossover 500 MHz). The hv PMOS pair is not in weak inversion, so 2 kohm degenerates it only partly.
- A triode NMOS with its gate on vdd in series with 1.5 kohm cancelled the temperature spread (1.17 and 1.14 at ss_cold and ss_hot) but tracked the supply (0.99 at tt, 0.84 at ff_cold). With its gate on a local two-diode stack the supply dependence went away (1.06 at tt, 1.00 at ff_cold) but so did the temperature compensation (1.25 at ss_cold, 1.02 at ss_hot).

We reduced the nulling resistor to about 2.7 kohm, which centres the four corners inside the limit (0.84 to 1.07) without reducing the spread.

### Follower current

The 300 uA source drew 0.37 mA with its leg (operating point at tt). A 250 uA source draws 0.31 mA.

## Open points

- The channel linearity is 9.45% at tt against a 3% limit (9.29% with 3 kohm). With 3 kohm the `vout` peak depths alone gave 6.16% by the same fit, so the amplifier and the SiPM have to give up most of that. The stretcher lost about 0.75 mV at one photoelectron (held/vout 0.93) through the rectifier dead zone, and this was not remeasured with 2.7 kohm.
- The held ratio still spreads from 0.84 (ss_hot) to 1.07 (ss_cold). A nulling resistance that rises with temperature by about 40% from -20 to 85 C and does not follow the supply would cut the spread to about 0.05. A triode device gated from a supply-independent level that tracks neither Vt nor the first-stage level is the next candidate.
- The armed idle phase margin is 44.7 deg at tt and ss_cold.
- The gain margin while tracking is 9.8 dB at tt and 8.0 dB at ss_cold. The loop was not run at ss_hot or ff_cold.
- Linearity was not run at ss_hot, ss_cold or ff_cold, and no mismatch run was done.
- The 8 pF Miller capacitor is 73 by 73 um.
- The follower takes 0.31 mA against the 0.3 mA budget, and its gain was not rerun with the 250 uA source.
- The noise pedestal above is an estimate. It needs a transient with seeded noise at `vout`.
- The rectifier leaks upward while `follow` sits at its clamp and `hold` is low, and this was not checked at 85 C.
