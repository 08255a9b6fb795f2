* Bias reference start-up

* ramp the supply from 0 V in 10 us
Vramp ramp 0 pwl(0 0 10u {vdd})
Rsupply ramp vdd 1

* hold test enable low
Vtest_en test_en_drive 0 0
Rtest_en test_en_drive test_en 10k

Xibias vdd 0 test_en ib_op ib_su ib_cmp ibias

* load the outputs with the op-amp and start-up bias diodes
Vop_sense ib_op op_diode 0
Xop_diode op_diode op_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsu_sense ib_su su_diode 0
Xsu_diode su_diode su_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the comparator output through a header drop of up to 0.1 V
Rheader vdd cmp_supply 75k
Vcmp_sense cmp_diode ib_cmp 0
Xcmp_diode cmp_diode cmp_diode cmp_supply cmp_supply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(xibias.nres) i(Vop_sense)

* start from the zero-current state, with no operating point
tran 20n 150u uic

* fail a run that stopped early
let time_end = time[length(time) - 1]
if time_end < 149.9u
  echo "error: transient stopped at $&time_end s"
  quit 1
end

* find the last exit from the 5% band around the final v(nres)
let vres = v(xibias.nres)
let last = length(vres) - 1
let vres_end = vres[last]
let outside = abs(vres - vres_end) - 0.05 * abs(vres_end)
let index = vector(length(vres))
let last_out = vecmax((outside gt 0) * index)
let t0 = time[last_out]
let t1 = time[last_out + 1]
let e0 = outside[last_out]
let e1 = outside[last_out + 1]
let ibias_us = 1e6 * (t0 + (t1 - t0) * e0 / (e0 - e1))

* take the final ib_op current from its load diode
let ib_ua = 1e6 * i(Vop_sense)[last]

* print only when the core has started, 1 uA within 40%
if (ib_ua > 0.6) & (ib_ua < 1.4)
  print ibias_us
  print ib_ua
else
  echo "ibias: no figure, ib_op ends at $&ib_ua uA, outside 0.6 uA to 1.4 uA"
end
.endc

.end
