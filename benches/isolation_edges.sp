* VREF against edges on the test pin in normal mode
.param tccode=4 ocode=8 rdrv=1k
.param tedge=10n tperiod=2u tfirst=2u tend=10u
.include spice/keiro_vref.spice
VDD vdd 0 {vdd}
.include benches/normal_pins.inc
.include benches/nodeset.inc
* Tighten reltol to 1e-5. At 1e-4 the transient's own error read 7 uV at tt, where the coupling
* is 0.1 uV.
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
  echo "isolation_edges: transient stopped at $&tstop s"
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
