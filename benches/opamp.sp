* Op-amp open-loop gain and supply sensitivity
.param vcm=0.75 vout={vdd-1.3} rdrv=1k

* supply, bias and hold pin
VDD vdd 0 dc {vdd} ac 0
XIBIAS vdd 0 te ib_op ib_su ib_cmp ibias
VTE te_s 0 0
RTE te_s te {rdrv}
XSUD ib_su ib_su 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMPD ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VRUN run_s 0 {vdd}
RRUN run_s run {rdrv}

* inputs at VBE, output held at the vg level by a slow servo on inp
VCM cm 0 dc {vcm} ac 0
RCM cm inn 20k
VTG tgt 0 {vout}
EERR err 0 out tgt 1
RSV err lp 1g
CSV lp 0 1
ESV inp_s cm lp 0 -0.05
VIN inp inp_s dc 0 ac 1
XOPAMP vdd 0 inp inn out ib_op run opamp

* load, the mirror gates on vg
CLOAD out 0 10p

.control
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
