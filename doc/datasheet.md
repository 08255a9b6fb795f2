# keiro-vref datasheet

keiro-vref gives a 600 mV reference from a 1.6 V to 2.0 V supply over -30 C to 100 C. Its output
is trimmed in 16 steps of about 5.9 mV by a search that runs on the chip against a target voltage
forced by the tester. A 3-bit code sets its temperature coefficient. It draws 29 uA in normal mode.

All figures in this datasheet are schematic simulations: every block is transistor-level SPICE
on the SKY130 kit, with junction areas and estimated wire loads, and the search logic runs in
ngspice through d_cosim. No figure comes from an extracted layout yet. Each comes from
`signoff run signoff/keiro_vref.toml` on this revision, bench and corner as named. The corners are
tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.6 V, -30 C, resistors and capacitors high) and ff_hot (ff,
2.0 V, 100 C, resistors and capacitors low).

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
| VREF after the search | VTEST = 600 mV | 598.4 mV | 597.9 mV | 602.2 mV | 588 to 612 mV | search |
| search error | against VTEST | 0.28 LSB | 0.35 LSB | 0.37 LSB | <= 1 LSB | search |
| searched code (ideal code) | VTEST = 600 mV | 7 (7) | 7 (7) | 8 (8) | within 1 | search |
| trim step (LSB) | mean over 16 codes | 5.87 mV | 5.86 mV | 5.84 mV | | search |
| trim window | code 0 to code 15 | 557.3 to 645.3 mV | 556.9 to 644.8 mV | 555.4 to 643.1 mV | | search |
| trimmed VREF over temperature | code searched at 27 C, -30 C to 100 C | 596.7 to 598.4 mV | 597.1 to 598.9 mV | 596.3 to 597.9 mV | 588 to 612 mV | trim_temp |
| box drift | -30 C to 100 C, TCTRIM 4, OTRIM 8 | 21.1 ppm/C | 21.7 ppm/C | 19.9 ppm/C | <= 75 ppm/C | tempco |
| DC supply rejection | 1.6 V, -30 C, process of the corner | 70.5 dB | 74.3 dB | 59.4 dB | >= 48 dB | psrr |
| supply rejection at 1 MHz | 1 pF on VREF | 25.7 dB | 26.2 dB | 25.5 dB | >= 25 dB (stretch) | psrr |
| supply current | normal mode, after start-up | 29.3 uA | | | <= 60 uA | idd |
| start-up, VREF within 1 % | 0 V to VDD in 10 us | 25.0 us | 29.4 us | 21.5 us | <= 50 us | startup |
| start-up, bias within 5 % | same ramp | 12.6 us | 14.3 us | 11.0 us | <= 25 us | startup |
| recovery after a dip to 1.0 V | 20 us dip, from the supply's return | 17.8 us | 10.6 us | 11.6 us | <= 50 us | startup, dip = 1 |
| op-amp loop phase margin | loop broken at vg | 62.8 deg | 67.2 deg | 58.8 deg | >= 50 deg | loop |
| VREF change with VTEST | TEST_EN low, VTEST 0 V to VDD | < 0.001 uV | < 0.001 uV | < 0.001 uV | <= 100 uV | isolation |
| VREF excursion with VTEST edges | TEST_EN low, 0 V to VDD through 1 kOhm, 10 ns edges | 0.1 uV | 0.1 uV | 0.3 uV | <= 100 uV | isolation_edges |
| comparator decision time | 0.5 mV overdrive, 555 mV | 7.4 ns | 8.8 ns | 7.4 ns | <= 1 us | comparator |
| comparator off current | TEST_EN low | 0.010 nA | 0.009 nA | 0.038 nA | <= 10 nA | comparator |

Mismatch, 16 fixed-seed samples at tt (`search`): VREF after the search 597.2 mV to 602.5 mV,
codes 5 to 9, every code equal to the ideal code. The same search at 27 C with its code then held
from -30 C to 100 C (`signoff sim signoff/keiro_vref.toml trim_temp --corner tt --samples 16`):
VREF 595.6 mV to 602.4 mV over temperature, codes 5 to 9, with sample 9 one code from the ideal
code. Box drift at TCTRIM 4 and OTRIM 8 over 16 samples at tt (`signoff sim
signoff/keiro_vref.toml tempco --corner tt --samples 16`): 16.4 ppm/C to 32.3 ppm/C. Untrimmed
VREF at OTRIM 8 over 30 samples (`untrimmed`): sigma/mean 1.08 %. Start-up over 16 samples at
ss_cold and ff_hot (`startup_mismatch`): all within 29.4 us. Comparator offset three sigma,
16 samples at tt: 1.13 mV.

Noise is not characterised yet. ngspice's devices are silent in transient, so the noise of the
clocked search will be an estimate from `.noise` on the normal-mode circuit.

## Curves

![VREF against temperature](plots/vref_temperature.png)

VREF against temperature at the three corners, `tempco` bench, TCTRIM 4 and OTRIM 8.

![Start-up](plots/startup.png)

VREF through a 10 us supply ramp from 0 V, `startup` bench. The 24 pF filter on the output
string's top sets the final rise.

![Loop gain](plots/loop_gain.png)

Loop gain and phase of the op-amp around the core, `loop` bench (Middlebrook's double injection at
vg).

![Supply rejection](plots/psrr.png)

Supply rejection of VREF with 1 pF of load, `psrr` bench at each corner's own supply.

![Search](plots/search_tt.png)

The whole-circuit search at tt, `search` bench: the supply ramps from 0 V, TEST_EN rises at 40 us
and START at 71 us. The search tries code 8, then 4, 6 and 7, and ends on code 7 with VREF at
598.4 mV.
