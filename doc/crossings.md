# Crossings

The signed-off extreme corners pair slow transistors with the low supply and high-value passives, and fast transistors with the high supply and low-value passives. The specification's ranges also allow the other pairings, so each block's shortest bench runs once at the crossings below. This is outside CI: `make crossings` runs `signoff sim signoff/crossings/blocks.toml` on every bench of that configuration into `build/signoff/crossings`.

| Corner | MOS | Supply (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_3v63 | ss | 3.63 | -20 | wcs |
| ff_hot_2v97 | ff | 2.97 | 85 | bcs |
| ff_hot_3v63 | ff | 3.63 | 85 | bcs |
| ss_bcs_cold | ss | 2.97 | -20 | bcs |
| ss_bcs_hot | ss | 2.97 | 85 | bcs |
| ff_wcs_cold | ff | 3.63 | -20 | wcs |
| ff_wcs_hot | ff | 3.63 | 85 | wcs |

The configuration includes the shared cell list, so `cfa_tia` is simulated from its extracted layout (`build/gds/cfa_tia.gds`, capacitance only) and the other blocks from their schematics.

## Benches

The bias mirror and the output follower have benches of their own in `bench/blocks/`. The amplifier, the comparator and the stretcher set each other's levels (the comparator's threshold follows the amplifier's idle anode through its replica, and the stretcher tracks `vout`), so each is run in its shortest whole-channel bench, driven by the bench SiPM and loaded by the next stages.

| Block | Bench | What it shows |
|---|---|---|
| bias_mirror | `bias_start` | 1 us supply ramp with the four blocks as its load, level and settling to 2 mV of `vref` and of each block's own pair of bias lines (`vbn_tia`, `vbp_tia`, `vbn_cmp`, `vbp_cmp`, `vbn_str`, `vbp_str`) |
| adc_follower | `follower_dc` | DC sweep of `hold` with the bias mirror and the 2 pF ADC load, least gain from idle down to 0.4 V below it |
| cfa_tia | `tia_ac` | transimpedance, bandwidth and peaking in both ranges |
| le_comparator | `single_low` | one low-range photoelectron at the 3 uA threshold, its pulse and held ratio |
| peak_stretcher | `channel` | held ratios in both ranges and the reset residue |

The rows are the specification's limits. In addition, `vref` is held to the anode's headroom range of the plan (1.0 to 1.85 V), and the settling of `vref` and of the slowest bias line to the start-up row's 5 us. The settling of each line is printed as well. The follower's figures are printed only, since its row is the held ratio read through it.

## Results on the present cells

The figures below come from one run of `make crossings` on the present cells, with the amplifier extracted and every other block as a schematic:

```
signoff sim signoff/crossings/blocks.toml bias_start follower_dc tia_ac single_low channel -j 2 --out build/signoff/crossings
```

Every row of the five benches is met at every crossing. Each operating point converged by gmin stepping, none through the transient fallback. Settling times count from the end of the supply ramp. The three NMOS lines are copies of one leg and read the same level, as do the three PMOS lines.

| Figure | ss_cold_3v63 | ff_hot_2v97 | ff_hot_3v63 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| `vref` (V) | 1.4773 | 1.2326 | 1.2344 | 1.2089 | 1.2318 | 1.4780 | 1.5056 |
| `vref` settling (us) | 0.203 | 0.158 | 0.175 | 0.146 | 0.151 | 0.229 | 0.238 |
| `vbn_tia`, `vbn_cmp`, `vbn_str` (V) | 0.9052 | 0.7623 | 0.7625 | 0.9069 | 0.8656 | 0.8020 | 0.7600 |
| `vbp_tia`, `vbp_cmp`, `vbp_str` (V) | 2.6486 | 2.1749 | 2.8346 | 1.9880 | 2.0601 | 2.7646 | 2.8362 |
| `vbn_tia` settling (us) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `vbp_tia` settling (us) | 0.004 | 0.006 | 0.011 | 0.000 | 0.010 | 0.004 | 0.012 |
| `vbn_cmp` settling (us) | 0 | 0.001 | 0.005 | 0 | 0.006 | 0 | 0.005 |
| `vbp_cmp` settling (us) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `vbn_str` settling (us) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `vbp_str` settling (us) | 0.009 | 0.011 | 0.019 | 0.000 | 0.011 | 0.009 | 0.021 |
| supply current (mA) | 5.23 | 5.55 | 5.74 | 4.96 | 5.21 | 5.59 | 5.81 |
| follower gain, least | 0.991 | 0.991 | 0.991 | 0.990 | 0.990 | 0.991 | 0.991 |
| follower shift at idle (V) | 1.026 | 0.811 | 0.819 | 1.022 | 0.959 | 0.878 | 0.814 |
| zt high (ohm) | 2145 | 1811 | 1798 | 1788 | 1827 | 2138 | 2177 |
| zt low (ohm) | 263.3 | 225.8 | 222.4 | 223.5 | 229.5 | 261.8 | 267.0 |
| bandwidth high (MHz) | 91.7 | 129.9 | 132.2 | 127.3 | 120.6 | 93.3 | 96.4 |
| peaking high (dB) | 0.01 | 0.46 | 0.52 | 0.24 | 0.60 | 0.01 | 0.04 |
| peaking low (dB) | 0.00 | 0.48 | 0.68 | 0.21 | 0.32 | 0.00 | 0.00 |
| single_low pulses | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| single_low held ratio | 0.899 | 0.725 | 0.731 | 0.867 | 0.751 | 0.906 | 0.791 |
| channel pulses | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| hold_high | 0.890 | 0.754 | 0.754 | 0.880 | 0.753 | 0.897 | 0.800 |
| hold_low | 0.886 | 0.731 | 0.730 | 0.869 | 0.726 | 0.898 | 0.788 |
| reset (%) | 0.01 | 0.09 | 0.09 | 0.07 | 0.10 | 0.08 | 0.18 |

The extraction carries no wire resistance. The typical wiring of the feedback paths (8.9 ohm high, 2.2 ohm low, from the layout script) adds to the transimpedance above, which leaves the lowest low-range figure at about 224.6 ohm (ff_hot_3v63) against 212.5 ohm.

The held ratios are lowest at 85 C with bcs passives (0.725 for one low-range photoelectron at ff_hot_2v97, 0.726 in the channel's low range at ss_bcs_hot), where the stretcher captures the fast peak least well. One low-range photoelectron at 3 uA is counted at every crossing, including ss_bcs_hot, where the earlier comparator missed it.

## High-range peaking at hot crossings with bcs passives

On the earlier cells the high range peaked 1.24 to 1.41 dB at ff_hot_2v97, ff_hot_3v63 and ss_bcs_hot (see the history below). On the present cells the extracted amplifier peaks 0.46, 0.52 and 0.60 dB there, so the row is met with 0.40 dB to spare and the amplifier needs no change.

The schematic of the present amplifier still peaks 1.10 dB at ss_bcs_hot (0.93 and 0.98 dB at the two ff_hot crossings). Its wire loads were removed when it was drawn, and the drawing adds about 0.14 pF at `hiz` beside the 0.5 pF of `xcc`. With 166 fF of `cparasitic` at `hiz` the schematic gives 0.35 dB there. The schematic alone is therefore not a valid view of the compensation. These figures come from hand ngspice runs of the `tia_ac` deck of the run above, with the extracted `cfa_tia` replaced by `cells/cfa_tia.spice`.

The hand runs below were made before the repair of the amplifier's input-buffer wiring, and the crossings above now read up to 0.06 dB more peaking than they did then. To find where the peaking comes from, the project reran the `tia_ac` deck and the amplifier loops of the stability deck (`bench/stability.sp`, double injection between `vout` and `fb`) by hand at ss and ff with the passives and the temperature changed one at a time. The amplifier is extracted in every run, and the figures come from `measure.post tia_ac` and `measure.post stability`.

| MOS, supply | rppd | cap_cmim | Temperature (C) | zt high (ohm) | bw high (MHz) | peaking high / low (dB) | crossover (MHz) | phase margin (deg) | -180 deg at (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 2.97 V | wcs | wcs | 85 | 2219 | 85.7 | 0.02 / 0.00 | 45.4 | 63.2 | 157 |
| ss, 2.97 V | wcs | bcs | 85 | 2219 | 96.8 | 0.04 / 0.00 | 50.1 | 61.7 | 162 |
| ss, 2.97 V | typ | typ | 85 | 2022 | 105.0 | 0.11 / 0.00 | 52.8 | 60.0 | 158 |
| ss, 2.97 V | bcs | wcs | 85 | 1827 | 108.4 | 0.30 / 0.00 | 54.3 | 57.9 | 153 |
| ss, 2.97 V | bcs | bcs | 85 | 1827 | 120.5 | 0.54 / 0.29 | 59.9 | 56.0 | 158 |
| ss, 2.97 V | bcs | bcs | 27 | 1803 | 124.7 | 0.32 / 0.23 | 61.9 | 57.6 | 171 |
| ss, 2.97 V | bcs | bcs | -20 | 1788 | 127.0 | 0.21 / 0.18 | 63.1 | 58.7 | 182 |
| ff, 3.63 V | bcs | bcs | -20 | 1766 | 136.3 | 0.18 / 0.35 | 67.8 | 59.3 | 199 |
| ff, 3.63 V | bcs | bcs | 85 | 1798 | 132.0 | 0.47 / 0.64 | 64.7 | 56.5 | 172 |
| tt, 3.3 V | typ | typ | 27 | 1975 | 111.7 | 0.06 / 0.00 | 56.7 | 61.7 | 180 |

The first row is the signed-off ss_hot corner, the ff row at -20 C is ff_cold and the last row is tt. The ss rows at -20 and 85 C with bcs passives are the crossings ss_bcs_cold and ss_bcs_hot, and the ff row at 85 C is ff_hot_3v63. Crossover, phase margin and the -180 deg frequency are those of the high-range loop.

- **Passives set the crossover.** The loop gain of a current-feedback amplifier scales inversely with the feedback resistance and with the capacitance at `hiz`. At ss and 85 C, low-value rppd alone raise the crossover from 45 to 54 MHz (the 2 kohm path is 18% lower), low-value cap_cmim alone to 50 MHz, and both together to 60 MHz. cap_cmim moves by 20% between its corners too, but the crossover moves only half as much, because the wiring and the devices at `hiz` do not follow that corner.
- **Heat lowers the second pole.** With bcs passives at ss, the crossover falls only from 63 to 60 MHz from -20 to 85 C, while the -180 deg frequency falls from 182 to 158 MHz. The phase margin then drops from 58.7 to 56.0 deg and the peaking rises from 0.21 to 0.54 dB.
- **The second pole sits at the anode.** It is the SiPM's 5.3 pF at the anode against the output resistance of the input diamond in parallel with the feedback path. With the bench SiPM halved to 200 cells (a check only, not a bench change) the -180 deg frequency at ss_bcs_hot moves from 158 to 196 MHz, the phase margin from 56.0 to 61.7 deg, and the peaking falls to 0.03 dB. The diamond's transconductance falls with heat, which fits this pole being lowest at 85 C.

Peaking and the ss_hot bandwidth pull the compensation in opposite directions. With `xcc` raised from 0.5 to about 0.6 pF (18.25 to 20 um square) the peaking at ss_bcs_hot falls to 0.21 dB (0.14 and 0.19 dB at the ff_hot crossings), but the bandwidth at ss_hot falls from 85.7 to 74.8 MHz against the 80 MHz row (hand runs of the same deck, extracted). The present 0.5 pF meets both, with 6.3 MHz of bandwidth at ss_hot (run CI) and 0.40 dB of peaking at the crossings to spare.

The amplifier loops at the crossings, from the same hand runs of the stability deck, keep at least 56.0 deg of phase margin and 10.7 dB of gain margin.

| Loop | ss_cold_3v63 | ff_hot_2v97 | ff_hot_3v63 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| high range (deg) | 64.8 | 57.0 | 56.5 | 58.7 | 56.0 | 65.6 | 63.5 |
| low range (deg) | 66.2 | 60.0 | 58.9 | 61.6 | 61.3 | 66.1 | 64.9 |

At ss_cold_3v63 and ss_bcs_cold the amplifier-loop operating points of this deck came through ngspice's transient fallback. The amplifier holds no latch, but these two columns are less certain than the others. The stretcher loops of the same deck are not reported here. At ff_wcs_cold one of their operating points (armed state) failed.

## History

On earlier cells (before each block got its own pair of bias lines, before `cfa_tia` got its `fb` port and was drawn), a schematic run of all five benches (`--schematic`) met every row except these:

- high-range peaking of 1.24 dB (ff_hot_2v97), 1.28 dB (ff_hot_3v63) and 1.41 dB (ss_bcs_hot)
- no timing pulse for one low-range photoelectron at ss_bcs_hot, so nothing was held
- held ratios of 0.684 (high range) and 0.667 (low range) at ff_hot_3v63

Two runs at ss_bcs_cold (`channel` and `single_low`) reached their operating point only through the transient fallback. None of these figures describes the present cells.
