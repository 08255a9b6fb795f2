* Output tap settling of the bandgap core after a code step
.param tccode=4 rdrv=1k tstep=2u tend=6u vgw=0.5 band=0.5m

* supply and mirror gate
* The gate source stands for the op-amp's output. Its level is found below, where va
* equals vt, so that the mirror carries its working current at this corner.
VDD vdd 0 {vdd}
VG vg_s 0 {vgw}
RG vg_s vg {rdrv}

* TC pins
VTC0 tc0_s 0 {vdd*(floor(tccode/1)-2*floor(tccode/2))}
VTC1 tc1_s 0 {vdd*(floor(tccode/2)-2*floor(tccode/4))}
VTC2 tc2_s 0 {vdd*(floor(tccode/4)-2*floor(tccode/8))}
RTC0 tc0_s tc0 {rdrv}
RTC1 tc1_s tc1 {rdrv}
RTC2 tc2_s tc2 {rdrv}

* output code from 7 to 8 at tstep, every bit moving, half-step bit high
VC0 c0_s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} 0)
VC1 c1_s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} 0)
VC2 c2_s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} 0)
VC3 c3_s 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
VH h_s 0 {vdd}
RC0 c0_s c0 {rdrv}
RC1 c1_s c1 {rdrv}
RC2 c2_s c2 {rdrv}
RC3 c3_s c3 {rdrv}
RH h_s h {rdrv}

* core
XDUT vdd 0 vg va vt vb vref c0 c1 c2 c3 h tc0 tc1 tc2 bgr_core

* Next stage on va and vt: the op-amp's input pair, as in the macro (inp on vt, inn on va), with
* the 1 uA that the bias block gives it. Its output is left free, since the gate source above
* stands for it.
.include spice/opamp.spice
IOA vdd oa_ib 1u
XOA vdd 0 vt va oa_out oa_ib vdd opamp

* VREF load, a CMOS input and 1 pF
CL vref 0 1p
XLN lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The comparator in test mode, as during a search: the test mux on and the preamp's input
* pair on VREF, with the comparator's 1 uA bias and its clock low between strobes.
.include spice/comparator.spice
VTEN ten_s 0 {vdd}
RTEN ten_s ten {rdrv}
VVT vtest_s 0 0.6
RVT vtest_s vtest 1k
VCK ck_s 0 0
RCK ck_s cclk {rdrv}
ICMP cmp_ib 0 1u
XCMP vdd 0 ten vref vtest cclk cmp_ib cmp comparator
CWVREF vref 0 40f

.csparam vgmax={vdd-0.3}
.csparam tstep={tstep}
.csparam tend={tend}
.csparam band={band}

.control
* find the working gate level
dc VG 0.05 $&vgmax 2m
meas dc vg_work find v(vg) when v(vt)=v(va) cross=1
if vg_work < 0.05
  echo "core_step: no gate level where va equals vt"
  quit 1
end
echo "vg_v = $&vg_work"
alter VG dc = $&vg_work

* step the code and time the tap
tran 1n $&tend
let tstop = time[length(time)-1]
if tstop < tend*0.999
  echo "core_step: transient stopped at $&tstop s"
  quit 1
end
let last = length(time) - 1
let index = vector(length(time))
let vr = v(vref)
let vr_end = vr[last]
meas tran vr_before find v(vref) at=$&tstep
let step_mv = (vr_end - vr_before)*1000
let out_band = abs(vr - vr_end) - band
let k = vecmax((out_band gt 0) * index)
let settle_ns = (time[k+1] - tstep)*1e9
let va_mv = v(va)[last]*1000
let vt_mv = v(vt)[last]*1000
echo "va_mv = $&va_mv"
echo "vt_mv = $&vt_mv"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
