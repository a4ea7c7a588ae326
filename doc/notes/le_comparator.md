# Leading-edge comparator and bias mirror

## Design

The comparator contains a half-scale copy of the amplifier's input stage (xmn1, xmp1, their bias devices, and the output pair xmn2 and xmp2) driven from `vref_thr`. Every device keeps the finger width, l and current per finger of its original, so each Vgs is the same and the output (`replica`) sits at the idle anode level. The output pair drains sit on diode loads at half the size of the amplifier's mirror input devices, each above a rppd at twice the resistance of the amplifier's mirror degeneration, so the drains sit at the amplifier's voltages too. The replica's bias devices take the amplifier's own lines (ports `vbn_replica` and `vbp_replica`), so the replica follows the amplifier's bias under mismatch. The replica draws about 0.59 mA. The threshold rppd is two segments of w=2u, l=7.325u, the geometry of the 2 kohm feedback path, from `replica` to the `threshold` pin, and the bench draws its current out of that pin. A 0.22 pF cap_cmim on the pin node absorbs kickback from the preamp.

Three NMOS differential stages compare `vin` with the pin node. Their tails take the comparator's own line `vbn`. Each preamp load is a PMOS diode of three fingers beside a PMOS of one finger whose gate is on the other side, so the cross-coupled part has a third of the diode's gm. That raises the preamp gain from about 2.9 to about 5.2 and leaves the pair a single stable state. The second stage has plain diode loads and the third, at 300 uA, a current-mirror load with equal devices driving `decide`. A small inverter skewed high gives `sense`, and a NAND of `sense` and `idle` gives `tpulse`.

At balance `decide` sits near the mirror's diode level, above the first inverter's trip, so the comparator fires while `vin` is still a little above the pin node. The fire point is 0.5 to 2.5 mV above the pin node over the corners (see the results), well inside the 6 to 7 mV depth of the low-range threshold. Around the fire point `decide` moves by 0.33 V per mV of input at ff_cold and 0.81 V per mV at ss_hot. At idle it cannot fall below the third stage's tail, about one NMOS Vgs under `midn`, so at ff_cold, with `vin` 6 mV above the pin node, it idles at 1.46 V against a trip near 1.72 V.

Hysteresis is applied in the second stage. While `tpulse` is high, an NMOS gated by `tpulse` takes about 1.2 uA from `midn`, so `vin` must come back above the threshold before the comparator releases. The hysteresis is 0.30 to 0.57 mV at DC over the corners. The current is off at idle, so the set point does not move.

A hold-off timer keeps `tpulse` high for about 30 ns after the comparator releases. The amplifier's impulse response swings back by about 7% of its fast peak some 8 ns after the photon and dips again near 13 ns, and from a few photoelectrons up that swing crosses the threshold twice. While the comparator fires, an NMOS empties a 0.3 pF cap_cmim (`timer`). After it releases, the capacitor charges through a 150 kohm rppd from vdd, and two inverters give `idle` once it passes their trip point. The timer takes nothing from the bias lines, and its time is a ratio of the supply. The rising edge of `tpulse` passes one gate, as before.

The bias mirror takes the 20 uA bench current into two NMOS units with a self-biased cascode. The rppd between the pin and `vbn` sets `vcn`, and a second leg makes `vbp` and `vcp` the same way. These master lines bias only the reference leg and the block lines. A ten-unit PMOS cascode leg pushes 100 uA into a 13.5 kohm rppd with 5 pF of cap_cmim, which gives `vref`. `vref_thr` is taken from the same node through a 5.2 kohm rppd and 2 pF, so it carries no DC current and equals `vref` at DC. Each block gets an NMOS and a PMOS line of its own (`vbn_tia`, `vbp_tia`, `vbn_cmp`, `vbp_cmp`, `vbn_str`, `vbp_str`). An NMOS line is a copy of the input stack fed with 20 uA by two cascoded PMOS units of the master, and a PMOS line a copy of the gate leg pulled by two cascoded NMOS units, so the block's units run at the master's drain voltage. Each line has 2 pF of cap_cmim to its rail, and 29 pF of cap_cmim sits across the supply.

| Cell | Ports |
|---|---|
| le_comparator | vdd vss vin vref_thr threshold tpulse vbn vbp vbn_replica vbp_replica (vbp unused) |
| bias_mirror | vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str |

## Results

### Counting at the low-range threshold

`bench/single_low.sp` fires one low-range photoelectron at the 3 uA threshold (`signoff sim signoff/channel.toml single_low --corner CORNER --samples 0`, comparator schematic, amplifier extracted).

| single_low | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pulses | 1 | 1 | 1 | 1 |
| `vout` peak below idle (mV) | 10.08 | 8.46 | 9.03 | 11.06 |
| held over peak | 0.83 | 0.82 | 0.91 | 0.89 |
| previous cell, pulses | 1 | 0 | 1 | 1 |
| previous cell, held over peak | 0.83 | 0.005 | 0.89 | 0.89 |

At ss_hot the peak is only 1.5 mV beyond the pin node. With the same deck run by hand with the comparator nodes saved (run `cmp_channel`), `decide` now peaks at 2.06 V and `tpulse` rises 3.85 ns after the photon, where the previous cell's `decide` stopped at 1.43 V.

The same photon in the start-up and range-change benches is now counted at every corner (same command, benches `startup` and `range_change`).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| startup pulses, held over peak | 1, 0.84 | 1, 0.81 | 1, 0.91 | 1, 0.90 |
| range_change to low, pulses, held over peak | 1, 0.84 | 1, 0.82 | 1, 0.91 | 1, 0.90 |
| range_change to high, pulses, held over peak | 1, 0.84 | 1, 0.80 | 1, 0.89 | 1, 0.89 |

A change to the low range at ss_hot gives one glitch edge, which the previous cell gave as well (hand run of the range_change deck with the previous cell, ss_hot). The glitch edges are printed, not held.

### Large events and the whole channel

`bench/large_pulses.sp` fires one SiPM branch per event: 1, 3, 8, 10, 20 and 30 photoelectrons in the high range at 23.5 uA, 3, 8 and 30 at 10 uA, and 1, 3, 8, 20, 40 and 60 in the low range at 3 uA, with reset between events. It counts the `tpulse` edges from each photon to 540 ns after it (`signoff sim signoff/channel.toml large_pulses --corner CORNER --samples 0`, comparator schematic, amplifier extracted).

| Pulses per event | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high range, 1 to 30 PE, 23.5 and 10 uA | 1 each | 1 each | 1 each | 1 each |
| low range, 1 to 60 PE, 3 uA | 1 each | 1 each | 1 each | 1 each |
| previous cell, low range, 1 PE | 1 | 0 | 1 | 1 |

`bench/channel.sp` (same command, bench `channel`) gives two pulses, no missed photon and no dark edge at every corner. Its held ratios are 0.85 and 0.83 (tt), 0.80 and 0.78 (ss_hot), 0.89 and 0.89 (ss_cold), 0.89 and 0.88 (ff_cold) for the high and the low range.

### Comparator alone

A hand deck (run `cmp_dc`, `cmp_step`, `cmp_triangle`) holds `bias_mirror` and `le_comparator` alone, with 20 uA into `ibias`, the threshold current drawn from the pin, 50 fF on `tpulse`, and `vin` driven as the pin node voltage plus a source. The fire point is the input at which `sense` falls in a DC sweep from +10 to -5 mV (`cmp_dc`). The delay runs from the input crossing the pin node to `tpulse` at half the supply, for a 1 ns step from the depth to the depth minus the pulse (`cmp_step`). The hysteresis is read from `sense` at half the supply on a triangle from +4 to -4 mV and back in 4 us at 3 uA (`cmp_triangle`).

| Figure (comparator deck) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fire point, 3 uA (mV above the pin node) | 1.40 | 0.60 | 0.50 | 2.50 |
| previous cell | 1.20 | -0.50 | -0.10 | 3.20 |
| `decide` with `vin` 6 mV above the pin node (V) | 1.06 | 0.70 | 0.62 | 1.46 |
| previous cell | 1.13 | 0.76 | 0.68 | 1.52 |
| delay, 95 mV step at 47 mV depth (ns) | 0.73 | 0.89 | 0.77 | 0.61 |
| previous cell | 0.70 | 0.87 | 0.74 | 0.56 |
| delay, 12 mV step at 6 mV depth (ns) | 0.92 | 1.25 | 1.06 | 0.65 |
| previous cell | 0.99 | 1.50 | 1.20 | 0.59 |
| hysteresis (mV) | 0.44 | 0.57 | 0.41 | 0.30 |
| previous cell | 0.38 | 0.51 | 0.37 | 0.21 |

A 1 ns step from 7 mV above to 1.5 mV below the pin node, the overdrive of one low-range photoelectron at ss_hot, takes 1.75 ns against 2.99 ns before (`cmp_step`, ss_hot). The preamp gain read from the sweep at 1 mV is 5.2 to 5.5 against 2.9 to 3.1 before. The supply current of the deck with `vin` 6 mV above the pin node fell by 15 uA at tt and 29 uA at ff_cold, because `decide` idles lower and the first inverter draws less.

### Channel figures that the comparator touches

| Figure (signoff sim, bench, corner) | now | previous cell |
|---|---|---|
| jitter, tt (ps) | 18.1 | 18.6 |
| jitter, ss_hot (ps) | 24.4 | 25.3 |
| power, high and low range, tt (mW) | 17.40, 17.42 | 17.44, 17.46 |
| bias_kick, `vref` move after 1 and 8 PE, tt (mV) | 0.003, 0.013 | |
| bias_kick, `vref` move after a range change, tt (mV) | 0.26 (0.012 once `vref` was moved between the supply trunks of the amplifier's layout) | |
| bias_kick, SPE charge, tt (%) | 99.8 | 99.8 |
| linearity, tt (%) | 1.57 | |

The figures of the previous cell come from the same signoff benches run before this change (comparator schematic, amplifier extracted). The bias_kick bench also reads the dip of `vref` within the first 20 ns, 0.22 mV (1 PE) and 1.71 mV (8 PE) at tt, which is the amplifier's input buffer coupling the anode swing into its own `vref` gates. A pulse lasts about 37 ns for one photoelectron at tt.

### Idle levels and the threshold

The comparator and the bias mirror are schematics in every run below. The signoff runs take the amplifier from its extracted layout, and the older hand runs took its schematic. The idle levels were taken from hand ngspice runs of the whole channel (the five cells on the board of `bench/board.spice`, 400 quiet cells, zero threshold current, read 0.9 us after reset), named `idle` below.

| Figure (run `idle`) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `vref` (V) | 1.3531 | 1.5033 | 1.4758 | 1.2110 |
| amplifier anode (V) | 1.3509 | 1.4392 | 1.4594 | 1.2534 |
| replica minus anode (mV) | -0.17 | +0.41 | +0.03 | -0.37 |
| open-pin threshold node minus `vout` (mV) | -0.41 | +0.71 | +0.34 | -0.88 |

Before the replica's loads got their degeneration, the replica sat +1.34, +5.24, +3.96 and +0.58 mV from the anode at the same corners (same runs with the previous loads). The amplifier's mirror degeneration raised its output pair drains by 0.14 V and 0.09 V, and the replica's did not follow.

`vref` moves by less than 0.3 mV from 2.97 to 3.63 V at tt. Its noise at tt is 414 nV/rtHz at 100 kHz and 182 nV/rtHz at 1 MHz, or 0.43 mV rms from 1 kHz to 10 GHz and 0.34 mV rms from 100 kHz. Nearly all of it is flicker and channel noise of the 20 uA input and PMOS gate legs, multiplied by five in the reference leg (hand runs on an earlier comparator, unchanged master).

Depth below the open-pin replica level, with 100 Mohm on the pin (hand runs on an earlier comparator, whose replica and threshold rppd are unchanged):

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
- **Stuck output at ff_cold.** An inverter skewed low (n 4u, p 3u) left `tpulse` high at idle (schematic, hand ngspice run at ff_cold, 3.63 V), because `decide` idles one Vgs below the second stage level and reached 1.34 V, right at the trip point. The first inverter was then skewed high (n 3u, p 6u), which cost about 0.1 ns at tt. It was later halved (n 1.5u, p 3u) to load `decide` less.
- **Symmetric third stage tried.** A three-mirror output stage idled `decide` near vss at every corner. However, it was slower (1.46 ns at tt) and missed the 12 mV pulse at 6 mV depth (schematic, hand ngspice run at tt and ff_cold), so we did not keep it.
- **Replica 95 mV below the anode.** The first replica (two followers and an output pair at 150 uA) idled at 1.2554 V with `vref` at 1.3506 V (schematic, hand ngspice run at tt), so a 95 mV pulse at 47 mV depth never crossed the threshold once the input idled at the real anode level. Its devices had other lengths and current densities than the amplifier's input stage, and its output pair ran at 77 uA. The replica is now a half-scale copy of that stage with the same finger widths, lengths and currents per finger, and it sits within 0.3 mV of the anode at all six corners (schematic, hand ngspice runs with `cfa_tia` and the bench SiPM).
- **Resistor-loaded stages were slower.** Two attempts replaced the diode-loaded preamp with rppd-loaded stages driving a single current-mirror stage (schematic, hand ngspice run at tt, 95 mV pulse, 47 mV depth). A 150 uA preamp into a PMOS-input mirror stage took 1.85 ns, and a two-stage rppd chain with NMOS level shifters took 1.87 ns. The hv devices reach only about 0.5 to 0.9 mS at 75 to 100 uA, so each resistor-loaded stage had a gain near 3 with about 0.1 to 0.2 ns of lag, and the mirror stage then slewed `decide` at about 1.2 V/ns. A longer keeper (l=40u) made it worse (3.4 ns), because its gate loads `sense`. We kept the diode-loaded chain.
- **Keeper on `decide` cost 0.3 ns.** The weak keeper (w=0.5u, l=10u) fought the third stage at its slowest node and loaded `sense`. In runs at tt with the third stage at 300 uA (schematic, hand ngspice runs, runs/comparator3 c1 and c2), removing it cut the delay from 0.86 to 0.74 ns at 47 mV depth and from 1.34 to 0.93 ns at 6 mV depth. The keeper is gone, and the hysteresis is now a current taken from `midn` while `tpulse` is high.
- **Two-sided hysteresis moved the set point.** A steering pair at `midn` and `midp` driven by `tpulse` and `sense` at about 2.5 uA made the 6 mV case 0.25 ns slower, and at 5 uA it never fired (runs/comparator3 d1 to d3, tt). The idle half of the pair pushed the set point away from the threshold. Only the half gated by `tpulse` was kept, which leaves the set point alone (e2, e3).
- **Output stuck near the trip point at ff_cold.** Without the keeper, a 6 mV idle overdrive at ff_cold left `decide` at 1.57 V, within a few tenths of a volt of the first inverter's trip, and `tpulse` took 64 to 81 ns to fall after the pulse (h1, h4, ff_cold). At balance the mirror output sits near `secm`, which is high, and the chain's gain at ff_cold is too low to pull it down from 6 mV. The mirror output device was then made 7.5u against 8u, which lowered `decide` at idle and brought the release to 6.5 ns (k1). It cost about 0.17 ns at 6 mV depth at tt (k1 against h4). The skew was removed again once the preamp had more gain (see below).
- **More current gave little.** The third stage at 300 uA instead of 150 uA saved 0.10 ns at 47 mV depth and 0.4 ns at 6 mV depth (a1). Further current in the preamp (300 uA), the second stage (250 uA) or the third stage (400 uA) saved only 0.02 to 0.03 ns each for 0.1 mA or more (f1, f3, f4), so none was kept. Smaller second-stage loads (2u to 2.5u) lowered `midn` but not `decide`, and were slower (g1 to g3). Cross-coupled PMOS in the second stage made the 47 mV case slower (1.16 and 1.28 ns, a2 and a3), because the stage idled further off balance.
- **Two timing pulses for one large event.** In the high range at a 23.5 uA threshold, 8 and 10 photoelectrons gave a second `tpulse` edge 13.3 and 12.8 ns after the photon, and 3 photoelectrons at 10 uA one at 12.7 ns (schematic, hand run of `bench/large_pulses.sp` at tt, previous cell). The cause is the amplifier's impulse response, not the tail: after a clipped fast peak of 520 mV, `vout` swings back to 18 mV below idle at 10 ns, above the 50 mV threshold, and dips to 60 mV at 15 ns before the tail takes over. The 0.4 mV hysteresis cannot hold through that. The hold-off timer now keeps `tpulse` high until 30 ns after the comparator last released.
- **Timer current from the bias line.** The first timer charged 0.1 pF from a half-unit PMOS on `vbp`. Its drain swings by the full supply at every event, which kicks the line it shares. The rppd timer draws nothing from any line.
- **Reset fired the comparator at ff_cold.** With one `vbp` line for every block, asserting reset 400 ns after a 60 photoelectron low-range event moved `vbp` by 2.4 mV through the gate-drain capacitance of the stretcher's second-stage load. The amplifier's input buffer took the same line, so `vout` fell by 5.5 mV and crossed the 3 uA low-range threshold (schematic, hand runs of `bench/large_pulses.sp` and a short reset deck at ff_cold). The block lines and the stretcher's cascodes removed it (see the results).
- **Replica off the anode.** Once the amplifier's mirror sources were degenerated, the replica sat up to 5.2 mV above the anode (ss_hot), a large share of the 7 mV low-range threshold. Its diode loads had no degeneration, so the replica's output pair ran at 0.14 and 0.09 V more drain voltage than the amplifier's. Half-scale rppd under both loads brought it within 0.41 mV at every corner.
- **One low-range photoelectron missed at ss_hot.** The previous cell gave no pulse in single_low at ss_hot (8.46 mV peak against a 7.0 mV depth, `decide` peak 1.43 V, run `cmp_channel`). The chain ahead of `decide` had a gain near 7 (2.9 in the preamp), and the 6% narrower mirror output device moved the fire point to 0.5 mV beyond the pin node, so a 1.5 mV overdrive some tens of ns wide left `decide` under the first inverter's trip. The skew was needed only because at ff_cold the low gain left `decide` near the trip with 6 mV of idle overdrive. We raised the gain with cross-coupled PMOS beside the diode loads at a fraction r of the diode's width and then made the mirror devices equal. The attempts, on the comparator deck and on the hand single_low run at ss_hot:

| Attempt | fire point ss_hot, ff_cold (mV) | delay 47 mV, 12 mV step, tt (ns) | single_low ss_hot |
|---|---|---|---|
| previous cell, r=0, skewed mirror | -0.46, +3.20 | 0.70, 0.99 | no pulse, `decide` 1.43 V |
| r=1/2 in both stages, equal mirror | +0.14, +0.72 | 0.98, 1.18 | pulse, `decide` 1.93 V |
| r=1/2 in the preamp only | +0.44, +1.73 | 0.79, 0.98 | pulse, `decide` 1.94 V |
| r=1/2 in the second stage only | +0.44, +1.82 | 0.88, 1.08 | not run |
| r=1/3 in both stages | +0.34, +1.40 | 0.89, 1.03 | not run |
| r=0.6 in both stages | +0.13, +0.43 | 1.03, 1.33 | not run |
| r=1/2 in the preamp, first inverter NMOS w=1u or l=0.9u | +0.24 or +0.05, +1.21 or +1.02 | 0.84 or 0.88, 1.06 or 1.16 | not run |
| r=1/3 in the preamp only, hysteresis current doubled (kept) | +0.64, +2.52 | 0.73, 0.92 | pulse, `decide` 2.06 V |

Every variant run in the channel counted the photon, and every one put the fire point at ss_hot above the pin node. Cross-coupling in the second stage, or r above 1/2, drove the stages further off balance at 47 mV depth and cost up to 0.3 ns. We kept r=1/3 in the preamp alone, which holds the large-step delay within 0.05 ns of the previous cell, is faster at small overdrive, and leaves `decide` 0.26 V under the trip at ff_cold. r=1/2 in the preamp gave about 0.8 mV more margin at ff_cold for 0.05 ns more at ss_hot (0.94 against 0.89 ns, `cmp_step`).
- **Hysteresis halved by the preamp gain.** The current taken from `midn` is referred to the input through the preamp gain, so the new loads cut the hysteresis from 0.38 to 0.17 mV at tt (`cmp_triangle`). The current was doubled to about 1.2 uA, which gives 0.30 to 0.57 mV over the corners.

## Open points

- The delay still misses the 0.5 ns budget for comparator and latch at ss_hot (0.89 ns for a 95 mV step at 47 mV depth and 1.25 ns for a 12 mV step at 6 mV depth, `cmp_step`). About 0.3 ns is spent in the first two stages, whose poles are set by sg13_hv devices near 0.2 to 0.6 mS, and the rest in the mirror stage and the output gates. A regenerative stage after the second stage is still untried.
- The hold-off time follows the rppd and cap_cmim corners and the trip point of the first timer inverter. It was not measured at every corner apart from the large-pulse runs.
- The first inverter still draws crowbar current at idle, because `decide` idles in the linear region of the mirror stage.
- The hysteresis depends on the ratio of a 1.2 uA current to the preamp gain. It was measured on a slow triangle only, and no transient with noise was run.
- The 6 mV low-range threshold is smaller than plausible DC offsets. An auto-zero during reset would need a `reset` port on the comparator, series cap_cmim at both preamp inputs and MOS switches that short them to the replica during reset.
- The block lines, the new replica loads and the cross-coupled preamp loads were not run under mismatch in this work.
