# Range change

The range pin selects one of the two feedback paths of `cfa_tia` through wide transmission gates on the anode side. The anode idles near 1.35 V, half way between the gate thresholds of the NMOS (on above about 2.05 V of gate drive) and the PMOS (on below about 0.65 V). If both halves of a gate switched together, there would be a stretch of each edge in which neither path conducts, the loop would open and `vout` would run off. The drivers therefore make before they break.

## Design

- `range_high` and a copy of it delayed by about 100 ns (`late`, through xrdl, 100 kohm of rppd, into xcdl, 1.5 pF of cap_cmim, and an inverter) feed a NOR and a NAND. The path being selected turns on at once, and the path being left turns off only when `late` follows.
- The low-range compensation switch (xsn3, xsp3) is driven with the low path, so the overlap, in which both paths are on and the gain is about 222 ohm, runs with the low-range compensation.
- Each of the four gate lines (`high_on`, `high_off`, `low_on`, `low_off`) is an rppd into 0.8 pF, a cap_cmim topping up the gates it drives. Both halves of a gate then ramp together over 30 to 50 ns, and the channel charge and the gate-to-well charge of the wide gates reach the anode and `hiz` as a small current that the closed loop absorbs. The low lines are slower (60 kohm against 40 kohm), because the low path switches in while the high range and its 2 kohm gain are still in the loop.
- While the high range is selected, the free plate of the low-range compensation capacitor is held at `vout`, where `hiz` idles.

In steady state the gate lines sit at the rails, so the transimpedance, bandwidth and noise are those of a static gate.

The user must assert `reset` before changing the range and keep it asserted for at least 0.5 us after the change. The switching itself is over about 300 ns after the pin edge (table below), and `tpulse` edges in that time are not photons.

## Current figures

`bench/range_change.sp` releases reset at 100 ns, changes the range at 500 ns with reset low, asserts reset for 50 ns at 1100 ns and fires one photoelectron at 1500 ns, once from the high to the low range at the 3 uA threshold and once from the low to the high range at 23.5 uA, with steps up to 1 ns. Excursion and recovery are those of `vout` from its idle level between the change and the reset, recovery being the time after which `vout` stays within 2 mV. The figures come from the range_change bench of the last whole `make test` run on the project (run `final`; extracted amplifier with capacitance only, the other blocks as schematics, comparator with its enlarged preamp pair).

| range_change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest `vout` excursion going low (mV) | +18.3 | +13.5 | +13.1 | +23.1 |
| back within 2 mV going low (ns) | 68 | 117 | 111 | 54 |
| `tpulse` edges during the change to low | 0 | 1 | 0 | 0 |
| largest `vout` excursion going high (mV) | -3.6 | -3.3 | -3.2 | -4.8 |
| back within 2 mV going high (ns) | 282 | 299 | 288 | 251 |
| `tpulse` edges during the change to high | 0 | 0 | 0 | 0 |
| pulses after the change and reset, low / high | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| held over `vout` peak after the change, low / high | 0.836 / 0.843 | 0.830 / 0.802 | 0.922 / 0.892 | 0.890 / 0.891 |

The rows range_to_low_pulses, range_to_low_hold, range_to_high_pulses and range_to_high_hold are met at every corner. The edge at ss_hot going low is why reset must be held across the change.

The move of `vref` within 1.5 us after a change from the high to the low range (row kick_after_range, at most 0.3 mV) is 0.0119, 0.0070, 0.0075 and 0.0192 mV at tt, ss_hot, ss_cold and ff_cold (bias_kick bench of run `final`, extracted amplifier, reported in Whole-channel notes, Current figures). The start-up bench, which changes the range after power-up, settles in 1.005 to 1.008 us over the corners (CI run in athermal-sipm-frontend, Results).

## Failures and fixes

Hand ngspice runs of the flattened channel deck at tt (schematic, amplifier as it stood before the finger changes of its layout) with 400 quiet microcells at the anode, the 23.5 uA threshold, reset released at 100 ns and the range pin toggled to low at 400 ns and back to high at 1200 ns. Excursions are of `vout` from its idle level before the change.

| Driver | To the low range | To the high range | `tpulse` |
|---|---|---|---|
| one inverter pair, as first built | -30.3 mV at 1.1 ns, +23.7 mV at 2 ns | -111 mV at 2.7 ns | fires going high |
| make before break, fast edges | +51.4 mV at 1 ns | -132 mV at 21 ns, at the break | fires going high |
| as above, 10 ns RC on the gate lines | +73.6 mV, then -12.7 mV | -25.3 mV | no edge |
| 40 kohm and 0.8 pF on every gate line, 80 ns overlap | +32.7 mV, then -6.5 mV | -7.8 mV | no edge |
| 60 kohm on the low lines, 100 ns overlap (kept) | +22.5 mV at 6.5 ns, then -4.7 mV | -5.0 mV | no edge |

- **Loop open while neither gate conducts.** With one inverter pair both halves of a gate switched together, the loop opened during each edge and a change to the high range fired `tpulse` (-111 mV at tt, Design review of the channel, Review of the first landing, C3). The drivers now make before they break.
- **Break edge into a bare `hiz`.** Make before break alone moved the glitch from the make to the break. At the break the compensation switch left `hiz` with 0.6 pF, and the staggered edges of its NMOS and PMOS (one inverter apart) put a doublet of about 170 mV on `hiz`. Slow, matched ramps on every gate line fixed it.
- **Gate coupling through the PMOS wells.** With 10 ns ramps the make of the low path still pushed `vout` up by 73.6 mV. The range-gate PMOS wells sit on the anode, so the gate-to-well capacitance of xsp2 couples the falling `low_off` into the anode before either device conducts. The initial slope of an RC ramp sets that current, so the low lines got the slowest ramps (60 kohm).
- **Range change into `vref`.** The free plate of the low-range compensation capacitor was held at `vref` while switched out. Its charge went into the reference filter at every change, and `vref` moved by 2.6 mV at tt and 5.3 mV at ff_cold (bench `bias_kick`, schematic). The plate is now held at `vout`, which left 0.21 to 0.31 mV over the corners (extracted amplifier). The rest was the `low_off` gate line beside the `vref` trunk in the amplifier's layout (1.32 fF), and with `vref` drawn between the supply trunks the move is 0.0074 to 0.0195 mV (Whole-channel notes, Failures and fixes).
## Open points

- Going to the low range, the dip that follows the first excursion (-4.7 mV at tt in the hand runs above) is close to a 3 uA threshold (about 6.5 mV at tt), and at ss_hot the present cells give one edge during the change. The circuit does not prevent it, and the user rule covers it.
- The glitch edges are printed by the range-change and channel benches but not held to a limit.
