* keiro-vref macro top
.subckt keiro_vref VDD VSS TEST_EN VTEST TCTRIM0 TCTRIM1 TCTRIM2 code0 code1 code2 code3 half cclk cmp VREF

* blocks
XIBIAS VDD VSS TEST_EN ib_op ib_su ib_cmp ibias
XOPAMP VDD VSS vt va vg ib_op run opamp
XCORE VDD VSS vg va vt vb VREF code0 code1 code2 code3 half TCTRIM0 TCTRIM1 TCTRIM2 bgr_core
XSTART VDD VSS vg va ib_su run bgr_startup
XCMP VDD VSS TEST_EN VREF VTEST cclk ib_cmp cmp comparator

* antenna diodes at the TC tree inputs and the TEST_EN gates, each 0.45 um square: any
* diffusion on the net lifts Magic's antenna limit above these runs, and a small one adds
* little leakage or capacitance to the pin
XDTC0 VSS TCTRIM0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ at the core's TC pin
XDTC1 VSS TCTRIM1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ at the core's TC pin
XDTC2 VSS TCTRIM2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ at the core's TC pin
XDTEST_BIAS VSS TEST_EN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ beside the bias block's gating
XDTEST_CMP VSS TEST_EN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ beside the comparator's gating

* Wire loads, raised above the top-level wiring extracted from the drawn macro
* (scripts/wire_loads.py), each to ground
CWVA va VSS 100f $ 79 fF extracted, core to op-amp input and start-up
CWVT vt VSS 100f $ 83 fF extracted, TC tree to op-amp input, about 700 um
CWVG vg VSS 90f $ 70 fF extracted, op-amp output to the mirror gates and start-up
CWVREF VREF VSS 40f $ 24 fF extracted, core to comparator mux and pin
CWIBOP ib_op VSS 55f $ 44 fF extracted, bias block to op-amp
CWIBSU ib_su VSS 55f $ 42 fF extracted, bias block to start-up
CWIBCMP ib_cmp VSS 30f $ 11 fF extracted, bias block to comparator
CWRUN run VSS 15f $ 9 fF extracted, start-up to op-amp hold

.ends keiro_vref
