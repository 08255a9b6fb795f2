* Start-up of VREF and the bias current
.param tccode=4 ocode=8 rdrv=1k
.param tramp=10u dip=0 ileak=5n
* Stop 100 us after the last supply step, twice the settling limit
.param tdip={tramp+150u}
.param vlow={dip > 0.5 ? 1.0 : vdd}
.param tlast={dip > 0.5 ? tdip+22u : tramp}
.param tend={tlast+100u}
.include spice/keiro_vref.spice

* supply ramp from 0 V, then an optional dip to 1.0 V
VSUP sup 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vlow} {tdip+21u} {vlow} {tdip+22u} {vdd} {tend} {vdd})
RSUP sup vdd 1
.include benches/normal_pins.inc

* Sink 5 nA from the bias block's vgn to VSS at every corner. The block's own devices leak
* too little to hold its zero-current state in simulation, so without this load it can start
* by itself and a dead start-up would pass. On silicon, junction leakage at 100 C can hold the
* zero state, and 5 nA (0.5 % of the 1 uA branch) bounds it. The sink fades below 50 mV.
BLEAK xdut.xibias.vgn 0 i = {ileak}*(1 - exp(-v(xdut.xibias.vgn)/0.025))

* Steps of up to 1 us, with the settling times read between points
.tran 50n {tend} 0 1u uic
.csparam tend={tend}
.csparam tlast={tlast}

.control
save v(vref) v(xdut.xibias.nres) v(sup)
run

wrdata startup.dat v(vref) v(xdut.xibias.nres) v(sup)

* fail a run that stopped early
let tstop = time[length(time)-1]
let tshould = tend
if tstop < tshould*0.999
  echo "startup: transient stopped at $&tstop s"
  quit 1
end
let index = vector(length(time))
let last = length(time) - 1

* last exit of VREF from 1 % of its end value
let vr = v(vref)
let vr_end = vr[last]
let out_vr = abs(vr - vr_end) - 0.01*vr_end
let k = vecmax((out_vr gt 0) * index)
let settle = time[k] + (time[k+1] - time[k])*out_vr[k]/(out_vr[k] - out_vr[k+1])
let settle_us = settle*1e6
let late_us = (settle - tlast)*1e6
if late_us < 0
  let late_us = 0
end

* last exit of the beta-multiplier voltage from 5 % of its end value
let vn = v(xdut.xibias.nres)
let vn_end = vn[last]
let out_vn = abs(vn - vn_end) - 0.05*vn_end
let j = vecmax((out_vn gt 0) * index)
let ibias_us = (time[j] + (time[j+1] - time[j])*out_vn[j]/(out_vn[j] - out_vn[j+1]))*1e6

* print only if VREF ends in the trim window at code 8 and the bias runs
* The bias current is estimated as v(nres) over the resistor's typical 52 kOhm.
let vref_mv = vr_end*1000
let ib_est_ua = vn_end/52e3*1e6
if abs(vref_mv - 603) < 45 and abs(ib_est_ua - 1) < 0.4
  echo "settle_us = $&settle_us"
  echo "late_us = $&late_us"
  echo "ibias_us = $&ibias_us"
  echo "vref_end_mv = $&vref_mv"
  echo "ib_est_ua = $&ib_est_ua"
else
  echo "startup: no figure, VREF ends at $&vref_mv mV and the bias near $&ib_est_ua uA"
end
.endc
.end
