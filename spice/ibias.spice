* Bias current reference
.subckt ibias VDD VSS TEST_EN ib_op ib_su ib_cmp

* pmos mirror
Xmp1 vgn vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: a pfet_01v8 diode leaves no headroom at ss_cold
Xmp2 vgp vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 0.5 and 128 um2 for 0.8% copy sigma

* nmos pair, 1:4
Xmn1 vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 5 for weak to moderate inversion at 1 uA
Xmn2a vgp vgn nres VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the x4 device
Xmn2b vgp vgn nres VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the x4 device
Xmn2c vgp vgn nres VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the x4 device
Xmn2d vgp vgn nres VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the x4 device

* source resistor, 52 kOhm
Xrs1 nres rs1 VSS sky130_fd_pr__res_high_po w=1.41 l=55.4 $ n VT ln 4 over 52 kOhm gives 0.95 uA at tt, kit width 1.41 um
Xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=1.41 l=55.4 $ quarter of the string
Xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=1.41 l=55.4 $ quarter of the string
Xrs4 rs3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=55.4 $ quarter of the string

* outputs
Xmop ib_op vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of Xmp2
Xmsu ib_su vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of Xmp2
Xmcmp cmp_drain cmp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of Xmn1

* Cascode the comparator copy from vgp, because its drain sits up to 1.1 V above the Vds
* of Xmn1. vgp is the only quiet node high enough, and a gate loads it with no current.
Xmcas ib_cmp vgp cmp_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt: keeps Xmcmp in saturation at ss_cold

* comparator gating
Xen_n en_b TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter
Xen_p en_b TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static inverter
Xpass vgn TEST_EN cmp_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no DC current
Xclamp cmp_gate en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the copy off

* start-up
Xsu_pu1 pull_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series hold the pull-up to 0.14 uA at ff_hot
Xsu_pu2 pull_2 VSS pull_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ part of the L = 120 pull-up
Xsu_pu3 pull_3 VSS pull_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ part of the L = 120 pull-up
Xsu_pu4 pull_4 VSS pull_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ part of the L = 120 pull-up
Xsu_pu5 pull_5 VSS pull_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ part of the L = 120 pull-up
Xsu_pu6 idle VSS pull_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ part of the L = 120 pull-up
Xsu_sense idle vgn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of Xmn1, lets go at 28% to 43% of the final current
Xsu_inject vgp idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.1 limits the kick

* Tie vgp to VDD, so that supply ramps and ripple reach the mirror's gate and sources alike
XCgp vgp VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, bottom plate on VDD

.ends ibias
