# Held-peak linearity

The specification's row asks for the held peak of 1 to 8 photoelectrons in the low range to lie within 3% of a fitted straight line, at typical. `bench/linearity.sp` fires one branch of N cells for each N from 1 to 8, one every 450 ns, at the 3 uA low-range threshold, with reset released 50 ns before each photon and set again after the read at 300 ns. The figure is the largest deviation from the least-squares line a + bN over the line's value at N, with the pedestal before each photon removed. Because the line is small at N = 1, a held/`vout` ratio that moves with N costs about twice its spread.

Two blocks set the row. When the shape was last studied (attempt 4 below), the amplifier's low-range `vout` depths bent slightly with N and the stretcher's held/`vout` ratio bent the other way, because the stretcher's lower proportional gain lets the dead zone of the rectifier expand the ratio above N = 4. The two partly cancel, so a change to either block moves the row.

The row depends on the time step. On the cells of that time at tt (extracted amplifier) the bench read 1.451% with steps up to 50 ps, 1.445% with 100 ps, 0.698% with 1 ns and `trtol=1`, and 0.154% with 1 ns (`signoff sim signoff/channel.toml linearity --corner tt --samples 0` on copies of the project with the step changed). The held value at 8 PE moved from 65.16 to 66.36 mV between 50 ps and 1 ns, while the longer event benches gave the same counts and moves at 1 ns. The linearity bench therefore keeps its 100 ps steps.

## Current figures

| Held-peak linearity, low range | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| linearity_pct, capacitance-only extraction (%) | 1.65 | not run | not run | not run | at most 3, at tt |
| linearity_pct, rc extraction (%) | 1.29 to 1.30 | not run | not run | not run | at most 3, at tt |
| held at 1 PE, rc extraction (mV) | 8.18, with one timing pulse | not run | not run | not run | |

Both come from run `final` (the last whole `make test` run on the project, 100 ps steps, the other blocks as schematics): the first from `signoff run signoff/channel.toml`, the second and third from `signoff run signoff/cfa_tia.toml`, whose rows linearity and linearity_1pe_pulses run the same deck around the amplifier's rc extraction. The rc range covers run `final` and two CI runs, whose extractions differ in the fourth digit. The rc view carries the wiring drops that set the amplifier's idle level against the comparator's replica (cfa_tia design notes, Failures and fixes, Input buffer idling off its schematic). The comparator reaches this row through the latch timing, through its switching on the supply and bias lines (about 1% of the 8 PE ratio, cfa_tia design notes, Failures and fixes) and through its input pair's gate capacitance on `vout`; the row read 1.57% before the comparator's preamp pair was enlarged and 1.66% after (1.65% on the present layout).

## Failures and fixes

Every attempt below was run at tt on the schematic, before the amplifier was drawn.

| Attempt | What changed | linearity_pct | Run |
|---|---|---|---|
| 1 | First cut of every block. The stretcher's 100 uA armed current was steered from `hold` to the follower node by the latch. | 6.0 | `signoff sim` of the linearity bench |
| 2 | Stretcher rebuilt as a peak detector before the latch (0.5 uA armed current into `hold`, the standing current on the follower node, an NMOS rectifier). | 9.3 | whole-channel hand run, `measure.post` |
| 3 | Amplifier output buffer widened to about 700 uA and gate capacitors across the input pair, comparator sped up (0.75 ns at 47 mV depth, tt), stretcher nulling resistor re-centred. | 4.83 | `signoff run signoff/channel.toml` |
| 4 | Stretcher input stage rebuilt with a 500 ohm, 1 pF low-pass on `vin`, a 200 uA input pair of l = 1 um, a 200 uA second stage and a 1.9 kohm nulling resistor. | 1.33 | `signoff run signoff/channel.toml` |
| 5 | Amplifier mirrors split and degenerated to cut the DC offset under mismatch, which lowered the bandwidth and changed the shape of the `vout` pulse. | 2.21 | `signoff run`, tt |

- **Attempt 1.** The hold rows passed, but the latch kick (-6 to -10 mV) landed on `hold` with a size that depended on when the slow comparator fired, so it was not a constant pedestal. The stretcher was rebuilt.
- **Attempt 2.** Removing the timing dependence showed the real split. The `vout` peak depths alone gave 6.2%, and with the anode held by a linear amplifier of the same bandwidth the SiPM's own share was about 0.4%, so the low-range compression was the amplifier's. Its output buffer and input pair were changed (cfa_tia design notes, Failures and fixes).
- **Attempt 3.** The `vout` peak depths came to 2.69% (12.73 mV at N = 1, then steps of 12.1 to 12.8 mV). The held/`vout` ratio was 0.959 at N = 1 and 0.966 at N = 2 and fell to 0.952 at N = 8, which added the rest. The stretcher's input stage was rebuilt (Peak stretcher and ADC follower, Failures and fixes).
- **Attempt 4.** The row was met, but not by a flat stretcher. Its held/`vout` ratio was 0.863 at N = 1, fell to 0.843 at N = 3 and 4 and rose to 0.853 at N = 8, a spread of 2.4%, which partly offset the curvature of the `vout` depths. With a perfectly linear `vout` the ratio alone would give about 2.5%. A second round on the amplifier's output buffer (1.56% on `vout`) was not kept, because together with the stretcher's input filter it peaked 1.025 dB at ff_cold in the high range.
- **Attempt 5.** The row stayed met at 2.21%. Since then the amplifier was drawn, each block got its own bias lines and the comparator changed, and the row reads 1.65% (table above). The share of each change was not split.

## Open points

- The row is met at tt only, which is all the specification asks. It was not run at the other corners.
- The run with the model amplifier in place of the transistors (Design review of the channel, First review, R9) comes with the model, which signoff/pending still lists as not built.
