# Range change

The range pin selects one of the two feedback paths of `cfa_tia` through wide transmission gates on the anode side. The anode idles near 1.35 V, half way between the gate thresholds of the NMOS (on above about 2.05 V of gate drive) and the PMOS (on below about 0.65 V). When both halves of a gate switch together, there is a stretch of each edge in which neither path conducts. The loop is then open and `vout` runs off.

## Design

The range drivers now make before they break:

- `range_high` and a copy of it delayed by about 100 ns (`late`, through 100 kohm of rppd into 1.5 pF of cap_cmim and an inverter) feed a NOR and a NAND. The path being selected turns on at once, and the path being left turns off only when `late` follows.
- The low-range compensation switch is driven with the low path, so the overlap, in which both paths are on and the gain is about 222 ohm, runs with the low-range compensation.
- Each of the four gate lines (`high_on`, `high_off`, `low_on`, `low_off`) is an rppd into 0.8 pF, a cap_cmim topping up the gates it drives. Both halves of a gate then ramp together over 30 to 50 ns, and the channel charge and the gate-to-well charge of the wide gates reach the anode and `hiz` as a small current that the closed loop absorbs. The low lines are slower (60 kohm against 40 kohm), because the low path switches in while the high range and its 2 kohm gain are still in the loop.

In steady state the gate lines sit at the rails, so the transimpedance, bandwidth and noise are unchanged. While the high range is selected, the free plate of the low-range compensation capacitor is held at `vout`, where `hiz` idles.

## User rule

Assert `reset` before changing the range and keep it asserted for at least 0.5 us after the change. The switching itself is over about 250 ns after the pin edge at tt. `tpulse` edges in that time are not photons.

## Figures

Hand ngspice runs of the flattened channel deck at tt with 400 quiet microcells at the anode, the 23.5 uA threshold, reset released at 100 ns and the range pin toggled to low at 400 ns and back to high at 1200 ns (schematic, amplifier as committed before the finger changes of the layout). Excursions are of `vout` from its idle level before the change.

| Driver | To the low range | To the high range | `tpulse` |
|---|---|---|---|
| one inverter pair, as first built | -30.3 mV at 1.1 ns, +23.7 mV at 2 ns | -111 mV at 2.7 ns | fires going high |
| make before break, fast edges | +51.4 mV at 1 ns | -132 mV at 21 ns, at the break | fires going high |
| as above, 10 ns RC on the gate lines | +73.6 mV, then -12.7 mV | -25.3 mV | no edge |
| 40 kohm and 0.8 pF on every gate line, 80 ns overlap | +32.7 mV, then -6.5 mV | -7.8 mV | no edge |
| 60 kohm on the low lines, 100 ns overlap (kept) | +22.5 mV at 6.5 ns, then -4.7 mV | -5.0 mV | no edge |

With the kept driver `vout` is back within 2 mV of its final value 69 ns after the change to the low range and 222 ns after the change to the high range. Going low, the -4.7 mV dip is close to a 3 uA low-range threshold (about 6.5 mV at tt), so the user rule above still applies.

On the extracted amplifier with the present cells, the range-change bench gives the figures below (`signoff run signoff/channel.toml`, bench `range_change`, low-range threshold 3 uA going low and 23.5 uA going high, reset 600 ns after the change).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest `vout` excursion going low (mV) | +17.7 | +13.1 | +12.6 | +22.5 |
| back within 2 mV going low (ns) | 67 | 117 | 112 | 54 |
| `tpulse` edges going low | 0 | 1 | 0 | 0 |
| largest `vout` excursion going high (mV) | -3.2 | -3.0 | -3.0 | -4.5 |
| back within 2 mV going high (ns) | 275 | 287 | 271 | 245 |
| `tpulse` edges going high | 0 | 0 | 0 | 0 |

## Failures and fixes

- **Break edge into a bare hiz.** Make before break alone moved the glitch from the make to the break. At the break the compensation switch left `hiz` with 0.6 pF, and the staggered edges of its NMOS and PMOS (one inverter apart) put a doublet of about 170 mV on `hiz`. Slow, matched ramps on every gate line fixed it.
- **Gate coupling through the PMOS wells.** With 10 ns ramps the make of the low path still pushed `vout` up by 73.6 mV. The range-gate PMOS wells sit on the anode, so the gate-to-well capacitance of xsp2 couples the falling `low_off` into the anode before either device conducts. The initial slope of an RC ramp sets that current, so the low lines got the slowest ramps.
- **Range change into `vref`.** The free plate of the low-range compensation capacitor was held at `vref` while switched out. Its charge went into the reference filter at every change, and `vref` moved by 2.6 mV at tt and 5.3 mV at ff_cold (bench `bias_kick`, schematic). The plate is now held at `vout`, which left 0.21 to 0.31 mV over the corners. The rest was the `low_off` gate line beside the `vref` trunk in the amplifier's layout (1.32 fF). With `vref` drawn between the supply trunks the move is 0.0074 to 0.0195 mV (bench `bias_kick`, extracted amplifier).
