# Review runs

These runs support the design review (`doc/design_review.rst`) and do not gate CI. Every figure
here is from the schematic (`--schematic`: the core's drawn layout is not used). The first four
sections are repeated by `make review-runs`, which writes each run's output under
`build/review/`; the last by `make crossings JOBS=6`, under `build/crossings/`. Both were run on
2026-12-25, the review runs at commit 8d42a71 and the crossing run at commit 1306f6c, after the
string-top filter went from 16 to 24 plates. The filter does not enter the review runs' benches
(loop, release, comparator, op-amp).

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
working point. It reads where va passes the dummy VBE (the start-up lets go there) and the core's
own direction signal va - vt at that point. Command: `signoff sim signoff/keiro_vref.toml release
--corner CORNER --samples 0 --schematic`.

| corner | release current | working current | share | va - vt at release | peak va - vt |
|---|---|---|---|---|---|
| tt | 2.88 uA | 5.84 uA | 49 % | 20.3 mV | 33.6 mV |
| ss_cold | 3.06 uA | 5.29 uA | 58 % | 13.7 mV | 27.3 mV |
| ff_hot | 2.61 uA | 6.68 uA | 39 % | 28.0 mV | 41.8 mV |

The smallest margin, 13.7 mV at ss_cold, is against an op-amp input offset whose sigma is given by
row `opamp_offset` (16 samples at tt in `signoff run signoff/keiro_vref.toml`); row
`startup_release_margin` holds the margin over 16 samples at ss_cold in the same run.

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

## Crossing corners

`make crossings JOBS=6` runs `scripts/crossings.sh` on `scripts/crossings.toml`, which includes
`signoff/keiro_vref.toml` and adds twelve corners: ss transistors with low resistors and
capacitors and ff transistors with high ones, each at 1.6 V and 2.0 V and at -30 C and 100 C; sf
and fs at (1.6 V, -30 C) and (2.0 V, 100 C). It runs each block's bench (ibias, corner_op,
release, comparator, loop, opamp) and the whole-circuit search and startup benches at every one,
with `--samples 0`, and counts a run failed on a bad exit or a missed row. The run took 8 min 34 s
on 6 cores and ended `0 failed`: every row that these benches carry was met at every crossing
corner. Rows with samples only (`startup_release_margin`, `comparator_offset`,
`opamp_offset` and the mismatch rows) are left out by `--samples 0`; their benches' figures are
below. Row `loop_pm_cold_2v0` sets 2.0 V and -30 C itself, so it reads the process and passives of
each corner at that point. The op-amp runs at each corner's own supply and temperature
(`--at vdd=... --at temp=...`) in place of its rows' 1.6 V and -30 C.

| corner | search: VREF, code (ideal), error | startup | ibias start-up | dip recovery | loop PM | op-amp A0 | release share, va - vt |
|---|---|---|---|---|---|---|---|
| ss_lowrc_1v6_cold | 597.67 mV, 7 (7), 0.40 LSB | 26.8 us | 13.5 us | 9.5 us | 62.5 deg | 81.2 dB | 58 %, 13.9 mV |
| ss_lowrc_1v6_hot | 602.70 mV, 8 (8), 0.46 LSB | 28.5 us | 13.1 us | 17.5 us | 62.3 deg | 85.0 dB | 35 %, 21.6 mV |
| ss_lowrc_2v0_cold | 597.63 mV, 7 (7), 0.40 LSB | 24.4 us | 11.7 us | 11.0 us | 63.4 deg | 85.2 dB | 58 %, 12.2 mV |
| ss_lowrc_2v0_hot | 602.72 mV, 8 (8), 0.47 LSB | 26.4 us | 11.6 us | 17.8 us | 62.5 deg | 86.4 dB | 36 %, 21.8 mV |
| ff_highrc_1v6_cold | 597.36 mV, 7 (7), 0.45 LSB | 36.8 us | 13.9 us | 17.5 us | 63.6 deg | 81.8 dB | 58 %, 14.6 mV |
| ff_highrc_1v6_hot | 602.16 mV, 8 (8), 0.37 LSB | 38.9 us | 13.4 us | 23.4 us | 63.6 deg | 83.1 dB | 39 %, 27.9 mV |
| ff_highrc_2v0_cold | 597.30 mV, 7 (7), 0.46 LSB | 34.5 us | 12.2 us | 9.6 us | 63.8 deg | 83.2 dB | 59 %, 15.7 mV |
| ff_highrc_2v0_hot | 602.21 mV, 8 (8), 0.38 LSB | 37.6 us | 11.9 us | 23.5 us | 63.8 deg | 83.8 dB | 40 %, 28.8 mV |
| sf_1v6_cold | 601.80 mV, 8 (8), 0.31 LSB | 31.6 us | 13.8 us | 17.6 us | 64.8 deg | 80.9 dB | 58 %, 13.7 mV |
| sf_2v0_hot | 601.06 mV, 8 (8), 0.18 LSB | 31.9 us | 11.8 us | 24.6 us | 64.8 deg | 85.4 dB | 37 %, 25.8 mV |
| fs_1v6_cold | 598.38 mV, 7 (7), 0.28 LSB | 31.3 us | 13.7 us | 23.3 us | 61.1 deg | 82.4 dB | 58 %, 15.2 mV |
| fs_2v0_hot | 597.44 mV, 7 (7), 0.44 LSB | 31.0 us | 11.6 us | 17.1 us | 61.5 deg | 84.4 dB | 39 %, 27.4 mV |

Limits: search error at most 1 LSB, VREF 588 mV to 612 mV, startup 50 us, ibias start-up 25 us,
dip recovery 50 us, loop phase margin 50 deg, A0 80 dB. The slow-ramp case (1 ms ramp) read a late
time of 0 us at every corner. Other figures of the same run: tree overdrive at least 0.108 V
(R1 tree, ss_lowrc_1v6_cold; limit 0.1 V) and 0.280 V (Rout tree, fs_1v6_cold); comparator
decision time 3.7 ns to 18.4 ns (slowest at ss_lowrc_1v6_hot; limit 1 us) and off current at most
0.042 nA (sf_2v0_hot; limit 10 nA); op-amp supply sensitivity at most 0.098 mV/V (sf_1v6_cold;
limit 0.2 mV/V); bias current 0.71 uA (ff_highrc_1v6_cold) to 1.34 uA (ss_lowrc_2v0_hot).

The least margins are A0 at sf_1v6_cold (80.9 dB against 80 dB) and the R1 tree's overdrive at
ss_lowrc_1v6_cold (0.108 V against 0.1 V). No block stopped working at a crossing corner, so no
crossing corner was added as a row.
