* Loop gain of the bandgap op-amp, broken at vg
.param tccode=4 ocode=8
.param rdrv=1k

* Supply. The DC value serves the operating point and the AC runs, the ramp the
* start-up that finds the operating-point guesses.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* static pins
VTE te_s 0 0
RTE te_s te {rdrv}
VTS vts 0 0.6
RTS vts vtest 1k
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
VCK ck_s 0 0
RC0 c0_s c0 {rdrv}
RC1 c1_s c1 {rdrv}
RC2 c2_s c2 {rdrv}
RC3 c3_s c3 {rdrv}
RH h_s h {rdrv}
RCK ck_s cclk {rdrv}

* macro blocks as in keiro_vref, with vg opened between op-amp and mirror, and the
* wire loads of spice/keiro_vref.spice
XIBIAS vdd 0 te ib_op ib_su ib_cmp ibias
XOPAMP vdd 0 vt va vga ib_op run opamp
XCORE vdd 0 vg va vt vb vref c0 c1 c2 c3 h tc0 tc1 tc2 bgr_core
XSTART vdd 0 vg va ib_su run bgr_startup
XCMP vdd 0 te vref vtest cclk ib_cmp cmp comparator
CWVG vg 0 90f
CWVA va 0 100f
CWVT vt 0 100f
CWVREF vref 0 40f
CWIBOP ib_op 0 55f
CWIBSU ib_su 0 55f
CWIBCMP ib_cmp 0 30f
CWRUN run 0 15f

* Operating-point guesses, replaced by the end state of a start-up run before the DC
* solution. A fixed guess of va = 0.7 V lies on the start-up detector's threshold at
* -30 C, and Newton then found no point at ss, 2.0 V and -30 C. The detector output
* xstart.o1 is left unguessed, because a guess there made Newton fail even at the exact point.
.param g_vg={vdd-1.3} g_va=0.8 g_vt=0.8 g_vb=0.8 g_vgn=0.55 g_vgp={vdd-0.8}
+ g_n1={vdd-0.7} g_n1d={vdd-0.65}
.nodeset v(vg)={g_vg} v(vga)={g_vg} v(va)={g_va} v(vt)={g_vt} v(vb)={g_vb}
+ v(run)={vdd} v(xstart.hold)=0
+ v(xibias.vgn)={g_vgn} v(xibias.vgp)={g_vgp}
+ v(xopamp.n1)={g_n1} v(xopamp.n1d)={g_n1d}
.option itl1=500

* break, Middlebrook's voltage and current injection
VINJ vg vga dc 0 ac 1
IINJ 0 vg dc 0 ac 0

* VREF load, CMOS input and 1 pF
CL vref 0 1p
XLN lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CMP_LOAD cmp 0 5f

.control
set noaskquit

* start up from a dead supply
save v(vg) v(va) v(vt) v(vb) v(vref) v(xibias.vgn) v(xibias.vgp) v(xopamp.n1) v(xopamp.n1d)
tran 50n 100u uic
let last = length(time) - 1
let vref_tran = v(vref)[last]
echo "loop: start-up run ends with vref at $&vref_tran V"

* take the guesses from its end state
let guess = v(vg)[last]
alterparam g_vg = $&guess
let guess = v(va)[last]
alterparam g_va = $&guess
let guess = v(vt)[last]
alterparam g_vt = $&guess
let guess = v(vb)[last]
alterparam g_vb = $&guess
let guess = v(xibias.vgn)[last]
alterparam g_vgn = $&guess
let guess = v(xibias.vgp)[last]
alterparam g_vgp = $&guess
let guess = v(xopamp.n1)[last]
alterparam g_n1 = $&guess
let guess = v(xopamp.n1d)[last]
alterparam g_n1d = $&guess
reset

* DC solution
save all
op
if v(vref) < 0.5 or v(vref) > 0.7
  echo "loop: core not at its working point, vref =" $&v(vref)
  quit 1
end

* voltage injection
ac dec 40 100 100meg
let tv = -v(vga)/v(vg)

* current injection
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 40 100 100meg
let ti = i(vinj)/(1 - i(vinj))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
wrdata loop.dat tl_db tl_ph
meas ac ugf_hz when tl_db=0 fall=1
meas ac ph_ugf find tl_ph at=ugf_hz
meas ac dc_db find tl_db at=100
let pm = 180 + ph_ugf
let ugf = ugf_hz/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
echo "loop_dc_db = $&dc_db"
.endc
.end
