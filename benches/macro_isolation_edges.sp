* VREF against edges on the test pin of the extracted macro in normal mode
.param tccode=4 ocode=8 rdrv=1k
.param tedge=10n tperiod=2u tfirst=2u tend=10u

* supply through 1 Ohm
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* tester pins through their drivers, TEST_EN, START and CLK held low
VTE te_s 0 0
RTE te_s te {rdrv}
VST st_s 0 0
RST st_s start {rdrv}
VCK ck_s 0 0
RCK ck_s clk {rdrv}
VTS vts 0 0.6
RTS vts vtest {rdrv}

* TCTRIM and OTRIM
VTC0 tc0_s 0 {vdd*(floor(tccode/1)-2*floor(tccode/2))}
VTC1 tc1_s 0 {vdd*(floor(tccode/2)-2*floor(tccode/4))}
VTC2 tc2_s 0 {vdd*(floor(tccode/4)-2*floor(tccode/8))}
RTC0 tc0_s tc0 {rdrv}
RTC1 tc1_s tc1 {rdrv}
RTC2 tc2_s tc2 {rdrv}
VOT0 ot0_s 0 {vdd*(floor(ocode/1)-2*floor(ocode/2))}
VOT1 ot1_s 0 {vdd*(floor(ocode/2)-2*floor(ocode/4))}
VOT2 ot2_s 0 {vdd*(floor(ocode/4)-2*floor(ocode/8))}
VOT3 ot3_s 0 {vdd*(floor(ocode/8)-2*floor(ocode/16))}
ROT0 ot0_s ot0 {rdrv}
ROT1 ot1_s ot1 {rdrv}
ROT2 ot2_s ot2 {rdrv}
ROT3 ot3_s ot3 {rdrv}

* macro
XDUT vdd 0 clk te start vtest ot0 ot1 ot2 ot3 tc0 tc1 tc2 vref code0 code1 code2 code3 done keiro_vref_macro

* VREF load, a CMOS input and 1 pF
CL vref 0 1p
XLN lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output loads, a tester input each
CC0 code0 0 10f
CC1 code1 0 10f
CC2 code2 0 10f
CC3 code3 0 10f
CD done 0 10f

* Start Newton near the working point, as benches/nodeset.inc does for the schematic
.nodeset v(xdut.vg)={vdd-1.28} v(xdut.va)=0.7 v(xdut.vt)=0.7 v(xdut.vb)=0.7
+ v(xdut.run)={vdd} v(xdut.xstart.hold)=0
+ v(xdut.xibias.vgn)=0.53 v(xdut.xibias.vgp)={vdd-0.77}
+ v(xdut.xopamp.n1)={vdd-0.64} v(xdut.xopamp.n1d)={vdd-0.6}

* Tighten reltol to 1e-5, as benches/isolation_edges.sp does, because the transient's own
* error at 1e-4 is larger than the coupling.
.option itl1=500 itl2=500 reltol=1e-5
.csparam vtop={vdd}
.csparam tedge={tedge}
.csparam tperiod={tperiod}
.csparam tfirst={tfirst}
.csparam tend={tend}

.control
save v(vref) v(vtest)

* square wave on the test pin, 0 V to the supply through its 1 kOhm
let thigh = tperiod/2 - tedge
alter @vts[pulse] = [ 0 $&vtop $&tfirst $&tedge $&tedge $&thigh $&tperiod ]
tran 1n $&tend 0 2n

* fail a run that stopped early
let tstop = time[length(time)-1]
if tstop < tend*0.999
  echo "macro_isolation_edges: transient stopped at $&tstop s"
  quit 1
end

* settled VREF over the last microsecond before the first edge
let tsettle = tfirst - 1u
meas tran vref_settled avg v(vref) from=$&tsettle to=$&tfirst
meas tran vref_high max v(vref) from=$&tfirst to=$&tend
meas tran vref_low min v(vref) from=$&tfirst to=$&tend
meas tran vtest_high max v(vtest) from=$&tfirst to=$&tend
let up_uv = (vref_high - vref_settled)*1e6
let down_uv = (vref_settled - vref_low)*1e6
let dvref_uv = up_uv
if down_uv > up_uv
  let dvref_uv = down_uv
end
let vref_mv = vref_settled*1000
echo "dvref_uv = $&dvref_uv"
echo "vref_mv = $&vref_mv"
echo "vtest_high_v = $&vtest_high"
.endc
.end
