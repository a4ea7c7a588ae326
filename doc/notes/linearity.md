# Attempts at the held-peak linearity row

The specification's row asks for the held peak of 1 to 8 photoelectrons in the low range to lie within 3% of a fitted straight line, at typical. The figure is the largest deviation from the least-squares line a + bN over the line's value at N, with the pedestal before each photon removed (bench `linearity`). Because the line is small at N = 1, a held/vout ratio that moves with N costs about twice its spread. Every figure below is from the schematic at tt.

| Attempt | What changed | linearity_pct | Run |
|---|---|---|---|
| 1 | First cut of every block. The stretcher's 100 uA armed current was steered from hold to the follower node by the latch. | 6.0 | `signoff sim` of the linearity bench |
| 2 | Stretcher rebuilt as a peak detector before the latch (0.5 uA armed current into hold, the standing current on the follower node, an NMOS rectifier). | 9.3 | whole-channel hand run, `measure.post` |
| 3 | Amplifier output buffer widened to about 700 uA and gate capacitors across the input pair; comparator sped up (0.75 ns at 47 mV depth, tt); stretcher nulling resistor re-centred. | 4.83 | `signoff run signoff/channel.toml` |
| 4 | Stretcher input stage rebuilt: a 500 ohm, 1 pF low-pass on `vin`, a 200 uA input pair of l = 1 um, a 200 uA second stage and a 1.9 kohm nulling resistor. | 1.33 | `signoff run signoff/channel.toml` |

What each attempt showed:

- Attempt 1 passed the hold rows but the latch kick (-6 to -10 mV) landed on hold with a size that depended on when the slow comparator fired, so it was not a constant pedestal.
- Attempt 2 removed the timing dependence and showed the real split: the vout peak depths alone gave 6.2%. The low-range compression was the amplifier's, not the SiPM's. With the anode held by a linear amplifier of the same bandwidth, the SiPM's own share is about 0.4%.
- Attempt 3 brought the vout peak depths to 2.69% (12.73 mV at N = 1, then steps of 12.1 to 12.8 mV). The held/vout ratio is 0.959 at N = 1, 0.966 at N = 2 and falls to 0.952 at N = 8, which adds the rest.

- Attempt 4 meets the row, but not by a flat stretcher. Its held/vout ratio is 0.863 at N = 1, falls to 0.843 at N = 3 and 4 and rises to 0.853 at N = 8, a spread of 2.4%. That bend partly offsets the curvature of the `vout` depths, so with a perfectly linear `vout` the ratio alone would give about 2.5%. A change to either block moves the row. A second round on the amplifier output buffer (1.56% on `vout`) was not kept, because together with the stretcher's input filter it peaked 1.025 dB at ff_cold in the high range.

The row is met. After the amplifier's mirrors were degenerated to cut the DC offset under mismatch, it reads 2.21% (`signoff run`, tt, schematic), because the lower bandwidth changes the shape of the `vout` pulse. It is no longer listed as open.

The row depends on the time step. On the present cells at tt (extracted amplifier) the linearity bench read 1.451% with steps up to 50 ps, 1.445% with 100 ps, 0.698% with 1 ns and `trtol=1`, and 0.154% with 1 ns (`signoff sim signoff/channel.toml linearity --corner tt --samples 0` on copies of the project with the step changed). The held value at 8 PE moved from 65.16 to 66.36 mV between 50 ps and 1 ns, while the longer event benches gave the same counts and moves at 1 ns. The linearity bench therefore keeps its 100 ps steps.
