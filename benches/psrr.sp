* Supply rejection of VREF
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 dc {vdd} ac 1
.include benches/normal_pins.inc
.include benches/nodeset.inc
.option itl1=500

.control
op
let vref_mv = v(vref)*1000
echo "vref_mv = $&vref_mv"
ac dec 10 1 10meg
let rej = -db(v(vref))
wrdata psrr.dat rej
meas ac dc_db find rej at=10
meas ac f1meg_db find rej at=1meg
meas ac worst_db min rej
.endc
.end
