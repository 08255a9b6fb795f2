* Supply current in normal mode
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 pwl(0 0 10u {vdd})
.include benches/normal_pins.inc

.control
tran 50n 200u uic
meas tran idd_avg avg i(vdd) from=150u to=200u
meas tran vref_end avg v(vref) from=190u to=200u
let idd_ua = -idd_avg*1e6
let vref_mv = vref_end*1000
if vref_end < 0.555 or vref_end > 0.65
  echo "idd: VREF ended outside the trim window, at" $&vref_mv mV
  quit 1
end
echo "idd_ua = $&idd_ua"
.endc
.end
