* Bandgap start-up
.subckt bgr_startup VDD VSS vg va ib_su run

* bias from ib_su
XMB ib_su ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode
XMBT tail ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4, 0.25 uA detector tail
XMBD pd ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4, 0.25 uA for the dummies
XMPD pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode, fits at 1.6 V and ss_cold
XMPA vd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of 0.25 uA, always on
XMPB hy pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ other half, cut after release
XMPS vd run hy VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis switch, off once released

* dummies at 1/40 of Q1's density
XQD1 VSS VSS vd sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 62.5 nA each before release
XQD2 VSS VSS vd sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 62.5 nA each before release
XQD3 VSS VSS vd sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 62.5 nA each before release
XQD4 VSS VSS vd sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 62.5 nA each before release

* detector, o1 high once va is above vd
XMA la va tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works down to 0.45 V at ff_hot
XMC o1 vd tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA
XML la la VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMLO o1 la VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load

* hold and release
XMH1 hold o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMH2 hold o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMR1 run hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMR2 run hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter

* current-limited vg pull-down, for the zero state where the op-amp input is dead
XMPL vg hold pl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMPK pl ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 x XMB, 10 uA beats the idle op-amp output

.ends bgr_startup
