* Start-up release point against the core's own direction signal
.param tccode=4 ocode=8 rdrv=1k

* supplies, the core on its own source to read the branch current
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
XIBIAS vdd 0 te ib_op ib_su ib_cmp ibias
VTE te_s 0 0
RTE te_s te {rdrv}
XOPD ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMPD ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCORE vddc 0 vg va vt vb vref c0 c1 c2 c3 h tc0 tc1 tc2 bgr_core
XSTART vdd 0 vgs va ib_su run bgr_startup
RVGS vgs 0 1meg

* static code pins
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

* mirror gate forced, from zero current up past the working point
VG vg 0 {vdd}
.option itl2=500
.csparam vstart={vdd-0.9}
.csparam vstop={vdd-1.5}
.csparam vhalf={vdd/2}

.control
* Sweep the gate coarsely to find the release and the working point. The sweep starts at
* VDD - 0.9 V, below the release current at every corner.
dc VG $&vstart $&vstop -10m
let ibr = -i(vddc)/3*1e6
let dv = (v(va) - v(vt))*1000
meas dc vg_coarse when v(run)=$&vhalf cross=1
meas dc vg_work when dv=0 cross=last
meas dc i_work find ibr at=vg_work
meas dc dv_peak_mv max dv

* Sweep again in 1 mV steps from 20 mV of gate above the coarse release, outside the detector's
* hysteresis, so that the first point cannot land in the released state. Run on to the working
* point, because a coarse step can jump to the released state early, while the fine steps follow
* the unreleased state to its real end (10.5 mV later in one draw at ss_cold).
let fine_start = vg_coarse + 0.02
let fine_stop = vg_work + 0.002
dc VG $&fine_start $&fine_stop -1m
let ibr = -i(vddc)/3*1e6
let dv = (v(va) - v(vt))*1000

* release where the detector's output really flips, its own offset included
meas dc vg_release when v(run)=$&vhalf cross=1
meas dc i_release find ibr at=vg_release
meas dc dv_release_mv find dv at=vg_release
meas dc va_release find v(va) at=vg_release
let release_fraction = i_release/dc1.i_work
echo "release_fraction = $&release_fraction"
.endc
.end
