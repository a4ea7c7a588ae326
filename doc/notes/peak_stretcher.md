# Peak stretcher and ADC follower

## Design

The stretcher is a two-stage Miller OTA that drives a current-mode output into a 1 pF cap_cmim hold. Its input pair takes `vin` through a 500 ohm, 1 pF low-pass of about 0.5 ns. The OTA output `gate` drives an NMOS sink on its own follower node `follow`, which always carries a standing current of 100 uA (80 uA and, outside reset, the 20 uA reset current), so the sink stays at full gm in every state. An NMOS cascode between `hold` and `follow` is the rectifier. It passes current out of `hold` only, so `hold` can only be pulled down through it. The OTA's inverting input is the port `sense`, which `sipm_channel` joins to `hold`, so that the stability bench can break the loop there.

While armed, only about 0.5 uA flows into `hold`. `hold` therefore falls with `vin` through the rectifier and rises at no more than 0.5 mV/ns, so the stretcher is a peak detector before the arm latch sets, and the comparator's delay costs little of the peak. The latch only cuts that small current through a 1 um switch. From then on only leakage moves `hold`. Only pulses that cross the threshold are held.

Reset clears the latch and steers two units (20 uA) of standing current from `follow` into `hold`. It also shorts the Miller capacitor, which leaves a proportional OTA with a gain of about gm1 x 1.9 kohm and no integrator to wind up. The second-stage load carries the same 200 uA as the input stage, so the first stage cannot pull `gate` down through the nulling resistor while Cc is shorted. The loop then stops `hold` at `vin` through the sink and the rectifier. The sink carries the same current in reset and while armed, so at the release the rectifier current simply drops back to the armed current.

Every node that swings by a volt is kept off the bias line. The standing source, the second-stage load and the reset source each feed their node through a PMOS cascode whose gate is the local replica node `repl` (0.45 V), so `follow`, `gate` and the steering node move their sources by about 0.14 V at most. A PMOS from `follow` to vss with its gate on `repl` clamps `follow` near 1.95 V at tt while the sink is off. The input-pair cascodes sit in wells of their own, so the pair keeps its drain-source voltage at a 3.63 V supply. After the latch a diode from `first` to `gate` stops the integrator's wind-up near 1 V, which keeps xinn in saturation and its gate charge constant, so `hold` stays flat.

| Part | Devices | Size and bias |
|---|---|---|
| input filter | xrin, xcin | rppd w=4u l=7.5u (about 500 ohm), 1 pF |
| input stage | tail xtail, pair xinp and xinn, cascodes xcasp and xcasn (own wells), loads xload1 and xload2 | 200 uA (20 units), 80u/1u, 20u/0.4u, 20u/1u |
| second stage | xsecond, load xsecload through xseccas | 40u/0.45u, 200 uA (20 units) |
| Miller network | xrc, xcc, reset switch xccrst | about 1.9 kohm, 16 pF (103 by 103 um), 4u/0.45u |
| wind-up clamp | xclamp, `first` to `gate` | 20u/0.45u |
| sink and rectifier | xsink on `follow`, xcascode from `hold` to `follow` | 20u/0.45u (100 uA at 0.8 V), 10u/0.45u |
| cascode bias | xreplsrc, diode xrepl over xrepr and xrepc | 10 uA, about 45 kohm to 0.45 V, 2 pF |
| standing current | xstand through xstandcas | 80 uA (8 units), 10u/0.45u |
| follower clamp | xfclamp | PMOS 16u/0.45u |
| reset current | xrstsrc through xrstcas, steered by xrsthold and xrstfollow | 20 uA (2 units) |
| armed current | xarmsrc, switch xarmsw on `latched` | 1u/2u (about 0.5 uA), 1u/0.4u |
| hold | xchold | 1 pF cap_cmim and 30 fF of wire |
| bias decoupling | xvbpdec | 2 pF on `vbp` |

The ADC follower is a PMOS source follower (xfollow, 60u/0.4u) in its own n-well with its bulk at `vhold`, so its gain stays near one and the shift is one plain Vsg. Its 250 uA source (xsource, 25 units) takes its gate from its own 30 uA leg on `vbn` (xlegn, xlegp), so the gate node stays low-impedance and the follower settles in nanoseconds. It drives the 2 pF ADC load.

Both cells take their bias from their own lines `vbn_str` and `vbp_str`, which `bias_mirror` makes for them alone.

| Cell | Ports |
|---|---|
| peak_stretcher | vdd vss vin trigger reset hold sense vbn vbp (vbn unused) |
| adc_follower | vdd vss hold vhold vbn vbp (vbp unused) |

## Current figures

All runs below simulate the stretcher and the follower from their schematics, inside the whole channel with the extracted amplifier (capacitance only) and the comparator with its enlarged preamp pair, in the last whole `make test` run on the project (run `final`).

`bench/channel.sp` fires one photoelectron in the high range at 300 ns, resets at 600 ns and reads the residue at 750 ns, changes to the low range at 800 ns, resets at 1000 ns and fires eight photoelectrons at 1300 ns.

| channel | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| hold_high, held over `vout` peak, 1 PE high range | 0.844 | 0.804 | 0.893 | 0.891 | 0.7 to 1.1 |
| hold_low, held over `vout` peak, 8 PE low range | 0.833 | 0.782 | 0.887 | 0.884 | 0.7 to 1.1 |
| reset residue (%) | 0.083 | 0.099 | 0.003 | 0.065 | at most 3 |

`bench/hold_timing.sp` gives the earliest time after the photon from which `vhold` stays within 1% of its value at 1 us, and the drift of `vhold` from that time to 1 us (negative when the held amplitude grows), for one and eight photoelectrons in the high range.

| hold_timing | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| held `vhold`, 1 PE / 8 PE (mV) | 66.2 / 458.5 | 56.3 / 438.8 | 64.7 / 475.7 | 75.0 / 435.5 | |
| earliest sample, 1 PE (ns) | 11.0 | 37.1 | 8.3 | 10.4 | at most 50 |
| earliest sample, 8 PE (ns) | 12.5 | 13.2 | 12.3 | 11.5 | at most 50 |
| drift after it, 1 PE (mV/us) | -0.67 | +0.58 | -0.65 | -0.76 | |
| drift after it, 8 PE (mV/us) | -4.64 | -4.45 | -4.82 | -4.41 | |

The loop was taken by double injection at the `hold` and `sense` pair (stability bench of run `final`). In the bench, tracking is the state with reset asserted (Cc shorted, the loop holding `hold` at `vin`), and armed is the idle state with reset released and the latch held clear by a 0 V source that the post checks carries no current. The row takes the worse of the two.

| stability | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| phase margin tracking / armed (deg) | 60.8 / 59.9 | 64.3 / 61.7 | 59.3 / 59.5 | 57.0 / 57.4 | at least 45 |
| crossover tracking / armed (MHz) | 100.8 / 43.9 | 75.8 / 32.9 | 122.2 / 56.6 | 127.4 / 55.8 | |
| gain margin tracking / armed (dB) | 14.0 / 17.8 | 15.6 / 19.5 | 12.7 / 16.2 | 12.6 / 16.3 | |

The bench does not take the capture itself, with the Miller capacitor active and the rectifier carrying current. In hand AC runs of the stretcher with `bias_mirror`, the ADC follower and 2 pF (`vin` driven from `vref` through 10 ohm, schematic, double injection), 50 uA pushed into `hold`, which the rectifier takes as on a 50 mV/ns edge, gave 58.4, 62.5, 56.1 and 54.2 deg at tt, ss_hot, ss_cold and ff_cold, with crossovers of 94 to 156 MHz. The same runs gave 57.6 to 61.7 deg armed and 57.5 to 64.7 deg in reset.

The rows below that depend on the stretcher come from `signoff run signoff/channel.toml` in run `final`, as in athermal-sipm-frontend, Results.

| Row | tt | Over the corners | Limit |
|---|---|---|---|
| held peak linearity, 1 to 8 PE low range (%) | 1.65 | tt only | at most 3 |
| move of `vref` after a timing pulse (mV) | 0.015 | at most 0.015 | at most 0.3 |
| power, high / low range, whole channel (mW) | 17.74 / 17.76 | tt only | at most 18 |

At the crossings of the specification's ranges the held ratio is lowest at 85 C with bcs passives, with 0.754 / 0.731 at ff_hot_2v97, 0.754 / 0.730 at ff_hot_3v63 and 0.753 / 0.726 at ss_bcs_hot in the high / low range (Crossings, Results on the present cells, run `make crossings`).

## Failures and fixes

Unless stated, each run was a hand ngspice run at tt on the schematic.

### First cut, a steered 100 uA

- **Standing current cut at the latch.** Steering the armed current at the latch kicked `hold` by -10 mV with `vin` held constant. The gate edge of the follower-side switch pulled about 10 fC out of `follow`, and `follow` had to rise by about 0.2 V to turn the cascode off, both through the cascode from `hold`. A half-size dummy on `latched` cancelled only part, and 30 uA of armed current (-3.6 mV) made the loop run away after the first event.
- **Break-before-make on the steering pair.** Driven from the two latch outputs directly, the hold-side switch turned off before the follower-side one turned on, and `hold` fell about 40 mV/ns for 0.2 ns (1 PE low range). Two inverters delayed the hold-side gate. The steering pair went with the steered 100 uA (below).
- **Type-2 loop with a zero resistor on `hold`.** A 3 kohm rppd in series with the hold capacitor and a 1 pF Miller capacitor gave a held/`vin` ratio of 1.02 to 1.11, rising with amplitude, and 41% at N = 1, because the OTA integrator and the hold integrator together overshoot past the peak. The resistor went, and the OTA became mostly proportional with a nulling resistor of about 3 kohm.
- **Resistive OTA with a small Miller capacitor.** With 2 kohm across 80 fF the OTA output could swing only about 0.1 V, and idle `hold` sat 37 mV above `vin`. The design returned to a large Miller capacitor with the nulling resistor.
- **Overshoot from the Miller integral.** With 2 pF and 3 kohm the integral carried `hold` 28 mV past the peak (ratio 1.28 at 1 PE high range). 4, 5 and 8 pF gave 1.155, 1.126 and 1.089, and 8 pF was taken. It wound up by about 1 V while holding and took about 200 ns to recover, a reset residue of 69%, so an NMOS switch now shorts Cc during reset (0.03%).
- **`hold` rising after the peak.** Once `vin` returned above `hold`, the saturated first stage swung by more than 1 V and coupled through the gate-drain capacitance of the 80 um input device into `hold`, +27 mV over 280 ns after a 95 mV pulse. Cascodes on the input-pair drains and a clamp on `first` brought it to +2.9 mV, and 2 pF of decoupling on `vbp` inside the cell to +1.6 mV.
- **Follower settling on the shared `vbp`.** `vhold` moved 18 mV between 20 and 300 ns after the pulse while `hold` moved 3 mV (`vhold` linearity 4.9% at N = 1), because the source's gate-drain charge moved the shared `vbp`, which recovered through a 10 uA diode. A local 30 uA leg from `vbn` now biases the source, and `vhold` moves 1.3 mV.
- **Follower current.** The 300 uA source drew 0.37 mA with its leg (operating point at tt). A 250 uA source draws 0.31 mA.

### Peak detector before the latch

- **Latch timing in the whole channel.** The first cut gave 6.0% linearity and a reset residue of 5.3% (whole channel, schematic). The comparator took 1.0 to 1.9 ns from crossing to `tpulse`, so the latch set at or after the peak with a kick of -6 to -10 mV that depended on the count. At reset the 100 uA went back into `hold` while the OTA was shorted and the sink off, and the reset switch tied `hold` to `vin`, which kicked `vout` and `vref`. The steered 100 uA became a standing current on `follow`, an armed current of about 0.5 uA into `hold` and a steered 20 uA reset current, and the reset switch to `vin` went (Design review of the channel, Second review, S3).
- **NMOS instead of PMOS follower-diode.** The plan names a PMOS follower-diode. In the current-mode output the rectifier must be a device whose current is set by its source node and not by `hold`, which an NMOS with its drain on `hold` is. A PMOS with its source on `hold` cannot block once its drain node rises above `hold` (Design review of the channel, Second review, S3).
- **Follower node swinging to vdd.** With the new structure and no clamp the reset residue was 8.5% (whole channel, schematic). Each time the sink turned off `follow` rose to vdd and put the standing sources into triode, whose gate charge moved `vbp` by 7 to 8 mV, and `vref` and `vout` drifted by up to 14 mV over some 300 ns. A clamp on `follow` fixed it (1.12% with the diodes of that time).
- **Dead zone at one photoelectron.** At idle the rectifier carries only the armed current, so `follow` must fall by about 0.15 V before `hold` moves. The low-range held/`vout` ratio was 0.90 at N = 1 and 1.00 above N = 4 with 0.3 uA and a 20u cascode (whole-channel linearity run). A 10u cascode and 0.5 uA gave 0.93 at N = 1.
- **Higher OTA gain at high frequency.** A 6 kohm nulling resistor made the loop ring, and the held value was 1.8 to 1.9 times the `vout` depth (whole-channel linearity run). It stayed at 3 kohm.
- **Larger armed current.** With 1 uA and 3 uA the dead zone shrank, but the held/`vout` ratio rose to 1.02 to 1.06 and 1.06 to 1.26 (whole-channel linearity runs). When the latch cuts the armed current while the rectifier is still pulling, the loop takes that current from `hold`, which gives a pedestal that grows with the current. It stayed at about 0.5 uA.
- **Held ratio over temperature.** With 3 kohm hold_high and hold_low were 1.121 and 1.140 at ss_cold and 0.908 and 0.900 at ss_hot (whole channel). At both corners `hold` lagged `vout` by 50 to 60 mV at the peak, and the held value followed the OTA's proportional gain (about 0.8 per unit of ln gain), which falls with temperature. A stretcher bench driven by the channel's recorded `vout` and `tpulse` gave the same figures within 2%, so the spread is in the stretcher. A 200 uA input stage gave 1.26 and 1.06 at ss_cold and ss_hot and a 4 kohm resistor 1.39 and 1.15. A pair degenerated by 2 kohm with a 12 kohm resistor and 2 pF made the loop unstable (tracking crossover 500 MHz), because the hv PMOS pair is not in weak inversion. A triode NMOS with its gate on vdd in series with 1.5 kohm cancelled the temperature spread (1.17 and 1.14) but tracked the supply (0.99 at tt, 0.84 at ff_cold), and with its gate on a two-diode stack it lost the temperature compensation too (1.25 at ss_cold, 1.02 at ss_hot). The nulling resistor went to about 2.7 kohm, which centred the corners (0.84 to 1.07) without reducing the spread.
- **Post-peak drift.** `hold` kept falling by 0.3 to 1 mV for about 50 ns after the peak, then rose by 0.4 to 2 mV until the read at 300 ns (stretcher bench). The rise grew with N and with the input pair's gate area and followed the slow wind-up of `first`. It was not traced further.

### Linearity and the input stage

- **Held/`vout` ratio over the count.** The previous cell gave 4.83% linearity (whole channel), with held/`vout` 0.959 at N = 1, 0.966 at N = 2 and falling to 0.952 at N = 8, and the `vout` depths alone 2.64%. The loop lags the 1 ns edge by about 1.5 ns, and a positive step of `vout` ahead of the pulse (5 mV at N = 1, 41 mV at N = 8) first drives `follow` up, so `follow` must come back through the dead zone. The iterations used a stretcher bench driven by the recorded `vout` and `tpulse` of that run (it reads about 1.7% lower than the whole channel with the same shape). "Spread" is the largest minus the smallest held/`vout` ratio over N = 1 to 8 over their mean, and "residual" the largest deviation after a fit of held against the actual `vout` depths.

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
  | 200 uA, l = 1 um, input RC 500 ohm, 1 pF, 1.9 kohm nulling resistor (kept) | 1.31% | 1.17% | -0.20 mV | 1.85% |

  A steered standing rectifier current removes the dead zone but costs a pedestal at the latch (5.2 mV with 10 uA) that would take hold_low far above 1.1, and a dummy cancels only part of it. The 200 uA pair with the 2 kohm, 0.25 pF filter gave 2.97% in the whole channel, but at ss_hot the loop latched during reset with `hold` at 2.1 V (reset residue 899%), because the 200 uA first stage pulled `gate` down through the nulling resistor against a 100 uA second-stage load. The second-stage load went to 200 uA. The 2 kohm filter resistor cost about 6 deg of phase, because the tail pulls `vinf` along through the input device, so the filter became 500 ohm and 1 pF. The doubled gm1 put the tracking crossover at 200 MHz with 38 deg, so the nulling resistor came down to 1.9 kohm (45.5 deg at ff_cold, 1.32% linearity). The lower proportional gain brings back the dead zone's expansion, so the ratio now rises with N above N = 4 (Held-peak linearity).
- **Kicks on the shared bias line.** After one photoelectron `vref` and the anode moved -2.3 mV at 50 ns and +2.7 mV at 200 ns. When the latch set, `follow` rose by 1.26 V and the gate-drain capacitance of the 80 um standing source moved the shared `vbp` by 1.6 mV, which set the reference leg's current and the amplifier's input-buffer bias. Reset did the same through the second-stage load. Cascodes with their gates on `repl` on the standing source, the second-stage load and the reset source brought the move from 2.7 to 0.28 mV at one photoelectron, but eight still moved it by 2.3 mV (`bench/bias_kick.sp`, hand runs). The block lines of `bias_mirror` now keep the rest inside the stretcher (Design review of the channel, Review of the first landing, C1).
- **Held ratio lost at fast and hot corners.** At ff, 3.63 V, 85 C with bcs passives the held ratio was 0.659 (high) and 0.647 (low) (hand runs of the channel deck). The input-pair cascodes had their wells on vdd, and at 3.63 V their body effect held `fcas` at 1.84 V against a tail at 2.08 V, so xinn ran at 0.24 V across and lost most of its gain. In wells of their own the cascodes leave xinn about 0.7 V (Design review of the channel, Review of the first landing, C4).
- **Hold creeping after the latch.** Between 15 and 300 ns after the photon `hold` rose by 1.66 mV at one photoelectron and 15 mV at eight. Once `vin` returned above `hold`, the integrator drove `gate` to vss and `first` up to its two-diode clamp near 1.8 V, `fcas` followed, xinn went into triode and its changing gate charge moved `hold`. The diode from `first` to `gate` (xclamp) stops `first` near 1 V, and `hold` now moves by under 0.1 mV at eight photoelectrons (Design review of the channel, Review of the first landing, C5).
- **Armed loop margin.** The armed loop had 41.4 deg at ff_cold by double injection, against 49.5 deg tracking, because with 0.5 uA in the rectifier the pole of `follow` sits near the crossover and the Rc-Cc zero at 10 MHz gave too little phase. A lower nulling resistor lost phase (39.2 deg), and 1 or 2 uA of armed current gained only 1 deg. A 16 pF Miller capacitor moves the zero to 5 MHz without changing the gain at the crossover, and smaller cascode and clamp devices on `follow` lower its capacitance (Design review of the channel, Review of the first landing, C8).
- **Miller capacitor against held ratio.** With 16 pF and the cascode wells still on vdd the held ratio fell to 0.826 at tt and 0.588 at ff, 3.63 V, 85 C. 12 pF gave 0.757 at that crossing but only 53.1 deg tracking at ff_cold, and a 1.78 kohm nulling resistor 55.7 deg but 0.694. The cell kept 16 pF and 1.9 kohm. Against the cell before the 16 pF, the held ratio over the four corners fell by about 0.07 (from 0.882 to 0.956 high and 0.859 to 0.955 low), mostly from the 16 pF, which slows the loop between its zero and the crossover. The reset residue fell from up to 1.23% by more than ten times in the same change, because reset no longer moves `vbp` and with it `vref` and `vout` (whole channel, corner runs).
- **Sign of the current injection.** The first double-injection runs read Ti with the wrong sign and gave 57.9 deg for the armed loop at ff_cold where the correct sum gives 41.4 deg. Ti is the current from the driving side into the node over the current into the loaded side, and both break points (at `sense` and at the sink gate) now give the same margins. A voltage injection alone overstates the margin by about 5 deg, because `hold` is a high-impedance node (Design review of the channel, Review of the port and bias change, P-2).

## Open points

- The capture state (50 uA into `hold`, Cc active) has 54.2 deg at ff_cold in the hand runs and is not in the stability bench. The first-stage cascode node and the mirror pole cost about 19 deg at 150 MHz. A cascode bias near 1 V instead of `repl` would raise the cascode's gm and that pole.
- The held ratio at 85 C with bcs passives is 0.725 in the low range at ss_bcs_hot, close to the 0.7 limit. It still follows the OTA's proportional gain over temperature.
- The held/`vout` ratio over the photoelectron count and the linearity figure were studied at tt only.
- The noise pedestal of the armed peak detector is an estimate. It needs a transient with seeded noise at `vout`.
- The rectifier conducts backwards while `follow` sits at its clamp and `hold` is deep, which was not checked at 85 C. The drift figures above include it.
- The 16 pF Miller capacitor is 103 by 103 um.
