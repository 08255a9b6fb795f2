* Operating point of the core, its mirror and its tree switches
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 {vdd}
.include benches/normal_pins.inc
.include benches/nodeset.inc
.option itl1=500

* replica switch halves, each set to the highest tap voltage its tree passes
VR1 r1top 0 0.7
VR2 rotop 0 0.6
XRN1 r1top vdd r1top 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP1 r1top 0 r1top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2 rotop vdd rotop 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP2 rotop 0 rotop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let r1_tap_top = v(xdut.vb)
let rout_tap_top = v(xdut.xcore.rout_t31)
alter VR1 dc = $&r1_tap_top
alter VR2 dc = $&rout_tap_top
op
let vg = v(xdut.vg)
let vsg_m1 = v(vdd) - v(xdut.vg)
let vsd_m1 = v(vdd) - v(xdut.xcore.s1)
let vsd_m1c = v(xdut.xcore.s1) - v(xdut.va)
let vsd_m3c = v(xdut.xcore.s3) - v(xdut.xcore.rout_top)
let ov_r1_n = v(vdd) - v(r1top) - @m.xrn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov_r1_p = v(r1top) - abs(@m.xrp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov_rout_n = v(vdd) - v(rotop) - @m.xrn2.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov_rout_p = v(rotop) - abs(@m.xrp2.msky130_fd_pr__pfet_01v8_lvt[vth])
let r1_tap_top = v(r1top)
let rout_tap_top = v(rotop)
let ov_r1_best = max(ov_r1_n, ov_r1_p)
let ov_rout_best = max(ov_rout_n, ov_rout_p)
print vg vsg_m1 vsd_m1 vsd_m1c vsd_m3c r1_tap_top rout_tap_top ov_r1_n ov_r1_p ov_rout_n ov_rout_p ov_r1_best ov_rout_best
.endc
.end
