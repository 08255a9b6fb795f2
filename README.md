# keiro-vref

keiro-vref is a 600 mV current-mode bandgap reference with an on-chip trim search, built as a hard
macro on SKY130 for the controller of a 48 V to 5 V buck converter. It runs from 1.6 V to 2.0 V
over -30 C to 100 C. An op-amp equalises two pnp branches with a 1:8 area ratio, and the mirrored
sum of their PTAT and CTAT currents flows through a tapped output string, so that VREF is set by
resistor ratios alone. In test mode a binary search on the 4-bit output trim code places VREF
within one step of a tester-forced target, and the tester reads the code and later fuses it.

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

Every figure below is from the schematic (transistor-level SPICE of all five blocks, kit
devices, estimated wire loads), with the search logic in ngspice through d_cosim where the run
says so. Nothing is extracted from a layout yet. Each figure comes from
`signoff run signoff/keiro_vref.toml`, which runs the benches at the three corners: tt (1.8 V,
27 C), ss_cold (ss, 1.6 V, -30 C, res and cap high) and ff_hot (ff, 2.0 V, 100 C, res and cap
low). The worst corner is named; `doc/datasheet.md` gives every corner.

| row | figure | limit | worst result | where |
|---|---|---|---|---|
| function_tt | search error | <= 1 LSB | 0.28 LSB (code 7, ideal 7) | tt |
| function | search error | <= 1 LSB | 0.37 LSB | ff_hot |
| vref_trimmed | VREF after the search | 588 mV to 612 mV | 597.9 mV to 602.2 mV | ss_cold, ff_hot |
| vref_trimmed_mismatch | VREF after the search | 588 mV to 612 mV | 597.2 mV to 602.5 mV | tt, 16 samples |
| search_code | code against ideal code | <= 1 | 0 | every corner |
| drift_box | box drift, TCTRIM 4, OTRIM 8 | <= 75 ppm/C | 21.7 ppm/C | ss_cold |
| vref_trimmed_temp | VREF at the code searched at 27 C, -30 C to 100 C | 588 mV to 612 mV | 596.3 mV to 598.9 mV | ff_hot, ss_cold |
| vref_trimmed_temp_mismatch | the same, mismatch | 588 mV to 612 mV | 595.6 mV to 602.4 mV | tt, 16 samples |
| drift_box_mismatch | box drift, TCTRIM 4, OTRIM 8, mismatch | <= 75 ppm/C | 32.3 ppm/C | tt, 16 samples |
| psrr_dc | DC rejection at 1.6 V, -30 C | >= 48 dB | 60.9 dB | ff process |
| idd_normal | supply current, normal mode | <= 60 uA | 29.3 uA | tt |
| startup | VREF within 1 % after a 10 us ramp | <= 50 us | 29.1 us | ss_cold |
| loop_pm | op-amp loop phase margin | >= 50 deg | 59.7 deg | ff_hot |
| ibias_startup | bias current within 5 % | <= 25 us | 14.3 us | ss_cold |
| test_isolation | VREF change, VTEST 0 V to VDD | <= 100 uV | below 0.001 uV | every corner |
| logic_reset | unknown outputs after reset (Icarus) | 0 | 0 | RTL |
| psrr_1mhz (stretch) | rejection at 1 MHz, 1 pF | >= 25 dB | 25.7 dB | ff_hot |
| untrimmed_sigma (stretch) | untrimmed sigma/mean | <= 2.5 % | 1.08 % | tt, 30 samples |
| model_vref | model against transistors | <= 1.5 mV | unmet: no model yet | |
| logic_bench | logic bench failures | 0 | unmet: no bench yet | |
| flow_route, flow_setup, flow_hold | OpenROAD flow of the logic | 0, >= 0 ns | unmet: no flow yet | |

Open items are listed in `signoff/pending`, which CI prints. Design failures met on the way, with
their fixes, are in `doc/design-notes.md`, and the review of the plan is in
`doc/design_review.rst`.

## Getting started

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and
`vlnggen`, Verilator 5, Icarus Verilog, Python 3 with pytest, GNU make, and `signoff`, the
sign-off command that judges every figure against the locked limits in
`signoff/keiro_vref.limits.toml`. The SKY130 kit must be installed under `$PDK_ROOT`
(`$PDK_ROOT/sky130A`).

Run the whole-circuit search at the typical corner. It builds the logic's d_cosim library, then
starts the supply, enables test mode, pulses START and prints the trimmed VREF, CODE and DONE:

    make search-tt

Draw the bandgap core with Magic (`magic` on the path) and check it. The layout goes to
`build/layout/bgr_core.gds`:

    make layout
    signoff run signoff/bgr_core.toml --only drc,lvs,pex

Run the tests exactly as CI does. This installs what is missing, builds everything, runs the unit
tests and signs off every configuration in `signoff/`:

    bash .ci/run

`.ci/run` calls `make check`, which is the project's test command. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is the state of the project today.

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
| benches/ | ngspice decks, the whole-circuit search bench and the log check |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| layout/ | the Magic script that draws the bandgap core |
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
