# Design notes

Each entry is a failure met while the first whole circuit was built, with its cause and its fix.
Figures are schematic simulations unless an entry says otherwise.

## Bandgap core and start-up

**DC temperature sweep jumped to a dead state.** The tempco deck's `dc temp` sweep needed gmin and
source stepping at every point, fell back to ngspice's transient operating point near 100 C, and
reported VREF = 469 mV there (1976 ppm/C at tt). The circuit has a second equilibrium and the sweep
left the working one when the default 100 iterations per point ran out. The decks now allow 500
iterations per point (`itl1`, `itl2`), and every deck's log is checked by `benches/oplog.py`, so a
transient fallback voids the run instead of giving a figure.

**First start-up relaxed at about 5 MHz.** The first bgr_startup pulled vg down with a 2 um switch
and let go when va passed the dummy VBE. The op-amp's second stage (pfet_01v8_lvt, W = 32 um) beat the
switch, so vg stayed near 0.55 V while the start-up held, and at release the core current was far
above its working value. The op-amp then drove vg up at full second-stage current, the current
collapsed, the start-up held again, and the cycle repeated. The start-up now also holds the op-amp:
its `run` output drives a pull-up on the op-amp's first-stage output (XMH), which turns the second
stage off, and a 10 uA current-limited pull-down takes vg low. After release the op-amp always
approaches the working point from above, where va - vt has a firm sign.

**Injection into va did not start the core.** A second try injected 0.25 uA into va (the
inverting input) until release, as the start-up of the thesis 'Design of radiation-tolerant current
and voltage reference circuits in a 0.18 um high-voltage CMOS technology' (Section 4.3.2) injects
into the op-amp's negative input. At zero current va rose to only 52 mV, the nfet_01v8_lvt input pair
stayed off, and the op-amp output settled at 1.0 V with the core dead at all three corners. The
injection was removed in favour of the op-amp hold above.

**Hold switch leakage gave 20 mV of op-amp offset at ff_hot.** The first op-amp hold switch was a
pfet_01v8_lvt at L = 0.35 um. Off, it leaked about 240 nA into the first-stage output at 100 C,
which the 0.5 uA branch could only balance with 20 mV of input imbalance, and VREF sat at 715 mV.
The switch is now a pfet_01v8 at L = 1 um.

**Tree switches under 0.1 V of overdrive at ss_cold.** `benches/corner_op.sp` at ss_cold showed the
R1 tree passing 0.806 V with the nfet_01v8_lvt half at 0.076 V and the pfet_01v8_lvt half at 0.036 V
of overdrive (W = 2 um, L = 0.5 um). The nfet half is now L = 1 um, where the kit's lvt threshold
is lower, and the pfet half L = 0.35 um, both W = 4 um. Both halves now keep 0.107 V.

**Op-amp offset above its budget.** A 16-sample mismatch run of `benches/opamp.sp` at tt gave an
input offset sigma of 1.52 mV against the 0.8 mV budget, with the first-stage load (pfet_01v8_lvt,
16 um2) as the main term. The load is now 64 um2 and the offset sigma 0.97 mV. The remaining term is
the input pair (160 um2), whose enlargement would add capacitance at va and vt. The trimmed rows do
not depend on this budget, and the untrimmed sigma is within its stretch limit.

Since the op-amp bench measures at the closed loop's own point (T4 in `doc/design_review.rst`), the
bench holds a closed-loop copy of the macro, and the copy's devices take part in the mismatch draw.
The 16 samples of row `opamp_offset` at tt therefore change whenever the core's device list does:
0.62 mV (schematic, 16-plate filter), 0.80 mV (schematic, 24-plate filter), 1.08 mV (extracted
core, 16 plates) and 0.88 mV (extracted core, 24 plates), each from `signoff sim ... --schematic -j 8` over all benches or from
`signoff run signoff/keiro_vref.toml`. With the output sink back at W/L 32/4 the 16-plate run
also read 0.62 mV, so the sink does not set it. A 64-sample run
(`signoff sim signoff/keiro_vref.toml opamp --corner tt --schematic --samples 64 -j 8`) gave
0.795 mV: the offset sigma sits at the 0.8 mV budget, and the stretch row stays on the open list.

**The op-amp bench's open-loop DC point was missed in 2 of 64 mismatch draws.** In the 64-sample
run above, samples 30 and 45 solved the closed-loop copy but not the servoed open-loop op-amp
(gmin and source stepping failed), so the row had no figure. The op-amp under test had no
operating-point guesses. It now starts from the copy's own op-amp levels (out at vg, inputs at va,
n1 and n1d as in the copy), and the same 64-sample run gives a figure for every sample.

**Op-amp gain just under 80 dB.** A0 was 79 dB at tt with the output sink at L = 2 um. With the sink
at L = 4 um (W = 32 um) the op-amp bench then read 81.1 dB to 81.2 dB at 1.6 V and -30 C.

**The op-amp bench measured at a point the op-amp never sees.** `benches/opamp.sp` held the inputs
at 0.75 V and the output at VDD - 1.3 V at every corner. In the macro at 1.6 V and -30 C, va is
0.80 V and vg 0.244 V to 0.254 V, so the sink XM6 has less drain voltage than the bench gave it.
The bench now contains a closed-loop copy of the macro, solves it first, and sets the open-loop
op-amp's input common mode to the copy's va and its output level to the copy's vg. At that point
A0 was 80.25 dB (tt), 80.08 dB (ss) and 79.96 dB (ff), so row `opamp_gain` failed at ff_hot
(`signoff sim signoff/keiro_vref.toml opamp --corner X --samples 0`, the row runs at 1.6 V and
-30 C). The second stage set the loss. XM6's output conductance was 0.74 uS against 0.10 uS for
XM5, and it hardly falls with L in this weak-inversion bias (an Early voltage of 7.7 V at L = 4 um
and 11 V at L = 8 um in a single-device run at ff, -30 C and 0.25 V of drain). XM6 is now
W = 52 um, L = 8 um, which keeps the systematic offset near 0.28 mV. A0 is 82.0 dB (tt), 81.5 dB
(ss) and 82.0 dB (ff), and the supply sensitivity 0.083, 0.097 and 0.072 mV/V. The change cost
DC supply rejection: row `psrr_dc` at ss_cold went from 90.0 dB to 74.3 dB, and reads 70.5 dB at
tt and 59.4 dB at ff_hot (`psrr` bench). The loop's phase margin is 62.8 deg (tt), 67.2 deg
(ss_cold) and 58.8 deg (ff_hot), and the start-up times moved by less than 0.4 us.

**The op-amp bench's closed-loop copy missed its DC point in 2 of 100 draws.** A 100-sample run at
tt (`signoff sim signoff/keiro_vref.toml opamp --corner tt --samples 100`) failed gmin and source
stepping in samples 19 and 45, and ngspice's transient fallback left VREF at 0.76 V. The copy took
its guesses from `benches/nodeset.inc`. As in the loop bench, the copy now starts from a dead
supply in a 100 us transient and takes its guesses from the end state.

**Replica branch M4 removed.** The plan's M4 fed the start-up's 70 % release rule. That rule cannot
be met together with the dummy-VBE threshold (the detector lets go at 49 % of the working current at
tt, 57 % at ss_cold and 39 % at ff_hot, measured by `benches/release.sp`), so the release is judged
instead by the sign margin of va - vt at the release point. M4 then had no use and was dropped,
which saves 5.8 uA.

**Supply rejection at 1 MHz was 8.4 dB.** Above the loop's 200 kHz the op-amp no longer holds
M3's gate to the supply, and the ripple current of M3 reached the tap through the string. Three
attempts with a MIM capacitor on the string's top node, where it filters the ripple without
loading the taps that the search switches, measured at the `psrr` bench's corners:
10 pF gave 22.0 dB at ss_cold; 20 pF gave 24.8 dB at ff_hot and 25.5 dB at ss_cold; 24 pF
(110 um by 110 um) gave 25.7 dB at ff_hot and 26.1 dB at ss_cold, and was kept (later raised to
36 pF for the extracted core; see the last section). The start-up then
takes 29 us instead of 17 us at ss_cold, within its 50 us.

**A DC sweep point needed ngspice's transient fallback in one mismatch sample.** The search
bench's 16-code sweep at tt, sample 3, failed gmin and source stepping on its first point, and the
bench rejected the run as it must. Newton started from a guess in which the start-up's comparator
and the op-amp hold were undecided. The operating-point decks now also set the start-up released
(`run` high, `hold` low) in their `.nodeset`. The start-up itself is still exercised from a dead
supply by the `startup` bench and by the search's own transient.
Sample 15 of the search sweep later missed its first point the same way, so the search deck's
`.nodeset` now also sets vb, the bias block's two gates and the op-amp's first stage, as
`benches/nodeset.inc` does for the plain decks.

**The untrimmed operating point fell back to a transient in one mismatch draw.** In a
clean-clone CI run, the `untrimmed` deck at tt, sample 5, failed gmin and source stepping, and
ngspice's transient fallback settled at a wrong 749 mV. `benches/oplog.py` rejected the run, so the
stretch row had no figure. The same deck run without signoff's start-up file (no
`ngbehavior=hsa`) converges, at 596.4 mV instead of 619.4 mV, so a run outside signoff does not
show the failure. The top-level decks now take their starting guesses from one file,
`benches/nodeset.inc`, which also sets vb, the bias block's two gates and the op-amp's first stage
near their working values. Sample 5 then converges directly at 619.4 mV, and the other rows of
`signoff sim signoff/keiro_vref.toml untrimmed psrr tempco isolation corner_op` kept their figures.

**Steps in the tempco curve.** At reltol 1e-4 the operating point at each temperature may land
anywhere within about 60 uV, which showed as steps of up to 60 uV in the VREF curve and moved the
box figure at tt from 21.06 ppm/C to 21.36 ppm/C. The tempco deck runs at reltol 1e-5, and the
curve is smooth at every corner.

**The loop bench found no operating point at 2.0 V and -30 C.** At ss, 2.0 V and -30 C
(`signoff sim signoff/keiro_vref.toml loop --corner ss_cold --at vdd=2.0 --samples 0`) gmin and
source stepping failed, ngspice's transient fallback landed at VREF = 1.29 V, and no phase margin
was printed. The same happened at ff, 2.0 V and -30 C, where the log check voided the run. The
bench's fixed guess put va at 0.7 V, which at -30 C lies on the start-up detector's threshold
(the dummy VBE is 0.70 V at ss, where va works at 0.80 V), so Newton started with the start-up
undecided. The loop bench now first starts the circuit from a dead supply in a 100 us transient and
takes its guesses for vg, va, vt, vb, the bias gates and the op-amp's first stage from the end
state, then solves the DC point. It converged directly at 1.6 V and 2.0 V, -30 C and 100 C, at ss,
tt and ff, with phase margins of 58.7 deg (ff, 1.6 V, -30 C) to 67.6 deg (ss, 2.0 V, -30 C). Row
`loop_pm_cold_2v0` keeps the 2.0 V, -30 C case at ss_cold and ff_hot.

## Whole-circuit run at tt

The search bench's transient at tt (`signoff sim signoff/keiro_vref.toml search --corner tt`,
waveform in `doc/plots/search_tt.png`) was read node by node. After the supply ramp, vg settles at
0.519 V and va at 0.704 V, and VREF reaches 557.3 mV (OTRIM 0) through the 24 pF string filter.
When TEST_EN rises at 40 us, VREF dips for a few microseconds: the comparator's input gate, about
5 pF of preamp pair that was held at VSS, is connected to VREF through the test mux. The dip is
over long before START. Each code or half-step change puts a glitch of up to 40 mV on VREF, which
settles to 0.1 mV within 0.3 us to 3.5 us, inside the 5 us before the strobe. Each strobe pulls
VREF down by about 1 mV, 20 ns after its edge, once the decision is made. The search tries codes
8, 4, 6 and 7 with taps of 601.3 mV, 577.8 mV, 589.6 mV and 595.4 mV, cmp reads 1, 0, 0 and 0,
and DONE rises at 175 us on code 7. VREF at the end equals the sweep's code 7 within 1 uV. vg and va
stay within 0.25 mV through the search.

The operating points of the blocks at every corner are printed by `benches/corner_op.sp` (core,
mirror and trees), `benches/opamp.sp` and `benches/ibias.sp`. At ss_cold vg sits at 0.254 V,
M1 has 1.346 V of Vsg and 0.53 V of Vsd, and the M1 cascode 0.27 V of Vsd.

## Bias block

**pfet_01v8 diode did not fit.** A pfet_01v8 diode needs 1.32 V at 1 uA at ss_cold, which leaves
too little for the NMOS and the resistor in 1.6 V. The mirror is pfet_01v8_lvt (0.87 V).

**The beta multiplier started by itself, so a dead start-up would pass.** The pull-up gate of the
first start-up coupled the supply ramp into vgn. The core then started at ff_hot in about 15 us and
at tt in about 120 us with the injector disabled. The pull-up gates now sit on VSS and a 1.8 pF MIM
capacitor ties vgp to VDD. With the injector disabled the block then stayed dead for 320 us at tt
and ss_cold, but at ff_hot its own leakage started it after about 70 us.

**A bleed device in the block held the zero state for the bench.** An off nfet_01v8_lvt of
W = 100 um on vgn (5 nA at ff_hot, 0.5 % of the branch) had been added to keep the zero-current
state, so that a dead start-up would show at every corner. It did nothing for the product, so it
was removed. The startup bench instead sinks 5 nA from vgn at every corner, as a bound on the
junction leakage that can hold the zero state on silicon. With the sink and the injector disabled,
the block stays at zero for 320 us at ff_hot, also with a 1 ms ramp. With the injector working the
bias settles in 12.6 us at tt, 14.3 us at ss_cold and 11.0 us at ff_hot, and VREF in 24.9 us,
29.4 us and 21.2 us (`signoff sim signoff/keiro_vref.toml startup --corner X --samples 0`,
schematic). The supply current at ff_hot is 38.5 uA with or without the device (`idd` bench).

**Slow start at ss_cold.** With the MIM capacitor in place, ss_cold took about 30 us, because the
injector into vgn let go at about 50 nA. The injector now pulls vgp directly and a quarter-size sense
device releases it later (14.2 us at ss_cold).

**ib_cmp copy 6 % to 8 % high.** Its drain sat up to 1.1 V above the reference device. A cascode
from vgp fixed it, and -4.2 % is left at ss_cold.

**L over 20 um has no model.** pfet_01v8 at L = 50 um gave 'could not find a valid modelname', because
the kit's bins end at L = 20.2 um. The pull-up is six L = 20 um devices in series.

## Comparator

**Decisions set by numerical error.** At ngspice's default reltol of 1e-3 the latch decided a
9 mV input wrongly. A gentler StrongARM (weak clocked tail, tail node reset) and reltol = 1e-4 fixed
it. Runs at reltol 2e-5 and with a 5 ns maximum step agree within 0.1 mV.

**Kickback of 5.6 mV on VREF.** A strong clocked tail and unloaded 0.6 MOhm preamp outputs let the
StrongARM kick VREF. The preamp outputs now carry 0.5 pF each and the tail is weak. A StrongARM tail
mirrored from the bias node kicked VREF by 8 mV through the preamp tail and was replaced by its own
weak clocked device.

**SR latch flipped at the reset edge.** Trapezoidal ringing met a 0.19 V dip on the header supply.
Gear integration and a 2 pF MIM capacitor on the header supply fixed it.

**Gain 8.8 at ff_hot with 0.6 uA of bias.** The load resistors were raised from l = 900 um to
l = 1050 um.

**An operating point with TEST_EN high leaves the SR latch metastable** (70 uA to 230 uA), so every
comparator run starts with TEST_EN low.

## Test isolation

**The isolation row could not see edges on the test pin.** The `isolation` deck sweeps VTEST by DC
operating points, where both mux outputs are shunted to VSS, and reads below 0.001 uV at every
corner. Coupling through the off switches' capacitance only acts on edges. The `isolation_edges`
deck keeps TEST_EN low and drives VTEST through its 1 kOhm with a square wave from 0 V to the
supply (10 ns edges, 2 us period, from 2 us to 10 us), and row `test_isolation_edges` holds VREF's
largest excursion from its settled value to 100 uV. It reads 0.1 uV at tt and ss_cold and 0.3 uV at
ff_hot (`signoff sim signoff/keiro_vref.toml isolation_edges --corner X --samples 0`). To check
that the deck can see coupling, a copy with 1 fF placed directly from VTEST to VREF read 1070 uV at
tt. The deck runs at reltol 1e-5. At 1e-4 it read 7 uV at tt, which is the transient's own error.

## Search logic

**The unused-state rule was lost in synthesis.** Yosys re-encoded the state register, so an unused
code after a power-up with TEST_EN high would no longer decode to idle. The register carries
`fsm_encoding = "none"`.

**Stale first decision after power-up.** A power-up state equal to a fresh launch but with the
strobe already high gave no strobe edge in the first compare cycle, so bit 3 took an old decision.
A launch is now left alone only when the compare flag and the strobe are both low.

**vlnggen named the library `.so`.** ngspice-45's vlnggen takes the library name from a `.v`
source only. The Makefile renames its output to `build/cosim/trim_ctrl_cosim.so`.

## Passives at kit sizes and the hand-written core

**The core netlist could not be drawn as written.** Every resistor was w = 1 um, the preamp loads
w = 0.5 um, and three MIM capacitors were single plates of 32 um to 110 um. Magic's generators
draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um and MIM plates up to 30 um, so netgen
could never match such a layout. Every resistor is now at a kit width with the l that Magic
extracts, and every large MIM is written as the plates that are drawn. The string unit is
w = 1.41 um, l = 7.5 um (2.01 kOhm at tt against 2.01 kOhm before, so the currents stay put), and
its area is twice the old unit's, which halves its body mismatch variance. A one-resistor layout
from `magic::gencell sky130::sky130_fd_pr__res_high_po_1p41` at l = 7.5 um extracted through
`signoff extract` as W = 1.41, L = 7.5. The preamp loads are eight w = 0.35 um, l = 87.2 um
segments each (703 kOhm), the bias resistor four w = 1.41 um, l = 55.4 um segments, the
op-amp's zero resistor w = 1.41 um, l = 28.7 um, the Miller capacitor four 30 um plates, the
comparator's supply capacitor four 16 um plates and the string-top filter 16 plates of 27.5 um.

**The core netlist was generated.** `spice/bgr_core.spice` had been written by a script as 666
flat lines. It is now hand-written with small subcircuits (string unit, five units, quarter
section, transmission gate, tree level, bit buffer). Before the passives changed, netgen with the
kit's setup file compared the flattened hand-written core against the script's last output, both
with the old unit (w = 1 um, l = 5 um) and with the filter written as the same 16 plates:
236 devices and 111 nets after series and parallel merging, "Circuits match uniquely". The
`$` comments were stripped from both files first, because netgen reads them as tokens. The script
and its make target were then removed.

## Bandgap core layout

`layout/bgr_core.tcl` draws the core with Magic's device generators (`make layout`, which writes
`build/layout/bgr_core.gds`). The string units sit in one array of four rows of 134 columns at a
1.89 um pitch: Rout's 33 quarter sections in the bottom row, R2a and R2b on alternate columns in
the two middle rows, and Rout's base with R1 in the top row, with shorted dummies at both ends of
every row. The output tree lies below the array and the TC tree above R1, one row of gates per
tree level, with each level's bit buffer at the left end of its row. The mirror row (dummy, M1,
M1C, M2, M2C, M3, M3C and the mirror image) and the 3 x 3 pnp array sit above Rout's base, and
the 24 MIM plates to the right of the array and below its right end. The drawn core is 379.8 um by 203.7 um
(77,371 um2 by signoff's figure).

**The first pass was drawn against guessed device offsets.** Its tree and buffer coordinates did
not follow from the generators. When one gate contact row is left out (`topc 0` or `botc 0`), the
MOS generator centres the cell on its guard ring and moves the diffusion 0.155 um (nfet) or
0.18 um (pfet) away from the missing contact. The script now takes every offset from the
generated cells as measured in Magic, and it places each device by the centre of its fixed box.

**vb was shorted to VSS.** `signoff extract` reported the ports VSS and vb as one net. The metal 2
link from R1's last section to the vb line of row B had a via1 at column 118 of the top row,
where the head belongs to a dummy on the VSS strip. The link and the vb line are both metal 2,
so the via was removed.

**The mirror halves did not merge.** Each half of M1, M2 and M3 fed only its own cascode half,
so the layout held two series pairs per branch instead of two parallel pairs in series. netgen
counted 22 pfet_01v8 against 19, 82 pfet_01v8_lvt against 79, and 116 nets against 113. A
metal 3 bus under the row now joins the two halves of each source node (s1, s2, s3).

**The MIM link broke the plate spacing rules.** The first rout_top link ran on metal 3 at 0.6 um
from the bottom plates of the top row of MIM plates. Magic found 9 errors of capm.11 (1.34 um
from the capacitor to unrelated metal 3) and KLayout 2 of capm.2b_a (1.2 um from a bottom plate
to other metal 3). The metal 4 bar that joins the top plates now lies over the rout_top bus,
whose metal 3 is 2.7 um clear of the plates.

## Extracted core in the whole circuit

**The temperature bench read mirror currents by device name.** `benches/tempco.sp` also printed
the ratio I(M3)/I(M1) from `@m.xdut.xcore.xm1...[id]`. The extracted core keeps the node names
but not the device names, so every `tempco` run on it failed, and rows `drift_box` and
`drift_box_mismatch` had no figure (first CI run on the extracted core, 2026-12-25). No row used
the ratio; it was removed, and the bench reads VREF only.

**Supply rejection at 1 MHz fell below 25 dB on the extracted core.** Stretch row `psrr_1mhz`
read 25.53 dB at ff_hot on the schematic and 24.66 dB (ff_hot) and 25.01 dB (ss_cold) on the
extracted core (`signoff run signoff/keiro_vref.toml`, first CI run). The extracted netlist in
place of the schematic core, with groups of its wire capacitors taken out, located the loss
(`signoff sim signoff/keiro_vref.toml psrr --corner ff_hot --schematic` on copies): with only the
capacitors to VSS kept it read 25.85 dB, with those to VDD removed 25.13 dB, without the
string taps' couplings 24.84 dB, and without VREF's (10.7 fF to code3_b, the top level's
select line beside the last join) 24.78 dB. The loss is spread over many small couplings from
the taps and the tree to VDD and to bit lines that sit at VDD in normal mode, so no single wire
carries it. The filter was raised instead: the same runs with 4 and 8 more plates read 25.29 dB
and 25.51 dB worst, with start-up at ss_cold 34.2 us and 38.0 us (limit 50 us). The filter is now
24 plates of 27.5 um (36 pF), the two new rows drawn in the empty space below the first 16, so
the core's outline and area are unchanged.

**The start-up's release margin is smaller on the extracted core.** Row `startup_release_margin`
(at least 4 mV over 16 samples at ss_cold) read 9.4 mV at worst on the schematic and 5.4 mV
(sample 2) on the extracted core, in the runs behind the README's results table. The row is met.
The release bench is a DC sweep, where the extracted wire capacitance does not act; the extracted
core lists its devices differently (each W = 30 um mirror device of the schematic as two drawn
halves of 15 um, in another order), so its 16 draws are other draws than the schematic's. The drop has not been traced further, and it
is the extracted core's smallest margin against a binding row.

## Start-up release, sweeps and the model

**The start-up let go below the peak of va - vt, where its spread was largest.** Measured where
the detector's output `run` really flips, the release bench read va - vt of 3.5 mV to 20.1 mV
(sigma 4.75 mV) over 16 samples at ss_cold on the extracted core, against the 4 mV bound. At that
point va - vt rose by about 0.3 mV for each mV of va, and the release point itself spread by
10.1 mV of sigma in va: the detector pair (4/1) and its mirror load (1/2) in weak inversion, and
the dummies' small bias devices. The dummy now runs at 1/5 of Q1's working density (one pnp at
0.5 uA in place of four at 62.5 nA), which moves the release to the peak of va - vt at every
corner (va 0.752 V, 0.653 V and 0.507 V at ss_cold, tt and ff_hot against peaks at 0.761 V,
0.654 V and 0.508 V), and the detector pair, its loads and the dummy's bias devices are enlarged.
The same 16 samples then read 23.6 mV to 29.5 mV (sigma 1.73 mV), and the nominal margins are
26.5 mV, 33.6 mV and 41.8 mV (`signoff sim signoff/keiro_vref.toml release --corner X`). The
start-up time on the extracted core went from 38.3 us to 37.0 us at ss_cold, from 32.0 us to
28.5 us at tt and from 27.0 us to 26.3 us at ff_hot (`startup` bench, nominal runs).

**The fine release sweep missed the flip in one draw.** The first 200-sample run at ss_cold gave no
figure for sample 145: the coarse 10 mV sweep had jumped to the released state at vg = 0.305 V, but
the 1 mV sweep, which follows the unreleased state, flipped only at 0.2945 V, just past the end of
its 30 mV window. The fine sweep now runs from 20 mV above the coarse release to the working point,
and sample 145 reads 26.6 mV. An earlier version also measured where va crossed the dummy's VBE,
which the detector's offset can place outside the fine sweep, so that measure was removed after it
voided two of the 200 samples at ss_cold and the crossing run at sf_2v0_hot.

**The isolation sweep needed gmin stepping at every point.** At ff_hot the `isolation` deck took
359 s. Its log shows source stepping on the first point and dynamic gmin stepping on each of the
100 later ones. With only the start-up detector's devices (XMA, XMC, XML, XMLO) resized as above,
and nothing else changed, the same sweep runs in 10 s with no stepping, so the detector's small
devices were the cause.

**The temperature sweep from -30 C took about 3 minutes a run.** Newton started each point far from
the guesses of `benches/nodeset.inc`, which are set for 27 C. The `tempco` deck now sweeps out from
25 C in two legs, as the trimmed-curve procedure does, and takes 24 s a run at tt with the same
figures within 0.1 ppm/C.

**The code sweep started from fixed guesses.** The review found no DC point at ss, 2.0 V, -30 C
with the test pin at 575 mV, and at ss_cold in one mismatch draw (sample 8). Neither case failed
in this tree, before or after the start-up change, so the cause could not be confirmed. The search
bench and the trimmed-curve procedure now run the normal-mode start-up from a dead supply to 39 us
first and start the code sweep from its end state, which is the working point of that supply,
temperature and part. Both cases give their figures (project row `search_code_cold_2v0`, and
sample 8 of `signoff sim signoff/keiro_vref.toml search --corner ss_cold --samples 8`). The start-up
run adds 8 s to 15 s of CPU to each search.

**The model found no working point for some parts.** With an op-amp offset near +3 mV the leg
balance crosses zero a second time near 10 nA, below the working point, so the bracket that
started at 1 nA held two roots and the bisection stopped with an error (found by `make tester`).
The bracket now starts at 100 nA.

**The model's drift was about 9 ppm/C too high.** It held the eight Q2's effective area ratio
constant, but at the working current the ratio rises from 7.983 at -30 C to 8.026 at 100 C at tt,
which moves VREF by about 0.7 mV over the range. The model now takes the ratio and its drift
(parameter `ratio_tc_per_c`) from the block run at the highest test current, the nearest to the
working point. Its box drift went from 32.5, 31.3 and 33.5 ppm/C to 25.5, 24.9 and 25.8 ppm/C at
tt, ss_cold and ff_hot (the transistors: 23.6, 24.2 and 22.2 ppm/C), and `model.err_mv` from
0.58, 0.32 and 0.90 mV to 0.10, 0.19 and 0.28 mV (`model` bench, nominal runs).

**Icarus crashed on queues.** vvp 13 segfaults when a queue is passed as a task argument, and on
`real` queues declared inside an automatic task. The logic bench and the model's testbench use
fixed arrays.

## Logic flow

**START to DONE read -1001 ns of slack.** The first constraint file bounded the START to CLK
crossing as a whole, which also caught the path from `start_flag` to the output `done`, timed
against CLK. That path is asynchronous by design (START clears DONE at once, and the tester reads
DONE only after a search), so it is a false path, and the 1 us bound applies only to CLK's register
inputs.

**The flow's own LVS target fails as installed.** `make lvs` of the stock flow on sky130hd, run on
the routed trim_ctrl of commit b477b82, stops in KLayout reading the concatenated netlist
`6_final_concat.cdl`: "Pin count mismatch between circuit definition and circuit call: 6 expected,
got 7" (the platform's `lvs/sky130hd.lylvs`). The logic is therefore checked inside the macro's
LVS in Netgen, where its reference is the flow's own `6_final.cdl` of the routed block in the
kit's standard-cell masters, joined to the analog top by `scripts/macro_netlist.py`.

## Drawn blocks

**Drops of the start-up's two rows collided.** The first start-up script brought every terminal
of the NMOS and PMOS rows to one set of metal 3 tracks, so a metal 2 drop from one row could land
on the column of a drop from the other. Moving the PMOS row cleared one pair of drops and created
another. The rows now drop to two sets of tracks, NMOS below and PMOS above, and a net in both
sets is joined by a link at the right end. The script stops if two drops of one set come within
0.5 um.

**A short gate's unused contact row was under the metal 1 minimum area.** The generator's far
gate contact of the start-up's hysteresis switch (l = 0.35 um) is 0.31 x 0.23 um of metal 1,
below 0.083 um2 (met1.6). The script pads it to 0.5 x 0.26 um.

**Two tap rings' contacts came 0.1 um apart in the bias block.** The inverter pfet's ring was
abutted to the pull-up's ring, and the two generators place their tap contacts independently
(licon.2). The rings are now 0.48 um apart with their n-wells overlapping. The inverter's source
then reached VDD only through the well, which LVS refuses, so a metal 2 riser joins it to the
pull-up's VDD rail.

**Via pads beside a device strip made metal 1 notches.** Pads and chain turns placed 0.03 um to
0.1 um from a device's metal 1 strip in the bias block left notches (met1.2). They now overlap the
strip.

**A pair gate stub ended 0.075 um from a drain strip in the op-amp.** The stub was drawn from the
centre of the gate contact, and a wire's end cap adds half its width. The stub now starts at the
contact's outer edge.

**Same-net risers 0.5 um apart crowded their vias in the comparator.** Two en_b risers gave via2.2
and m3.2 errors. Risers of one net that close now share one via, joined in metal 3. In the clocked
channel, risers from the nfet row met risers from the pfet row until the tracks were ordered so
that nets rising from below sit under nets dropping from above.

**A pfet finger's gate bar was placed at the nfet's offset.** The generator places the pfet's gate
contact 0.32 um outside the diffusion and the nfet's 0.275 um, and the bar at the nfet value left a
0.045 um notch (met1.2).

**MIM top-plate landings were too near the bottom plates.** The metal 3 landing of a top plate
needs 1.2 um from the bottom plate's metal 3 and 1.34 um from the plate (capm.2b, capm.11). The
comparator's landings were moved out.

**The op-amp's offset stays above the stretch budget once drawn.** Attempts at row
`opamp_offset` (0.8 mV, stretch): first, the load went from 16 um2 to 64 um2 (1.52 mV to 0.97 mV
over 16 samples, schematic, section above); second, 64 samples on the schematic, which read
0.795 mV; third, the pair and the loads drawn common-centroid (ABBA, a dummy at each end, one
shared tail), which read 1.049 mV over 64 samples on the drawn op-amp
(`signoff sim signoff/opamp.toml opamp --corner tt --samples 64`, extracted, `doc/review-runs.md`)
and 1.316 mV over the row's 16 samples. The 64 draws hold one sample at 4.014 mV, which is also
the row's first sample. The remaining term is the input pair's area (160 um2), and a larger pair
loads va and vt. The row stays in `signoff/pending`, missed, with the 64-sample figure as the best.

**The bias block's PMOS mirror is one row, not interdigitated.** Xmp1, Xmp2, Xmop and Xmsu are
each one finger (w = 8 um, l = 16 um), drawn as one row: dummy, Xmop, Xmp1, Xmp2, Xmsu, dummy, with
the mirror's two devices side by side at the centre and one gate bar. Interdigitating them would
mean splitting each into fingers, which was not done. Their mismatch enters only the bias currents,
and rows `ibias_startup` and `ibias_startup_block` hold on the drawn block.

**The macro is larger than the plan's 0.16 mm2.** The drawn macro measures 473.9 um by 379.2 um,
179,714 um2 (stretch row `macro_area`, `signoff run signoff/keiro_vref_macro.toml`, layout). The
blocks and the logic sum to about 123,500 um2; the band under the core is as tall as the bias block
stacked on the logic, and as wide as the blocks side by side. The comparator alone is 18,860 um2
against its 10,000 um2 share, set by its six MIM plates and its 18-column load resistor array. No
attempt to shrink a block has been made yet; the row stays in `signoff/pending`, missed.

**The resistor length came out as drawn.** The layout notes expected Magic to extract a
res_high_po's l as its drawn body plus 0.16 um. The generator's l (28.7 um in the op-amp, 55.4 um
in the bias block, 87.2 um in the comparator) extracted exactly, so the schematics keep their l.

**A dead bias was reported as a broken run.** With the bias injector's gate on VSS (fault
`ibias_inject_gate_on_vss`), the bias bench printed a line starting with `error:` when ib_op ended
outside its window, and signoff counted that as a crash, not as a caught fault. The bench now
prints that the run has no figure, so the row fails on a missing value.

## Macro top

**The kit's clkdlybuf4s15_1 failed Magic's full rules.** The flow placed it as the logic's input
and output buffers, and Magic reported 26 licon.8a errors inside it (poly overlap of a poly
contact under 0.08 um); KLayout reported none. The flow now keeps the cell out
(`DONT_USE_CELLS` in `flow/config.mk`) and places clkdlybuf4s25_1, which is clean in both.

**The TCTRIM diodes did not protect the core's input stripes.** The first top placed each TCTRIM
diode on a channel track in metal 3 that reached the core's 160 um metal 3 input stripe only
through a metal 4 jog. While metal 3 is etched the stripe and the TC tree's gates see no diode, and
Magic's antenna check found 51 violations. Each diode now sits beside the core's edge on a metal 3
stub into the TC pin, joined at metal 1 to 3.

**A failed layout rule left a GDS that make took as up to date.** The macro script wrote the GDS
and LEF before the antenna check. It now moves both aside on a violation.

**The logic's inputs were lost in the flat LVS.** The routed block's wires stop short of its pin
shapes (clk's metal 2 starts 0.34 um inside a 0.485 um pin), so top stubs that only touched a pin's
edge were not joined in the flat extraction. The stubs now cover the whole pin at its own width.

**The logic's outline is not its die.** Magic's box around the routed block is 60 um by 54.64 um,
not the 60 um square of the flow's die, and fixed offsets put the TEST_EN and ib_cmp wires over
the bias block. Every position in the top is now taken from the placed blocks.

**A VDD pin label crossed the VSS ring.** The pin step stretched VDD's label to the macro's edge
across the VSS ring, which shorted the two. VDD now leaves at the bottom through the ring in
metal 2.

**The extracted logic misbehaved in the whole-macro transient.** Flops took their input on the
wrong edge, synchroniser stages skipped and a held latch flipped with no clock edge. ngspice took
steps of 0.3 ns to 2 ns while a slow (50 ns) pin edge crossed the clock buffer's threshold, and the
kit's dfrtp_1 latches landed in the wrong state. Three dfrtp_1 behind a clkbuf_8 showed it alone,
with the combined and the binned models, KLU and Sparse, trapezoidal and Gear integration. Changes
of chgtol, trtol, xmu, rshunt and gmin each fixed one case and broke another. Each edge of CLK,
START and TEST_EN in the macro's search bench is now a PWL with a point every 0.4 ns through the
2 ns edge and for 2.4 ns after it, so that the breakpoints hold the step short where the flops
switch. The bench also fails if the four strobes do not try the codes that the binary search
requires.

**The analog top's wire-load estimates were low.** The top's own wires, from the extracted macro
less the capacitance inside each block (`make wire-loads`, extracted macro), read 78.7 fF on va and
83.3 fF on vt against 20 fF estimates, 70.4 fF on vg, which had none, 44.1 fF and 42.2 fF on ib_op
and ib_su against 15 fF, and 9.4 fF on run against 10 fF; VREF (24.2 fF) and ib_cmp (10.9 fF) were
below theirs. The estimates were set before the top was drawn, from straight runs between block
edges, and the drawn wires go round the core and along the ring. The estimates in
`spice/keiro_vref.spice` (and in `benches/loop.sp`, which builds its own loop around the same
nodes) are now va 100 fF, vt 100 fF, vg 90 fF, VREF 40 fF, ib_op 55 fF, ib_su 55 fF, ib_cmp 30 fF
and run 15 fF, each above its extracted top wire, and `make check` fails if one falls below
(`scripts/wire_loads.py`). Every row held: the loop's phase margin at ff_hot went from 58.37 deg
at commit 5d1f021 to 58.06 deg at commit b477b82 (`signoff run signoff/keiro_vref.toml`, extracted
blocks), and the figures above are from `make wire-loads` in `.ci/run` at commit b477b82.
