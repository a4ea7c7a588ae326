# Leading-edge comparator and bias mirror

## Design

The comparator contains a half-scale copy of the amplifier's input stage (xmn1, xmp1, their bias devices, and the output pair xmn2 and xmp2) driven from `vref_thr`. Every device keeps the finger width, l and current per finger of its original, so each Vgs is the same and the output (`replica`) sits at the idle anode level. The output pair drains sit on diode loads at half the size of the amplifier's mirror input devices, each above a rppd at twice the resistance of the amplifier's mirror degeneration, so the drains sit at the amplifier's voltages too. The replica's bias devices take the amplifier's own lines (ports `vbn_replica` and `vbp_replica`), so the replica follows the amplifier's bias under mismatch. The replica draws about 0.59 mA. The threshold rppd is two segments of w=2u, l=7.325u, the geometry of the 2 kohm feedback path, from `replica` to the `threshold` pin, and the bench draws its current out of that pin. A 0.22 pF cap_cmim on the pin node absorbs kickback from the preamp. Three NMOS differential stages compare `vin` with the pin node. Their tails take the comparator's own line `vbn`. The first two have PMOS diode loads and the third, at 300 uA, has a current-mirror load driving `decide`. A small inverter skewed high gives `sense`, and a NAND of `sense` and `idle` gives `tpulse`.

Hysteresis is applied in the second stage. While `tpulse` is high, an NMOS gated by `tpulse` takes about 0.6 uA from `midn`, so `vin` must come back above the threshold before the comparator releases. The hysteresis is about 0.4 mV at DC (slow triangle on `vin`, schematic, hand ngspice run at tt). The current is off at idle, so the set point does not move. The mirror output device is 6% narrower than its diode. That keeps `decide` low when `vin` idles only 6 mV above the threshold at ff_cold.

A hold-off timer keeps `tpulse` high for about 30 ns after the comparator releases. The amplifier's impulse response swings back by about 7% of its fast peak some 8 ns after the photon and dips again near 13 ns, and from a few photoelectrons up that swing crosses the threshold twice. While the comparator fires, an NMOS empties a 0.3 pF cap_cmim (`timer`). After it releases, the capacitor charges through a 150 kohm rppd from vdd, and two inverters give `idle` once it passes their trip point. The timer takes nothing from the bias lines, and its time is a ratio of the supply. The rising edge of `tpulse` passes one gate, as before.

The bias mirror takes the 20 uA bench current into two NMOS units with a self-biased cascode. The rppd between the pin and `vbn` sets `vcn`, and a second leg makes `vbp` and `vcp` the same way. These master lines bias only the reference leg and the block lines. A ten-unit PMOS cascode leg pushes 100 uA into a 13.5 kohm rppd with 5 pF of cap_cmim, which gives `vref`. `vref_thr` is taken from the same node through a 5.2 kohm rppd and 2 pF, so it carries no DC current and equals `vref` at DC. Each block gets an NMOS and a PMOS line of its own (`vbn_tia`, `vbp_tia`, `vbn_cmp`, `vbp_cmp`, `vbn_str`, `vbp_str`). An NMOS line is a copy of the input stack fed with 20 uA by two cascoded PMOS units of the master, and a PMOS line a copy of the gate leg pulled by two cascoded NMOS units, so the block's units run at the master's drain voltage. Each line has 2 pF of cap_cmim to its rail, and 29 pF of cap_cmim sits across the supply.

| Cell | Ports |
|---|---|
| le_comparator | vdd vss vin vref_thr threshold tpulse vbn vbp vbn_replica vbp_replica (vbp unused) |
| bias_mirror | vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str |

## Results

All figures come from the schematic. The idle levels were taken from hand ngspice runs of the whole channel (the five cells on the board of `bench/board.spice`, 400 quiet cells, zero threshold current, read 0.9 us after reset), named `idle` below.

| Figure (run `idle`) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `vref` (V) | 1.3531 | 1.5033 | 1.4758 | 1.2110 |
| amplifier anode (V) | 1.3509 | 1.4392 | 1.4594 | 1.2534 |
| replica minus anode (mV) | -0.17 | +0.41 | +0.03 | -0.37 |
| open-pin threshold node minus `vout` (mV) | -0.41 | +0.71 | +0.34 | -0.88 |

Before the replica's loads got their degeneration, the replica sat +1.34, +5.24, +3.96 and +0.58 mV from the anode at the same corners (same runs with the previous loads). The amplifier's mirror degeneration raised its output pair drains by 0.14 V and 0.09 V, and the replica's did not follow.

`bench/large_pulses.sp` fires one SiPM branch per event: 1, 3, 8, 10, 20 and 30 photoelectrons in the high range at 23.5 uA, 3, 8 and 30 at 10 uA, and 1, 3, 8, 20, 40 and 60 in the low range at 3 uA, with reset between events. It counts the `tpulse` edges from each photon to 540 ns after it (`signoff sim signoff/channel.toml large_pulses --corner CORNER --samples 0`, schematic).

| Pulses per event | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high range, 1 to 30 PE, 23.5 and 10 uA | 1 each | 1 each | 1 each | 1 each |
| low range, 3 to 60 PE, 3 uA | 1 each | 1 each | 1 each | 1 each |
| low range, 1 PE, 3 uA | 1 | 0 | 1 | 1 |
| previous cell, most per event | 2 (8, 10 PE high; 3 PE at 10 uA) | 1 | 1 | 2 (60 PE low, at reset) |

At ss_hot one low-range photoelectron peaks at 8.5 mV against a threshold 7.0 mV deep, and `decide` reaches only 1.45 V, under the first inverter's trip. The previous cell fired there because its replica sat 5.2 mV above the anode. Moving the trip down fires it but leaves `tpulse` stuck high at ff_cold, where `decide` idles at 1.52 V. The start-up and range-change benches, which also use one low-range photoelectron at 3 uA, were not run at ss_hot with this cell and are likely to miss it for the same reason. A pulse lasts about 37 ns for one photoelectron at tt.

`bench/bias_kick.sp` reads the largest move of `vref` from 20 ns to 1.5 us after one and eight high-range photoelectrons, and after a change to the low range, and the area of `vout` below idle over 2 us after one photoelectron over the SiPM charge times the transimpedance (same command, schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `vref` move after 1 PE (mV) | 0.018 | 0.030 | 0.016 |
| `vref` move after 8 PE (mV) | 0.14 | 0.23 | 0.11 |
| `vref` move after a range change (mV) | 2.57 | 0.83 | 5.31 |
| SPE charge read from `vout` (%) | 99.8 | 99.8 | 99.8 |

The previous cell moved `vref` by 2.7 mV after one photoelectron at tt. Within the first 20 ns `vref` dips by 0.31 mV (1 PE) and 2.2 mV (8 PE) at tt, which is the amplifier's input buffer coupling the anode swing into its own `vref` gates. The range-change move comes from the low-range compensation plate that `cfa_tia` holds from `vref`.

Jitter sigma at a half-photoelectron threshold (.noise estimate over slope) is 16.8 ps at tt and 23.5 ps at ss_hot, against 17.9 and 25.1 ps before (hand runs of a copy of `bench/jitter.sp` whose balance comparator and bias take the new ports). The time from the photon to the `tpulse` edge at one photoelectron is 2.4 ns (high range) and 2.5 ns (low range) at tt, the same as with the inverter pair to within 0.1 ns (hand runs of `bench/large_pulses.sp`). The delay, depth and current figures below are from the previous cell with the inverter pair and the shared bias lines, and were not rerun.

| Figure (previous cell) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay, 95 mV pulse, 47 mV depth (ns) | 0.75 | 0.94 | 0.80 | 0.60 |
| delay, 12 mV pulse, 6 mV depth (ns) | 1.05 | 1.59 | 1.30 | 0.61 |
| vdd current of the comparator at idle, 47 mV depth (mA) | 1.31 | 1.26 | 1.22 | 1.48 |
| vdd current of the comparator at idle, 6 mV depth (mA) | 1.36 | 1.26 | 1.22 | 1.56 |

`vref` moves by less than 0.3 mV from 2.97 to 3.63 V at tt. Its noise at tt is 414 nV/rtHz at 100 kHz and 182 nV/rtHz at 1 MHz, or 0.43 mV rms from 1 kHz to 10 GHz and 0.34 mV rms from 100 kHz. Nearly all of it is flicker and channel noise of the 20 uA input and PMOS gate legs, multiplied by five in the reference leg (previous cell, unchanged master).

Depth below the open-pin replica level, with 100 Mohm on the pin (previous cell):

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

- **Two timing pulses for one large event.** In the high range at a 23.5 uA threshold, 8 and 10 photoelectrons gave a second `tpulse` edge 13.3 and 12.8 ns after the photon, and 3 photoelectrons at 10 uA one at 12.7 ns (schematic, hand run of `bench/large_pulses.sp` at tt, previous cell). The cause is the amplifier's impulse response, not the tail: after a clipped fast peak of 520 mV, `vout` swings back to 18 mV below idle at 10 ns, above the 50 mV threshold, and dips to 60 mV at 15 ns before the tail takes over. The 0.4 mV hysteresis cannot hold through that. The hold-off timer now keeps `tpulse` high until 30 ns after the comparator last released.
- **Timer current from the bias line.** The first timer charged 0.1 pF from a half-unit PMOS on `vbp`. Its drain swings by the full supply at every event, which kicks the line it shares. The rppd timer draws nothing from any line.
- **Reset fired the comparator at ff_cold.** With one `vbp` line for every block, asserting reset 400 ns after a 60 photoelectron low-range event moved `vbp` by 2.4 mV through the gate-drain capacitance of the stretcher's second-stage load. The amplifier's input buffer took the same line, so `vout` fell by 5.5 mV and crossed the 3 uA low-range threshold (schematic, hand runs of `bench/large_pulses.sp` and a short reset deck at ff_cold). The block lines and the stretcher's cascodes removed it (see the results).
- **Replica off the anode.** Once the amplifier's mirror sources were degenerated, the replica sat up to 5.2 mV above the anode (ss_hot), a large share of the 7 mV low-range threshold. Its diode loads had no degeneration, so the replica's output pair ran at 0.14 and 0.09 V more drain voltage than the amplifier's. Half-scale rppd under both loads brought it within 0.41 mV at every corner.

## Open points

- The delay still misses the 0.5 ns budget for comparator and latch at ss_hot (0.94 ns at 47 mV depth, 1.59 ns at 6 mV depth, previous cell). About 0.3 ns is spent in the first two stages, whose poles are set by sg13_hv devices near 0.2 to 0.6 mS, and the rest in the mirror stage and the output gates. A regenerative stage after the second stage is still untried.
- The hold-off time follows the rppd and cap_cmim corners and the trip point of the first timer inverter. It was not measured at every corner apart from the large-pulse runs.
- The first inverter still draws crowbar current at idle, because `decide` idles in the linear region of the mirror stage.
- The hysteresis depends on the ratio of a 0.6 uA current to the second-stage load. Its value was not measured by a DC sweep, and no transient with noise was run.
- The 6 mV low-range threshold is smaller than plausible DC offsets. An auto-zero during reset would need a `reset` port on the comparator, series cap_cmim at both preamp inputs and MOS switches that short them to the replica during reset.
- The block lines and the new replica loads were not run under mismatch in this work.
