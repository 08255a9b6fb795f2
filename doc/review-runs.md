# Review runs

These runs support the design review (`doc/design_review.rst`) and do not gate CI. They are
repeated by `make review-runs`, which writes each run's output under `build/review/`. The figures
below are from the schematic, from that target's run of 2026-12-24 on the netlists of this
revision.

## Loop at ss_cold over the TC code

The op-amp's loop around the core, broken at vg (`benches/loop.sp`), at ss_cold with the three TC
codes that span the R1 tree.

| command | TCTRIM | phase margin | unity-gain frequency | DC loop gain |
|---|---|---|---|---|
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=0` | 0 | 68.6 deg | 177 kHz | 64.9 dB |
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=4` | 4 | 67.1 deg | 188 kHz | 65.4 dB |
| `signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at tccode=7` | 7 | 66.0 deg | 197 kHz | 65.8 dB |

## Start-up release point

`benches/release.sp` forces the mirror gate and sweeps the branch current from zero past the
working point. It reads where va passes the dummy VBE (the start-up lets go there) and the core's
own direction signal va - vt at that point. Command: `signoff sim signoff/keiro_vref.toml release
--corner CORNER --samples 0`.

| corner | release current | working current | share | va - vt at release | peak va - vt |
|---|---|---|---|---|---|
| tt | 2.88 uA | 5.84 uA | 49 % | 20.2 mV | 33.6 mV |
| ss_cold | 3.03 uA | 5.30 uA | 57 % | 11.3 mV | 27.3 mV |
| ff_hot | 2.61 uA | 6.67 uA | 39 % | 27.9 mV | 41.8 mV |

The op-amp's input offset sigma is 0.97 mV at tt (row `opamp_offset`), so three sigma is 2.9 mV,
well inside the smallest margin. The 16-sample run of row `startup_release_margin` at ss_cold, in
`signoff run signoff/keiro_vref.toml`, gave 10.7 mV (sample 13) to 17.9 mV.

## Comparator mismatch at ss_cold

`signoff sim signoff/keiro_vref.toml comparator --corner ss_cold --samples 16 -j 4`: offset three
sigma 1.13 mV (about the mean), decision time 8.5 ns to 10.1 ns at 0.5 mV overdrive, off current
0.0086 nA. Every decision in every sample was right.

## Op-amp at 1.6 V and -30 C

`signoff sim signoff/keiro_vref.toml opamp --corner CORNER --samples 0` with the output held at
0.29 V, the level of vg at ss_cold.

| process | A0 | unity-gain frequency | supply sensitivity, input-referred | systematic offset |
|---|---|---|---|---|
| tt | 81.1 dB | 234 kHz | 0.073 mV/V | 0.28 mV |
| ss | 80.8 dB | 188 kHz | 0.085 mV/V | 0.28 mV |
| ff | 81.2 dB | 297 kHz | 0.065 mV/V | 0.27 mV |
