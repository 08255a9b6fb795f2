* Current-sum bandgap core

* string unit, about 2.0 kOhm
.subckt res_unit a b VSS
XR a b VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ kit width 1.41 um, l as Magic extracts it, one unit for every string so ratios track
.ends res_unit

* five units in series
.subckt res_five a b VSS
XU1 a n1 VSS res_unit
XU2 n1 n2 VSS res_unit
XU3 n2 n3 VSS res_unit
XU4 n3 n4 VSS res_unit
XU5 n4 b VSS res_unit
.ends res_five

* quarter section, four units in parallel
.subckt res_quarter a b VSS
XU1 a b VSS res_unit
XU2 a b VSS res_unit
XU3 a b VSS res_unit
XU4 a b VSS res_unit
.ends res_quarter

* transmission gate, on while on_n is high and on_p low
.subckt tgate a b on_n on_p VDD VSS
XMN a on_n b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at L 1, where its Vth is lowest, for 0.1 V overdrive at 0.81 V and ss_cold
XMP a on_p b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at minimum L, 0.1 V overdrive at 0.81 V and ss_cold
.ends tgate

* one tree level, in0 while sel is low
.subckt mux2 in0 in1 out sel_n sel_b VDD VSS
XT0 in0 out sel_n sel_b VDD VSS tgate
XT1 in1 out sel_b sel_n VDD VSS tgate
.ends mux2

* true and complement of a tree bit
.subckt bit_buffer bit bit_n bit_b VDD VSS
XMN1 bit_n bit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, the tree gates are its only load
XMP1 bit_n bit VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMN2 bit_b bit_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMP2 bit_b bit_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
.ends bit_buffer

.subckt bgr_core VDD VSS vg va vt vb vref code0 code1 code2 code3 half tc0 tc1 tc2

* cascoded mirror
XM1 s1 vg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ WL 300 um2 for sigma(dI/I) near 0.3 %
XM1C va vg s1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt cascode on vg, its lower Vth keeps XM1 saturated
XM2 s2 vg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM1
XM2C vb vg s2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM1C
XM3 s3 vg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM1
XM3C rout_top vg s3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM1C

* Q1 and eight Q2
XQ1 VSS VSS va sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XQ2_1 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight separate devices, each its own mismatch draw, for ln 8
XQ2_2 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS q2e sky130_fd_pr__pnp_05v5_W3p40L3p40

* R2a, 105 units, 211 kOhm, R2/R1 near 9.9 for zero TC at the middle TC code
XR2A1 va r2a1 VSS res_five
XR2A2 r2a1 r2a2 VSS res_five
XR2A3 r2a2 r2a3 VSS res_five
XR2A4 r2a3 r2a4 VSS res_five
XR2A5 r2a4 r2a5 VSS res_five
XR2A6 r2a5 r2a6 VSS res_five
XR2A7 r2a6 r2a7 VSS res_five
XR2A8 r2a7 r2a8 VSS res_five
XR2A9 r2a8 r2a9 VSS res_five
XR2A10 r2a9 r2a10 VSS res_five
XR2A11 r2a10 r2a11 VSS res_five
XR2A12 r2a11 r2a12 VSS res_five
XR2A13 r2a12 r2a13 VSS res_five
XR2A14 r2a13 r2a14 VSS res_five
XR2A15 r2a14 r2a15 VSS res_five
XR2A16 r2a15 r2a16 VSS res_five
XR2A17 r2a16 r2a17 VSS res_five
XR2A18 r2a17 r2a18 VSS res_five
XR2A19 r2a18 r2a19 VSS res_five
XR2A20 r2a19 r2a20 VSS res_five
XR2A21 r2a20 VSS VSS res_five

* R2b, equal to R2a
XR2B1 vb r2b1 VSS res_five
XR2B2 r2b1 r2b2 VSS res_five
XR2B3 r2b2 r2b3 VSS res_five
XR2B4 r2b3 r2b4 VSS res_five
XR2B5 r2b4 r2b5 VSS res_five
XR2B6 r2b5 r2b6 VSS res_five
XR2B7 r2b6 r2b7 VSS res_five
XR2B8 r2b7 r2b8 VSS res_five
XR2B9 r2b8 r2b9 VSS res_five
XR2B10 r2b9 r2b10 VSS res_five
XR2B11 r2b10 r2b11 VSS res_five
XR2B12 r2b11 r2b12 VSS res_five
XR2B13 r2b12 r2b13 VSS res_five
XR2B14 r2b13 r2b14 VSS res_five
XR2B15 r2b14 r2b15 VSS res_five
XR2B16 r2b15 r2b16 VSS res_five
XR2B17 r2b16 r2b17 VSS res_five
XR2B18 r2b17 r2b18 VSS res_five
XR2B19 r2b18 r2b19 VSS res_five
XR2B20 r2b19 r2b20 VSS res_five
XR2B21 r2b20 VSS VSS res_five

* R1 base, 9 units and 4 quarters to the first tap, 20 kOhm
XR1B1 q2e r1b1 VSS res_five
XR1B2 r1b1 r1b2 VSS res_unit
XR1B3 r1b2 r1b3 VSS res_unit
XR1B4 r1b3 r1b4 VSS res_unit
XR1B5 r1b4 r1_base VSS res_unit
XR1Q1 r1_base r1_q0 VSS res_quarter
XR1Q2 r1_q0 r1_q1 VSS res_quarter
XR1Q3 r1_q1 r1_q2 VSS res_quarter
XR1Q4 r1_q2 r1_t0 VSS res_quarter

* R1 taps, 0.5 kOhm apart, 2.3 % of R1 a step
XR1T1 r1_t0 r1_t1 VSS res_quarter
XR1T2 r1_t1 r1_t2 VSS res_quarter
XR1T3 r1_t2 r1_t3 VSS res_quarter
XR1T4 r1_t3 r1_t4 VSS res_quarter
XR1T5 r1_t4 r1_t5 VSS res_quarter
XR1T6 r1_t5 r1_t6 VSS res_quarter
XR1T7 r1_t6 vb VSS res_quarter

* Rout base, 47 units and a quarter to the first tap, 94.5 kOhm
XROB1 VSS rob1 VSS res_five
XROB2 rob1 rob2 VSS res_five
XROB3 rob2 rob3 VSS res_five
XROB4 rob3 rob4 VSS res_five
XROB5 rob4 rob5 VSS res_five
XROB6 rob5 rob6 VSS res_five
XROB7 rob6 rob7 VSS res_five
XROB8 rob7 rob8 VSS res_five
XROB9 rob8 rob9 VSS res_five
XROB10 rob9 rob10 VSS res_unit
XROB11 rob10 rout_base VSS res_unit
XROQ rout_base rout_t0 VSS res_quarter

* Rout taps, half steps of 0.5 kOhm
XROT1 rout_t0 rout_t1 VSS res_quarter
XROT2 rout_t1 rout_t2 VSS res_quarter
XROT3 rout_t2 rout_t3 VSS res_quarter
XROT4 rout_t3 rout_t4 VSS res_quarter
XROT5 rout_t4 rout_t5 VSS res_quarter
XROT6 rout_t5 rout_t6 VSS res_quarter
XROT7 rout_t6 rout_t7 VSS res_quarter
XROT8 rout_t7 rout_t8 VSS res_quarter
XROT9 rout_t8 rout_t9 VSS res_quarter
XROT10 rout_t9 rout_t10 VSS res_quarter
XROT11 rout_t10 rout_t11 VSS res_quarter
XROT12 rout_t11 rout_t12 VSS res_quarter
XROT13 rout_t12 rout_t13 VSS res_quarter
XROT14 rout_t13 rout_t14 VSS res_quarter
XROT15 rout_t14 rout_t15 VSS res_quarter
XROT16 rout_t15 rout_t16 VSS res_quarter
XROT17 rout_t16 rout_t17 VSS res_quarter
XROT18 rout_t17 rout_t18 VSS res_quarter
XROT19 rout_t18 rout_t19 VSS res_quarter
XROT20 rout_t19 rout_t20 VSS res_quarter
XROT21 rout_t20 rout_t21 VSS res_quarter
XROT22 rout_t21 rout_t22 VSS res_quarter
XROT23 rout_t22 rout_t23 VSS res_quarter
XROT24 rout_t23 rout_t24 VSS res_quarter
XROT25 rout_t24 rout_t25 VSS res_quarter
XROT26 rout_t25 rout_t26 VSS res_quarter
XROT27 rout_t26 rout_t27 VSS res_quarter
XROT28 rout_t27 rout_t28 VSS res_quarter
XROT29 rout_t28 rout_t29 VSS res_quarter
XROT30 rout_t29 rout_t30 VSS res_quarter
XROT31 rout_t30 rout_t31 VSS res_quarter
XROTOP rout_t31 rout_top VSS res_quarter

* string-top filter, 24 plates
* Ripple that M3 passes above the loop's bandwidth goes to VSS here instead of into the
* taps. 24 pF gave 25.5 dB at 1 MHz on the schematic but 24.7 dB on the extracted core, where
* the taps and the tree couple to the bit lines; 36 pF holds 25 dB on the extracted core.
XCF1 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ largest plate under the generator's 30 um, 4 x 6 array for 36 pF
XCF2 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF3 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF4 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF5 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF6 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF7 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF8 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF9 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF10 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF11 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF12 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF13 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF14 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF15 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF16 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF17 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF18 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF19 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF20 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF21 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF22 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF23 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCF24 rout_top VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* bit buffers
XBH half half_n half_b VDD VSS bit_buffer
XBC0 code0 code0_n code0_b VDD VSS bit_buffer
XBC1 code1 code1_n code1_b VDD VSS bit_buffer
XBC2 code2 code2_n code2_b VDD VSS bit_buffer
XBC3 code3 code3_n code3_b VDD VSS bit_buffer
XBT0 tc0 tc0_n tc0_b VDD VSS bit_buffer
XBT1 tc1 tc1_n tc1_b VDD VSS bit_buffer
XBT2 tc2 tc2_n tc2_b VDD VSS bit_buffer

* TC tree, R1 tap to the op-amp input
XTC1_0 r1_t0 r1_t1 tct1_0 tc0_n tc0_b VDD VSS mux2
XTC1_1 r1_t2 r1_t3 tct1_1 tc0_n tc0_b VDD VSS mux2
XTC1_2 r1_t4 r1_t5 tct1_2 tc0_n tc0_b VDD VSS mux2
XTC1_3 r1_t6 vb tct1_3 tc0_n tc0_b VDD VSS mux2
XTC2_0 tct1_0 tct1_1 tct2_0 tc1_n tc1_b VDD VSS mux2
XTC2_1 tct1_2 tct1_3 tct2_1 tc1_n tc1_b VDD VSS mux2
XTC3 tct2_0 tct2_1 vt tc2_n tc2_b VDD VSS mux2

* output tree, Rout tap to VREF, half-step level first
XOT1_0 rout_t0 rout_t1 otr1_0 half_n half_b VDD VSS mux2
XOT1_1 rout_t2 rout_t3 otr1_1 half_n half_b VDD VSS mux2
XOT1_2 rout_t4 rout_t5 otr1_2 half_n half_b VDD VSS mux2
XOT1_3 rout_t6 rout_t7 otr1_3 half_n half_b VDD VSS mux2
XOT1_4 rout_t8 rout_t9 otr1_4 half_n half_b VDD VSS mux2
XOT1_5 rout_t10 rout_t11 otr1_5 half_n half_b VDD VSS mux2
XOT1_6 rout_t12 rout_t13 otr1_6 half_n half_b VDD VSS mux2
XOT1_7 rout_t14 rout_t15 otr1_7 half_n half_b VDD VSS mux2
XOT1_8 rout_t16 rout_t17 otr1_8 half_n half_b VDD VSS mux2
XOT1_9 rout_t18 rout_t19 otr1_9 half_n half_b VDD VSS mux2
XOT1_10 rout_t20 rout_t21 otr1_10 half_n half_b VDD VSS mux2
XOT1_11 rout_t22 rout_t23 otr1_11 half_n half_b VDD VSS mux2
XOT1_12 rout_t24 rout_t25 otr1_12 half_n half_b VDD VSS mux2
XOT1_13 rout_t26 rout_t27 otr1_13 half_n half_b VDD VSS mux2
XOT1_14 rout_t28 rout_t29 otr1_14 half_n half_b VDD VSS mux2
XOT1_15 rout_t30 rout_t31 otr1_15 half_n half_b VDD VSS mux2
XOT2_0 otr1_0 otr1_1 otr2_0 code0_n code0_b VDD VSS mux2
XOT2_1 otr1_2 otr1_3 otr2_1 code0_n code0_b VDD VSS mux2
XOT2_2 otr1_4 otr1_5 otr2_2 code0_n code0_b VDD VSS mux2
XOT2_3 otr1_6 otr1_7 otr2_3 code0_n code0_b VDD VSS mux2
XOT2_4 otr1_8 otr1_9 otr2_4 code0_n code0_b VDD VSS mux2
XOT2_5 otr1_10 otr1_11 otr2_5 code0_n code0_b VDD VSS mux2
XOT2_6 otr1_12 otr1_13 otr2_6 code0_n code0_b VDD VSS mux2
XOT2_7 otr1_14 otr1_15 otr2_7 code0_n code0_b VDD VSS mux2
XOT3_0 otr2_0 otr2_1 otr3_0 code1_n code1_b VDD VSS mux2
XOT3_1 otr2_2 otr2_3 otr3_1 code1_n code1_b VDD VSS mux2
XOT3_2 otr2_4 otr2_5 otr3_2 code1_n code1_b VDD VSS mux2
XOT3_3 otr2_6 otr2_7 otr3_3 code1_n code1_b VDD VSS mux2
XOT4_0 otr3_0 otr3_1 otr4_0 code2_n code2_b VDD VSS mux2
XOT4_1 otr3_2 otr3_3 otr4_1 code2_n code2_b VDD VSS mux2
XOT5 otr4_0 otr4_1 vref code3_n code3_b VDD VSS mux2

.ends bgr_core
