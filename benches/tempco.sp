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
dc temp -30 100 5
wrdata tempco.dat v(vref)
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vavg = mean(v(vref))
let box_ppm = (vmax - vmin)/vavg/130*1e6
let vref_cold_mv = v(vref)[0]*1000
let vref_hot_mv = v(vref)[length(v(vref))-1]*1000
let vref_max_mv = vmax*1000
let vref_min_mv = vmin*1000
echo "box_ppm = $&box_ppm"
echo "vref_cold_mv = $&vref_cold_mv"
echo "vref_hot_mv = $&vref_hot_mv"
echo "vref_max_mv = $&vref_max_mv"
echo "vref_min_mv = $&vref_min_mv"
.endc
.end
