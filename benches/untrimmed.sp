* Untrimmed VREF at the middle code
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 {vdd}
.include benches/normal_pins.inc
.include benches/nodeset.inc
.option itl1=500

.control
op
let vref_mv = v(vref)*1000
echo "vref_mv = $&vref_mv"
echo "vg_v = $&v(xdut.vg)"
.endc
.end
