# keiro-vref datasheet

keiro-vref gives a 600 mV reference from a 1.6 V to 2.0 V supply over -30 C to 100 C. Its output
is trimmed in 16 steps of about 5.9 mV by a search that runs on the chip against a target voltage
forced by the tester. A 3-bit code sets its temperature coefficient. It draws 29 uA in normal mode.

Every figure in this datasheet is a simulation with the bandgap core as extracted from its drawn
layout (`layout/bgr_core.tcl`; devices and wire capacitance, no wire resistance) and the other four
blocks (bias, op-amp, start-up, comparator) as transistor-level schematics on the SKY130 kit, with
junction areas and estimated wire loads. The search logic runs in ngspice through d_cosim. Each
figure comes from `signoff run signoff/keiro_vref.toml` as run by `.ci/run` on 2026-12-25, bench and
corner as named. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.6 V, -30 C, resistors and
capacitors high) and ff_hot (ff, 2.0 V, 100 C, resistors and capacitors low). The README's
results table gives the schematic figure beside each.

## Operation

In normal mode (TEST_EN low), OTRIM selects the output tap, TCTRIM the TC tap, and the comparator
and the logic are unpowered or held in reset. CODE repeats OTRIM. VREF never depends on VTEST in
this mode.

To trim a part:

1. Hold TEST_EN low while VDD ramps, and wait 50 us.
2. Set TCTRIM to the part's TC code (4 unless characterisation says otherwise) and force
   VTEST = 600 mV.
3. Raise TEST_EN, run CLK at 100 kHz, and wait 20 us for the comparator.
4. Pulse START high. DONE falls at once and rises again within 12 clock cycles.
5. Read CODE once DONE is high. Fuse it as OTRIM.

A START pulse of any width starts a new search, and DONE stays low until that search has ended, so
a DONE seen high after START always belongs to the new result. The search ends on the code whose
VREF is nearest VTEST. A target outside the trim window (about 557 mV to 645 mV at the middle TC
code) ends at code 0 or code 15 with DONE high: treat those two codes as a failed trim.

## Electrical characteristics

| parameter | condition | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| VREF after the search | VTEST = 600 mV | 598.3 mV | 598.1 mV | 602.0 mV | 588 to 612 mV | search |
| search error | against VTEST | 0.28 LSB | 0.33 LSB | 0.34 LSB | <= 1 LSB | search |
| searched code (ideal code) | VTEST = 600 mV | 7 (7) | 7 (7) | 8 (8) | within 1 | search |
| trim step (LSB) | mean over 16 codes | 5.87 mV | 5.86 mV | 5.84 mV | | search |
| trim window | code 0 to code 15 | 557.3 to 645.3 mV | 557.0 to 645.0 mV | 555.2 to 642.9 mV | | search |
| trimmed VREF over temperature | code searched at 27 C, -30 C to 100 C | 596.5 to 598.4 mV | 597.1 to 598.9 mV | 596.1 to 597.9 mV | 588 to 612 mV | trim_temp |
| box drift | -30 C to 100 C, TCTRIM 4, OTRIM 8 | 23.6 ppm/C | 24.3 ppm/C | 22.1 ppm/C | <= 75 ppm/C | tempco |
| DC supply rejection | 1.6 V, -30 C, process of the corner | 70.6 dB | 74.3 dB | 59.6 dB | >= 48 dB | psrr |
| supply rejection at 1 MHz | 1 pF on VREF | 25.6 dB | 25.5 dB | 25.9 dB | >= 25 dB (stretch) | psrr |
| supply current | normal mode, after start-up | 29.3 uA | | | <= 60 uA | idd |
| start-up, VREF within 1 % | 0 V to VDD in 10 us | 32.0 us | 38.3 us | 27.0 us | <= 50 us | startup |
| start-up, bias within 5 % | same ramp | 12.6 us | 14.3 us | 11.0 us | <= 25 us | startup |
| recovery after a dip to 1.0 V | 20 us dip, from the supply's return | 25.3 us | 21.3 us | 14.7 us | <= 50 us | startup, dip = 1 |
| op-amp loop phase margin | loop broken at vg | 61.8 deg | 66.3 deg | 57.7 deg | >= 50 deg | loop |
| VREF change with VTEST | TEST_EN low, VTEST 0 V to VDD | < 0.001 uV | < 0.001 uV | < 0.001 uV | <= 100 uV | isolation |
| VREF excursion with VTEST edges | TEST_EN low, 0 V to VDD through 1 kOhm, 10 ns edges | 0.1 uV | 0.1 uV | 4.9 uV | <= 100 uV | isolation_edges |
| comparator decision time | 0.5 mV overdrive, 555 mV | 7.4 ns | 8.7 ns | 7.6 ns | <= 1 us | comparator |
| comparator off current | TEST_EN low | 0.010 nA | 0.009 nA | 0.038 nA | <= 10 nA | comparator |

Mismatch, 16 fixed-seed samples at tt (`search`): VREF after the search 597.6 mV to 602.0 mV,
codes 5 to 9, every code equal to the ideal code. The same search at 27 C with its code then held
from -30 C to 100 C (`trim_temp`, 16 samples at tt): VREF 595.4 mV to 602.0 mV over temperature,
codes 5 to 9, every code equal to the ideal code. Box drift at TCTRIM 4 and OTRIM 8 over
16 samples at tt (`tempco`): 13.1 ppm/C to 31.7 ppm/C. Untrimmed VREF at OTRIM 8 over 30 samples
(`untrimmed`): sigma/mean 1.02 %. Start-up over 16 samples at ss_cold and ff_hot
(`startup_mismatch`): all within 39.6 us. Release margin of the start-up over 16 samples at
ss_cold (`release`): at least 5.4 mV (limit 4 mV). Comparator offset three sigma, 16 samples at
tt: 1.18 mV. Op-amp input offset sigma, 16 samples at tt: 0.88 mV, above its 0.8 mV stretch
budget (`signoff/pending`).

Noise is not characterised yet. ngspice's devices are silent in transient, so the noise of the
clocked search will be an estimate from `.noise` on the normal-mode circuit.

## Layout

The bandgap core (`bgr_core`: pnp array, resistor strings with both trees, mirror and the 36 pF
string-top filter) is drawn by `layout/bgr_core.tcl` and measures 379.8 um by 203.7 um
(77,371 um2, `signoff run signoff/bgr_core.toml`). The bias block, op-amp, start-up and comparator
are simulated from their schematics and the logic from its RTL; only the core is drawn.

![Drawn core](plots/bgr_core_layout.png)

## Curves

The curves are drawn by `scripts/plot_datasheet.py` from the runs of the same `signoff run`, with
the extracted core.

![VREF against temperature](plots/vref_temperature.png)

VREF against temperature at the three corners, `tempco` bench, TCTRIM 4 and OTRIM 8.

![Start-up](plots/startup.png)

VREF through a 10 us supply ramp from 0 V, `startup` bench. The 36 pF filter on the output
string's top sets the final rise.

![Loop gain](plots/loop_gain.png)

Loop gain and phase of the op-amp around the core, `loop` bench (Middlebrook's double injection at
vg).

![Supply rejection](plots/psrr.png)

Supply rejection of VREF with 1 pF of load, `psrr` bench at each corner's own supply.

![Search](plots/search_tt.png)

The whole-circuit search at tt, `search` bench: the supply ramps from 0 V, TEST_EN rises at 40 us
and START at 71 us. The search tries code 8, then 4, 6 and 7, and ends on code 7 with VREF at
598.3 mV.
