# Leading-edge comparator and bias mirror

## Design

The comparator contains a half-scale copy of the amplifier's input stage (xmn1, xmp1, their bias devices, and the output pair xmn2 and xmp2) driven from `vref_thr`. Every device keeps the finger width, l and current per finger of its original, so each Vgs is the same and the output (`replica`) sits at the idle anode level. The output pair drains sit on diode loads at half the size of the amplifier's mirror input devices, each above a rppd at twice the resistance of the amplifier's mirror degeneration, so the drains sit at the amplifier's voltages too. The replica's bias devices take the amplifier's own lines (ports `vbn_replica` and `vbp_replica`), so the replica follows the amplifier's bias under mismatch. The replica draws about 0.59 mA. The threshold rppd is two segments of w=2u, l=7.325u, the geometry of the 2 kohm feedback path, from `replica` to the `threshold` pin, and the bench draws its current out of that pin. A 0.22 pF cap_cmim on the pin node absorbs kickback from the preamp.

Three NMOS differential stages compare `vin` with the pin node. Their tails take the comparator's own line `vbn`. The preamp's pair (w=100u, l=0.7u, 70 um2 each) sets the offset, so it is large; it runs at 300 uA, and NMOS cascodes whose gate sits one weak diode above the pair's common source keep its Cgd from being multiplied by the preamp gain. It puts 164 fF of gate capacitance on `vin` at idle (hand op run at tt), and the amplifier's high-range bandwidth at ss_hot stays at 86.3 MHz (run `final`). Each preamp load is a PMOS diode of two fingers beside a PMOS of one finger whose gate is on the other side, so the cross-coupled part has half the diode's gm. Near balance the pair's gm is 1.83 mS against a net load conductance of about 0.13 mS, a gain of about 14, and the pair still has one stable state. The second stage has plain diode loads and the third, at 300 uA, a current-mirror load with equal devices driving `decide`. A small inverter skewed high gives `sense`, and a NAND of `sense` and `idle` gives `tpulse`.

A 3 uA current taken from `pren` (`xbleed`) moves the fire point 1.7 to 2.5 mV above the pin node over the corners (run `cmp_triangle`, see the results), so at 3 uA the comparator acts 3.4 to 5.4 mV below idle (the depths under Idle levels and the threshold less the fire point), 0.3 to 0.6 of the 8.5 to 11.2 mV low-range photoelectron. At balance `decide` sits near the mirror's diode level, above the first inverter's trip.

Hysteresis is applied in the second stage. While `tpulse` is high, an NMOS gated by `tpulse` takes about 4 uA from `midn`, so `vin` must come back above the threshold before the comparator releases. The hysteresis is 0.37 to 0.60 mV at DC over the corners (`cmp_triangle`). The current is off at idle, so the set point does not move.

A hold-off timer keeps `tpulse` high for about 30 ns after the comparator releases. The amplifier's impulse response swings back by about 7% of its fast peak some 8 ns after the photon and dips again near 13 ns, and from a few photoelectrons up that swing crosses the threshold twice. While the comparator fires, an NMOS empties a 0.3 pF cap_cmim (`timer`). After it releases, the capacitor charges through a 150 kohm rppd from vdd, and two inverters give `idle` once it passes their trip point. The timer takes nothing from the bias lines, and its time is a ratio of the supply. The rising edge of `tpulse` passes one gate, as before.

The bias mirror takes the 20 uA bench current into two NMOS units with a self-biased cascode. The rppd between the pin and `vbn` sets `vcn`, and a second leg makes `vbp` and `vcp` the same way. These master lines bias only the reference leg and the block lines. A ten-unit PMOS cascode leg pushes 100 uA into a 13.5 kohm rppd with 5 pF of cap_cmim, which gives `vref`. `vref_thr` is taken from the same node through a 5.2 kohm rppd and 2 pF, so it carries no DC current and equals `vref` at DC. Each block gets an NMOS and a PMOS line of its own (`vbn_tia`, `vbp_tia`, `vbn_cmp`, `vbp_cmp`, `vbn_str`, `vbp_str`). An NMOS line is a copy of the input stack fed with 20 uA by two cascoded PMOS units of the master, and a PMOS line a copy of the gate leg pulled by two cascoded NMOS units, so the block's units run at the master's drain voltage. Each line has 2 pF of cap_cmim to its rail, and 29 pF of cap_cmim sits across the supply.

| Cell | Ports |
|---|---|
| le_comparator | vdd vss vin vref_thr threshold tpulse vbn vbp vbn_replica vbp_replica (vbp unused) |
| bias_mirror | vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str |

## Results

The channel figures below come from the last whole run of `make test` on the project (named `final` below; every bench of `signoff/channel.toml` at tt, ss_hot, ss_cold and ff_cold, comparator schematic, amplifier extracted). The comparator-alone figures come from hand decks named in each table.

### Counting at the low-range threshold

`bench/startup.sp` and `bench/range_change.sp` fire one low-range photoelectron at the 3 uA threshold after start-up and after range changes (run `final`).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `vout` peak below idle (mV) | 10.18 | 8.49 | 9.07 | 11.17 |
| startup pulses, held over peak | 1, 0.84 | 1, 0.83 | 1, 0.92 | 1, 0.89 |
| range_change to low, pulses, held over peak | 1, 0.84 | 1, 0.83 | 1, 0.92 | 1, 0.89 |
| range_change to high, pulses, held over peak | 1, 0.84 | 1, 0.80 | 1, 0.89 | 1, 0.89 |

A change to the low range at ss_hot gives one glitch edge, which the earlier cells gave as well. The glitch edges are printed, not held.

Under mismatch, `bench/single_low.sp` (16 fixed-seed samples at tt, run `final`) gives one pulse in 11 samples and none in samples 1, 2, 7, 14 and 16. The kit draws mismatch instance by instance in netlist order, and the amplifier's extraction lists its devices in an order that follows the drawing, so each change of the layout draws new values for the same seeds. On the layout before the repair of the amplifier's input-buffer wiring the same bench missed samples 6, 14 and 16 (3 of 16, `signoff sim` of that layout's extraction with `--samples 16`), and the attempts under Failures and fixes were run there.

### Large events and the whole channel

`bench/large_pulses.sp` fires one SiPM branch per event: 1, 3, 8, 10, 20 and 30 photoelectrons in the high range at 23.5 uA, 3, 8 and 30 at 10 uA, and 1, 3, 8, 20, 40 and 60 in the low range at 3 uA, with reset between events. It counts the `tpulse` edges from each photon to 540 ns after it. The bench takes steps of up to 0.5 ns, and in run `final` every event gives one pulse at all four corners. With 1 ns steps the ff_cold run stopped at 632 ns with a time step too small (hand run `lp_half`, see Failures and fixes).

`bench/channel.sp` gives two pulses, no missed photon and no dark edge at every corner. Its held ratios are 0.84 and 0.83 (tt), 0.80 and 0.78 (ss_hot), 0.89 and 0.89 (ss_cold), 0.89 and 0.88 (ff_cold) for the high and the low range (run `final`).

### Comparator alone

Hand decks hold `bias_mirror` and `le_comparator` alone, with 20 uA into `ibias`, the threshold current drawn from the pin, 50 fF on `tpulse`, and `vin` driven as the pin node voltage plus a source. The delay runs from the input crossing the pin node to `tpulse` at half the supply, for a 1 ns step from the depth to the depth minus the pulse (`cmp_step`). The fire point and the hysteresis are read from `sense` at half the supply while the input moves from 10 mV above the pin node to 5 mV below in 3 us and back at 3 uA (`cmp_triangle`). The previous cell is the one before the preamp pair was enlarged, run in the same decks.

| Figure (comparator decks) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fire point, 3 uA (mV above the pin node) | 2.27 | 2.25 | 1.73 | 2.53 |
| previous cell | 1.40 | 0.61 | 0.56 | 2.53 |
| hysteresis (mV) | 0.48 | 0.60 | 0.43 | 0.37 |
| previous cell | 0.45 | 0.58 | 0.42 | 0.30 |
| delay, 95 mV step at 47 mV depth (ns) | 0.86 | 1.03 | not run | 0.76 |
| previous cell | 0.73 | 0.89 | not run | 0.61 |
| delay, 12 mV step at 6 mV depth (ns) | 0.86 | 1.08 | not run | 0.68 |
| previous cell | 0.92 | 1.25 | not run | 0.65 |

A 1 ns step from 7 mV above to 1.5 mV below the pin node, the overdrive of one low-range photoelectron at ss_hot, takes 1.20 ns against 1.75 ns for the previous cell (`cmp_step`, ss_hot).

### Channel figures that the comparator touches

| Figure (run `final`) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| jitter (ps) | 17.8 | 24.0 | 18.1 | 13.9 |
| preamp noise in the jitter bench (uV rms) | 357 | 353 | 342 | 331 |
| high-range bandwidth (MHz) | 112.2 | 86.3 | 87.9 | 136.7 |
| `vref` move after 1 and 8 PE (mV) | 0.005, 0.015 | 0.004, 0.015 | 0.003, 0.014 | 0.008, 0.015 |
| `vref` move after a range change (mV) | 0.012 | 0.007 | 0.008 | 0.019 |
| SPE charge (%) | 99.8 | 99.8 | 99.8 | 99.8 |

Power at tt is 17.74 mW in the high range and 17.76 mW in the low range (run `final`), against 17.44 and 17.46 mW for the previous cell; the larger preamp tail takes the extra 0.1 mA. The held-peak linearity at tt is 1.65%. The bias_kick bench also reads the dip of `vref` within the first 20 ns, 0.21 mV (1 PE) and 1.66 mV (8 PE) at tt, which is the amplifier's input buffer coupling the anode swing into its own `vref` gates.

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
- **Comparator too slow with a regenerative load.** The first preamp had cross-coupled PMOS across its diode loads and a single mirror stage. It took 1.26 ns at 47 mV depth (schematic, hand ngspice run at tt) because the first stage idled 280 mV off balance and had to slew back before the mirror stage moved. The cross-coupled pair was then removed and the cell got a second diode-loaded stage, which brought the delay to 0.86 ns at tt.
- **Low range never released.** With the keeper at l=4u, `tpulse` stayed high for the rest of the 120 ns run after a 12 mV pulse at 6 mV depth (schematic, hand ngspice run at tt). The hysteresis exceeded the overdrive available on the way back. The keeper was then made l=10u, and `tpulse` fell 5 to 17 ns after `vin` recrossed the threshold at the four corners. It was later replaced (see below).
- **Stuck output at ff_cold.** An inverter skewed low (n 4u, p 3u) left `tpulse` high at idle (schematic, hand ngspice run at ff_cold, 3.63 V), because `decide` idles one Vgs below the second stage level and reached 1.34 V, right at the trip point. The first inverter was then skewed high (n 3u, p 6u), which cost about 0.1 ns at tt. It was later halved (n 1.5u, p 3u) to load `decide` less.
- **Symmetric third stage tried.** A three-mirror output stage idled `decide` near vss at every corner. However, it was slower (1.46 ns at tt) and missed the 12 mV pulse at 6 mV depth (schematic, hand ngspice run at tt and ff_cold), so it was not kept.
- **Replica 95 mV below the anode.** The first replica (two followers and an output pair at 150 uA) idled at 1.2554 V with `vref` at 1.3506 V (schematic, hand ngspice run at tt), so a 95 mV pulse at 47 mV depth never crossed the threshold once the input idled at the real anode level. Its devices had other lengths and current densities than the amplifier's input stage, and its output pair ran at 77 uA. The replica is now a half-scale copy of that stage with the same finger widths, lengths and currents per finger, and it sits within 0.3 mV of the anode at all six corners (schematic, hand ngspice runs with `cfa_tia` and the bench SiPM).
- **Resistor-loaded stages were slower.** Two attempts replaced the diode-loaded preamp with rppd-loaded stages driving a single current-mirror stage (schematic, hand ngspice run at tt, 95 mV pulse, 47 mV depth). A 150 uA preamp into a PMOS-input mirror stage took 1.85 ns, and a two-stage rppd chain with NMOS level shifters took 1.87 ns. The hv devices reach only about 0.5 to 0.9 mS at 75 to 100 uA, so each resistor-loaded stage had a gain near 3 with about 0.1 to 0.2 ns of lag, and the mirror stage then slewed `decide` at about 1.2 V/ns. A longer keeper (l=40u) made it worse (3.4 ns), because its gate loads `sense`. The diode-loaded chain was kept.
- **Keeper on `decide` cost 0.3 ns.** The weak keeper (w=0.5u, l=10u) fought the third stage at its slowest node and loaded `sense`. In runs at tt with the third stage at 300 uA (schematic, hand ngspice runs, runs/comparator3 c1 and c2), removing it cut the delay from 0.86 to 0.74 ns at 47 mV depth and from 1.34 to 0.93 ns at 6 mV depth. The keeper is gone, and the hysteresis is now a current taken from `midn` while `tpulse` is high.
- **Two-sided hysteresis moved the set point.** A steering pair at `midn` and `midp` driven by `tpulse` and `sense` at about 2.5 uA made the 6 mV case 0.25 ns slower, and at 5 uA it never fired (runs/comparator3 d1 to d3, tt). The idle half of the pair pushed the set point away from the threshold. Only the half gated by `tpulse` was kept, which leaves the set point alone (e2, e3).
- **Output stuck near the trip point at ff_cold.** Without the keeper, a 6 mV idle overdrive at ff_cold left `decide` at 1.57 V, within a few tenths of a volt of the first inverter's trip, and `tpulse` took 64 to 81 ns to fall after the pulse (h1, h4, ff_cold). At balance the mirror output sits near `secm`, which is high, and the chain's gain at ff_cold is too low to pull it down from 6 mV. The mirror output device was then made 7.5u against 8u, which lowered `decide` at idle and brought the release to 6.5 ns (k1). It cost about 0.17 ns at 6 mV depth at tt (k1 against h4). The skew was removed again once the preamp had more gain (see below).
- **More current gave little.** The third stage at 300 uA instead of 150 uA saved 0.10 ns at 47 mV depth and 0.4 ns at 6 mV depth (a1). Further current in the preamp (300 uA), the second stage (250 uA) or the third stage (400 uA) saved only 0.02 to 0.03 ns each for 0.1 mA or more (f1, f3, f4), so none was kept. Smaller second-stage loads (2u to 2.5u) lowered `midn` but not `decide`, and were slower (g1 to g3). Cross-coupled PMOS in the second stage made the 47 mV case slower (1.16 and 1.28 ns, a2 and a3), because the stage idled further off balance.
- **Two timing pulses for one large event.** In the high range at a 23.5 uA threshold, 8 and 10 photoelectrons gave a second `tpulse` edge 13.3 and 12.8 ns after the photon, and 3 photoelectrons at 10 uA one at 12.7 ns (schematic, hand run of `bench/large_pulses.sp` at tt, previous cell). The cause is the amplifier's impulse response, not the tail: after a clipped fast peak of 520 mV, `vout` swings back to 18 mV below idle at 10 ns, above the 50 mV threshold, and dips to 60 mV at 15 ns before the tail takes over. The 0.4 mV hysteresis cannot hold through that. The hold-off timer now keeps `tpulse` high until 30 ns after the comparator last released.
- **Timer current from the bias line.** The first timer charged 0.1 pF from a half-unit PMOS on `vbp`. Its drain swings by the full supply at every event, which kicks the line it shares. The rppd timer draws nothing from any line.
- **Reset fired the comparator at ff_cold.** With one `vbp` line for every block, asserting reset 400 ns after a 60 photoelectron low-range event moved `vbp` by 2.4 mV through the gate-drain capacitance of the stretcher's second-stage load. The amplifier's input buffer took the same line, so `vout` fell by 5.5 mV and crossed the 3 uA low-range threshold (schematic, hand runs of `bench/large_pulses.sp` and a short reset deck at ff_cold). The block lines and the stretcher's cascodes removed it (see the results).
- **Replica off the anode.** Once the amplifier's mirror sources were degenerated, the replica sat up to 5.2 mV above the anode (ss_hot), a large share of the 7 mV low-range threshold. Its diode loads had no degeneration, so the replica's output pair ran at 0.14 and 0.09 V more drain voltage than the amplifier's. Half-scale rppd under both loads brought it within 0.41 mV at every corner.
- **One low-range photoelectron missed at ss_hot.** The previous cell gave no pulse in single_low at ss_hot (8.46 mV peak against a 7.0 mV depth, `decide` peak 1.43 V, run `cmp_channel`). The chain ahead of `decide` had a gain near 7 (2.9 in the preamp), and the 6% narrower mirror output device moved the fire point to 0.5 mV beyond the pin node, so a 1.5 mV overdrive some tens of ns wide left `decide` under the first inverter's trip. The skew was needed only because at ff_cold the low gain left `decide` near the trip with 6 mV of idle overdrive. The gain was raised with cross-coupled PMOS beside the diode loads at a fraction r of the diode's width and then made the mirror devices equal. The attempts, on the comparator deck and on the hand single_low run at ss_hot:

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

Every variant run in the channel counted the photon, and every one put the fire point at ss_hot above the pin node. Cross-coupling in the second stage, or r above 1/2, drove the stages further off balance at 47 mV depth and cost up to 0.3 ns. The cell kept r=1/3 in the preamp alone, which holds the large-step delay within 0.05 ns of the previous cell, is faster at small overdrive, and leaves `decide` 0.26 V under the trip at ff_cold. r=1/2 in the preamp gave about 0.8 mV more margin at ff_cold for 0.05 ns more at ss_hot (0.94 against 0.89 ns, `cmp_step`).
- **Hysteresis halved by the preamp gain.** The current taken from `midn` is referred to the input through the preamp gain, so the new loads cut the hysteresis from 0.38 to 0.17 mV at tt (`cmp_triangle`). The current was doubled to about 1.2 uA, which gives 0.30 to 0.57 mV over the corners.

- **Low-range photoelectron lost under mismatch (design review S4).** With the previous cell, 10 of 16 fixed-seed samples gave no pulse for one low-range photoelectron at 3 uA (single_low, tt, extracted amplifier). The threshold sweep of the auto-zero review split the error into idle `vout` against the replica (sigma 2.54 mV), the preamp's offset (4.51 mV) and the later stages through a preamp gain of 2.95 (2.23 mV). The auto-zero was reviewed and not built (Design review of the channel, Review of the comparator auto-zero), and the fix went to the devices. Each attempt below was run with `signoff sim signoff/channel.toml single_low --corner tt --samples 16`, and on the same 16 samples with a hand deck that ramps the pin current from 8 to -3 uA in 4 us with no photon (run `pin_sweep`). From that ramp, the effective threshold is how far `vout` must fall below its idle level for the comparator to fire at 3 uA. Two ramp runs stopped on a time step too small and are left out.

| Attempt | Change | single_low, pulses in 16 samples | effective threshold, mean and sigma (mV) | delay, 95 mV step at 47 mV depth, tt and ss_hot (ns) |
|---|---|---|---|---|
| previous cell | | 6 | 6.45 and 7.54 (depth at 3 uA in the review's sweep) | 0.73, 0.89 |
| 1 (kept) | pair 100u/0.7u at 300 uA with cascodes, loads with a half-size cross-coupled part (gain about 14), 3 uA bleed | 13 | 4.75 and 2.94 (15 samples) | 0.86, 1.03 |
| 2 | a second pair compares `base` (`vin` through 300 kohm of rppd and 3.3 pF, 1 us) with the replica and is wired against the first, so the idle error between `vout` and the replica cancels; two 150 uA tails | 14 | 1.87 and 2.90 | not run |
| 3 | 2, with the second pair at 200u/1.4u, the loads at four times their area and no bleed | 14 | 5.65 and 2.37 | not run |
| 4 | 3, with the `vin` pair at 140u/1u and the second pair at 280u/2u | 16 | 5.74 and 1.75 (15 samples) | 1.24, 1.84 |

The first attempt took the preamp's own offset from 4.5 to about 1.5 mV and the later stages' share below 0.4 mV (estimates from the kit's Vt mismatch, 7 mV um for the NMOS and 4.5 mV um for the PMOS, and the gm of a hand operating-point run at tt; the pair alone is about 1.2 mV). What is left is mostly idle `vout` against the replica: the half-scale replica mismatches the amplifier's drawn input stage by about 2.4 to 2.9 mV, and a larger replica costs power that the 18 mW row does not leave. The second pair cancels that part and made attempt 4 count the photon in all 16 samples, but a whole `make test` run of attempt 4 missed rows that attempt 1 meets. Jitter at ss_hot was 53.8 ps against 50 ps, because the jitter bench refers the preamp's noise to `vin`, and below the 160 kHz corner of `base` the gain from `vin` falls. Without the bleed the effective threshold at ss_hot sat near the 8.5 mV peak, so the photon after start-up and after a change to the low range gave no pulse at ss_hot. The low-range photoelectron in large_pulses, 1.8 us after a 30 photoelectron high-range event, gave no pulse at any corner, because that event's area moved `base` by some mV, which decays with 1 us. The second pair and the larger loads also slowed the comparator to 1.84 ns at ss_hot. Attempt 1 is kept. The rows single_low_mismatch and single_low_hold_mismatch stay open with 13 of 16. A low-pass reference needs a time constant short enough for the blind time after large events, a bleed that centres it at every corner, and a preamp whose low-frequency noise does not enter the timing; that was more than this work could carry.
- **Time step too small in large_pulses at ff_cold.** With attempt 1, the ff_cold run of `bench/large_pulses.sp` stopped 32 ns after the first high-range photon with a time step too small (run `final`). The same deck ran to the end with steps up to 0.5 ns, with one pulse for every event (hand run `lp_half`, ff_cold), and the bench now takes 0.5 ns steps.

## Open points

- The delay still misses the 0.5 ns budget for comparator and latch at ss_hot (1.03 ns for a 95 mV step at 47 mV depth and 1.08 ns for a 12 mV step at 6 mV depth, `cmp_step`). The larger preamp pair added about 0.13 ns to the large step and took about 0.2 ns from the small one. The poles of the first two stages are set by sg13_hv devices near 0.2 to 0.6 mS. A regenerative stage after the second stage is still untried.
- The hold-off time follows the rppd and cap_cmim corners and the trip point of the first timer inverter. It was not measured at every corner apart from the large-pulse runs.
- The first inverter still draws crowbar current at idle, because `decide` idles in the linear region of the mirror stage.
- The hysteresis depends on the ratio of a 4 uA current to the preamp gain. It was measured on a slow ramp only, and no transient with noise was run.
- Under mismatch the low-range threshold that the comparator acts at spreads with a sigma of about 2.9 mV at tt (run `pin_sweep`, attempt 1), most of it the half-scale replica against the amplifier's drawn input stage, and 3 of 16 samples miss one low-range photoelectron at 3 uA. A second preamp pair on a low-passed `vout` removes that part (attempt 4) but needs the work listed under Failures and fixes before it can be kept.
- Under mismatch the comparator is run only inside the whole channel (function_mismatch and single_low, 16 samples at tt).
