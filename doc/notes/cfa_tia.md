# cfa_tia design notes

The transimpedance amplifier is a current-feedback amplifier. A diamond buffer holds `anode` at `vref`, low-voltage cascode mirrors copy the drain currents of its output pair into `hiz`, cap_cmim at `hiz` sets the bandwidth, and a second diamond drives `vout`. Two rppd paths (2 kohm and 250 ohm) close the loop through transmission gates on the anode side. In the low range a third gate adds 3.3 pF at `hiz`, and while it is open the free plate is held at `vref`. Two 0.49 pF cap_cmim from `anode` to the gates of the input pair (`gn`, `gp`) keep both sides of the diamond conducting through the fast anode jump of a large pulse.

The table below is the first cut (before the linearity changes further down). All its figures are from the schematic (hand ngspice runs, full bench SiPM at the input, 150 fF on `vout`, `vref` from 1.35 V through 13.5 kohm and 5 pF, noise integrated from 10 kHz to 10 GHz). `vref` is 1.485 V at the wcs corners and 1.215 V at ff_cold.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt high at 100 kHz (ohm) | 1989 | 2228 | 2187 | 1780 |
| zt low at 100 kHz (ohm) | 249.5 | 282.5 | 275.6 | 223.2 |
| -3 dB bandwidth, high / low (MHz) | 117 / 126 | 94 / 89 | 92 / 93 | 147 / 167 |
| peaking, both ranges (dB) | < 0.02 | < 0.02 | < 0.02 | < 0.02 |
| phase margin, high / low (deg) | 69 / 69 | 70 / 72 | 71 / 73 | 68 / 66 |
| SPE peak, high (mV, ns after photon) | 98.4, 1.9 | 92.2, 2.2 | 95.4, 1.9 | 103.8, 1.7 |
| SPE peak, low (mV, ns after photon) | 11.8, 2.0 | 10.8, 2.2 | 11.3, 2.0 | 12.8, 1.8 |
| output noise, high range (mV rms) | 0.78 | 0.77 | 0.68 | 0.76 |
| anode minus vref at idle (mV) | 0.0 | -54 | -13 | +43 |
| vdd current (mA) | 2.44 | 2.46 | 2.26 | 2.42 |

The idle offset of the diamond is `vref` + |Vgs,p| - Vgs,n. At the skewed MOS corners (res_typ, cap_typ, 3.3 V, 27 C) it is -60.5 mV at mos_sf and +61.5 mV at mos_fs. The threshold reference must therefore come from a replica of the input stage (xmn1, xmn1b, xmp1, xmp1b, xmn2, xmp2 at the same sizes and bias), not from `vref` alone.

## Current figures

Figures after the first linearity round, whole channel, hand ngspice runs of the flattened decks (schematic). The degenerated mirrors further down change bandwidth, pulse height and linearity as listed there. The decks were scratch copies of the flattened signoff decks and are not kept.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt high / low (ohm) | 1988 / 249.6 | 2230 / 283.0 | 2186 / 275.6 | 1778 / 223.2 |
| bw high (MHz) | 150 | 117 | 116 | 183 |
| peaking high / low (dB) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0.34 |
| phase margin high / low (deg) | 67 / 65 | 69 / 69 | 71 / 70 | 66 / 62 |
| output noise, high range (% of SPE peak) | 1.00 (1.00 mV in 99.8 mV) | | | |
| linearity 1 to 8 PE, low range, `vout` / `vhold` (%) | 1.90 / 6.08 | | | |
| channel supply current (mA) | 5.01 | | | |

The channel bench gives pulses 2, hold_high 1.010, hold_low 1.007 and reset_pct 1.12 at tt.

## Failures and fixes

**Low open-loop transimpedance.** The first loop-gain run (schematic, hand ngspice run at tt, double injection at `vout`) gave only 37.5 dB at 100 kHz in the high range, which is a 1.2% gain error. The NMOS cascode at l=0.5u had an output resistance of 7.7 kohm and the mirror device below it 4.2 kohm. We made the bottom mirror and its cascode 240u/1u, which raised the loop gain to 45 dB (tt) and 42 dB (ss_hot).

**Mirror drains in triode.** The cascodes first ran at three times the current density of the bias units, so the mirror drains sat 0.25 V from the rail while the mirror devices needed 0.3 V. The cascodes now run at the bias-unit density, and the mirror drains sit at 0.34 V (bottom) and 0.37 V (top) at tt.

**Range-gate charge into the anode.** Sizing the gates for equal channel charge from the overdrive alone (PMOS 1.7 times the NMOS width) left -510 fC net per switching edge (gate bench with both ends held at 1.35 V, tt). The PMOS wells are tied to the anode, so the accumulation charge under the PMOS gate also lands there. The gates are now sized for zero net charge (PMOS 0.75 times the NMOS width), which leaves about 2 fC on the anode side and under 20 fC in total.

**Hold level of the low-range capacitor.** With the first output stage, `hiz` idled 39 mV above `vref`. Every change to the high range then pushed 130 fC into the `vref` filter, and the anode sat 14 mV high for about 100 ns (power-up then range-change transient, tt). The output diamond is now sized so that `hiz` idles at `vout` (0.3 mV apart at tt). The output diamond skews opposite to the input diamond, so `hiz` stays within 3 mV of `vref` at sf and ss_cold as well.

**Low-range gain at ss_hot.** With a 13.7 ohm low-range gate the low range read 286.6 ohm at ss_hot (+14.7%), because the gate resistance doubles there (low gate drive at 2.97 V with `vref` at 1.485 V). A 9.2 ohm gate brings it to 282.5 ohm (+13.0%). A wider gate gains little more, because the rppd share grows by the same amount that the gate share shrinks.

**Low-range linearity.** The linearity row failed at 9.29% on `vhold` and 5.93% on the `vout` depths (whole channel, hand ngspice run at tt, schematic). Per photoelectron the `vout` depth fell from 12.32 mV at 1 PE to 11.61 mV at 8 PE. A standalone bench (cell, bench SiPM and 150 fF, 1 and 8 PE fired separately, tt) gave the same ratio of 0.937 and was used for the search below. The SiPM's own share was measured by replacing the cell with a linear CFA macromodel (same 119 ohm input resistance, same 250 ohm feedback, compensation set for the same 1 PE peak). Its 8 PE peak is 0.996 of eight 1 PE peaks, about 0.4% on the line fit. The anode still jumps 148 mV at 8 PE, but the fast charge comes back once the anode settles, so almost none of it is lost before the peak. Nearly all of the error was therefore in the amplifier.

**Output buffer lag.** With the real input stage and a linear output buffer (a 166 ohm source in place of the second diamond) the 1 PE peak rose from 11.8 to 14.7 mV and the 8 PE ratio to 0.982. The second diamond had a static output resistance of 166 ohm, two thirds of the 250 ohm feedback resistor. At the peak its drop over the output current was about 300 ohm at 1 PE and rose by 12% at 8 PE, as the NMOS follower xmn4 gave up current faster than xmp4 took it. The low range peaks about 2 ns after the photon, where the loop gain is near 1, so the loop does not correct this. Doubling both output devices (+0.33 mA) gave 0.960, and doubling the driver currents as well gave no further gain. A wide xmp4 at low overdrive works better: xmn4 88u and xmp4 260u at about 700 uA (+0.38 mA) gave 0.971. The drivers were resized so that `hiz` again idles within 3 mV of `vout`.

**Input pair cut-off.** With a linear output buffer the ratio was still 0.982, and 1.4% of that came from the input diamond. At 8 PE the anode jump turns xmn2 nearly off while xmp2 conducts hard, so the current into the mirrors falls 10% short at the start of the pulse, and more charge goes through the feedback resistor straight to `vout`. Ideal mirrors and an ideal 250 ohm path did not help, and a 1.5 times wider input pair made it worse (0.973). Capacitors from `anode` to `gn` and `gp` let the gates follow a fast jump, so both sides stay on. With 1 pF each the standalone ratio reached 0.980, but the channel then peaked 1.8 dB (high) and 2.2 dB (low) at tt and 3.3 dB at ff_cold, because the bandwidth rose from 144 to 169 MHz. With 0.49 pF caps and the compensation raised to 0.49 pF and 3.3 pF, no range peaks at tt and the worst case is 0.34 dB (low range, ff_cold). The standalone ratio is then 0.979, and the whole channel gives 1.90% on `vout` and 6.08% on `vhold` at tt. The six input devices are unchanged, so the comparator replica still matches at DC.

**Second linearity round, not kept.** A stronger sinking PMOS in the output buffer (xmp4 390u, xmn4 70u, drivers rebalanced) and 0.6 pF gate caps brought the `vout` depths from 1.91% to 1.56% and `vhold` from 4.83% to 4.56% (full linearity deck at tt, schematic, local baseline before each photon). In the whole channel with the stretcher's input filter the high range then peaked 1.025 dB at ff_cold against the 1 dB limit (`signoff run`, schematic), so the cell went back to the first round. The round also showed that about 1% of the 8 PE ratio comes from the comparator switching at the 1 PE peak, through the 0.5 ohm supply lead and the shared bias lines (shortened channel deck: 0.972 as built, 0.981 without the comparator). Decoupling caps on the bias lines changed it by under 0.1%.

**Mirror mismatch at idle.** Over the 16 mismatch samples at tt `vout` idled -40.2 to +29.9 mV off the anode (18.9 mV rms, op of the whole-channel decks, schematic). Turning the kit's mismatch off device by device showed that the mirrors carry all of it, and that the top pair xmt1/xmt3 carries most (sample 6 went from -40.2 to -9.3 mV with only that pair matched). The input devices, the output buffer and the feedback path add nothing. The kit draws the length offset (3 nm, one sigma) once per instance whatever its width or finger count, so a 0.5u mirror device gets a 0.6% current error from its length alone, against about 0.3% from its threshold.

**Split mirrors.** Splitting each mirror and cascode device into 20 instances at the same total size left the AC unchanged (0.56 / 0.75 dB peaking at ff_cold) and gave 10.1 mV rms and 24.5 mV worst case. The threshold part is then left, and doubling the mirror lengths to cut it raised the peaking at ff_cold to 4.1 dB through the lower mirror pole (3.2 dB with the top pair alone). Note that changing the instance count reshuffles the seeded draws of the whole channel, so a sample number names a different set of devices before and after.

**Degenerated mirrors.** The mirror sources now sit on rppd (214 ohm top, 143 ohm bottom, 0.14 and 0.09 V at tt), with a 3 pF cap_cmim from each source to its rail. The cascode gates move by the same drop, so each comes from a local diode (xqtb, xqbb) fed by two bias units through an rppd scaled to the degeneration. This gave 5.2 mV rms and 9.4 mV worst case over the 16 samples, a factor of 3.6 in rms and 4.3 in the worst case. Without the bypass caps the peaking at ff_cold rose to 1.3 / 1.5 dB, and 9.6 pF caps brought it only to 0.78 / 1.03 dB. We raised xcc to 0.6 pF and xccl to 4.0 pF instead, which gives 0.47 / 0.48 dB at ff_cold at the cost of bandwidth (123 MHz at tt, 99 MHz at ss_cold) and about 14% of the high-range pulse height at tt. At ss_cold xmn2 keeps 90 mV above its saturation voltage (280 mV before), because `dn` moves down by the top drop.

The degenerated cell gave the figures below (whole channel, hand ngspice runs of the flattened decks, schematic, figures from `measure.post`). Every one of the 16 mismatch samples counts 2 pulses.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt high / low (ohm) | 1993 / 249.7 | | 2189 / 275.5 | 1782 / 223.3 |
| bw high (MHz) | 123 | | 99 | 150 |
| peaking high / low (dB) | 0.19 / 0.05 | | 0 / 0 | 0.47 / 0.48 |
| pulses | 2 | 2 | 2 | 2 |
| hold_high / hold_low | 0.911 / 0.902 | 0.882 / 0.859 | 0.956 / 0.955 | 0.930 / 0.928 |
| reset_pct | 1.07 | 0.26 | 0.89 | 1.23 |
| high-range `vout` pulse (mV) | 83.2 | 73.6 | 76.9 | 90.2 |

At tt the linearity row reads 2.21% (1.35% with the split mirrors alone) and noise 0.96% of an 83.1 mV SPE peak. The mean supply current over the 16 samples rose from 5.187 to 5.199 mA.

The offsets over the 16 samples were -40.2 to +29.9 mV before and -9.4 to +8.0 mV after (op at tt, whole-channel decks, schematic). Changing the instance count reshuffles the seeded draws, so only the spread compares like with like. The shared `vcn` and `vcp` ports are no longer used inside the cell.

## Layout

The cell is drawn by `layout/cfa_tia.py` (`make layout`) from the kit's PCells and writes `build/gds/cfa_tia.gds` and `doc/plots/cfa_tia_layout.png`. Device sizes sit in one table at the top of the script, and the schematic must carry the same total w, l and ng.

![cfa_tia layout](../plots/cfa_tia_layout.png)

The transistors are placed in rows on the left, the rppd and cap_cmim of the mirrors, bias, compensation and range drivers in a column on the right, and a channel of vertical Metal3 trunks (one per net) runs between them. In a transistor row every strip takes a Via1 wherever a Metal2 track of its own net crosses it, and each gate strap drops to a Metal2 level below or above the row. The drivers' small devices and the rppd and cap heads rise instead to one level per net. NMOS rows carry a ptap strip above, and each PMOS well its own ntap strip. The script checks the finger count of every device against the table and that no two nets come closer than the metal spacing, and prints the wiring resistance of both feedback paths.

- The mirror halves alternate instance by instance (xmt1/xmt3, xmt2/xmt4, xmb1/xmb3, xmb2/xmb4, 40 single fingers in each row). The NMOS diamond halves interleave as xmn2 2, xmn1 1, xmn2 4, and so on. xmp1 sits in its own well between two halves of xmp2, because the two PMOS wells are on different nets.
- The rows that carry `hiz` (mirror outputs, output buffer, compensation switches) are stacked together with xcc level with them, and the `hiz` trunk sits between the `vss` and `vdd` trunks.
- The feedback rppd sit side by side in a row between the NMOS and PMOS range gates. `fl`, `fb`, `fh` and `anode` are the trunks nearest the rows, 4 to 8 um wide.
- The `vout` and `fb` pins are labelled side by side on their trunks at the height of the feedback row, so the level above joins them with a 5 um strap.
- The long rppd of the range drivers (xrdl 387 um, xrgh 155 um, xrgl 232 um) are drawn as 9 or 5 equal segments in series, which LVS merges.

The schematic keeps the split mirrors (20 instances of one finger each). The range gates, the compensation switches, the output devices and the output-stage bias devices have fewer and wider fingers (at most 15 um, so every active stays within 20 um of a tap). The input buffer and its bias devices keep their unit fingers, because the comparator's replica copies them finger for finger.

| Device | ng before | ng drawn |
|---|---|---|
| xmt1 to xmt4, xmb1 to xmb4 (each instance) | 2 or 3 | 1 |
| xsn1, xsp1 / xsn2, xsp2 | 12, 9 / 48, 36 | 4, 3 / 16, 12 |
| xsn3, xsp3 | 12, 9 | 4, 3 |
| xmn3, xmp3 / xmn4, xmp4 | 4, 4 / 16, 40 | 2, 2 / 8, 20 |
| xmn3b, xmp3b | 15, 15 | 4, 10 |

The extraction holds 380 MOS devices (one per finger), against about 700 for the cell as it stood, and 739 wiring capacitors. The channel bench at tt took 117 s on the extraction and 65 s on the schematic, run side by side (`signoff sim signoff/channel.toml channel --corner tt --samples 0`, with and without `--schematic`, on a copy of the committed project with this cell and `fb` joined to `vout`, one ngspice thread each, the machine shared with other runs). An earlier extraction run of the same bench took 101 s.

### Wiring resistance

The extraction carries no resistance, so the script sums the metal and cuts in series with each path from the kit's sheet and cut resistances: the strap of the level above, the `fb` trunk, the heads of the rppd, the levels and trunks to the gates and the gates' own strips. The rppd heads and the gate channels are in their models.

| Path | Typical metal (ohm) | High-end metal (ohm) |
|---|---|---|
| low range (250 ohm) | 2.24 | 3.48 |
| high range (2 kohm) | 8.93 | 14.76 |

The low-range figure is well above the 0.25 ohm aimed at. Most of it sits in the Via1 and Via2 arrays at the 2 um rppd heads and in the strips of the gates (9 ohm per cut at typical). We count the typical value in the gain and shortened the rppd to centre the corners with it included (below).

The amplifier's own configuration simulates Magic's rc extraction (`parasitics = "rc"`, 3760 wiring resistors), so its sign-off carries this wiring. It reads 1983.1 / 246.4 ohm at tt, 2226.3 / 279.4 ohm at ss_hot, 2181.5 / 272.5 ohm at ss_cold and 1774.3 / 220.5 ohm at ff_cold, with 108.8, 81.8, 85.6 and 132.3 MHz of high-range bandwidth (`signoff run signoff/cfa_tia.toml`, `amplifier_ac`, rc extraction). That is within 1 ohm of the capacitance-only extraction plus the script's sums. The channel benches keep the capacitance-only extraction, because the rc netlist made the channel bench take 418 s against 140 s at tt (run side by side on a copy with `parasitics = "rc"` for the channel). In that run the high-range photoelectron at `vout` fell from 78.0 to 75.6 mV and the held ratio rose from 0.846 to 0.859.

### Centring

The figures below come from the extracted amplifier in the channel (`signoff sim signoff/channel.toml tia_ac --corner C --samples 0`, and `amplifier_ac` of `signoff/cfa_tia.toml` for ss_cold). The rppd are xrh1 and xrh2 at l = 7.25 um (was 7.325) and xrl1 and xrl2 at l = 3.365 um (was 3.455). The transimpedance with wiring adds the typical wiring resistance.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt high, extracted (ohm) | 1974.7 | 2217.9 | 2172.7 | 1765.3 |
| zt high with wiring (ohm) | 1983.6 | 2226.8 (+11.3%) | 2181.7 | 1774.2 (-11.3%) |
| zt low, extracted (ohm) | 244.0 | 277.1 | 270.4 | 218.1 |
| zt low with wiring (ohm) | 246.2 | 279.3 (+11.7%) | 272.6 | 220.4 (-11.8%) |
| bw high (MHz) | 124.3 | 94.2 | 98.7 | 151.7 |
| peaking high / low (dB) | 0.01 / 0.08 | 0.04 / 0 | 0 / 0 | 0.18 / 0.48 |

With high-end metal at ss_hot the low range reads 280.6 ohm (+12.2%).

With the bias lines split per block and the comparator and stretcher as they stand now (`signoff run signoff/cfa_tia.toml`, `amplifier_ac`, extracted), the high-range bandwidth reads 119.4, 89.8, 92.9 and 146.5 MHz at tt, ss_hot, ss_cold and ff_cold, the transimpedance stays within 1.1 ohm of the table and peaking stays under 0.4 dB.

### Failures and fixes in the layout

**Bandwidth of the first extraction.** The first drawn cell gave 88.8 MHz at tt and 68.6 MHz at ss_hot (`signoff run signoff/cfa_tia.toml`, `amplifier_ac`), against 117 MHz at tt for the same bench on the schematic. The extraction put 296 fF of wiring on `hiz`, 33 fF of it to `anode`, because the two mirrors sat at the bottom and the top of the row stack and the `hiz` and `anode` trunks ran side by side over the whole cell. We stacked the `hiz` rows together, moved the compensation switches next to the output buffer, put `hiz` between the supply trunks and gave it one track per mirror row. That left 166 fF on `hiz` and 9 fF to `anode`, and 112.8 / 85.1 MHz. xcc then went from 0.6 to 0.5 pF, which restores the schematic's 124 / 94 MHz and its peaking (0.48 dB at ff_cold, low range).

**Wiring resistance.** The first estimate was 4.12 ohm in the low range and 12.0 ohm in the high range, mostly through 3 um trunks and 1.6 um levels. Trunks of 6 to 8 um, 3 um levels at the rppd heads and ten 1 um tracks across each range gate brought it to 2.24 and 8.93 ohm. Going below 0.25 ohm needs the gates and rppd joined in Metal1 without cuts, which this row scheme does not draw.

**`vref` beside a range gate line.** The `vref` trunk ran 2.7 um from the `low_off` trunk over 90 um, with 1.32 fF between them, and the gate line's full-supply ramp pulled about 5 fC out of `vref` at every range change. That moved `vref` by 0.31 mV at ff_cold (bench `bias_kick`, extracted). `vref` now runs between the `vss` and `vdd` trunks and `hiz` just right of `vdd`, which leaves 0.087 fF and 0.0074 to 0.0195 mV over the corners.

**Port labels off their metal.** LVS first found `vbn` and `vbp` without their gates. Their trunks reached only one 0.29 um track, and the label sat 0.4 um below the top of that track, off the Metal3. Every port trunk now extends 1 um on either side of its label.

**nBuLay between well taps.** DRC gave NBL.c (3.2 um of PWell between nBuLay of different nets), because the ntap1 PCell draws nBuLay and the taps of neighbouring wells were 2.9 um apart. Wells of different nets in one row are now 4 um apart.

**Range driver replaced while drawing.** The make-before-break driver (16 small MOS, five long rppd and five cap_cmim, see the range-change notes) replaced xdn0 to xdp2 during this work, and LVS failed until it was drawn too. Its devices are now in the tables, its MOS in two rows whose strips rise to one level per net, and its rppd folded into segments.

**A mismatched layout still simulates.** With the planted fault `signoff extract` reports the mismatch and writes no netlist, but a bench run extracts the patched layout anyway and reads zt_high = 1007 ohm at tt, so the fault is caught by the row and not by LVS.

## Open points

- The idle offset between `hiz` and `vout` is a few mV at tt but about +57 mV at ss_hot and -39 mV at ff_cold, so the low-range plate held at `vref` moves some charge on a range change there.
- The degenerated mirrors cost pulse height: the high-range single photoelectron is about 83 mV at tt instead of about 97 mV, because the bandwidth fell from about 150 to 123 MHz. At ss_cold xmn2 keeps only 90 mV above its saturation voltage.
- A range change still gives a short glitch at `vout` while neither gate conducts fully: -162 mV for about 3 ns when going to the high range at tt. `vout` is back within 2 mV after 22 ns at tt and 99 ns at ss_cold.
- The `vout` depths fit within 1.9% at tt. With the stretcher's input filter and wider input pair the channel meets the linearity row (1.33%, `signoff run` at tt), but partly because the held/vout ratio now bends the other way, so the row will move with either block.
- The range-change glitch has not been rechecked at the other corners since the output buffer was resized.
- Large pulses beyond 8 PE in the low range and beyond 2 PE in the high range have not been rerun since the linearity changes.
- With a 200 uA standing input current (`vout` 0.4 V below idle) the high range keeps its gain (1965 ohm at tt, 2169 ohm at ss_cold), but its bandwidth drops to 45 MHz (tt) and 37 MHz (ss_cold), because the current sink of xmn3 leaves saturation.
- The PMOS wells of xmp2, the range gates and xmp4 are tied to their sources. Their well capacitance to the substrate is not in the schematic and comes only from the extraction.
- Noise was checked against 4kTR for one rppd path and one gate. No per-device noise breakdown has been made yet.
- The channel benches run the capacitance-only extraction, so their transimpedance reads low by the wiring (2.3 and 7.9 ohm at tt) and their bandwidth about 3 MHz high.
- High-range peaking reaches 0.54 dB at ss MOS, bcs passives and 85 C, where the SiPM's 5.3 pF at the anode against the input diamond's output resistance lowers the second pole. The schematic without wire loads reads 1.10 dB there, so the compensation is judged on the extraction only (Crossings, high-range peaking at hot crossings).
- The mirror and diamond rows have no dummy devices at their ends yet.
- The cell is 303 by 394 um, mostly cap_cmim and the folded driver rppd, and the passive column is taller than the transistor rows.
- The extracted channel bench takes about twice the schematic's time. The 50 unit fingers of xmn1b and xmp1b could be widened if the comparator replica follows.
- The low-range single photoelectron under mismatch (pending, design review S4) gives one pulse in 4 of 16 samples on the extraction and in 7 of 16 on the schematic (`signoff sim signoff/channel.toml single_low --corner tt --samples 16`, with and without `--schematic`, same seeds). The extraction has one instance per finger, so its draws are not those of the schematic. Its low-range pulse is also about 3% smaller (9.7 to 10.3 mV against 10.1 to 10.6 mV).
- The `amplifier_ac` bench, like several channel benches, reaches its operating point only through the transient fallback, on the schematic as well as on the extraction (design review C6).
