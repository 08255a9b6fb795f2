* keiro-vref macro top
.subckt keiro_vref VDD VSS TEST_EN VTEST TCTRIM0 TCTRIM1 TCTRIM2 code0 code1 code2 code3 half cclk cmp VREF

* blocks
XIBIAS VDD VSS TEST_EN ib_op ib_su ib_cmp ibias
XOPAMP VDD VSS vt va vg ib_op run opamp
XCORE VDD VSS vg va vt vb VREF code0 code1 code2 code3 half TCTRIM0 TCTRIM1 TCTRIM2 bgr_core
XSTART VDD VSS vg va ib_su run bgr_startup
XCMP VDD VSS TEST_EN VREF VTEST cclk ib_cmp cmp comparator

* antenna diodes at the TC tree inputs and the TEST_EN gates
XDTC0 VSS TCTRIM0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDTC1 VSS TCTRIM1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDTC2 VSS TCTRIM2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDTEST_BIAS VSS TEST_EN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDTEST_CMP VSS TEST_EN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* estimated wire loads
CWVA va VSS 20f $ about 200 um of route, core to op-amp input
CWVT vt VSS 20f $ about 200 um of route, TC tree to op-amp input
CWVREF VREF VSS 40f $ core to comparator mux and pin
CWIBOP ib_op VSS 15f $ about 150 um of route, bias block to op-amp
CWIBSU ib_su VSS 15f $ about 150 um of route, bias block to start-up
CWIBCMP ib_cmp VSS 30f $ about 300 um of route, bias block to comparator
CWRUN run VSS 10f $ about 100 um of route, start-up to op-amp hold

.ends keiro_vref
