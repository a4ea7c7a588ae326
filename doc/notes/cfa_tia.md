# cfa_tia design notes

The transimpedance amplifier is a current-feedback amplifier. A diamond buffer holds `anode` at `vref`, low-voltage cascode mirrors copy the drain currents of its output pair into `hiz`, cap_cmim at `hiz` sets the bandwidth, and a second diamond drives `vout`. Two rppd paths (2 kohm and 250 ohm) close the loop through transmission gates on the anode side. In the low range a third gate adds 2.7 pF at `hiz`, and while it is open the free plate is held at `vref`.

All figures below are from the schematic (hand ngspice runs, full bench SiPM at the input, 150 fF on `vout`, `vref` from 1.35 V through 13.5 kohm and 5 pF, noise integrated from 10 kHz to 10 GHz). `vref` is 1.485 V at the wcs corners and 1.215 V at ff_cold.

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

## Failures and fixes

**Low open-loop transimpedance.** The first loop-gain run (schematic, hand ngspice run at tt, double injection at `vout`) gave only 37.5 dB at 100 kHz in the high range, which is a 1.2% gain error. The NMOS cascode at l=0.5u had an output resistance of 7.7 kohm and the mirror device below it 4.2 kohm. We made the bottom mirror and its cascode 240u/1u, which raised the loop gain to 45 dB (tt) and 42 dB (ss_hot).

**Mirror drains in triode.** The cascodes first ran at three times the current density of the bias units, so the mirror drains sat 0.25 V from the rail while the mirror devices needed 0.3 V. The cascodes now run at the bias-unit density, and the mirror drains sit at 0.34 V (bottom) and 0.37 V (top) at tt.

**Range-gate charge into the anode.** Sizing the gates for equal channel charge from the overdrive alone (PMOS 1.7 times the NMOS width) left -510 fC net per switching edge (gate bench with both ends held at 1.35 V, tt). The PMOS wells are tied to the anode, so the accumulation charge under the PMOS gate also lands there. The gates are now sized for zero net charge (PMOS 0.75 times the NMOS width), which leaves about 2 fC on the anode side and under 20 fC in total.

**Hold level of the low-range capacitor.** With the first output stage, `hiz` idled 39 mV above `vref`. Every change to the high range then pushed 130 fC into the `vref` filter, and the anode sat 14 mV high for about 100 ns (power-up then range-change transient, tt). The output diamond is now sized so that `hiz` idles at `vout` (0.3 mV apart at tt). The output diamond skews opposite to the input diamond, so `hiz` stays within 3 mV of `vref` at sf and ss_cold as well.

**Low-range gain at ss_hot.** With a 13.7 ohm low-range gate the low range read 286.6 ohm at ss_hot (+14.7%), because the gate resistance doubles there (low gate drive at 2.97 V with `vref` at 1.485 V). A 9.2 ohm gate brings it to 282.5 ohm (+13.0%). A wider gate gains little more, because the rppd share grows by the same amount that the gate share shrinks.

## Open issues

- A range change still gives a short glitch at `vout` while neither gate conducts fully: -162 mV for about 3 ns when going to the high range at tt. `vout` is back within 2 mV after 22 ns at tt and 99 ns at ss_cold.
- Large pulses compress the peak. Eight photoelectrons in the low range peak at 88.7 mV (8 x 11.83 mV would be 94.6 mV), and four in the high range at 351 mV (89% of 4 x 98.4 mV). 32 photoelectrons in the low range peak at only 203 mV, because the anode jump drives the input stage far out of its class-AB range and the 3 pF at `hiz` then slews. The linearity bench still has to show how much of this is curvature over 1 to 8 photoelectrons.
- With a 200 uA standing input current (`vout` 0.4 V below idle) the high range keeps its gain (1965 ohm at tt, 2169 ohm at ss_cold), but its bandwidth drops to 45 MHz (tt) and 37 MHz (ss_cold), because the current sink of xmn3 leaves saturation.
- The PMOS wells of xmp2, the range gates and xmp4 are tied to their sources. Their well capacitance to the substrate is not in the schematic and must come from extraction.
- Noise was checked against 4kTR for one rppd path and one gate. No per-device noise breakdown has been made yet.
