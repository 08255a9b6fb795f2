* Op-amp open-loop gain and supply sensitivity
.param tccode=4 ocode=8 rdrv=1k

* Supply, shared with the closed-loop copy. The DC value serves the operating point and the
* AC runs, the ramp the start-up that finds the copy's operating-point guesses.
VDD vdd 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})

* Closed-loop copy of the macro. Its va and vg set the common mode and the output level
* of the op-amp under test, so that each corner, supply and temperature is measured at
* its own operating point.
.include spice/keiro_vref.spice
.include benches/normal_pins.inc

* Operating-point guesses of the copy, replaced by the end state of a start-up run before the
* DC solution. The fixed guesses of benches/nodeset.inc found no DC point in 2 of 100 mismatch
* draws at tt.
.param g_vg={vdd-1.28} g_va=0.7 g_vt=0.7 g_vb=0.7 g_vgn=0.53 g_vgp={vdd-0.77}
+ g_n1={vdd-0.64} g_n1d={vdd-0.6}
.nodeset v(xdut.vg)={g_vg} v(xdut.va)={g_va} v(xdut.vt)={g_vt} v(xdut.vb)={g_vb}
+ v(xdut.run)={vdd} v(xdut.xstart.hold)=0
+ v(xdut.xibias.vgn)={g_vgn} v(xdut.xibias.vgp)={g_vgp}
+ v(xdut.xopamp.n1)={g_n1} v(xdut.xopamp.n1d)={g_n1d}
* The open-loop op-amp under test starts from the copy's op-amp too. Without these guesses its
* servoed DC point was not found in 2 of 64 mismatch draws at tt.
.nodeset v(out)={g_vg} v(inp)={g_va} v(inn)={g_va} v(lp)=0 v(err)=0
+ v(xopamp.n1)={g_n1} v(xopamp.n1d)={g_n1d}
.option itl1=500

* bias and hold pin of the op-amp under test
XIBIAS vdd 0 te ib_op ib_su ib_cmp ibias
XSUD ib_su ib_su 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMPD ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VRUN run_s 0 {vdd}
RRUN run_s run {rdrv}

* Inputs at va, output held at vg by a slow servo on inp. Both sources start near the
* tt point and are moved to the copy's own va and vg before the measurement.
VCM cm 0 dc 0.7 ac 0
RCM cm inn 20k
VTG tgt 0 {vdd-1.28}
EERR err 0 out tgt 1
RSV err lp 1g
CSV lp 0 1
ESV inp_s cm lp 0 -1
VIN inp inp_s dc 0 ac 1
XOPAMP vdd 0 inp inn out ib_op run opamp

* load, the mirror gates on vg
CLOAD out 0 10p

.control
* start the copy up from a dead supply
save v(xdut.vg) v(xdut.va) v(xdut.vt) v(xdut.vb) v(vref) v(xdut.xibias.vgn) v(xdut.xibias.vgp)
+ v(xdut.xopamp.n1) v(xdut.xopamp.n1d)
tran 50n 100u uic
let last = length(time) - 1

* take the guesses from its end state
let guess = v(xdut.vg)[last]
alterparam g_vg = $&guess
let guess = v(xdut.va)[last]
alterparam g_va = $&guess
let guess = v(xdut.vt)[last]
alterparam g_vt = $&guess
let guess = v(xdut.vb)[last]
alterparam g_vb = $&guess
let guess = v(xdut.xibias.vgn)[last]
alterparam g_vgn = $&guess
let guess = v(xdut.xibias.vgp)[last]
alterparam g_vgp = $&guess
let guess = v(xdut.xopamp.n1)[last]
alterparam g_n1 = $&guess
let guess = v(xdut.xopamp.n1d)[last]
alterparam g_n1d = $&guess
reset

* operating point of the closed loop
save all
op
let va_loop = v(xdut.va)
let vg_loop = v(xdut.vg)
let vref_loop = v(vref)
if vref_loop < 0.5 or vref_loop > 0.7
  echo "opamp: closed-loop copy not at its working point, vref at $&vref_loop V"
  quit 1
end
echo "va_v = $&va_loop"
echo "vg_v = $&vg_loop"

* open-loop op-amp at that point
alter VCM dc = $&va_loop
alter VTG dc = $&vg_loop
op
let vout_op = v(out)
echo "vout_v = $&vout_op"
let offset_mv = (v(inp) - v(inn))*1000
echo "offset_mv = $&offset_mv"

* differential gain
ac dec 10 1 100meg
let adb = db(v(out))
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0
set a0_keep = "$&a0_db"

* supply to output, referred to the input
alter VIN acmag=0
alter VDD acmag=1
ac dec 10 1 100meg
let sdb = db(v(out))
meas ac s0_db find sdb at=10
let supply_mv_per_v = 1000*10^((s0_db - $a0_keep)/20)
echo "supply_mv_per_v = $&supply_mv_per_v"
.endc
.end
