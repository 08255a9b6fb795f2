* Clocked comparator
.subckt comparator VDD VSS TEST_EN VREF VTEST cclk ib_cmp cmp

* test enable
Xen_n en_b TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for low leakage, always powered
Xen_p en_b TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives header and switch gates, no speed need

* supply header
Xhead vsw en_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 4 mV drop in test mode
Xvsw_cap1 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ four 16 um plates, 2 pF, supply the StrongARM reset charge, dip under 0.1 V
Xvsw_cap2 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xvsw_cap3 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xvsw_cap4 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xvsw_pd vsw en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switched supply at VSS when off

* input mux
Xtg_ref_n VREF TEST_EN in_ref VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so a 0.6 V signal still passes at ss_cold
Xtg_ref_p VREF en_b in_ref VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the nfet half
Xsh_ref in_ref en_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same leakage as the nfet half of the switch
Xtg_test_n VTEST TEST_EN in_test VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the VREF switch
Xtg_test_p VTEST en_b in_test VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the VREF switch
Xsh_test in_test en_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the VREF shunt

* bias
Xb_diode ib_cmp ib_cmp vsw vsw sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the sink pin at 0.84 V or more at ss_cold
Xb_mirror nbias ib_cmp vsw vsw sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
Xb_ndiode nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion unit, as the tail

* preamp
Xpa_ref pre_ref in_ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ WL 600 for 0.32 mV pair sigma, W/L 150 for tail headroom
Xpa_test pre_test in_test tail VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ matched to the VREF side
Xpa_tail1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, saturated with the 0.15 V left at ss_cold and 555 mV
Xpa_tail2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ second unit, 2 uA tail
Xpa_rref1 vsw rref1 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2 $ 0.7 MOhm in eight kit-width segments, gain 10 at ff_hot even with a 0.6 uA bias
Xpa_rref2 rref1 rref2 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref3 rref2 rref3 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref4 rref3 rref4 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref5 rref4 rref5 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref6 rref5 rref6 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref7 rref6 rref7 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rref8 rref7 pre_ref VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest1 vsw rtest1 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2 $ matched load
Xpa_rtest2 rtest1 rtest2 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest3 rtest2 rtest3 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest4 rtest3 rtest4 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest5 rtest4 rtest5 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest6 rtest5 rtest6 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest7 rtest6 rtest7 VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_rtest8 rtest7 pre_test VSS sky130_fd_pr__res_high_po w=0.35 l=87.2
Xpa_cref pre_ref VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds pre_ref against StrongARM kickback
Xpa_ctest pre_test VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched to pre_ref

* clock buffer
Xck1_n clk_b cclk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xck1_p clk_b cclk vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
Xck2_n clk clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the StrongARM tail and resets
Xck2_p clk clk_b vsw vsw sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the StrongARM tail and resets

* StrongARM latch
Xsa_tail sa_tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak clocked tail, a gentle 6 ns to 13 ns decision
Xsa_in_ref x_ref pre_ref sa_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL 8, 0.09 mV sigma referred through the preamp
Xsa_in_test x_test pre_test sa_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched input
Xsa_n_ref sa_ref sa_test x_ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
Xsa_n_test sa_test sa_ref x_test VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
Xsa_p_ref sa_ref sa_test vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
Xsa_p_test sa_test sa_ref vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
Xsa_rst_ref sa_ref clk vsw vsw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while cclk is low
Xsa_rst_test sa_test clk vsw vsw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while cclk is low
Xsa_rst_xref x_ref clk vsw vsw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the inner node
Xsa_rst_xtest x_test clk vsw vsw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the inner node
Xsa_rst_tail sa_tail clk vsw vsw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts every strobe from the same tail voltage

* set and reset
Xset_n set sa_test VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xset_p set sa_test vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
Xrst_n rst sa_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as the set side
Xrst_p rst sa_ref vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as the set side

* SR latch
Xq_n1 q rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2
Xq_n2 q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2
Xq_p1 q_mid rst vsw vsw sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the inverter width
Xq_p2 q q_b q_mid vsw sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the inverter width
Xqb_n1 q_b set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2
Xqb_n2 q_b q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2
Xqb_p1 qb_mid set vsw vsw sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the inverter width
Xqb_p2 q_b q qb_mid vsw sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the inverter width

* output
Xout_n cmp q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter-sized output
Xout_p cmp q_b vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter-sized output
Xout_pd cmp en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds cmp low in normal mode
.ends comparator
