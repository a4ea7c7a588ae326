# athermal-sipm-frontend

A dual-range readout channel for a 20x20 silicon photomultiplier (SiPM), drawn as hard IP on IHP SG13G2 with sg13_hv devices, rppd resistors and cap_cmim capacitors. It serves a photon-counting and photon-timing sensor chip. The channel gives a transimpedance voltage, a held peak for an external ADC and a leading-edge timing pulse.

The single-photoelectron transimpedance holds untrimmed over process, 2.97 to 3.63 V and -20 to 85 C. Gain and bandwidth are set by kit passives around a current-feedback amplifier (CFA). Its closed-loop transimpedance is its rppd feedback resistor, and its bandwidth is that resistor against the cap_cmim compensation at the high-impedance node. The range gates are the only transistors in the gain, and their on-resistance is counted in it.

## Block diagram

```
 SiPM anode --[ cfa_tia ]-- vout --+--[ peak_stretcher ]-- hold --[ adc_follower ]-- vhold (2 pF)
   rppd 2k / 250 via range gates   |          ^ trigger
                                   +--[ le_comparator ]--+-- tpulse
  ibias 20 uA --[ bias_mirror ]-- vbn vbp vcn vcp vref vref_thr --> every block
  range_high -> cfa_tia      threshold (current) -> le_comparator      reset -> peak_stretcher
```

The anode current flows into the CFA's inverting input, so pulses at `vout` go negative from the idle level. The comparator fires when `vout` falls below a threshold set by a pin current through an rppd matched to the 2 kohm feedback resistor. Its reference is a half-scale replica of the CFA's diamond input buffer, so the threshold follows the real idle level at every corner. The stretcher holds the most negative value of `vout` through a rectifier and a 1 pF cap_cmim, and the follower copies it to the ADC pin. Only pulses that cross the threshold are held.

| Cell | Content |
|---|---|
| `bias_mirror` | cascode mirror of the 20 uA bench current; 100 uA into a 13.5 kohm rppd with 5 pF gives `vref`, and `vref_thr` is a filtered tap of the same node |
| `cfa_tia` | diamond input buffer with 0.49 pF from the anode to each input-pair gate, low-voltage cascode mirrors into the high-impedance node, 0.49 pF compensation (3.3 pF more in the low range, its free plate held at `vref` when out), diamond output buffer at about 700 uA, 2 kohm and 250 ohm rppd paths through transmission gates on the anode side |
| `le_comparator` | half-scale replica of the CFA input buffer driving the threshold rppd, three-stage differential preamp, hysteretic inverter pair |
| `peak_stretcher` | 500 ohm and 1 pF low-pass at the input, two-stage Miller OTA driving a sink on its own follower node, NMOS rectifier to the 1 pF hold capacitor, armed current of about 0.5 uA cut by the arm latch, reset by a steered 20 uA |
| `adc_follower` | PMOS source follower in its own n-well driving the 2 pF ADC load |

`cells/sipm_channel.spice` wires the five cells. Each cell is one hand-written SPICE subcircuit, with the reason for each size beside the device.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V | single supply |
| anode | in | `vref`, about 1.35 V at tt | SiPM anode, CFA inverting input |
| ibias | in | 20 uA into the pin | bias from the board |
| range_high | in | 0 / vdd | 1 selects 2 kohm, 0 selects 250 ohm |
| threshold | in | 0 to 50 uA out of the pin | threshold depth below the idle level, about 2.17 mV per uA at tt |
| reset | in | 0 / vdd | 1 clears the hold and re-arms; hold it through power-up and after a range change |
| vout | out | analog | transimpedance voltage |
| vhold | out | analog, 2 pF load | held peak for the ADC |
| tpulse | out | 0 / vdd | leading-edge timing pulse |

## Results

Every figure below comes from the schematic: the five cells as transistors with estimated wire loads, driven by the bench SiPM (one firing branch of N microcells and 400 - N quiescent ones). They were made by `signoff run signoff/channel.toml` (benches in `bench/`, figures by `measure/post.py`). Corners: tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C, wcs), ss_cold (2.97 V, -20 C, wcs), ff_cold (3.63 V, -20 C, bcs), and 16 fixed-seed mismatch samples at tt. Noise and jitter are .noise estimates.

| Row | Specification's limit | tt | Worst case (where) | Status |
|---|---|---|---|---|
| Transimpedance, high range | 1700 to 2300 ohm | 1988 | 2230 (ss_hot) | met |
| Transimpedance, low range | 212.5 to 287.5 ohm | 249.5 | 282.9 (ss_hot) | met |
| Transimpedance under mismatch, high / low | as above | | 2003 / 251.8 (16 samples) | met |
| -3 dB bandwidth, high range | at least 80 MHz (stretch 150) | 153 | 122 (ss_hot) | met, stretch missed |
| Peaking, high / low range | at most 1 dB | 0.37 / 0.08 | 0.87 / 0.75 (ff_cold) | met |
| Output noise over the SPE peak, high range (.noise estimate) | at most 3% | 1.01 | 1.12 (ss_hot) | met |
| Jitter sigma at half a photoelectron (.noise estimate over slope) | at most 50 ps (stretch 25) | 15.6 | 20.7 (ss_hot) | met, stretch met |
| Held peak linearity, 1 to 8 PE, low range | at most 3% | 1.33 | (tt only) | met |
| Power, high / low range | at most 18 mW | 17.1 / 17.1 | (tt only) | met |
| Timing pulses, 1 PE high range and 8 PE low range | exactly 2 | 2 | 2 at every corner | met |
| Timing pulses under mismatch | exactly 2 | | 3 (sample 6 of 16) | not met |
| Held over vout peak, 1 PE high range | 0.7 to 1.1 | 0.864 | 0.919 (ss_cold) | met |
| Held over vout peak, 8 PE low range | 0.7 to 1.1 | 0.853 | 0.917 (ss_cold) | met |
| Held output after reset | at most 3% | 1.04 | 1.16 (ff_cold) | met |
| Phase margins, start-up, model agreement, spectrum | see the specification | | | not built yet |

The channel bench also prints `range_glitches`, the `tpulse` edges between the range change at 800 ns and the reset at 1000 ns: 0 at every corner and in every mismatch sample. Two rows of the project's own hold a low-range photoelectron (12 mV, 6 mV threshold) under mismatch, and 7 of 16 samples miss it. At the kit's skewed corners sf and fs, `signoff run signoff/skew.toml` meets its three rows (pulses, missed photons, held ratio).

The plots below come from `make plots`, which runs the three benches at tt and draws them with `measure/plots.py` (schematic).

![Transimpedance in both ranges](doc/plots/transimpedance.png)

![Channel bench events](doc/plots/channel_events.png)

![Held peak linearity](doc/plots/linearity.png)

Rows not met and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the sign-off command of this workplace. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

From a fresh clone, two commands do all set-up:

```
make channel    # the whole channel at typical from the bench SiPM, with its figures
make test       # pytest, then signoff run on every configuration in signoff/
```

Both make a Python environment in `build/venv` (numpy, scipy, pytest, matplotlib) on first use. `make bench BENCH=tia_ac CORNER=ss_hot` runs one bench at one corner, and `make plots` redraws the PNG plots in `doc/plots/` from fresh typical runs.

## Files

| Folder | Content |
|---|---|
| `cells/` | one subcircuit a file, and the top `sipm_channel` |
| `bench/` | ngspice decks, the bench SiPM, board pins and loads |
| `measure/` | Python that reads ngspice raw files and prints the figures the decks can't |
| `signoff/` | `channel.toml` (the specification's rows, with the locked limits in `channel.limits.toml`), `skew.toml` (the channel at the kit's sf and fs corners), `pending` |
| `tests/` | pytest, with decks in `cases/` and planted faults in `faults/` |
| `doc/` | design review, design notes of each block, plots |
