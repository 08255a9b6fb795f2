* Bandgap start-up
.subckt bgr_startup VDD VSS vg va ib_su run

* bias from ib_su
XMB ib_su ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode
XMBT tail ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4, 0.25 uA detector tail
XMBD1 pd ib_su bd VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two XMB units in series, 0.5 uA for the dummy, 16 um2 for a 2 % copy
XMBD2 bd ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower unit of the pair
XMPD pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode, fits at 1.6 V and ss_cold, 16 um2 for matching
XMPA vd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of 0.5 uA, always on, 8 um2 so the split matches to 2 %
XMPB hy pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ other half, cut after release
XMPS vd run hy VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis switch, off once released

* Run the dummy at 1/5 of Q1's working density. The release then falls near the peak of
* va - vt at every corner, where the spread of the release point moves va - vt least.
XQD1 VSS VSS vd sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 0.5 uA before release, 0.25 uA after

* detector, o1 high once va is above vd
XMA la va tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 4 works down to 0.45 V at ff_hot, 64 um2 keeps the pair's offset near 1 mV
XMC o1 vd tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMA
XML la la VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, 32 um2, since in weak inversion its mismatch reaches the input at full weight
XMLO o1 la VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XML

* hold and release
XMH1 hold o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMH2 hold o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMR1 run hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter
XMR2 run hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small inverter

* current-limited vg pull-down, for the zero state where the op-amp input is dead
XMPL vg hold pl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMPK pl ib_su VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 x XMB, 10 uA beats the idle op-amp output

.ends bgr_startup
