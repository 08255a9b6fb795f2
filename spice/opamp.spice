* Two-stage Miller op-amp
.subckt opamp VDD VSS inp inn out ib run

* bias reference and tail
XMB ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode, L 2 for mirror accuracy
XMT tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA tail, Vdsat near 0.1 V leaves room at 0.56 V input

* input pair
XM1 n1d inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ WL 160 um2 for offset sigma under 0.8 mV
XM2 n1 inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ WL 160 um2 for offset sigma under 0.8 mV

* first-stage load
XM3 n1d n1d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps n1 near VDD - 0.7 V, WL 64 um2 holds the load share of the offset
XM4 n1 n1d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM3

* hold, second stage off until the core runs
XMH n1 run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ standard Vth and long L, off-state leakage into n1 stays far below the 0.5 uA branch

* second stage
XM5 out n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 x XM4 at 4 uA, no systematic offset
XM6 out ib VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=8 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 4 uA sink, L 8 for output resistance at the low vg of 1.6 V and -30 C, W 52 keeps the systematic offset near 0.28 mV as 32/4 did

* Miller compensation
XRZ out nz VSS sky130_fd_pr__res_high_po w=1.41 l=28.7 $ about 6.9 kOhm, zero moved to the left half plane, kit width 1.41 um
XCC1 nz n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four 30 um plates, 7 pF, set the loop UGF near 300 kHz
XCC2 nz n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 nz n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 nz n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends opamp
