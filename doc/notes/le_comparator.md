# Leading-edge comparator and bias mirror

## Design

The comparator contains a half-scale copy of the amplifier's input stage (xmn1, xmp1, their bias devices, and the output pair xmn2 and xmp2) driven from `vref_thr`. Every device keeps the finger width, l and current per finger of its original, so each Vgs is the same and the output (`replica`) sits at the idle anode level. The output pair drains sit on diode loads at half the size of the amplifier's mirror input devices, which puts them near the same voltages (2.37 V and 0.85 V at tt). The replica draws about 0.59 mA. The threshold rppd is two segments of w=2u, l=7.325u, the geometry of the 2 kohm feedback path, from `replica` to the `threshold` pin, and the bench draws its current out of that pin. A 0.22 pF cap_cmim on the pin node absorbs kickback from the preamp. Three NMOS differential stages compare `vin` with the pin node. The first two have PMOS diode loads and the third, at 300 uA, has a current-mirror load driving `decide`. Two inverters, the first small and skewed high, give `tpulse`.

Hysteresis is applied in the second stage. While `tpulse` is high, an NMOS gated by `tpulse` takes about 0.6 uA from `midn`, so `vin` must come back above the threshold before `tpulse` falls. The hysteresis is about 0.4 mV at DC (slow triangle on `vin`, schematic, hand ngspice run at tt). The current is off at idle, so the set point does not move, and nothing loads `decide` or `sense`. The mirror output device is 6% narrower than its diode. That keeps `decide` low when `vin` idles only 6 mV above the threshold at ff_cold.

The bias mirror takes the 20 uA bench current into two NMOS units with a self-biased cascode. The rppd between the pin and `vbn` sets `vcn`, and a second leg makes `vbp` and `vcp` the same way. A ten-unit PMOS cascode leg pushes 100 uA into a 13.5 kohm rppd with 5 pF of cap_cmim, which gives `vref`. `vref_thr` is taken from the same node through a 5.2 kohm rppd and 2 pF, so it carries no DC current and equals `vref` at DC.

All figures below come from the schematic in hand ngspice runs. The comparator figures use the real `bias_mirror` for `vbn`, `vbp` and `vref_thr`, 100 Mohm on the `threshold` pin, and 60 fF on `tpulse`. The delay runs from the `vin` crossing to `tpulse` at vdd/2. The input load on `vin` is 27 fF at tt from 10 to 100 MHz.

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `vref` (V) | 1.3506 | 1.5006 | 1.4732 | 1.2088 |
| `vref` settling after a 1 us supply ramp, 2 mV (us) | 0.14 | 0.11 | 0.12 | 0.14 |
| replica level, pin open (V) | 1.3502 | 1.4424 | 1.4612 | 1.2522 |
| replica minus amplifier anode at idle (mV) | -0.11 | +0.11 | -0.09 | -0.28 |
| amplifier anode minus `vref` at idle (mV) | -0.3 | -58.3 | -11.9 | +43.7 |
| delay, 95 mV pulse, 47 mV depth (ns) | 0.75 | 0.94 | 0.80 | 0.60 |
| delay, 12 mV pulse, 6 mV depth (ns) | 1.05 | 1.59 | 1.30 | 0.61 |
| `tpulse` fall after `vin` recrosses, 47 mV / 6 mV depth (ns) | 1.4 / 3.2 | 1.4 / 2.1 | 1.3 / 2.1 | 1.5 / 6.5 |
| vdd current of the comparator at idle, 47 mV depth (mA) | 1.31 | 1.26 | 1.22 | 1.48 |
| vdd current of the comparator at idle, 6 mV depth (mA) | 1.36 | 1.26 | 1.22 | 1.56 |

The replica was checked against the real amplifier: `cfa_tia` in the high range with the bench SiPM (400 quiet cells) at the anode, the comparator's `vin` on `vout`, and both blocks on one `bias_mirror`. At the skewed MOS corners (res_typ, 3.3 V, 27 C) the replica sits -0.18 mV (mos_sf) and -0.06 mV (mos_fs) from the anode, while the anode itself moves -61.1 mV and +61.4 mV from `vref`. At ss_cold the operating point does not converge, so that value is taken at the end of a 4 us transient after a 1 us supply ramp. `vout` idles within 1.4 mV of the anode at every corner. Each pulse gave exactly one rising edge of `tpulse`, and `tpulse` was low again at the end of every 120 ns run.

In the whole channel (flattened signoff decks with this cell, hand ngspice runs), every corner gave exactly two pulses and no dark edges:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pulses | 2 | 2 | 2 | 2 |
| hold_high | 0.985 | 0.918 | 1.127 | 0.946 |
| hold_low | 0.986 | 0.905 | 1.145 | 0.967 |
| jitter (ps) | 11.3 | 14.5 | 10.5 | 9.0 |

With the previous comparator, hold_high was 0.976 at tt and 0.908 at ss_hot. The linearity bench at tt gives 7.57% (9.29% before), because the 1 PE held value rose from 11.44 to 12.29 mV.

`vref` moves by less than 0.3 mV from 2.97 to 3.63 V at tt. Its noise at tt is 414 nV/rtHz at 100 kHz and 182 nV/rtHz at 1 MHz, or 0.43 mV rms from 1 kHz to 10 GHz and 0.34 mV rms from 100 kHz. Nearly all of it is flicker and channel noise of the 20 uA input and PMOS gate legs, multiplied by five in the reference leg.

Depth below the open-pin replica level, with 100 Mohm on the pin:

| Pin current (uA) | 0 | 3 | 23.5 | 50 |
|---|---|---|---|---|
| Depth at tt (mV) | 0.03 | 6.56 | 51.17 | 108.78 |
| Depth at ss_hot (mV) | 0.03 | 7.29 | 56.86 | 120.88 |
| Depth at ss_cold (mV) | 0.03 | 7.10 | 55.40 | 117.79 |
| Depth at ff_cold (mV) | 0.02 | 5.89 | 45.98 | 97.76 |

The slope at tt is 2.17 kohm, of which about 1.96 kohm is the rppd and about 0.21 kohm the replica output.

## Failures and fixes

- **Cascode gate left open.** In the first bias run (schematic, hand ngspice run at tt) `vbn` rose to 16.6 V. The rppd ran from the pin to `vbn`, but the `vcn` port was not joined to the pin, so the cascode gates floated. A short rppd now joins the pin to `vcn`. It carries gate current only.
- **Comparator too slow with a regenerative load.** The first preamp had cross-coupled PMOS across its diode loads and a single mirror stage. It took 1.26 ns at 47 mV depth (schematic, hand ngspice run at tt) because the first stage idled 280 mV off balance and had to slew back before the mirror stage moved. We removed the cross-coupled pair and added a second diode-loaded stage, which brought the delay to 0.86 ns at tt.
- **Low range never released.** With the keeper at l=4u, `tpulse` stayed high for the rest of the 120 ns run after a 12 mV pulse at 6 mV depth (schematic, hand ngspice run at tt). The hysteresis exceeded the overdrive available on the way back. The keeper was then made l=10u, and `tpulse` fell 5 to 17 ns after `vin` recrossed the threshold at the four corners. It was later replaced (see below).
- **Stuck output at ff_cold.** An inverter skewed low (n 4u, p 3u) left `tpulse` high at idle (schematic, hand ngspice run at ff_cold, 3.63 V), because `decide` idles one Vgs below the second stage level and reached 1.34 V, right at the trip point. The first inverter is now skewed high (n 3u, p 6u). That cost about 0.1 ns at tt.
- **Symmetric third stage tried.** A three-mirror output stage idled `decide` near vss at every corner. However, it was slower (1.46 ns at tt) and missed the 12 mV pulse at 6 mV depth (schematic, hand ngspice run at tt and ff_cold), so we did not keep it.
- **Replica 95 mV below the anode.** The first replica (two followers and an output pair at 150 uA) idled at 1.2554 V with `vref` at 1.3506 V (schematic, hand ngspice run at tt), so a 95 mV pulse at 47 mV depth never crossed the threshold once the input idled at the real anode level. Its devices had other lengths and current densities than the amplifier's input stage, and its output pair ran at 77 uA. The replica is now a half-scale copy of that stage with the same finger widths, lengths and currents per finger, and it sits within 0.3 mV of the anode at all six corners (schematic, hand ngspice runs with `cfa_tia` and the bench SiPM).
- **Resistor-loaded stages were slower.** Two attempts replaced the diode-loaded preamp with rppd-loaded stages driving a single current-mirror stage (schematic, hand ngspice run at tt, 95 mV pulse, 47 mV depth). A 150 uA preamp into a PMOS-input mirror stage took 1.85 ns, and a two-stage rppd chain with NMOS level shifters took 1.87 ns. The hv devices reach only about 0.5 to 0.9 mS at 75 to 100 uA, so each resistor-loaded stage had a gain near 3 with about 0.1 to 0.2 ns of lag, and the mirror stage then slewed `decide` at about 1.2 V/ns. A longer keeper (l=40u) made it worse (3.4 ns), because its gate loads `sense`. We kept the diode-loaded chain.
- **Keeper on `decide` cost 0.3 ns.** The weak keeper (w=0.5u, l=10u) fought the third stage at its slowest node and loaded `sense`. In runs at tt with the third stage at 300 uA (schematic, hand ngspice runs, runs/comparator3 c1 and c2), removing it cut the delay from 0.86 to 0.74 ns at 47 mV depth and from 1.34 to 0.93 ns at 6 mV depth. The keeper is gone, and the hysteresis is now a current taken from `midn` while `tpulse` is high.
- **Two-sided hysteresis moved the set point.** A steering pair at `midn` and `midp` driven by `tpulse` and `sense` at about 2.5 uA made the 6 mV case 0.25 ns slower, and at 5 uA it never fired (runs/comparator3 d1 to d3, tt). The idle half of the pair pushed the set point away from the threshold. Only the half gated by `tpulse` was kept, which leaves the set point alone (e2, e3).
- **Output stuck near the trip point at ff_cold.** Without the keeper, a 6 mV idle overdrive at ff_cold left `decide` at 1.57 V, within a few tenths of a volt of the first inverter's trip, and `tpulse` took 64 to 81 ns to fall after the pulse (h1, h4, ff_cold). At balance the mirror output sits near `secm`, which is high, and the chain's gain at ff_cold is too low to pull it down from 6 mV. The mirror output device is now 7.5u against 8u, which lowers `decide` at idle and brought the release to 6.5 ns (k1). It costs about 0.17 ns at 6 mV depth at tt (k1 against h4).
- **More current gave little.** The third stage at 300 uA instead of 150 uA saved 0.10 ns at 47 mV depth and 0.4 ns at 6 mV depth (a1). Further current in the preamp (300 uA), the second stage (250 uA) or the third stage (400 uA) saved only 0.02 to 0.03 ns each for 0.1 mA or more (f1, f3, f4), so none was kept. Smaller second-stage loads (2u to 2.5u) lowered `midn` but not `decide`, and were slower (g1 to g3). Cross-coupled PMOS in the second stage made the 47 mV case slower (1.16 and 1.28 ns, a2 and a3), because the stage idled further off balance.

## Open points

- The delay still misses the 0.5 ns budget for comparator and latch at ss_hot (0.94 ns at 47 mV depth, 1.59 ns at 6 mV depth). About 0.3 ns is spent in the first two stages, whose poles are set by sg13_hv devices near 0.2 to 0.6 mS, and the rest in the mirror stage and the inverters. A regenerative stage after the second stage is still untried. Its hysteresis would have to stay below about 3 mV referred to `vin`.
- The comparator draws 1.31 mA at tt (1.48 mA at ff_cold, 1.56 mA there with a 6 mV threshold). The replica takes 0.59 mA, the three stages 0.65 mA, and the first inverter the rest.
- The first inverter still draws crowbar current at idle, about 70 uA at tt and more with a 6 mV threshold or at ff_cold, because `decide` idles in the linear region of the mirror stage.
- The hysteresis depends on the ratio of a 0.6 uA current to the second-stage load, so it is largest at ff_cold (release 6.5 ns after a 6 mV pulse) and smallest at the ss corners (2.1 ns). Its value was not measured by a DC sweep, and no transient with noise was run.
- The 6 mV low-range threshold is smaller than plausible DC offsets. An auto-zero during reset would need a `reset` port on the comparator, series cap_cmim at both preamp inputs and MOS switches that short them to the replica during reset.
