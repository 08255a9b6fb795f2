# Review runs

These runs support the design review (`doc/design_review.rst`) and do not gate CI. The first four
sections come from `make review-runs`, which writes each run's output under `build/review/`, and
are schematic figures (`--schematic`: the core's drawn layout is not used). They were run on
2026-12-25 at commit 8d42a71, except the start-up release point, which was run again after the
start-up changed. The crossing corners come from `make crossings JOBS=4` (schematic,
`build/crossings/`), the release distributions from `make release-runs` (extracted core,
`build/release-runs/`), and the model's runs from `make trim-map` and `make tester`
(`build/model-runs/`), all on 2026-12-25 on the start-up with the single dummy pnp.

## Loop at ss_cold over the TC code

The op-amp's loop around the core, broken at vg (`benches/loop.sp`), at ss_cold with the three TC
codes that span the R1 tree.

| command | TCTRIM | phase margin | unity-gain frequency | DC loop gain |
|---|---|---|---|---|
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=0 --schematic` | 0 | 68.7 deg | 176 kHz | 64.9 dB |
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=4 --schematic` | 4 | 67.2 deg | 187 kHz | 65.4 dB |
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=7 --schematic` | 7 | 66.1 deg | 195 kHz | 65.8 dB |

The same runs give row `loop_pm_cold_2v0` (2.0 V, -30 C) 69.3, 67.8 and 66.7 deg.

## Start-up release point

`benches/release.sp` forces the mirror gate and sweeps the branch current from zero past the
working point, first in 10 mV steps of gate and then in 1 mV steps from just above the release to
the working point. It takes the release where the start-up's `run` output crosses mid-supply, so
the detector's own offset is included, and reads the core's direction signal va - vt there.
Command: `signoff sim signoff/keiro_vref.toml release --corner tt,ss_cold,ff_hot --samples 0
--schematic`, at commit 5d60b11 (the fine sweep then ended 10 mV past the coarse release, which
reads the same at these three points).

| corner | release current | working current | share | va - vt at release | peak va - vt |
|---|---|---|---|---|---|
| tt | 3.34 uA | 5.84 uA | 57 % | 33.2 mV | 33.6 mV |
| ss_cold | 3.42 uA | 5.28 uA | 65 % | 26.7 mV | 26.6 mV |
| ff_hot | 3.34 uA | 6.68 uA | 50 % | 41.8 mV | 41.6 mV |

The release now falls at the peak of va - vt at every corner (the coarse sweep's peak reads a
little under the fine sweep's value at release).

## Start-up release over 200 samples

`make release-runs JOBS=8` runs `signoff sim scripts/release_runs.toml release --corner
ss_cold,ss_lowrc_2v0_cold --samples 200 -j 8` on the extracted core, where
`scripts/release_runs.toml` adds the corner ss_lowrc_2v0_cold (ss transistors, low passives,
2.0 V, -30 C) and rows for the worst sample, the mean and the sigma. It ran at commit 46673be
in 31 min 39 s on 8 cores (246 CPU-minutes), with every sample giving its figure. The bound is
4 mV, three sigma of op-amp offset plus mirror error.

| point | samples | mean | sigma | worst sample | mean - 4.5 sigma |
|---|---|---|---|---|---|
| ss_cold | 200 | 26.86 mV | 1.27 mV | 22.60 mV (sample 28) | 21.16 mV |
| ss, low passives, 2.0 V, -30 C | 200 | 26.79 mV | 1.12 mV | 24.00 mV | 21.74 mV |

Both points hold: the worst sample is at least 4 mV and mean minus 4.5 sigma is at least 4 mV.
An earlier run of the same target voided samples 133 and 145 at ss_cold, once through a measure of
the ideal threshold that was then removed and once because the fine sweep ended before the flip
(`doc/design-notes.md`).

## Comparator mismatch at ss_cold

`signoff sim signoff/keiro_vref.toml comparator --corner ss_cold --samples 16 -j 4 --schematic`:
offset three sigma 1.20 mV (row `comparator_offset`, at most 1.5 mV), decision time 8.3 ns to
9.6 ns at 0.5 mV overdrive over the four cases (555 mV and 645 mV, each side), off current
0.0085 nA.

## Op-amp at 1.6 V and -30 C

`signoff sim signoff/keiro_vref.toml opamp --corner CORNER --samples 0 --schematic`. The bench
solves a closed-loop copy of the macro first and holds the op-amp's inputs at the copy's va and
its output at the copy's vg (T4 of the design review).

| process | va | vg | A0 | unity-gain frequency | supply sensitivity, input-referred | systematic offset |
|---|---|---|---|---|---|---|
| tt | 0.802 V | 0.251 V | 82.0 dB | 235 kHz | 0.083 mV/V | 0.29 mV |
| ss | 0.803 V | 0.254 V | 81.5 dB | 188 kHz | 0.097 mV/V | 0.30 mV |
| ff | 0.801 V | 0.244 V | 82.0 dB | 299 kHz | 0.072 mV/V | 0.28 mV |

## Op-amp offset over 64 samples

The op-amp's input offset over 64 fixed-seed mismatch samples at tt, on the drawn op-amp with
every other block extracted too (commit 5d1f021):

    signoff sim signoff/opamp.toml opamp --corner tt --samples 64 -j 2 --out build/review/opamp-offset64

The offset sigma is 1.049 mV, with a mean of 0.487 mV and samples from -1.230 mV to 4.014 mV. The
pair (XM1 and XM2, ABBA with a dummy at each end) and the loads (XM3 and XM4, the same) are drawn
common-centroid. The stretch row `opamp_offset` reads 1.316 mV over its own 16 samples in CI, whose
first sample is the 4.014 mV draw, against 0.8 mV, and stays in `signoff/pending`. The datasheet
quotes the 64-sample figure, and `model/population.txt` draws its op-amp offsets with it.

## Crossing corners

`make crossings JOBS=4` runs `scripts/crossings.sh` on `scripts/crossings.toml`, which includes
`signoff/keiro_vref.toml` and adds twelve corners: ss transistors with low resistors and
capacitors and ff transistors with high ones, each at 1.6 V and 2.0 V and at -30 C and 100 C; sf
and fs at (1.6 V, -30 C) and (2.0 V, 100 C). It runs each block's bench (ibias, corner_op,
release, comparator, loop, opamp) and the whole-circuit search and startup benches at every one,
with `--samples 0`, and counts a run failed on a bad exit or a missed row. The run took 10 min 45 s
on 4 cores at commit 5bcfefa. It ended `1 failed`: the release bench at sf_2v0_hot gave no figure,
because its measure of the ideal threshold (va crossing the dummy's VBE) fell outside the fine
sweep once the release is taken where the detector flips. That measure was removed from the
bench, and the same run at sf_2v0_hot then read a margin of 40.4 mV
(`signoff sim scripts/crossings.toml release --corner sf_2v0_hot --schematic --samples 0`).
Every other row that these benches carry was met at every crossing corner. Rows with samples
only (`startup_release_margin`, `comparator_offset`, `opamp_offset` and the mismatch rows) are
left out by `--samples 0`. Row `loop_pm_cold_2v0` sets 2.0 V and -30 C itself, so it reads the
process and passives of each corner at that point. The op-amp runs at each corner's own supply and
temperature (`--at vdd=... --at temp=...`) in place of its rows' 1.6 V and -30 C.

| corner | search: VREF, code (ideal), error | startup | ibias start-up | dip recovery | loop PM | op-amp A0 | release share, va - vt |
|---|---|---|---|---|---|---|---|
| ss_lowrc_1v6_cold | 597.67 mV, 7 (7), 0.40 LSB | 25.1 us | 13.5 us | 9.0 us | 62.5 deg | 81.2 dB | 67 %, 27.2 mV |
| ss_lowrc_1v6_hot | 602.70 mV, 8 (8), 0.46 LSB | 27.4 us | 13.1 us | 17.9 us | 62.3 deg | 85.0 dB | 45 %, 40.8 mV |
| ss_lowrc_2v0_cold | 597.63 mV, 7 (7), 0.40 LSB | 21.5 us | 11.6 us | 9.5 us | 63.5 deg | 85.2 dB | 69 %, 27.0 mV |
| ss_lowrc_2v0_hot | 602.72 mV, 8 (8), 0.47 LSB | 23.8 us | 11.6 us | 18.5 us | 62.6 deg | 86.4 dB | 45 %, 40.2 mV |
| ff_highrc_1v6_cold | 597.36 mV, 7 (7), 0.45 LSB | 35.0 us | 14.0 us | 18.8 us | 63.6 deg | 81.8 dB | 69 %, 26.9 mV |
| ff_highrc_1v6_hot | 602.16 mV, 8 (8), 0.37 LSB | 37.4 us | 13.4 us | 24.5 us | 63.7 deg | 83.1 dB | 53 %, 41.5 mV |
| ff_highrc_2v0_cold | 597.30 mV, 7 (7), 0.46 LSB | 33.2 us | 12.2 us | 16.9 us | 63.9 deg | 83.2 dB | 69 %, 26.9 mV |
| ff_highrc_2v0_hot | 602.21 mV, 8 (8), 0.38 LSB | 35.0 us | 11.9 us | 24.8 us | 63.8 deg | 83.8 dB | 52 %, 41.8 mV |
| sf_1v6_cold | 601.80 mV, 8 (8), 0.31 LSB | 30.3 us | 13.8 us | 17.3 us | 64.9 deg | 80.9 dB | 67 %, 27.2 mV |
| sf_2v0_hot | 601.06 mV, 8 (8), 0.18 LSB | 29.9 us | 11.8 us | 25.0 us | 64.8 deg | 85.4 dB | 45 %, 40.4 mV (rerun) |
| fs_1v6_cold | 598.38 mV, 7 (7), 0.28 LSB | 29.9 us | 13.7 us | 23.6 us | 61.1 deg | 82.4 dB | 65 %, 26.7 mV |
| fs_2v0_hot | 597.44 mV, 7 (7), 0.44 LSB | 30.3 us | 11.6 us | 18.9 us | 61.5 deg | 84.4 dB | 50 %, 41.8 mV |

Limits: search error at most 1 LSB, VREF 588 mV to 612 mV, startup 50 us, ibias start-up 25 us,
dip recovery 50 us, loop phase margin 50 deg, A0 80 dB, release margin 4 mV. The slow-ramp case
(1 ms ramp) read a late time of 0 us at every corner. Other figures of the same run: tree
overdrive at least 0.108 V (R1 tree, ss_lowrc_1v6_cold; limit 0.1 V) and 0.280 V (Rout tree,
fs_1v6_cold); comparator decision time 3.7 ns to 19.1 ns (slowest at ss_lowrc_1v6_hot; limit
1 us) and off current at most 0.042 nA (sf_2v0_hot; limit 10 nA); op-amp supply sensitivity at
most 0.098 mV/V (sf_1v6_cold; limit 0.2 mV/V).

The least margins are A0 at sf_1v6_cold (80.9 dB against 80 dB) and the R1 tree's overdrive at
ss_lowrc_1v6_cold (0.108 V against 0.1 V). Against the earlier start-up with four dummies, the
release margin at the cold crossings rose from 12.2 mV to 15.7 mV to 26.7 mV to 27.2 mV, and the
start-up times fell by up to 3 us. No block stopped working at a crossing corner, so no crossing
corner was added as a row.

## Model trim map and tester procedure

These figures come from the real-number model (`model/keiro_vref_model.sv`), with parameters from
block runs at each corner: the core's devices are kit devices at the schematic's sizes, and the
op-amp and the bias block are extracted from their drawn layouts. `make trim-map` and `make tester` first run
`signoff sim signoff/keiro_vref.toml model_map --corner C --samples 0` at tt, ss_cold and ff_hot
(`make model-runs`). Both were run again at commit 5d1f021, with every block extracted, and ended
with no failure.

`make trim-map` writes `doc/trim_map.md` (VREF at 27 C for the 16 output codes by the 8 TC codes)
and `doc/plots/trim_map.png`. Box drift at OTRIM 8 over -30 C to 100 C, in ppm/C:

| TC code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 151.3 | 109.0 | 67.5 | 33.4 | 25.2 | 53.8 | 90.1 | 127.6 |
| ss_cold | 151.5 | 109.2 | 67.8 | 33.6 | 24.9 | 53.4 | 89.6 | 127.0 |
| ff_hot | 152.0 | 109.7 | 68.1 | 33.8 | 24.9 | 53.4 | 89.7 | 127.3 |

The least drift is at TC code 4 at every corner, as on the transistors (`tempco` bench at TC code 4:
20.7 to 24.0 ppm/C over the three corners, every block extracted). At TC code 4 the window runs from
557.8 mV (code 0) to 645.8 mV (code 15) at tt, 558.3 mV to 646.5 mV at ss_cold and 557.3 mV to
645.3 mV at ff_hot.

`make tester` runs the datasheet's trim procedure with `rtl/trim_ctrl.sv` around the model on
200 model parts a corner from `model/population.txt`, which `scripts/tester.py --draw` writes with
fixed seeds. The draws are an op-amp input offset of sigma 1.049 mV (64 samples of the `opamp`
bench at tt, below), a comparator offset of sigma 0.334 mV (row `comparator_offset`, three sigma
1.003 mV over 16 samples), and a mirror term of sigma 0.271 %: the 1.03 % untrimmed sigma of row
`untrimmed_sigma` less the op-amp's share, with the model's gain of 5.71 from op-amp input to VREF.
The two rows come from `signoff run signoff/keiro_vref.toml` at commit 5d1f021, with every block
extracted. Each part is trimmed at 27 C and the corner's supply, then held over -30 C to 100 C and
1.6 V, 1.8 V and 2.0 V. `make tester` was run at commit 5d1f021 with the new population.

| corner | trimmed VREF min, max | mean, sigma | codes | yield, 588 mV to 612 mV |
|---|---|---|---|---|
| tt | 594.68 mV, 603.11 mV | 599.33 mV, 1.76 mV | 5 to 10 | 200 of 200 |
| ss_cold | 594.61 mV, 603.62 mV | 599.37 mV, 1.79 mV | 4 to 10 | 200 of 200 |
| ff_hot | 594.57 mV, 603.15 mV | 599.28 mV, 1.80 mV | 5 to 11 | 200 of 200 |

At every corner VTEST = 540 mV ended on code 0 (557.3 mV to 558.3 mV) and VTEST = 670 mV on code 15
(645.3 mV to 646.5 mV), and both were flagged as failed trims.
