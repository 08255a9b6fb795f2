* VREF against the test pin in normal mode
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 {vdd}
.include benches/normal_pins.inc
.include benches/nodeset.inc
.option itl1=500 itl2=500

* Steps of 0.1 V, since VREF moves smoothly with the test pin when the mux is off
.dc VTS 0 {vdd} 0.1

.control
run
let dvref_uv = (vecmax(v(vref)) - vecmin(v(vref)))*1e6
let vref_mv = mean(v(vref))*1000
echo "dvref_uv = $&dvref_uv"
echo "vref_mv = $&vref_mv"
.endc
.end
