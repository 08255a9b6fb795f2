# keiro-vref

keiro-vref is a 600 mV current-mode bandgap reference with an on-chip trim search, built as a hard
macro on SKY130 for the controller of a 48 V to 5 V buck converter. It runs from 1.6 V to 2.0 V
over -30 C to 100 C. An op-amp equalises two pnp branches with a 1:8 area ratio, and the mirrored
sum of their PTAT and CTAT currents flows through a tapped output string, so that VREF is set by
resistor ratios alone. In test mode a binary search on the 4-bit output trim code places VREF
within one step of a tester-forced target, and the tester reads the code and later fuses it.
The whole macro is drawn: five analog blocks, each by its own Magic script from the kit's device
generators, and the search logic routed by the OpenROAD flow, in a VDD and VSS ring of 473.9 um by
379.2 um (0.180 mm2), with a LEF abstract.

Both trim ladders are tapped strings read through transmission-gate trees: no switch carries core
current, so switch resistance adds neither error nor drift. The search compares the target with
the tap half a step below each trial code, so it ends on the code nearest the target.

```
            ib_op            vg
 +-------+ -----> +-------+ -----> +------------------------------+
 | ibias |        | opamp | <----- | bgr_core                     |
 | beta  |        +-------+  va,vt | cascoded mirror M1..M3       |
 | mult. | ib_su  +-------------+  | Q1 x1, Q2 x8                 +---> VREF
 |  +    | -----> | bgr_startup | <+ R2a, R2b, R1 string, TC tree| <-- TCTRIM[2:0]
 | start |        | holds the   |va| Rout string, half-step tree|
 |  -up  |        | op-amp, vg  |  +--------------^---------------+
 |       | ib_cmp +----------------------+        | CODE[3:0], half
 |       | -----> | comparator           | cmp  +-+--------------+
 +-------+        | test mux, preamp,    +----->| trim_ctrl (SV) | <-- CLK, START, TEST_EN, OTRIM[3:0]
       VREF ----> | StrongARM, SR latch  | <----+ sync, SAR, mux +---> CODE[3:0], DONE
      VTEST ----> | off when TEST_EN low | cclk +----------------+
                  +----------------------+
```

## Results

Every figure in this table comes from `signoff run signoff/keiro_vref.toml` as run by `.ci/run` on
a clean clone on 2026-12-25 (commit b477b82), with all five analog blocks as extracted from their
drawn layouts (devices and wire capacitance, no wire resistance), joined by the analog top
`spice/keiro_vref.spice` with its wire-load estimates, except the three `_macro` rows, which come
from `signoff run signoff/keiro_vref_macro.toml` in the same run on the whole extracted macro. The
search logic runs in ngspice through d_cosim, and on the extracted macro as its routed standard
cells at transistor level. The model rows
are the real-number model with parameters from block runs at the same corner, and the logic and
flow rows are RTL and the routed logic. The benches run at three corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.6 V, -30 C, res and cap high) and ff_hot (ff, 2.0 V, 100 C, res and cap low). The
worst corner is named; `doc/datasheet.md` gives every corner.

| row | figure | limit | result | where |
|---|---|---|---|---|
| function_tt | search error | <= 1 LSB | 0.214 LSB | tt |
| function | search error | <= 1 LSB | 0.435 LSB | ff_hot |
| function_macro_tt | search error on the extracted macro | <= 1 LSB | 0.215 LSB | tt |
| vref_trimmed | VREF after the search | 588 mV to 612 mV | 598.4 to 602.5 mV | every corner |
| vref_trimmed_mismatch | VREF after the search | 588 mV to 612 mV | 597.1 to 602.2 mV | tt, 16 samples |
| search_code | code against ideal code | <= 1 | 0 | every corner |
| search_code_macro_tt | the same on the extracted macro | <= 1 | 0 | tt |
| search_code_cold_2v0 | the same at 2.0 V, -30 C, test pin 575 mV and 625 mV | <= 1 | 0 | ss_cold |
| drift_box | box drift, TCTRIM 4, OTRIM 8 | <= 75 ppm/C | 24.0 ppm/C | ss_cold |
| vref_trimmed_temp | VREF at the code searched at 27 C, -30 C to 100 C | 588 mV to 612 mV | 596.7 to 599.3 mV | every corner |
| vref_trimmed_temp_mismatch | the same, mismatch | 588 mV to 612 mV | 594.4 to 602.3 mV | tt, 16 samples |
| drift_box_mismatch | box drift, mismatch | <= 75 ppm/C | 43.7 ppm/C | tt, 16 samples |
| psrr_dc | DC rejection at 1.6 V, -30 C | >= 48 dB | 58.9 dB | ff process |
| idd_normal | supply current, normal mode | <= 60 uA | 29.7 uA | tt |
| startup | VREF within 1 % after a 10 us ramp, with a 5 nA sink on the bias block's vgn | <= 50 us | 25.8 us | ff_hot |
| startup_mismatch | the same with a 5 nA sink on vgn, mismatch | <= 50 us | 34.7 us | ss_cold and ff_hot, 16 samples |
| startup_dip | recovery after a dip to 1.0 V | <= 50 us | 26.0 us | tt |
| startup_slow_ramp | late time after a 1 ms ramp | <= 50 us | 0 us | every corner |
| startup_release_margin | va - vt where the detector flips | >= 4 mV | 25.1 mV | ss_cold, 16 samples |
| loop_pm | op-amp loop phase margin | >= 50 deg | 58.1 deg | ff_hot |
| loop_pm_cold_2v0 | the same at 2.0 V, -30 C | >= 50 deg | 57.9 deg | ff process |
| ibias_startup | bias current within 5 % | <= 25 us | 14.6 us | ss_cold |
| test_isolation | VREF change, VTEST 0 V to VDD | <= 100 uV | below 0.001 uV | every corner |
| test_isolation_edges | VREF excursion, VTEST edges | <= 100 uV | 2.3 uV | ff_hot |
| isolation_edges_macro | the same on the extracted macro | <= 100 uV | 2.4 uV | ff_hot |
| opamp_gain | op-amp A0 at its loop's point, 1.6 V, -30 C | >= 80 dB | 81.4 dB | ss process |
| opamp_supply | op-amp supply sensitivity, 1.6 V, -30 C | <= 0.2 mV/V | 0.112 mV/V | ss process |
| tree_overdrive_r1, tree_overdrive_rout | tree switch overdrive | >= 0.1 V | 0.108 V, 0.290 V | ss_cold |
| comparator_decision, _645 | decision time at 0.5 mV | <= 1000 ns | 15.6 ns, 16.1 ns | ss_cold |
| comparator_offset | offset three sigma | <= 1.5 mV | 1.00 mV | tt, 16 samples |
| comparator_off_current | comparator off current | <= 10 nA | 0.029 nA | ff_hot |
| model_vref | model against transistors, trimmed VREF over temperature | <= 1.5 mV | 0.287 mV | ff_hot |
| model_code | model's searched code against the transistors' | <= 1 | 0 | every corner |
| model_window | 600 mV from the nearer end of the model's trim window | >= 30 mV | 41.7 mV | ss_cold |
| logic_bench | logic bench failures (Icarus, around the model) | 0 | 0 | RTL |
| logic_reset | unknown outputs after reset (Icarus) | 0 | 0 | RTL |
| flow_route | routing violations, OpenROAD flow on sky130hd | 0 | 0 | routed logic |
| flow_setup, flow_hold | worst slack, slow and fast corners, 5 % derate | >= 0 ns | 998.9 ns, 0.121 ns | routed logic |
| psrr_1mhz (stretch) | rejection at 1 MHz, 1 pF | >= 25 dB | 25.6 dB | ss_cold |
| untrimmed_sigma (stretch) | untrimmed sigma/mean | <= 2.5 % | 1.03 % | tt, 30 samples |
| opamp_offset (stretch) | op-amp input offset sigma | <= 0.8 mV | 1.32 mV, missed | tt, 16 samples |
| noise_budget (stretch) | three sigma of VREF noise, 10 Hz to 1 MHz | <= 500 uV | 469.9 uV | ff_hot |
| model_box (stretch) | the model's box drift | <= 75 ppm/C | 25.2 ppm/C | tt |
| macro_area (stretch) | whole macro, ring included | <= 160,000 um2 | 179,714 um2, missed | layout |

The netlist of every run (`cells.spice` in its folder under `build/signoff/keiro_vref/spec/`)
holds all five analog blocks as extracted by Magic from their drawn layouts, each marked
"extracted by Magic" in its first lines. The run ends `SIGNOFF PASS`.

Each drawn block has its own configuration, `signoff/BLOCK.toml`: zero DRC errors (Magic, and
KLayout on one thread), an LVS match, extraction, and one row on the block alone, in the same CI
run, each ending `SIGNOFF PASS`:

| block | row on the block alone | figure | limit | area |
|---|---|---|---|---|
| bgr_core | `tap_settle`, output tap settling to 0.5 mV after a code step 7 to 8 | 36.7 ns, ss_cold | <= 1000 ns | 77,371 um2 |
| opamp | `opamp_gain` and `opamp_supply`, at 1.6 V, -30 C, ss | 81.4 dB, 0.112 mV/V | >= 80 dB, <= 0.2 mV/V | 12,099 um2 |
| comparator | `comparator_decision` at 0.5 mV, and `comparator_offset` three sigma over 16 samples | 15.6 ns, ss_cold; 1.00 mV, tt | <= 1000 ns, <= 1.5 mV | 18,860 um2 |
| ibias | `ibias_startup_block`, bias current within 5 % after a 10 us ramp | 14.6 us, ss_cold | <= 25 us | 7,909 um2 |
| bgr_startup | `release_margin`, va - vt where the start-up lets go, nominal part | 27.2 mV, ss_cold | >= 4 mV | 3,987 um2 |

`signoff/keiro_vref_macro.toml` checks the whole macro: DRC in Magic and KLayout, LVS against
`build/spice/keiro_vref_macro.spice` (written by `scripts/macro_netlist.py` from the analog top and
the flow's own netlist of the routed logic), the LEF abstract that Magic writes with the GDS, and
the rows `function_macro_tt`, `search_code_macro_tt` and `isolation_edges_macro` above on the
extracted macro; it ends `SIGNOFF PASS`. Its search took 198.8 s of ngspice CPU in that run.

![Drawn macro](doc/plots/keiro_vref_layout.png)

Open items are listed in `signoff/pending`, which CI prints. Design failures met on the way, with
their fixes, are in `doc/design-notes.md`, and the review of the plan is in
`doc/design_review.rst`.

## Getting started

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and
`vlnggen`, Verilator 5, Icarus Verilog, Magic, Netgen and KLayout, Yosys with read_slang, OpenROAD
with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest and NumPy
(matplotlib for the plots), GNU make, and `signoff`, the sign-off command that judges every figure
against the locked limits in `signoff/keiro_vref.limits.toml`. The SKY130 kit must be installed
under `$PDK_ROOT` (`$PDK_ROOT/sky130A`).

Run the whole-circuit search at the typical corner. It builds the logic's d_cosim library and the
drawn blocks, then starts the supply, enables test mode, pulses START and prints the trimmed VREF,
CODE and DONE:

    make search-tt

Draw the five analog blocks with Magic (`magic` on the path) into `build/layout/BLOCK.gds`, and
check one of them:

    make layout
    signoff run signoff/bgr_core.toml --only drc,lvs,pex

Assemble the macro: this routes the logic through the flow, writes the macro's LVS reference,
draws the top with its ring, pins and antenna check, and writes `build/layout/keiro_vref.gds` and
its LEF, `build/layout/keiro_vref.lef`. `make wire-loads` then compares the top's extracted wire
capacitance with the analog top's estimates:

    make macro
    signoff run signoff/keiro_vref_macro.toml

The search logic has its own bench around the real-number model (`make logic`, Icarus) and goes
through the OpenROAD flow on sky130hd (`make flow`, about 80 s, results under `build/flow/`).

Longer runs stay out of CI and record their results, failures too, in `doc/review-runs.md`:
`make review-runs` (the review's loop, release, comparator and op-amp runs), `make release-runs`
(the start-up release over 200 mismatch samples at two cold points), `make crossings` (every
block's bench and the whole-circuit search and start-up at twelve crossing corners of process,
passives, supply and temperature; about 9 minutes on 6 cores with `JOBS=6`), and the model's
`make trim-map` (`doc/trim_map.md`) and `make tester` (the trim procedure over 200 model parts a
corner). `make model-params` rewrites `model/params_tt.txt`, the logic bench's parameter file.

Run the tests exactly as CI does. This installs what is missing, builds everything, runs the unit
tests and signs off every configuration in `signoff/`:

    bash .ci/run

`.ci/run` calls `make check`, which is the project's test command. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` would mean that everything that
failed is on the pending list. Every configuration in `signoff/` (the whole circuit, the macro and
the five blocks) ends `SIGNOFF PASS` in `.ci/run` on a clean clone (commit b477b82: 1,455 s on 8
cores, 117.5 CPU-minutes from `time`; again at commit beb4b98 in 1,264 s and 100.9 CPU-minutes,
with the same figures), and `signoff run signoff/keiro_vref.toml --release` and
`signoff run signoff/keiro_vref_macro.toml --release` on the clone of commit b477b82 end `SIGNOFF PASS` too.
`signoff/pending` holds two missed stretch rows, `opamp_offset` and `macro_area`, which gate
nothing, and `macro-antenna`: signoff runs no antenna rules on drawn layouts, and Magic's antenna
check in `make macro` stands in.

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V, one domain for analog and logic |
| CLK | in | 100 kHz tester clock, may be absent in normal mode |
| TEST_EN | in | high for test mode; low holds the logic in reset and unpowers the comparator. Must be low while VDD ramps |
| START | in | a rising edge in test mode starts a search |
| VTEST | analog in | tester-forced target, normally 600 mV, reaches only the comparator |
| OTRIM[3:0] | in | output trim code in normal mode |
| TCTRIM[2:0] | in | TC trim code of the R1 string, both modes |
| VREF | analog out | the reference, for a CMOS input and up to 1 pF |
| CODE[3:0] | out | code on the output string: the search result in test mode, OTRIM in normal mode |
| DONE | out | high once a search has ended, until TEST_EN falls or START rises again |

The SPICE macro top `spice/keiro_vref.spice` holds the five analog blocks. The search logic is
`rtl/trim_ctrl.sv`, so the SPICE top brings out the logic's side of the interface (code0 to code3,
half, cclk, cmp) in place of CLK, START, OTRIM, CODE and DONE.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the macro top |
| rtl/ | the search logic and its d_cosim wrapper |
| model/ | the real-number model of the macro, its testbench, the typical parameter file and the tester population |
| flow/ | the OpenROAD flow configuration, constraints and run script of the search logic |
| benches/ | ngspice decks, the whole-circuit search bench, the model's block runs and benches, the logic bench and the flow's report reader |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| scripts/ | the configurations and scripts of the runs outside CI, and the plot scripts |
| layout/ | one Magic script a block, the macro top's script and the drawing primitives they share |
| tests/ | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| doc/ | datasheet, design notes, design review, review runs and plots |

## Trimmed VREF curve

The `trim_temp` bench (`benches/trim_temp.py`) runs the whole-circuit search at 27 C with the
corner's process, passives and supply, then holds the searched code on the CODE pins in normal
mode and sweeps temperature from -30 C to 100 C in 5 C steps. TCTRIM is 4. Each run writes
`trim_temp.csv` in its own folder, `spec/trim_temp/CORNER/` or `spec/trim_temp/tt_sample_N/` under
the output folder of `signoff sim` (`--out`) or `signoff run` (`build/signoff/keiro_vref/`), so the
corner and the mismatch sample are given by the folder's name. The file is plain CSV: one header
line, then 27 rows in rising temperature.

| column | unit | contents |
|---|---|---|
| temp_c | C | temperature of the point |
| code | | the searched output code, equal on every row |
| vref_mv | mV | VREF at that temperature, to 0.1 uV |
