# Crossings

The signed-off extreme corners pair slow transistors with the low supply and high-value passives, and fast transistors with the high supply and low-value passives. The specification's ranges also allow the other pairings, so we run each block's shortest bench once at the crossings below. This is outside CI: `make crossings` runs `signoff sim signoff/crossings/blocks.toml` on every bench of that configuration into `build/signoff/crossings`.

| Corner | MOS | Supply (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_3v63 | ss | 3.63 | -20 | wcs |
| ff_hot_2v97 | ff | 2.97 | 85 | bcs |
| ff_hot_3v63 | ff | 3.63 | 85 | bcs |
| ss_bcs_cold | ss | 2.97 | -20 | bcs |
| ss_bcs_hot | ss | 2.97 | 85 | bcs |
| ff_wcs_cold | ff | 3.63 | -20 | wcs |
| ff_wcs_hot | ff | 3.63 | 85 | wcs |

## Benches

The bias mirror and the output follower have benches of their own in `bench/blocks/`. The amplifier, the comparator and the stretcher set each other's levels (the comparator's threshold follows the amplifier's idle anode through its replica, and the stretcher tracks `vout`), so each is run in its shortest whole-channel bench, driven by the bench SiPM and loaded by the next stages.

| Block | Bench | What it shows |
|---|---|---|
| bias_mirror | `bias_start` | 1 us supply ramp with the four blocks as its load, level and settling to 2 mV of `vref` and of each block's bias lines |
| adc_follower | `follower_dc` | DC sweep of `hold` with the bias mirror and the 2 pF ADC load, least gain from idle down to 0.4 V below it |
| cfa_tia | `tia_ac` | transimpedance, bandwidth and peaking in both ranges |
| le_comparator | `single_low` | one low-range photoelectron at the 3 uA threshold, its pulse and held ratio |
| peak_stretcher | `channel` | held ratios in both ranges and the reset residue |

The rows are the specification's limits. In addition, `vref` is held to the anode's headroom range of the plan (1.0 to 1.85 V), and the settling of `vref` and of the bias lines to the start-up row's 5 us. The follower's figures are printed only, since its row is the held ratio read through it.

## Results

Every figure below is from the schematic, with the cells as committed before the port change that gave the amplifier `fb` and each block its own bias lines (`signoff sim signoff/crossings/blocks.toml bias_start tia_ac single_low channel follower_dc --schematic -j 2`). The bias lines of that netlist were shared, so the table has no settling figure for them.

| Figure | ss_cold_3v63 | ff_hot_2v97 | ff_hot_3v63 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| `vref` (V) | 1.4773 | 1.2326 | 1.2344 | 1.2089 | 1.2318 | 1.4780 | 1.5056 |
| `vref` settling after the ramp (us) | 0.47 | 0.49 | 0.51 | 0.46 | 0.49 | 0.55 | 0.59 |
| supply current (mA) | 5.05 | 5.36 | 5.58 | 4.78 | 5.03 | 5.44 | 5.65 |
| follower gain, least | 0.991 | 0.991 | 0.991 | 0.990 | 0.990 | 0.991 | 0.991 |
| follower shift at idle (V) | 1.026 | 0.810 | 0.818 | 1.022 | 0.958 | 0.877 | 0.813 |
| zt high (ohm) | 2164 | 1828 | 1815 | 1802 | 1843 | 2158 | 2197 |
| zt low (ohm) | 269.4 | 231.0 | 227.6 | 228.1 | 234.5 | 267.9 | 273.3 |
| bandwidth high (MHz) | 104 | 136 | 138 | 138 | 127 | 105 | 105 |
| peaking high (dB) | 0.00 | **1.24** | **1.28** | 0.75 | **1.41** | 0.00 | 0.00 |
| peaking low (dB) | 0.00 | 0.59 | 0.78 | 0.29 | 0.38 | 0.00 | 0.00 |
| single_low pulses | 1 | 1 | 1 | 1 | **0** | 1 | 1 |
| single_low held ratio | 1.038 | 0.850 | 0.783 | 1.000 | **-0.016** | 1.034 | 0.918 |
| channel pulses | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| hold_high | 0.946 | 0.821 | **0.684** | 0.947 | 0.818 | 0.956 | 0.857 |
| hold_low | 0.948 | 0.801 | **0.667** | 0.942 | 0.795 | 0.962 | 0.846 |
| reset (%) | 1.01 | 1.04 | 0.74 | 0.96 | 0.52 | 1.40 | 1.07 |

Figures in bold miss their row.

## Misses

- **cfa_tia, peaking in the high range.** It is 1.24 dB (ff_hot_2v97), 1.28 dB (ff_hot_3v63) and 1.41 dB (ss_bcs_hot) against at most 1 dB. All three have low-value passives at 85 C. The cause was not traced.
- **le_comparator, one low-range photoelectron at ss_bcs_hot.** The 9.7 mV pulse gives no timing pulse at the 3 uA threshold, so nothing is held either. The threshold rppd is at its low-value corner and the transistors are slow and hot there. The cause was not traced.
- **peak_stretcher, held ratio at ff_hot_3v63.** It is 0.684 (high range) and 0.667 (low range) against at least 0.7. The follower's own gain there is 0.991, so the loss is in the stretcher. The held ratio falls with temperature at both fast corners and at ss_bcs_hot.

Two runs at ss_bcs_cold (`channel` and `single_low`) still reached their operating point only through ngspice's transient fallback. Their figures are listed, but the starting state there is not the defined one that the four signed-off corners have.
