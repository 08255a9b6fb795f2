* VREF drift from -30 C to 100 C
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 {vdd}
.include benches/normal_pins.inc
.include benches/nodeset.inc
* Tighten reltol to 1e-5. At the configured 1e-4 each temperature's operating point may land
* anywhere within about 60 uV, which put steps into the curve and moved the box figure by 0.3 ppm/C.
.option itl1=500 itl2=500 reltol=1e-5

.control
save v(vref)

* Sweep out from 25 C in two legs, each point starting from its neighbour. A single sweep from
* -30 C starts far from the guesses and needed gmin and source stepping at many points.
dc temp 25 -30 -5
let cold = v(vref)
wrdata tempco_cold.dat v(vref)
dc temp 25 100 5
let hot = v(vref)
wrdata tempco_hot.dat v(vref)

* box over both legs, 25 C counted once
let cold = dc1.cold
let vmax = vecmax(cold)
let vmin = vecmin(cold)
if vecmax(hot) > vmax
  let vmax = vecmax(hot)
end
if vecmin(hot) < vmin
  let vmin = vecmin(hot)
end
let vavg = (mean(cold)*length(cold) + mean(hot)*length(hot) - hot[0])/(length(cold) + length(hot) - 1)
let box_ppm = (vmax - vmin)/vavg/130*1e6
let vref_cold_mv = cold[length(cold)-1]*1000
let vref_hot_mv = hot[length(hot)-1]*1000
let vref_max_mv = vmax*1000
let vref_min_mv = vmin*1000
echo "box_ppm = $&box_ppm"
echo "vref_cold_mv = $&vref_cold_mv"
echo "vref_hot_mv = $&vref_hot_mv"
echo "vref_max_mv = $&vref_max_mv"
echo "vref_min_mv = $&vref_min_mv"
.endc
.end
