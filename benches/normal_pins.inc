* Normal-mode pins, macro instance and VREF load
* Needs nodes vdd and 0, and the parameters tccode, ocode and rdrv.

* static pins through their drivers
VTE te_s 0 0
RTE te_s te {rdrv}
VTS vts 0 0.6
RTS vts vtest 1k
VCK ck_s 0 0
RCK ck_s cclk {rdrv}
VTC0 tc0_s 0 {vdd*(floor(tccode/1)-2*floor(tccode/2))}
VTC1 tc1_s 0 {vdd*(floor(tccode/2)-2*floor(tccode/4))}
VTC2 tc2_s 0 {vdd*(floor(tccode/4)-2*floor(tccode/8))}
RTC0 tc0_s tc0 {rdrv}
RTC1 tc1_s tc1 {rdrv}
RTC2 tc2_s tc2 {rdrv}
VC0 c0_s 0 {vdd*(floor(ocode/1)-2*floor(ocode/2))}
VC1 c1_s 0 {vdd*(floor(ocode/2)-2*floor(ocode/4))}
VC2 c2_s 0 {vdd*(floor(ocode/4)-2*floor(ocode/8))}
VC3 c3_s 0 {vdd*(floor(ocode/8)-2*floor(ocode/16))}
VH h_s 0 {vdd}
RC0 c0_s c0 {rdrv}
RC1 c1_s c1 {rdrv}
RC2 c2_s c2 {rdrv}
RC3 c3_s c3 {rdrv}
RH h_s h {rdrv}

* macro
XDUT vdd 0 te vtest tc0 tc1 tc2 c0 c1 c2 c3 h cclk cmp vref keiro_vref

* VREF load, a CMOS input and 1 pF
CL vref 0 1p
XLN lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN cmp_lo cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP cmp_lo cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
