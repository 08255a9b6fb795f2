# keiro-vref datasheet

keiro-vref is a 600 mV reference for a 1.6 V to 2.0 V supply over -30 C to 100 C, a hard macro on
SKY130. An op-amp equalises two pnp branches with a 1:8 area ratio, and the mirrored sum of their
PTAT and CTAT currents flows through a tapped output string, so that VREF is set by resistor
ratios. The output is trimmed in 16 steps of about 5.9 mV by a binary search that runs on the chip
against a target voltage forced by the tester, and a 3-bit code sets the temperature coefficient.
It draws 29.7 uA in normal mode. After the trim the nominal part stays within 596.7 mV to 599.3 mV over
-30 C to 100 C at the three sign-off corners. The whole macro is drawn, 473.9 um by 379.2 um.

Every figure below names the run that made it and says whether it comes from the extracted blocks,
the extracted macro or the model. **Extracted blocks** means the five analog blocks (bandgap core,
bias block, op-amp, start-up and comparator), each as extracted from its drawn layout (devices and
wire capacitance, no wire resistance), joined by the analog top `spice/keiro_vref.spice` with its
wire-load estimates, and the search logic in ngspice through d_cosim. **Extracted macro** means the
whole drawn macro as extracted, its own wires and the routed logic's standard cells included.
Unless a figure says otherwise, it comes from `signoff run signoff/keiro_vref.toml` as run by
`.ci/run` on a clean clone on 2026-12-25 (commit b477b82). The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -30 C, resistors and capacitors high) and ff_hot
(ff, 2.0 V, 100 C, resistors and capacitors low).

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V, one domain for analog and logic |
| CLK | in | 100 kHz tester clock; may be absent in normal mode |
| TEST_EN | in | high for test mode; low holds the logic in reset and unpowers the comparator. Must be low while VDD ramps |
| START | in | a rising edge in test mode starts a search; any width |
| VTEST | analog in | tester-forced target, 600 mV; reaches only the comparator, through the test mux |
| OTRIM[3:0] | in | output trim code in normal mode (later from fuses) |
| TCTRIM[2:0] | in | TC code of the R1 string, static, both modes |
| VREF | analog out | the reference, for a CMOS input and up to 1 pF |
| CODE[3:0] | out | the code on the output string: the search result in test mode, OTRIM in normal mode |
| DONE | out | high once a search has ended, until TEST_EN falls or START rises again |

## Operating conditions

| parameter | min | max |
|---|---|---|
| supply VDD | 1.6 V | 2.0 V |
| temperature | -30 C | 100 C |
| load on VREF | | a CMOS input and 1 pF |
| supply ramp at power-up | 10 us | 1 ms (both simulated) |
| CLK in test mode | | 100 kHz |
| VTEST in test mode | trim window, see below | |

## Normal operation

In normal mode (TEST_EN low) OTRIM selects the output tap and TCTRIM the TC tap. The logic is held
in reset, the comparator is unpowered and CODE repeats OTRIM. VREF does not depend on VTEST in this
mode: its largest change as VTEST sweeps from 0 V to the supply is below 0.001 uV, and
2.3 uV for VTEST edges of 10 ns through 1 kOhm (limit 100 uV) at ff_hot on the extracted blocks,
and 2.4 uV on the extracted macro (`signoff run signoff/keiro_vref_macro.toml`, same commit).

VREF comes up by itself. A start-up circuit holds the op-amp and pulls the mirror gate down until
the core's Q1 conducts, and lets go near the peak of the core's own direction signal va - vt. The
bias block has its own start-up. After a 10 us supply ramp from 0 V, VREF is within 1 % of its final
value after 14.3 us, 23.4 us and 25.8 us at tt, ss_cold and ff_hot (limit 50 us). These times are
taken with a 5 nA sink from the bias block's NMOS mirror gate (vgn) to VSS, which the `startup`
bench adds as a bound on the junction leakage that can hold the bias block at zero current. Without
the sink VREF settles later at tt, and at high supply and cold it rises well above its final value
before it settles. Rely on VREF only from 50 us after the start of the supply ramp, the limit above.

![Start-up](plots/startup.png)

VREF through a 10 us supply ramp from 0 V with a 5 nA sink on vgn, `startup` bench, extracted blocks.

## Trimming

The tester trims each part once, at 27 C, and fuses the code as OTRIM:

1. Hold TEST_EN low while VDD ramps, and wait 50 us.
2. Set TCTRIM to 4 and force VTEST = 600 mV.
3. Raise TEST_EN, run CLK at 100 kHz, and wait 20 us for the comparator.
4. Pulse START high. DONE falls at once and rises again within 12 clock cycles.
5. Read CODE once DONE is high. A code of 0 or 15 means that the target lies outside the trim
   window: treat it as a failed trim. Otherwise fuse CODE as OTRIM.

For each bit from 3 down to 0 the search sets the bit, then compares VTEST with the tap half a step
below the trial code and clears the bit if that tap is above VTEST. It therefore ends on the code
whose VREF is nearest VTEST, within the comparator's offset. A START pulse of any width starts a new
search, and DONE stays low until that search has ended.

![Search](plots/search_tt.png)

The whole-circuit search at tt, `search` bench, extracted blocks. The bench first brings the part
up in normal mode from a dead supply and sweeps the 16 codes; the transient shown starts from that
settled point, TEST_EN rises at 5 us and START at 36 us. The search tries codes 8, 4, 6 and 7,
DONE rises at 145.1 us, and it ends on code 7 with VREF at 598.7 mV. On the extracted macro, with
the logic as extracted standard cells and CLK, START and TEST_EN driven as the tester drives them
(`macro_search` bench), it tries the same codes and ends on code 7 at 598.7 mV, 0.215 LSB from
VTEST, with DONE high at 122.0 us of its own time base. Each strobe's rise there pulls VREF down by 1.1 mV to 1.4 mV
for about 200 ns, and VREF is back within 0.084 mV of its value before the strobe at the logic's
next edge, 5 us later, inside the plan's 0.5 mV for the strobe's settling (`macro_search` bench,
tt, extracted macro, `.ci/run` at commit beb4b98).

### Trim window and trim map

At TCTRIM 4 and 27 C the 16 codes span the window below, in steps of about 5.87 mV. The full
16 by 8 map of VREF against output and TC code, with each TC code's box drift, is in
[the trim map](trim_map.md) (model, `make trim-map`).

| corner | code 0 | code 15 | window margin about 600 mV | source |
|---|---|---|---|---|
| tt | 557.8 mV | 645.8 mV | 42.2 mV | model, `model_map` bench |
| ss_cold | 558.3 mV | 646.5 mV | 41.7 mV | model, `model_map` bench |
| ff_hot | 557.3 mV | 645.3 mV | 42.7 mV | model, `model_map` bench |
| tt | 557.7 mV | 645.7 mV | | extracted blocks, `search` bench's code sweep |

![Trim map](plots/trim_map.png)

VREF at 27 C against the output code for each TC code at tt, and each TC code's box drift at
OTRIM 8 at the three corners (model, `make trim-map`).

### Trimmed distribution

`make tester` runs the trim procedure above with the search logic around the model on 200 model
parts a corner, drawn with fixed seeds from the mismatch runs' sigmas ([review runs](review-runs.md)), and
then holds each part's code over -30 C to 100 C and 1.6 V to 2.0 V (run at commit 5d1f021, with the
sigmas of the runs on the extracted blocks).

| corner | trimmed VREF, min to max | mean, sigma | yield in 588 mV to 612 mV |
|---|---|---|---|
| tt | 594.68 mV to 603.11 mV | 599.33 mV, 1.76 mV | 200 of 200 |
| ss_cold | 594.61 mV to 603.62 mV | 599.37 mV, 1.79 mV | 200 of 200 |
| ff_hot | 594.57 mV to 603.15 mV | 599.28 mV, 1.80 mV | 200 of 200 |

These are model figures. On the transistors, 16 fixed-seed mismatch samples at tt searched at 27 C
and held from -30 C to 100 C read 594.4 mV to 602.3 mV
(`trim_temp` bench, extracted blocks).

## Electrical characteristics

Extracted blocks, `signoff run signoff/keiro_vref.toml` (commit b477b82). The last two rows are model figures, from block runs at the same corner.

| parameter | condition | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| VREF after the search | VTEST = 600 mV, at the corner | 598.7 mV | 598.4 mV | 602.5 mV | 588 to 612 mV | search |
| search error | against VTEST | 0.214 LSB | 0.269 LSB | 0.435 LSB | <= 1 LSB | search |
| searched code against the ideal code | | 0 | 0 | 0 | <= 1 | search |
| trimmed VREF over temperature | searched at 27 C, held, -30 C to 100 C | 597.0 to 598.7 mV | 597.4 to 599.3 mV | 596.7 to 598.3 mV | 588 to 612 mV | trim_temp |
| box drift | -30 C to 100 C, TCTRIM 4, OTRIM 8 | 22.9 ppm/C | 24.0 ppm/C | 20.7 ppm/C | <= 75 ppm/C | tempco |
| DC supply rejection | 1.6 V, -30 C, process of the corner | 68.3 dB | 71.1 dB | 58.9 dB | >= 48 dB | psrr |
| supply rejection at 1 MHz | 1 pF on VREF | 25.7 dB | 25.6 dB | 26.0 dB | >= 25 dB (stretch) | psrr |
| supply current | normal mode, after start-up | 29.7 uA | | | <= 60 uA | idd |
| start-up, VREF within 1 % | 0 V to VDD in 10 us, with a 5 nA sink on vgn | 14.3 us | 23.4 us | 25.8 us | <= 50 us | startup |
| start-up, bias within 5 % | same ramp | 12.9 us | 14.6 us | 11.2 us | <= 25 us | startup |
| recovery after a dip to 1.0 V | 20 us dip, from the supply's return | 26.0 us | 18.8 us | 16.5 us | <= 50 us | startup |
| op-amp loop phase margin | loop broken at vg | 61.7 deg | 65.9 deg | 58.1 deg | >= 50 deg | loop |
| VREF change with VTEST | TEST_EN low, VTEST 0 V to VDD | below 0.001 uV | below 0.001 uV | below 0.001 uV | <= 100 uV | isolation |
| VREF excursion with VTEST edges | TEST_EN low, 10 ns edges through 1 kOhm | 0.8 uV | 0.7 uV | 2.3 uV | <= 100 uV | isolation_edges |
| output noise, 10 Hz to 1 MHz | normal mode, three sigma | 413.6 uV | 370.3 uV | 469.9 uV | <= 500 uV (stretch) | noise |
| comparator decision time | 0.5 mV overdrive, 555 mV | 13.2 ns | 15.6 ns | 13.8 ns | <= 1 us | comparator |
| comparator off current | TEST_EN low | 0.011 nA | 0.0098 nA | 0.029 nA | <= 10 nA | comparator |
| model against transistors | trimmed VREF, -30 C to 100 C, at the transistors' code | 0.125 mV | 0.206 mV | 0.287 mV | <= 1.5 mV | model |
| model box drift | TCTRIM 4, OTRIM 8 (model) | 25.2 ppm/C | 24.9 ppm/C | 24.9 ppm/C | | model_map |

Mismatch, 16 fixed-seed samples at tt unless named: VREF after the search 597.1 mV to 602.2 mV
(`search`); box drift 20.1 ppm/C to 43.7 ppm/C (`tempco`); untrimmed VREF sigma/mean 1.03 % over
30 samples (`untrimmed`); start-up with a 5 nA sink on vgn at most 34.7 us over 16 samples at
ss_cold and ff_hot; start-up release margin at least 25.1 mV over 16 samples at ss_cold
(`release`, limit 4 mV; 200-sample runs in [review runs](review-runs.md)); comparator offset
three sigma 1.00 mV; op-amp input offset sigma 1.32 mV (stretch budget 0.8 mV, missed). Over 64
samples of the drawn op-amp alone the offset sigma is 1.049 mV
(`signoff sim signoff/opamp.toml opamp --corner tt --samples 64`, extracted op-amp,
[review runs](review-runs.md)), the figure the model's population uses.

## VREF against temperature

![Trimmed VREF against temperature](plots/vref_trimmed.png)

Trimmed VREF against temperature at each corner: the code searched at 27 C against 600 mV, held
on the CODE pins in normal mode (`trim_temp` bench, extracted blocks, TCTRIM 4).

![VREF against temperature](plots/vref_temperature.png)

VREF at the fixed codes TCTRIM 4 and OTRIM 8 (`tempco` bench, extracted blocks).

## Supply rejection and loop gain

![Supply rejection](plots/psrr.png)

Supply rejection of VREF with 1 pF of load at each corner's own supply (`psrr` bench, extracted
blocks).

![Loop gain](plots/loop_gain.png)

Loop gain and phase of the op-amp around the core, broken at vg by Middlebrook's double injection
(`loop` bench, extracted blocks).

## Noise

The noise figures come from `.noise` on the normal-mode circuit (`noise` bench, extracted blocks,
default sparse solver). ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise that the search sees is an estimate from this normal-mode run, not a
simulation of the clocked comparator.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density at 10 Hz | 6760 nV/sqrt(Hz) | 6810 nV/sqrt(Hz) | 6630 nV/sqrt(Hz) |
| density at 1 kHz | 791 nV/sqrt(Hz) | 789 nV/sqrt(Hz) | 787 nV/sqrt(Hz) |
| density at 100 kHz | 197 nV/sqrt(Hz) | 168 nV/sqrt(Hz) | 235 nV/sqrt(Hz) |
| rms, 0.1 Hz to 10 Hz | 47.0 uV | 47.2 uV | 46.4 uV |
| rms, 10 Hz to 1 MHz | 138 uV | 123 uV | 157 uV |

The trimmed-VREF budget gives noise 0.5 mV, against which three sigma of the 10 Hz to 1 MHz
figure reads 469.9 uV at worst (ff_hot). The same deck checks that the kit's poly resistor
makes noise: one string unit alone reads 5.77 nV/sqrt(Hz) at 1 kHz and 27 C against 5.77 nV/sqrt(Hz)
from 4kTR.

![Noise](plots/noise.png)

## Model

`model/keiro_vref_model.sv` is a real-number SystemVerilog model of the macro (Icarus). Its inputs
are temperature, VDD, CODE and half, TCTRIM, VTEST, TEST_EN and the comparator strobe, and its
outputs VREF and cmp. It solves the core as the circuit is, from a parameter file written by block
runs at one corner (the `model` and `model_map` benches): the unit resistor over temperature, Q1
alone at three currents and temperatures, Q1 against the eight Q2, the op-amp's systematic offset
at its loop point and the mirror at its working levels at two supplies. It never takes the whole
circuit's VREF as a parameter. `model/params_tt.txt` is the typical set (`make model-params`).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| largest difference from the transistors over -30 C to 100 C | 0.125 mV | 0.206 mV | 0.287 mV | <= 1.5 mV |
| model's searched code against the transistors' | 0 | 0 | 0 | <= 1 |

## Search logic

The search logic (`rtl/trim_ctrl.sv`) passes its self-checking bench around the model with
0 failed checks (`logic` bench: every step position and decision point at comparator
offsets of -2, 0 and +2 mV against the exact expected code, targets outside the window, START
pulses of 1 us and 50 us, START during a search, TEST_EN falling mid-search, power-up with TEST_EN
high, normal mode). Its Icarus reset test finds 0 unknown outputs. Through the
kit's stock OpenROAD flow on sky130hd it routes with 0 violations, and its worst slack
with a 5 % derate, each corner timed in its own OpenSTA session, is 998.9 ns for setup and
0.121 ns for hold (`flow` bench, 104 cells, 897 um2 of cell area).

## Layout

The whole macro is drawn. `layout/keiro_vref.tcl` places the five analog blocks, each drawn by its
own Magic script from the kit's device generators, and the logic as routed by the OpenROAD flow on
sky130hd. VDD and VSS run as a ring with straps to every block, and the wires between blocks are
straight runs in the gaps, metal 3 vertical and metal 4 horizontal. The macro measures 473.9 um by
379.2 um (179,714 um2, above the plan's 0.16 mm2, `signoff/pending`). It passes DRC in Magic and
KLayout and matches `build/spice/keiro_vref_macro.spice` in LVS, which `scripts/macro_netlist.py`
writes from `spice/keiro_vref.spice` and the flow's own netlist of the routed logic
(`signoff run signoff/keiro_vref_macro.toml`).

![Drawn macro](plots/keiro_vref_layout.png)

The bandgap core sits on top. The band under it holds, from left to right, the logic with the bias
block above it, the code lines, the comparator, a channel with VREF, then the op-amp with the
start-up above it. VA, VT, VG, VREF and VTEST are kept away from cclk, the comparator's clocked
part and the logic, with VSS shields where they pass the code lines, and VTEST never runs beside
VREF.

| block | script | size | area | configuration |
|---|---|---|---|---|
| bandgap core | `layout/bgr_core.tcl` | 379.8 um x 203.7 um | 77,371 um2 | `signoff/bgr_core.toml` |
| op-amp | `layout/opamp.tcl` | 136.3 um x 88.7 um | 12,099 um2 | `signoff/opamp.toml` |
| comparator | `layout/comparator.tcl` | 168.1 um x 112.2 um | 18,860 um2 | `signoff/comparator.toml` |
| bias reference | `layout/ibias.tcl` | 108.8 um x 72.7 um | 7,909 um2 | `signoff/ibias.toml` |
| start-up | `layout/bgr_startup.tcl` | 112.0 um x 35.6 um | 3,987 um2 | `signoff/bgr_startup.toml` |
| search logic | the flow, `flow/config.mk` | 60 um x 54.6 um | 3,278 um2 | `signoff/keiro_vref.toml` (flow rows) |

Each block passes DRC in Magic and KLayout and LVS in its own configuration, which also runs one
row on the block alone. Every row of `signoff/keiro_vref.toml` simulates all five blocks as
extracted (devices and wire capacitance, no wire resistance).

Each block as drawn (`make layout-plot`; the macro's plot is `make macro-plot`):

![Bandgap core](plots/bgr_core_layout.png)
![Op-amp](plots/opamp_layout.png)
![Comparator](plots/comparator_layout.png)
![Bias reference](plots/ibias_layout.png)
![Start-up](plots/bgr_startup_layout.png)

Every port is a labelled pin at the macro's edge. Positions are the pin's centre in um, from the
macro's lower left corner.

| pin | metal | side | position |
|---|---|---|---|
| VDD | metal 2 | bottom | x = 111.0 |
| VSS | metal 2 | left | y = 189.4 |
| CLK | metal 2 | bottom | x = 25.9 |
| OTRIM1 | metal 2 | bottom | x = 48.0 |
| OTRIM0, OTRIM2, OTRIM3 | metal 3 | bottom | x = 85.0, 87.5, 90.0 |
| CODE0 to CODE3 | metal 3 | bottom | x = 128.3, 130.3, 132.3, 134.3 |
| VTEST | metal 3 | bottom | x = 265.4 |
| VREF | metal 3 | bottom | x = 310.9 |
| TEST_EN | metal 3 | left | y = 72.6 |
| START | metal 3 | left | y = 55.1 |
| DONE | metal 3 | left | y = 51.1 |
| TCTRIM0 to TCTRIM2 | metal 3 | top | x = 69.9, 71.9, 73.9 |

The LEF abstract, `build/layout/keiro_vref.lef`, is written by Magic with the GDS (`make macro`).
It holds the macro's size as CLASS BLOCK, each pin on its own metal with its antenna gate and
diffusion areas, and the obstructions. These cover the drawn area on the n-well and li1, the whole
macro on metal 1 and metal 2, and the drawn extent of metal 3 and metal 4, which leaves strips open
along the edges. Metal 5 is obstructed only over the logic. Apart from a short opening beside each
pin, every drawn shape lies inside its layer's obstruction, so a router cannot short to the macro.
It can still run metal 5 across the bandgap core, and metal 3 and metal 4 along the edges. To keep
your routing off the macro, add a routing blockage over it on metal 3 to metal 5. A kit antenna
diode sits on each input net near the gates it feeds (TCTRIM0 to TCTRIM2 at the core, TEST_EN at
the bias block and the comparator, and CLK, START, TEST_EN and OTRIM0 to OTRIM3 at the logic), and
Magic's antenna check on the extracted macro passes with no violation in the layout rule.
