Design review
=============

The plan of keiro-vref was reviewed against the specification before the first circuit was
built, by working concrete cases through its equations. The findings are R1 to R12. A second reading
of the plan and the specification added S1 to S3. This table keeps, for each finding, the case
that fails, its severity, the fix, and the test or run that covers it. Runs named
``signoff sim ... BENCH`` are benches of ``signoff/keiro_vref.toml`` and also run in CI, unless the
entry says otherwise. Make targets that do not gate CI record their results in
``doc/review-runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A start-up that lets go below half the working current parks the core near VREF = 0.3 V
       in mismatch draws whose op-amp offset has the wrong sign, worst at ss_cold and ff_hot.
     - blocks startup, vref_trimmed
     - bgr_startup holds until va passes the VBE of four dummy pnps at 1/40 of Q1's density, and
       while it holds it turns the op-amp's second stage off and pulls vg down, so the op-amp
       always takes over from above the working point. Release is judged by the sign margin of
       va - vt (S3).
     - Rows ``startup_mismatch`` (10 us ramp, 16 samples at ss_cold and ff_hot),
       ``startup_slow_ramp`` (1 ms ramp), ``startup_dip`` (1.6 V to 1.0 V to 1.6 V) and
       ``startup_release_margin``; ``benches/release.sp`` is the DC run of va - vt against forced
       branch current at each corner.
   * - R2
     - A core stuck at 0.3 V, or a bias block that never starts, passes a settling-time row that
       measures against its own end value.
     - risks startup, ibias_startup
     - The startup bench prints nothing unless VREF ends within 45 mV of the code's nominal level
       and the bias current (v(nres) over 52 kOhm) within 40 % of 1 uA. Every deck's log is
       checked for a transient operating point.
     - Fault ``tests/faults/startup_run_on_vss.patch`` must fail row ``startup`` at every corner,
       and fault ``tests/faults/ibias_inject_gate_on_vss.patch`` row ``ibias_startup``.
   * - R3
     - A floor search keeps the highest code below VTEST plus offset and can end 1.08 steps off.
     - risks function, function_tt
     - Nearest-code search: the strobe compares VTEST with the tap half a step below the trial
       code, selected by the fifth tree bit ``half``.
     - ``search.target_err_lsb`` at every corner and over 16 mismatch samples (rows
       ``function``, ``function_tt``). The logic bench with model offsets of -2 mV and +2 mV
       waits for the model (pending ``logic-bench``).
   * - R4
     - A mirror sized for 0.4 % matching puts 10 pF to 25 pF on vg, and a loop compensated for
       1.5 pF loses its phase margin.
     - risks loop_pm, startup
     - Mirror devices at 300 um2 each (about 8 pF on vg), Miller capacitor 7 pF, loop UGF about
       200 kHz.
     - Row ``loop_pm`` at every corner; ``benches/corner_op.sp`` prints vg and Vsg(M1) at every
       corner; row ``startup`` at ss_cold.
   * - R5
     - At 1.6 V and -30 C the op-amp's supply sensitivity times the offset gain of 5.9 and the
       mirror's output conductance leave DC rejection under 48 dB.
     - blocks psrr_dc as budgeted
     - Cascoded mirror, op-amp with A0 near 80 dB and PMOS-referred stages.
     - Row ``psrr_dc`` at 1.6 V and -30 C at every process corner; ``benches/opamp.sp`` prints
       A0 and the input-referred supply sensitivity.
   * - R6
     - An uncascoded mirror turns the 231 mV swing of M1's drain over temperature into 5.5 mV of
       drift.
     - risks drift_box
     - M1 to M3 carry pfet_01v8_lvt cascodes whose gates share vg.
     - Row ``drift_box`` at every corner with the typical TC code, on the extracted core. The
       extracted core keeps no device names and no node between a mirror device and its branch,
       so the mirror's own drift term has no measurement on it. The model's block run of the six
       mirror devices (kit devices at the schematic's sizes, drains at the working levels) gives
       I3/I1 - 1 of +79 ppm at -30 C and -30 ppm at 100 C at ss_cold, a spread of 109 ppm or
       about 66 uV of VREF (``signoff sim signoff/keiro_vref.toml model_map --corner ss_cold``,
       its log).
   * - R7
     - The pnp's VEB of 699 mV moves the middle code to 614 mV.
     - minor
     - Rout base re-centred to 94.5 kOhm with 0.5 kOhm half steps.
     - ``search.vref_code7_mv`` and ``search.vref_code8_mv`` at tt (598.4 mV and 604.2 mV).
   * - R8
     - TEST_EN high through power-up leaves DONE and CODE random until START is seen.
     - minor
     - Datasheet rule (TEST_EN low at power-up), unused states to idle, DONE gated by the caught
       START edge.
     - ``benches/reset.sh`` (row ``logic_reset``) has Icarus cases with TEST_EN high from time 0;
       ``make logic-random`` runs Verilator with random initial values over 16 seeds.
   * - R9
     - A target outside the trim window ends at code 0 or 15 with DONE high.
     - minor
     - The datasheet gives the window, and the tester procedure flags codes 0 and 15.
     - Not yet: the model's tester procedure at 540 mV and 670 mV waits for the model (pending
       ``model``).
   * - R10
     - At ss_cold the R1 tree passes 0.80 V, where plain TG halves are dead or at threshold.
     - risks loop_pm at ss_cold
     - Both trees use lvt TGs (nfet W/L 4/1, pfet W/L 4/0.35); both halves keep at least
       0.107 V of overdrive at the R1 tree's top tap at ss_cold.
     - ``benches/corner_op.sp`` prints the overdrive of each half at each tree's top tap; the
       loop bench at ss_cold with TCTRIM 0, 4 and 7 (``make review-runs``).
   * - R11
     - At ss_cold, 555 mV to 645 mV common mode, a wrong input stage or a StrongARM that does
       not regenerate keeps the old bit.
     - risks function, vref_trimmed, search_code at ss_cold
     - nfet_01v8_lvt preamp with resistor loads to the header supply, into an NMOS StrongARM.
     - Rows ``comparator_decision``, ``comparator_decision_645``, ``comparator_offset`` and
       ``comparator_off_current``; the whole-circuit search at ss_cold (row ``function``).
   * - R12
     - Budget slips: the replica M4 was left out of the current budget, curvature was taken as
       1.0 mV.
     - minor
     - Budgets corrected. M4 was later removed (see S3).
     - Row ``idd_normal`` at tt; row ``drift_box`` at every corner.
   * - S1
     - The startup bench runs only the nominal corners, where the op-amp offset has one sign, so
       an early release can pass.
     - risks startup
     - Mismatch samples at both extreme corners.
     - Row ``startup_mismatch``: 16 fixed-seed samples at ss_cold and ff_hot.
   * - S2
     - A START pulse shorter than a clock period is lost, and DONE stays high with the old code.
     - risks the tester's reading of CODE
     - START's rising edge is caught in a flop that TEST_EN resets. Its output forces DONE low at
       once and is synchronised to launch the search.
     - ``tests/cases/cosim_search.sp`` (``make cosim-search``) with 1 us START pulses between clock
       edges, DONE falling 2.7 ns after START; the Icarus reset cases.
   * - S3
     - A release at the dummy VBE happens at 39 % to 57 % of the working current, so the plan's
       rule of release above 70 % cannot also hold.
     - risks startup
     - The 70 % rule is replaced: at release, va - vt must exceed three sigma of op-amp offset
       plus mirror error. The replica M4 that served the old rule was removed.
     - Row ``startup_release_margin`` (at least 4 mV over 16 samples, run in CI at ss_cold
       only). ``make review-runs`` runs ``benches/release.sp`` once at every corner, and
       ``make release-runs`` 200 samples at two cold points (U1), both outside CI.

Review of the first whole circuit
---------------------------------

Once every block was transistor-level and the search ran on the whole circuit, the netlists and
benches were reviewed again in the same way. The findings are T1 to T7. Rows named here are rows
of ``signoff/keiro_vref.toml``, and each command runs one bench at one corner (``X`` is ``tt``,
``ss_cold`` or ``ff_hot``).

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The passives cannot be drawn as written. Magic's generators draw res_high_po only at
       widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um and MIM plates of at most 30 um, but the
       schematic had resistors of w = 1 um, comparator preamp loads of w = 0.5 um and
       l = 1050 um, and MIM plates of 110, 60 and 32 um. No layout could pass LVS against it.
     - blocks layout-core
     - Every resistor is at a kit width with the l that Magic extracts: the string unit is
       w 1.41 l 7.5 (about 2.0 kOhm), ibias Xrs1 to Xrs4 are w 1.41 l 55.4, the op-amp's RZ is
       w 1.41 l 28.7, and each comparator preamp load is eight w 0.35 l 87.2 segments in series.
       Every MIM is written as the plates that are drawn: 16 of 27.5 um for the string-top
       filter, 4 of 30 um for the Miller capacitor and 4 of 16 um on the comparator header.
     - Every row, rerun on the new netlists. ``signoff run signoff/bgr_core.toml``: the drawn
       core (``layout/bgr_core.tcl``) passes DRC and matches the hand-written core in LVS, and
       its extracted netlist runs in every row of ``signoff/keiro_vref.toml``.
   * - T2
     - ``spice/bgr_core.spice`` was 666 flat lines written by a script, which could not be read
       or edited by hand.
     - minor
     - The core is hand-written with the subcircuits res_unit, res_five, res_quarter, tgate,
       mux2 and bit_buffer. ``scripts/gen_bgr_core.py`` and its make target are removed.
     - netgen compared the hand-written core with the script's last output: 236 devices and
       111 nets, "Circuits match uniquely" (``doc/design-notes.md``). Every row, rerun.
   * - T3
     - The first lines of ``tests/faults/startup_run_on_vss.patch`` said that the start-up no
       longer pulls vg down. The pull-down still acts, since XMPL's gate is ``hold``, and the
       op-amp, no longer held, outdrives it.
     - minor
     - The first lines now state what the fault does.
     - The fault fails row ``startup``.
   * - T4
     - ``benches/opamp.sp`` held the op-amp's inputs at 0.75 V and its output at VDD - 1.3 V at
       every corner. At ss_cold the op-amp works with vg at 0.254 V and va near 0.80 V, where its
       output sink has less headroom. At that point A0 was 79.96 dB at ff, 1.6 V and -30 C.
     - risks opamp_gain, psrr_dc
     - A closed-loop copy of the macro in the bench sets the open-loop op-amp's input common
       mode to va and its output level to vg, at each corner, supply and temperature. The copy
       starts from a 100 us start-up run. XM6 went from W/L 32/4 to 52/8, and A0 is now 81.5 dB
       to 82.0 dB.
     - Rows ``opamp_gain``, ``opamp_supply`` and ``opamp_offset``:
       ``signoff sim signoff/keiro_vref.toml opamp --corner X --samples 0``, and the same at
       ``tt`` with 64 samples, where every draw found its DC point.
   * - T5
     - The ``isolation`` deck sweeps VTEST by DC points with both mux outputs shunted to VSS. It
       reads below 0.001 uV and cannot see VTEST's edges coupling into VREF.
     - risks test_isolation
     - A transient deck, ``benches/isolation_edges.sp``: TEST_EN low, VTEST a square wave from
       0 V to the supply through 1 kOhm with 10 ns edges. The locked row ``test_isolation``
       keeps the DC sweep.
     - Row ``test_isolation_edges`` (at most 100 uV):
       ``signoff sim signoff/keiro_vref.toml isolation_edges --corner X --samples 0`` reads
       0.1 uV, 0.1 uV and 0.3 uV.
   * - T6
     - The loop bench's fixed guess of va = 0.7 V lies on the start-up detector's threshold at
       -30 C, and no DC point was found at 2.0 V and -30 C at ss and ff.
     - blocks loop_pm at 2.0 V and -30 C
     - The loop bench starts the circuit from a dead supply in a 100 us transient and takes its
       guesses from the end state.
     - Row ``loop_pm_cold_2v0`` (2.0 V, -30 C, ss_cold and ff_hot):
       ``signoff sim signoff/keiro_vref.toml loop --corner X --samples 0``.
   * - T7
     - ibias carried ``Xbleed``, an off nfet_01v8_lvt of W = 100 um on vgn, whose only purpose
       was to hold the zero-current state so that a dead start-up would show. It did nothing
       for the product.
     - minor
     - ``Xbleed`` is removed. The startup bench sinks 5 nA from vgn at every corner, a bound on
       the leakage that can hold the zero state on silicon.
     - Rows ``startup`` and ``ibias_startup``:
       ``signoff sim signoff/keiro_vref.toml startup --corner X --samples 0``; row
       ``idd_normal`` (``idd`` bench, also at ff_hot). Fault
       ``tests/faults/ibias_inject_gate_on_vss.patch`` must fail row ``ibias_startup``.

Review of the drawn core
------------------------

The drawn core, its extracted runs and the plan for the model, the logic bench and the flow were
reviewed by reading the netlists, decks, layout script and CI logs, and by runs of the project's own
benches on the extracted core beyond the three sign-off corners. The findings are U1 to U6. Each
command runs one bench of ``signoff/keiro_vref.toml`` on the extracted core unless the entry says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - The release bench read va - vt where va crossed the dummy's VBE, not where the
       detector's output flips, so the detector's own offset was left out. Read at the real flip,
       16 samples at ss_cold gave 3.5 mV to 20.1 mV (sigma 4.75 mV) against the 4 mV bound, and
       16 samples could not show the tail.
     - blocks ``startup_release_margin``, risks start-up of cold parts
     - The bench takes the release where ``run`` crosses mid-supply, in a coarse sweep and a
       1 mV sweep from the release to the working point, in place of 1.2 V of gate in 2 mV
       steps. The dummy now runs at
       1/5 of Q1's working density (one pnp at 0.5 uA, was four at 62.5 nA each), which puts
       the release at the peak of va - vt at every corner, where a shift of the release point
       moves va - vt least. The detector pair went from 4/1 to 16/4 and its loads from 1/2 to
       4/8, and the dummy's bias devices were enlarged. Over the same 16 draws the sigma of va at
       the release fell from 10.1 mV to 6.6 mV, and that of va - vt from 4.75 mV to 1.73 mV.
     - Row ``startup_release_margin`` (16 samples at ss_cold, in CI). ``make release-runs``:
       200 samples at ss_cold and at ss with low passives, 2.0 V and -30 C
       (``scripts/release_runs.toml``): worst sample 22.6 mV and 24.0 mV, mean minus 4.5 sigma
       21.2 mV and 21.7 mV, details in ``doc/review-runs.md``. Rows ``startup``,
       ``startup_mismatch``, ``startup_dip`` and ``startup_slow_ramp`` for the start-up time.
   * - U2
     - Two separate searches, one on the model and one on the transistors, can end a code apart
       where the target sits near a decision point, and the curves then differ by a whole step.
     - risks ``model_vref``
     - The ``model`` bench evaluates the model at the code that the transistors' search found.
       The model's own searched code is a figure of its own.
     - Row ``model_vref`` (at most 1.5 mV at every corner) and project row ``model_code``
       (model's code within one code of the transistors').
   * - U3
     - A logic bench that accepts one code of error cannot see the last decision clearing the
       wrong bit.
     - risks ``logic_bench``
     - ``tests/logic_tb.sv`` computes the exact code for every target and comparator offset from
       the model's own taps and requires equality, and checks every strobe's trial code.
     - Row ``logic_bench``; fault ``tests/faults/logic_last_bit.patch`` (the last decision clears
       bit 1) must fail it, and fails 85 checks.
   * - U4
     - Entries R6 and S3 cited checks that no longer ran: I(M3)/I(M1) in the tempco deck, and the
       release bench at every corner in CI.
     - minor
     - Both entries now say what runs. The mirror's drift term has no measurement on the
       extracted core; the model's mirror block run gives it instead.
     - Entries R6 and S3 above.
   * - U5
     - CI used 155 CPU-minutes. ``tempco`` took about 3 minutes a run in one sweep from -30 C, and
       ``isolation`` 402 s at ff_hot, where the log shows source stepping on the first point and
       dynamic gmin stepping on every later one.
     - CI time
     - ``tempco`` sweeps out from 25 C in two legs (24 s a run). The isolation sweep's stepping
       came from the start-up detector's small devices: with only XMA, XMC, XML and XMLO
       resized (U1) the same sweep takes 10 s in place of 359 s, with no stepping.
     - ``.ci/run`` on a clean clone with an empty HOME took 1082 s on 8 cores (18 minutes, commit
       b84ae39), with the model at three corners, the logic bench, the flow and four faults. An
       earlier clean-clone run at commit 5d60b11, before the fine release sweep was lengthened,
       took 809 s.
   * - U6
     - At ss, 2.0 V and -30 C the search bench's code sweep found no DC point with the test pin
       at 575 mV, and at ss_cold in one of 16 mismatch draws.
     - a bench that cannot start at a corner of the ranges
     - The search bench and the trimmed-curve procedure first start the circuit from a dead
       supply in normal mode (39 us) and start the code sweep from that end state. The search
       bench reads its test-pin level from ``vtest``.
     - Project row ``search_code_cold_2v0`` (ss_cold's process and passives at 2.0 V and -30 C,
       test pin at 575 mV and 625 mV, code error at most 1);
       ``signoff sim signoff/keiro_vref.toml search --corner ss_cold --samples 8``, whose
       sample 8 gives its figure.

Also minor, fixed: ``make search-tt`` on a fresh clone stopped because it built the logic but not the
drawn core, and it ran the row's 16 mismatch samples too. It now builds both and runs the nominal
search alone. The ``core_step`` deck of ``signoff/bgr_core.toml`` loaded VREF with 1 pF and a CMOS
gate only. During a search VREF also drives the comparator's test mux and its 600 um2 preamp
input, so the deck now carries the comparator in test mode.

Review of the specification built
---------------------------------

The built specification was reviewed again, with the plan for the whole macro, by reading the
netlists, decks, logic, flow, model and CI logs, and by runs of the project's own benches on the
extracted core beyond the three sign-off corners. The findings are V1 to V8. Once the blocks were
drawn, every row of ``signoff/keiro_vref.toml`` simulates all five blocks as extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - ``.ci/run`` on a clean clone (commit db09360) took 1,749 s on 8 cores and 199 CPU-minutes.
       On a 2-core machine that is about 100 minutes of CI's 120, before four more extracted
       blocks, five more configurations and a transient of the whole macro at transistor level.
       Read from the run folders, ``startup`` took 41 runs of about 76 s, ``trim_temp`` 19 of
       88 s, ``search`` 21 of 68 s, ``release`` 16 of 81 s and ``isolation`` 3 of about 200 s.
     - blocks the drawn macro
     - The start-up deck's 50 ns output step was also its largest time step (ngspice takes the
       smaller of TSTEP and a fiftieth of the run), so 32 mismatch runs took 6,400 steps or more
       each. It now allows 1 us steps, reads both settling times between points, and stops 100 us
       after the supply's last step in place of 310 us after the ramp: a start-up run at ss_cold
       fell from 34 s to 8 s of CPU with the same figures within 1 us. The search and the
       trimmed-curve procedure start their transient from the settled normal-mode point, with
       TEST_EN at 5 us, START at 36 us and the end at 190 us, in place of a dead supply, 40 us,
       71 us and 250 us. The isolation sweep steps the test pin by 0.1 V in place of 20 mV. Block
       configurations run their rows at one corner. No row lost a sample or a corner.
     - ``.ci/run`` on a clean clone with an empty HOME (commit b477b82, 8 cores), with every
       block drawn, seven configurations and both rows on the extracted macro: 1,455 s of wall
       time and 117.5 CPU-minutes (user 115.3 min, system 2.1 min, from ``time bash .ci/run``),
       every configuration ending ``SIGNOFF PASS``. The same on commit beb4b98: 1,264 s and
       100.9 CPU-minutes (user 99.1 min, system 1.8 min), with the same figures.
   * - V2
     - Once a block is drawn every row simulates its extraction, so a slip planted in
       ``spice/opamp.spice`` alone (fault ``opamp_input_width``) no longer reaches
       ``model_map``. The run passes, or the extraction's match refuses it and the crash counts
       as no catch. ``startup_run_on_vss`` and ``ibias_inject_gate_on_vss`` go the same way.
     - a fault that stops catching
     - Each patch makes the slip in the block's layout script and its schematic together, so that
       LVS still matches and the slip is what gets simulated, and each fault's ``build`` redraws
       the block. The bias bench printed a dead bias as an error line, which signoff reads as a
       crash, and now prints that the run has no figure.
     - Faults ``startup_run_on_vss`` (fails ``startup``), ``ibias_inject_gate_on_vss`` (fails
       ``ibias_startup``, and ``ibias_startup_block`` of ``signoff/ibias.toml``),
       ``opamp_input_width`` (fails ``model_window``: the window margin at tt goes from 42.2 mV to
       -17.0 mV), in CI. New layout fault ``opamp_dummy_in_pair`` (a pair dummy's gate on inn),
       caught by LVS in ``signoff/opamp.toml``.
   * - V3
     - With TEST_EN low, VREF is about 1 pF behind some tens of kOhm, so at ff_hot a 2.0 V edge on
       VTEST moves it by Cc x 2.0 V / 1 pF. 0.05 fF of coupling, about 1.5 um of metal 2 beside
       VREF, already gives the 100 uV of ``test_isolation_edges``. Both wires end at the
       comparator's mux, and the isolation rows ran on the schematic top with grounded wire
       estimates.
     - a rule of the specification left unchecked
     - VTEST is a guarded net. In the comparator it runs to its pin between two VSS shield spines,
       never shares a track or an x-span with VREF, and a VSS track and spine separate the two mux
       halves. In the top it never runs beside VREF, and VSS shields run where the guarded nets
       pass the code lines, cclk or the logic.
     - Row ``isolation_edges_macro`` of ``signoff/keiro_vref_macro.toml``, on the whole
       extracted macro at ff_hot: 2.4 uV against 100 uV. Row ``test_isolation_edges`` on the
       analog top with its wire estimates: at most 2.3 uV at ff_hot.
   * - V4
     - TCTRIM0 runs from its pin to the gates of its bit buffer with no diffusion on the net
       inside the macro. The kit's sidewall rule allows about 47 um of metal 3 there, and a
       100 um run is near 850:1. CLK, START, TEST_EN and OTRIM into the logic and the
       comparator's gating are alike. signoff runs no antenna rules on drawn layouts.
     - yield loss in fabrication
     - A kit antenna diode (sky130_fd_pr__diode_pw2nd_05v5) sits on each input net near the gates
       it feeds, joined at metal 3 or below, in the drawing and in the schematics: TCTRIM0 to 2 at
       the core's TC pins and TEST_EN at the bias block and the comparator in
       ``spice/keiro_vref.spice``, CLK, START, TEST_EN and OTRIM0 to 3 at the logic's inputs in
       the macro's LVS reference. The macro's layout rule runs Magic's ``antennacheck`` on the
       extracted top and fails on any violation. The first drawing had 51 violations on TCTRIM,
       whose diodes joined the core's 160 um metal 3 stripes only through metal 4.
     - ``make build/layout/keiro_vref.gds`` (0 violations); pending row ``macro-antenna``
       (``tool:``) records that signoff does not check antennas.
   * - V5
     - ``spice/keiro_vref.spice`` holds ideal wire-load capacitors, which LVS refuses, so the
       macro's LVS reference must be another file. With TCTRIM0 and TCTRIM2 swapped in the drawing
       and in that file only, LVS still matches and every row still simulates the right order,
       while the part runs at TC code 1 (108.6 ppm/C in the model's trim map at tt).
     - a wiring error that no check sees
     - ``scripts/macro_netlist.py`` generates the LVS reference from ``spice/keiro_vref.spice``
       (dropping the wire-load capacitors) and the flow's routed netlist of the logic, so a change
       to the simulated top reaches the LVS reference on the next build.
     - The Makefile rebuilds ``build/spice/keiro_vref_macro.spice`` from
       ``spice/keiro_vref.spice``; LVS of ``signoff/keiro_vref_macro.toml`` in CI.
   * - V6
     - START's edge flop is cleared while TEST_EN is low. A logic in which it is not (the flag set
       by a START edge in normal mode, or left set at power-up) launches a search by itself when
       TEST_EN rises, before the comparator has settled and with no START, and the logic bench
       read 0 failures on it.
     - a search started by the wrong event
     - The logic bench has a part ``normal``: power-up with START high, START pulses of 1 us and
       50 us and START held high with TEST_EN low, then TEST_EN rising with no START for 30
       cycles (no strobe, DONE low, CODE steady and known), START held high across the TEST_EN
       rise, and a normal search after it.
     - Row ``logic_bench`` (0 failures, 310 checks in part ``normal``). With ``start_clear``
       made ``start_sync[1]`` alone in a copy of the RTL, the part fails from its first case.
   * - V7
     - Stretch row ``opamp_offset`` read 1.06 mV against 0.8 mV over 16 samples, and its draws
       move whenever a device is added elsewhere in the bench's netlist.
     - minor
     - The pair and the loads are drawn common-centroid (ABBA with dummies at both ends). A
       64-sample run outside CI gives the figure that the datasheet quotes, and the stretch row
       stays.
     - ``signoff sim signoff/opamp.toml opamp --corner tt --samples 64``: sigma 1.049 mV
       (``doc/review-runs.md``); the row reads 1.316 mV over its 16 samples and stays in
       ``signoff/pending``.
   * - V8
     - ``model/population.txt`` held sigmas from the CI run before the start-up change (op-amp
       0.88 mV).
     - minor
     - Drawn again by ``scripts/tester.py --draw`` from the runs with every block extracted
       (op-amp 1.049 mV over 64 samples, comparator three sigma 1.003 mV, untrimmed 1.03 %), each
       named in the file's first lines.
     - ``make tester``: 200 of 200 parts in 588 mV to 612 mV at every corner
       (``doc/review-runs.md``).
