# cfa_tia design notes

## Design

The transimpedance amplifier is a current-feedback amplifier. A diamond buffer holds `anode` at `vref`, low-voltage cascode mirrors copy the drain currents of its output pair into `hiz`, cap_cmim at `hiz` sets the bandwidth against the feedback resistor, and a second diamond drives `vout`. Both feedback paths start at the port `fb`, which `sipm_channel` joins to `vout`, and end on `anode` through a transmission gate. The anode current flows into the inverting input, so a pulse at `vout` goes negative from the idle level.

| Part | Devices | Size and bias |
|---|---|---|
| input buffer | xmn1, xmp1 from `vref`, biased by xmn1b, xmp1b | 20u/0.5u at 240 uA and 28.8u/0.5u at 250 uA, 25 bias units each |
| input pair | xmn2, xmp2 (well at `anode`) | 80u/0.5u and 160u/0.5u at 650 uA, set the input resistance |
| gate capacitors | xcgn, xcgp from `anode` to `gn` and `gp` | 0.49 pF cap_cmim each |
| top mirror | xmt1 to xmt4, 20 instances each | mirror 10u/0.5u and cascode 15u/0.5u an instance, sources on 214 ohm rppd (xrt1, xrt3) with 3 pF to vdd |
| bottom mirror | xmb1 to xmb4, 20 instances each | 12u/1u an instance, sources on 143 ohm rppd (xrb1, xrb3) with 3 pF to vss |
| cascode bias | diodes xqtb and xqbb over xrtb and xrbb, two bias units each | 0.15 V and 0.1 V of rppd drop at 20 uA |
| compensation | xcc at `hiz`, xccl switched in by xsn3 and xsp3 | 0.5 pF, and 4.0 pF more in the low range |
| output buffer | drivers xmn3, xmp3 on xmn3b, xmp3b, output pair xmn4, xmp4 | 140 and 150 uA (15 bias units each), 88u/0.5u and 260u/0.5u at about 700 uA |
| high-range path | xrh1 and xrh2 in series, gate xsn1 with xsp1 | rppd w=2u l=7.25u each, gate 60u/0.45u with 45u/0.4u (37 ohm) |
| low-range path | xrl1 and xrl2 in parallel, gate xsn2 with xsp2 | rppd w=2u l=3.365u each, gate 240u/0.45u with 180u/0.4u (9.2 ohm) |
| range drivers | xdn0 to xdp3, NOR, NAND, xdn1 to xdp2 | make before break, about 100 ns of overlap from xrdl (100 kohm) and xcdl (1.5 pF) |
| gate ramps | xrgh1, xrgh2, xrgl1, xrgl2 into xcgh1 to xcgl2 | 40 kohm (high) and 60 kohm (low) into 0.8 pF a line |

The bias lines `vbn` and `vbp` are the amplifier's own pair from `bias_mirror` (`vbn_tia`, `vbp_tia`), which the comparator's replica takes as well.

The idle anode sits at `vref` + |Vgs,p| - Vgs,n. At the skewed MOS corners (res_typ, cap_typ, 3.3 V, 27 C) it is -60.5 mV off at mos_sf and +61.5 mV at mos_fs (schematic, hand ngspice runs), so the comparator's threshold comes from a half-scale replica of xmn1, xmn1b, xmp1, xmp1b, xmn2 and xmp2 (Design review of the channel, Second review, S1). The replica copies them finger for finger, so these six devices change only together with the comparator.

Under mismatch the mirror error flows through the 2 kohm resistor and moves idle `vout` off the anode. Every mirror and cascode device is therefore split into 20 instances, because the kit draws one length offset per instance whatever its size, and the mirror sources are degenerated with rppd, so the copy comes mostly from resistor matching. The 3 pF bypass caps keep the degeneration out of the loop above about 250 MHz (top) and 370 MHz (bottom). The cascode gates must sit one degeneration drop further from the rail than a shared cascode line would, so each comes from a local diode over an rppd scaled to the degeneration. The cell has no `vcn` or `vcp` port.

The output diamond is sized so that `hiz` idles at `vout` (Vgs of xmn4 matches xmp3, and xmn3 matches xmp4). In the high range the free plate of xccl (`cfree`) is held at `vout` by xsn4 and xsp4, so a range change moves little charge. The range gates sit on the anode side, which stays at `vref`, and their PMOS wells are tied to `anode`. Each gate is sized for zero net channel charge (PMOS 0.75 times the NMOS width). The drivers and the gate ramps are described in Range change.

The feedback rppd are shortened so that ss_hot and ff_cold sit symmetric about 2 kohm and 250 ohm with the drawn wiring counted (see the wiring resistance below).

### Layout

`layout/cfa_tia.py` (`make layout`) draws the cell from the kit's PCells and writes `build/gds/cfa_tia.gds` and `doc/plots/cfa_tia_layout.png`. The device sizes sit in one table at the top of the script, and the schematic must carry the same total w, l and ng. The cell is 306 by 394 um, mostly cap_cmim and the folded driver rppd.

![cfa_tia layout](../plots/cfa_tia_layout.png)

The transistors are placed in rows on the left, the rppd and cap_cmim of the mirrors, bias, compensation and range drivers in a column on the right, and a channel of vertical Metal3 trunks (one per net) runs between them. In a transistor row every strip takes a Via1 wherever a Metal2 track of its own net crosses it, and each gate strap drops to a Metal2 level below or above the row. The drivers' small devices and the rppd and cap heads rise to one level per net. NMOS rows carry a ptap strip above, and each PMOS well its own ntap strip. The script checks the finger count of every device against the table and that no two nets come closer than the metal spacing, and prints the wiring resistance of both feedback paths.

- The mirror halves alternate instance by instance (xmt1/xmt3, xmt2/xmt4, xmb1/xmb3, xmb2/xmb4, 40 single fingers in each row). The NMOS diamond halves interleave as xmn2 2, xmn1 1, xmn2 4, and so on. xmp1 sits in its own well between two halves of xmp2, because the two PMOS wells are on different nets.
- The rows that carry `hiz` (mirror outputs, output buffer, compensation switches) are stacked together with xcc level with them. The `hiz` trunk sits just right of the `vdd` trunk, and `vref` runs between the `vss` and `vdd` trunks.
- The feedback rppd sit side by side in a row between the NMOS and PMOS range gates. `fl`, `fb`, `fh` and `anode` are the trunks nearest the rows, 4 to 8 um wide.
- The `vout` and `fb` pins are labelled side by side on their trunks at the height of the feedback row, so the level above joins them with a 5 um strap.
- The long rppd of the range drivers (xrdl 387 um, xrgh 155 um, xrgl 232 um) are drawn as 9 or 5 equal segments in series, which LVS merges.
- Every port trunk extends 1 um on either side of its label, and wells of different nets in one row are 4 um apart.
- The bias currents of the input followers must not flow where the input pair looks. The bias drains (xmp1b, xmn1b) reach the follower sources along one Metal2 track and trunk, and the gates of xmn2 and xmp2, the gate capacitors and the well of xmp1 hang from a second track and trunk (`gn_feed` and `gp_feed` in the script) that touches the net only at the follower's source strips.

The range gates, the compensation switches, the output devices and the output-stage bias devices have few wide fingers (at most 15 um, so every active stays within 20 um of a tap). The input buffer and its bias devices keep their unit fingers for the replica. The capacitance-only extraction holds 380 MOS devices (one per finger) and 744 wiring capacitors (netlist of the `tia_ac` run below).

The extraction carries no wire resistance, so the script sums the metal and cuts in series with each path from the kit's sheet and cut resistances: the strap of the level above, the `fb` trunk, the rppd heads, the levels and trunks to the gates and the gates' own strips. Most of it sits in the Via1 and Via2 arrays at the 2 um rppd heads and in the strips of the gates (9 ohm a cut at typical). The typical value is counted in the centring of the rppd.

| Path | Typical metal (ohm) | High-end metal (ohm) |
|---|---|---|
| low range (250 ohm) | 2.24 | 3.48 |
| high range (2 kohm) | 8.93 | 14.76 |

## Current figures

The channel benches simulate the capacitance-only extraction of the drawn cell with the other four blocks as schematics. The figures below are from the tia_ac bench of the last whole `make test` run on the project (run `final`; bench SiPM of 400 cells at the anode, comparator with its enlarged preamp pair and stretcher on `vout`). They equal those of athermal-sipm-frontend, Results.

| tia_ac, extracted (capacitance only), in the channel | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| zt high (ohm) | 1975.2 | 2218.9 | 2173.6 | 1765.7 | 1700 to 2300 |
| zt low (ohm) | 244.08 | 277.22 | 270.46 | 218.16 | 212.5 to 287.5 |
| -3 dB bandwidth, high (MHz) | 112.2 | 86.3 | 87.9 | 136.7 | at least 80 (stretch 150) |
| peaking high / low (dB) | 0.07 / 0.00 | 0.02 / 0.00 | 0.01 / 0.00 | 0.20 / 0.38 | at most 1 |

The amplifier's own configuration simulates Magic's rc extraction, which puts the feedback wiring into the transimpedance (`signoff run signoff/cfa_tia.toml`, bench `amplifier_ac`, report in `build/signoff/cfa_tia`). Its deck loads `vout` as the channel does but has no ADC follower. The figures below are from `signoff sim signoff/cfa_tia.toml amplifier_ac --corner tt,ss_hot,ss_cold,ff_cold -j 1 --samples 0` on the present layout, after the repair of the input buffer's wiring (see Failures and fixes).

| amplifier_ac, extracted (rc) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt high (ohm) | 1985.1 | 2228.5 (+11.4%) | 2183.2 | 1775.9 (-11.2%) |
| zt low (ohm) | 246.46 | 279.54 (+11.8%) | 272.60 | 220.56 (-11.8%) |
| -3 dB bandwidth high / low (MHz) | 110.4 / 109.7 | 84.5 / 73.1 | 88.2 / 78.8 | 133.8 / 140.3 |
| peaking high / low (dB) | 0.19 / 0.00 | 0.09 / 0.00 | 0.04 / 0.00 | 0.47 / 0.09 |

That is within 1.5 ohm (high range) and 0.2 ohm (low range) of the capacitance-only figures plus the script's sums. Every corner of that run reached its operating point by dynamic gmin stepping. In run `final` the low-range point at ff_cold came from the transient fallback, and the figures agree with the table to the digits given. With high-end metal at ss_hot the low range would read about 280.7 ohm (+12.3%, capacitance-only extraction plus the high-end sum).

The loops of the amplifier were taken by double injection between `vout` and `fb` (stability bench of run `final`, extracted).

| stability, extracted (capacitance only) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| phase margin high / low (deg) | 61.4 / 63.2 | 62.9 / 68.0 | 65.1 / 68.2 | 59.0 / 59.9 | at least 45 |
| crossover high / low (MHz) | 56.8 / 53.6 | 45.5 / 40.9 | 48.4 / 45.3 | 67.9 / 65.6 | |
| gain margin high / low (dB) | 12.3 / 13.5 | 13.6 / 16.6 | 14.3 / 16.4 | 11.5 / 12.0 | |

The rows below depend on the amplifier together with the other blocks. They come from `signoff run signoff/channel.toml` in run `final` (extracted amplifier, capacitance only), which gives tt and the extreme corner.

| Channel row, extracted amplifier | tt | Over the corners or samples | Limit |
|---|---|---|---|
| output noise over the SPE peak, high range (.noise estimate, %) | 0.97 | up to 1.11 (ss_hot) | at most 3 |
| jitter sigma at half a photoelectron (.noise estimate, ps) | 17.8 | 13.9 (ff_cold) to 24.0 (ss_hot) | at most 50 |
| zt high / low under mismatch, 16 samples (ohm) | | 1970 to 1987 / 242.3 to 246.1 | as the corners |
| power, high / low range, whole channel (mW) | 17.74 / 17.76 | tt only | at most 18 |
| high-range photoelectron at `vout` (mV) | 78.6 | 70.2 (ss_hot) to 84.2 (ff_cold) | |

The last row is from the range-change bench of run `final`, one photoelectron after the change to the high range.

Over the 16 mismatch samples `vout` idles -9.4 to +8.0 mV off the anode (5.2 mV rms, operating point of the whole-channel decks at tt, schematic of the amplifier before it was drawn).

## Failures and fixes

The first cut (schematic, hand ngspice runs with the full bench SiPM, 150 fF on `vout` and `vref` from 1.35 V through 13.5 kohm and 5 pF) read 1989 and 249.5 ohm, 117 MHz and 69 degrees at tt and drew 2.44 mA.

### Schematic

- **Low open-loop transimpedance.** The loop gain was only 37.5 dB at 100 kHz in the high range, a 1.2% gain error (schematic, hand ngspice run at tt, double injection at `vout`). The NMOS cascode at l=0.5u had an output resistance of 7.7 kohm and the mirror device below it 4.2 kohm. The bottom mirror and its cascode became 240u/1u, which gave 45 dB at tt and 42 dB at ss_hot.
- **Mirror drains in triode.** The cascodes ran at three times the current density of the bias units, so the mirror drains sat 0.25 V from the rail where the mirror devices needed 0.3 V (schematic, tt). The cascodes now run at the bias-unit density, and the drains sit at 0.34 V (bottom) and 0.37 V (top).
- **Range-gate charge into the anode.** Gates sized for equal channel charge from the overdrive alone (PMOS 1.7 times the NMOS width) left -510 fC per switching edge (gate bench with both ends at 1.35 V, tt, schematic). The PMOS wells are tied to the anode, so the accumulation charge under the PMOS gate lands there too. Sized for zero net charge (PMOS 0.75 times the NMOS width), the gates leave about 2 fC on the anode side and under 20 fC in total.
- **`hiz` idling off `vout`.** With the first output stage `hiz` idled 39 mV above `vref`, so each change to the high range pushed 130 fC into the `vref` filter and the anode sat 14 mV high for about 100 ns (power-up then range change, tt, schematic). The output diamond was sized so that `hiz` idles at `vout` (0.3 mV apart at tt). It skews opposite to the input diamond, which kept `hiz` within 3 mV of `vref` at sf and ss_cold as well.
- **Low-range gain at ss_hot.** A 13.7 ohm low-range gate gave 286.6 ohm at ss_hot (+14.7%), because the gate resistance doubles at 2.97 V with `vref` at 1.485 V (schematic, hand run). The 9.2 ohm gate of xsn2 and xsp2 gave 282.5 ohm. A wider gate gains little, because the rppd share grows as the gate share shrinks.
- **Low-range compression in the amplifier.** The linearity row failed at 9.29% on `vhold` and 5.93% on the `vout` depths (whole channel, hand ngspice run at tt, schematic), and the `vout` depth per photoelectron fell from 12.32 mV at 1 PE to 11.61 mV at 8 PE. A standalone bench (cell, bench SiPM and 150 fF, 1 and 8 PE fired apart, tt) gave the same 8 PE ratio of 0.937. With a linear CFA macromodel of the same input resistance, feedback and 1 PE peak, the SiPM's own share was 0.4% on the line fit, so nearly all of the error was in the amplifier.
- **Output buffer lag.** The second diamond had 166 ohm of static output resistance, and at the peak its drop over the output current rose by 12% at 8 PE as xmn4 gave up current faster than xmp4 took it. The low range peaks about 2 ns after the photon, where the loop gain is near 1, so the loop did not correct it (standalone bench, ratio 0.982 with a linear 166 ohm source in its place). A wide xmp4 at low overdrive (xmn4 88u, xmp4 260u, about 700 uA, +0.38 mA) gave 0.971, and the drivers were resized so that `hiz` again idles within 3 mV of `vout`. Doubling both output devices gave 0.960.
- **Input pair cut-off.** At 8 PE the anode jump turned xmn2 nearly off while xmp2 conducted hard, so the current into the mirrors fell 10% short at the start of the pulse (standalone bench). A 1.5 times wider pair made it worse (0.973). Capacitors from `anode` to `gn` and `gp` let the gates follow a fast jump. With 1 pF each the channel peaked 1.8 dB (high) and 2.2 dB (low) at tt, so the caps became 0.49 pF with xcc and xccl raised to 0.49 and 3.3 pF. The standalone ratio was 0.979, and the whole channel gave 1.90% on `vout` and 6.08% on `vhold` at tt (hand runs, schematic).
- **Second linearity round, not kept.** xmp4 390u, xmn4 70u and 0.6 pF gate caps brought the `vout` depths from 1.91% to 1.56% (linearity deck at tt, schematic), but with the stretcher's input filter the high range peaked 1.025 dB at ff_cold (`signoff run`, schematic), so the cell went back. The round also showed that about 1% of the 8 PE ratio came from the comparator switching at the 1 PE peak through the 0.5 ohm supply lead and the then shared bias lines.
- **Mirror mismatch at idle.** Over the 16 mismatch samples at tt `vout` idled -40.2 to +29.9 mV off the anode (18.9 mV rms, operating point of the whole-channel decks, schematic), and one sample counted 3 pulses (Whole-channel notes, Failures and fixes). Turning the kit's mismatch off device by device showed that the mirrors carry all of it, mostly the top pair xmt1/xmt3. The kit draws the length offset (3 nm, one sigma) once per instance whatever its width, which gives a 0.5u device 0.6% of current error. Splitting each mirror and cascode device into 20 instances gave 10.1 mV rms and 24.5 mV worst case. Doubling the mirror lengths instead raised the peaking at ff_cold to 4.1 dB through the lower mirror pole. Degenerating the sources with rppd and the local cascode diodes gave 5.2 mV rms and 9.4 mV worst case. Without bypass caps the degeneration raised the peaking at ff_cold to 1.3 / 1.5 dB, and even 9.6 pF of bypass brought it only to 0.78 / 1.03 dB. With 3 pF of bypass, xcc went to 0.6 pF and xccl to 4.0 pF, which gave 0.47 / 0.48 dB at ff_cold at the cost of bandwidth (123 MHz at tt) and about 14% of the high-range pulse (hand runs of the flattened decks, schematic). xmn2 then keeps 90 mV above its saturation voltage at ss_cold (280 mV before), because `dn` moves down by the top drop. Changing the instance count reshuffles the seeded draws of the whole channel, so only the spread compares before and after.
- **Compensation plate held at `vref`.** While switched out the free plate of xccl was held at `vref`, and its charge went into the reference filter at every range change (Range change). It is now held at `vout`.

### Layout

- **Bandwidth of the first extraction.** The first drawn cell gave 88.8 MHz at tt and 68.6 MHz at ss_hot (`signoff run signoff/cfa_tia.toml`) against 117 MHz on the schematic at tt. The extraction put 296 fF of wiring on `hiz`, 33 fF of it to `anode`, because the two mirrors sat at the bottom and the top of the row stack. Stacking the `hiz` rows, moving the compensation switches next to the output buffer and running `hiz` between the supply trunks left 166 fF and 9 fF, and 112.8 / 85.1 MHz. xcc then went from 0.6 to 0.5 pF, which restored the schematic's bandwidth and its peaking (0.48 dB at ff_cold, low range).
- **Too many extracted devices.** One device per drawn finger would have made the channel bench about three times slower (Design review of the channel, Review of the work plan for corners, layout and model, D3). The range gates, compensation switches, output devices and output-stage bias devices got fewer, wider fingers, and the mirrors one finger an instance, which gave 380 devices against about 700. The channel bench at tt then took 117 s on the extraction and 65 s on the schematic (`signoff sim signoff/channel.toml channel --corner tt --samples 0`, with and without `--schematic`, run side by side on a shared machine).

  | Device | ng before | ng drawn |
  |---|---|---|
  | xmt1 to xmt4, xmb1 to xmb4 (each instance) | 2 or 3 | 1 |
  | xsn1, xsp1 / xsn2, xsp2 | 12, 9 / 48, 36 | 4, 3 / 16, 12 |
  | xsn3, xsp3 | 12, 9 | 4, 3 |
  | xmn3, xmp3 / xmn4, xmp4 | 4, 4 / 16, 40 | 2, 2 / 8, 20 |
  | xmn3b, xmp3b | 15, 15 | 4, 10 |

- **Wiring resistance.** The first estimate of the layout script was 4.12 ohm (low range) and 12.0 ohm (high range), mostly through 3 um trunks and 1.6 um levels. Trunks of 6 to 8 um, 3 um levels at the rppd heads and ten 1 um tracks across each range gate brought it to 2.24 and 8.93 ohm. Going below the 0.25 ohm aimed at needs the gates and rppd joined in Metal1 without cuts, which this row scheme does not draw.
- **Gain off centre.** The low range read +13.2% at ss_hot and -10.7% at ff_cold (Design review of the channel, Review of the first landing, C7). xrh1 and xrh2 went from l = 7.325 to 7.25 um and xrl1 and xrl2 from 3.455 to 3.365 um, which put the corners at +11.7% and -11.8% (low) and +11.3% and -11.3% (high) with the typical wiring added (`signoff sim signoff/channel.toml tia_ac --corner C --samples 0`, extracted, and the rc run above).
- **Bandwidth after the centring.** Right after the centring the extracted cell gave 124.3, 94.2, 98.7 and 151.7 MHz at tt, ss_hot, ss_cold and ff_cold (`tia_ac`, extracted, with ss_cold from `amplifier_ac`). With the bias lines split per block and the comparator and stretcher of that time it read 119.4, 89.8, 92.9 and 146.5 MHz (`signoff run signoff/cfa_tia.toml`, `amplifier_ac`, extracted), and today 112.1 MHz at tt and 85.9 MHz at ss_hot (table above). The share of each change was not split.
- **`vref` beside a range gate line.** The `vref` trunk ran 2.7 um from the `low_off` trunk over 90 um, with 1.32 fF between them, and the gate line's full-supply ramp pulled about 5 fC out of `vref` at every range change, 0.31 mV at ff_cold (bench `bias_kick`, extracted). `vref` now runs between the `vss` and `vdd` trunks, which leaves 0.087 fF and 0.0074 to 0.0195 mV over the corners (Whole-channel notes, Failures and fixes).
- **Port labels off their metal.** LVS first found `vbn` and `vbp` without their gates, because each trunk reached only one 0.29 um track and the label sat 0.4 um below its top. Every port trunk now extends 1 um on either side of its label.
- **nBuLay between well taps.** DRC gave NBL.c (3.2 um of PWell between nBuLay of different nets), because the ntap1 PCell draws nBuLay and the taps of neighbouring wells were 2.9 um apart. Wells of different nets in one row are now 4 um apart.
- **Range driver replaced while drawing.** The make-before-break driver (16 small MOS, five long rppd and five cap_cmim) replaced xdn0 to xdp2 during the drawing, and LVS failed until it was drawn too. Its MOS sit in two rows whose strips rise to one level per net, and its rppd are folded into segments.
- **Input buffer idling off its schematic.** With the rc extraction the anode and `vout` idled 4.4 mV above the schematic in both ranges (1.3553 against 1.3509 V at tt, low range, reset held: `bench/idle.sp` by `signoff sim bench/datasheet_rc.toml idle --corner tt --samples 0`, and the same with `bench/datasheet.toml` and `--schematic`). The comparator's replica copies the schematic, so at 3 uA the comparator acted 9.3 mV below idle instead of 4.9 mV (fire point -1.23 uA, the sweep of run D14 in the datasheet), and in the linearity deck around the rc extraction one photoelectron gave no `tpulse` and held 0.10 mV, so the row read 97.9% (`signoff sim signoff/cfa_tia.toml linearity --corner tt --samples 0`). The followers' bias currents (250 uA from xmp1b, 240 uA into xmn1b) ran along the `gn` and `gp` trunks past the taps of the xmn2 and xmp2 gates, which sat 12.6 mV above the xmp1 source and 11.0 mV below the xmn1 source (node voltages read by hand from the operating point of the rc netlist). With the gates alone moved to a separate feed they sat within 0.13 mV of the sources, but idle stayed 1.8 mV high (`bench/idle.sp`), because xmp1's well was still tied to the bias trunk and raised the follower's source by 3.0 mV. With the well on the feed as well (see Layout above) idle `vout` is 1.3512 V, 0.2 mV from the schematic, the comparator fires at +0.77 uA as in the capacitance-only view, and the linearity deck around the rc extraction counts and holds one photoelectron (8.18 mV) and reads 1.29 to 1.30% over three runs, whose rc extractions differ in the fourth digit of their figures. The capacitance-only extraction has no wire resistance, so the channel benches never showed this. The rows linearity and linearity_1pe_pulses of the amplifier's configuration now run that deck on every CI run.
- **A mismatched layout still simulates.** With the planted fault `signoff extract` reports the mismatch and writes no netlist, but a bench run extracts the patched layout anyway and reads zt_high = 1007 ohm at tt. The fault is therefore caught by the row and not by LVS.

## Open points

- The degenerated mirrors cost pulse height. The high-range photoelectron is 78.6 mV at tt on the extraction (table above), against about 97 mV before the degeneration (schematic), and xmn2 keeps only 90 mV above its saturation voltage at ss_cold (schematic, hand run).
- Earlier hand runs (schematic) put `hiz` about +57 mV off `vout` at ss_hot and -39 mV at ff_cold, which xccl carries into a range change. This was not rechecked after the output buffer was resized. The range-change bench covers its effect on `vout` at the four corners.
- With a 200 uA standing input current (`vout` 0.4 V below idle) the high range keeps its gain (1965 ohm at tt, 2169 ohm at ss_cold) but its bandwidth drops to 45 MHz (tt) and 37 MHz (ss_cold), because the current sink of xmn3 leaves saturation (schematic, hand runs).
- Noise was checked against 4kTR for one rppd path and one gate. No per-device noise breakdown has been made.
- The channel benches run the capacitance-only extraction, so their transimpedance reads low by the wiring (9.9 and 2.4 ohm at tt against the rc run) and their bandwidth about 2 MHz high. In one channel run at tt with the rc extraction, before the repair of the input buffer's wiring (a copy with `parasitics = "rc"` for the channel, run side by side), the bench took 418 s against 140 s, the high-range photoelectron at `vout` fell from 78.0 to 75.6 mV and the held ratio rose from 0.846 to 0.859.
- High-range peaking reaches 0.60 dB at ss MOS, bcs passives and 85 C, where the SiPM's 5.3 pF at the anode against the input diamond's output resistance lowers the second pole. The schematic without wire loads reads 1.10 dB there, so the compensation is judged on the extraction only (Crossings, High-range peaking at hot crossings with bcs passives).
- The mirror and diamond rows have no dummy devices at their ends.
- The passive column is taller than the transistor rows. The 25 unit fingers each of xmn1b and xmp1b could be widened if the comparator's replica follows.
- Under mismatch 5 of 16 samples miss one low-range photoelectron at the 3 uA threshold (run `final`, capacitance-only extraction). Most of what is left is the half-scale replica in the comparator against this cell's drawn input stage. The fix belongs to the comparator (Design review of the channel, Second review, S4, and Review of the comparator auto-zero).
