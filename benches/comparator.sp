* Comparator testbench

* Tighten reltol, because at the default 1e-3 the latch decides its 9 mV input
* wrongly. Gear avoids the trapezoidal ringing seen on the reset edges there.
.options method=gear reltol=1e-4

* supply
Vdd vdd 0 {vdd}
Vdut vdd vdd_dut 0

* test enable pin
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} 1272u {vdd} 1272.01u 0)
Ren en_src test_en 1k

* clock inverter, cclk high for the second 5 us of each 10 us
Vck clock_n 0 pwl(0 {vdd} 4.995u {vdd} 5u 0 9.995u 0 10u {vdd}) r=0
Xck_n cclk clock_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck_p cclk clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap tree impedance and VREF load
Vref ref_src 0 pwl(0 0.645 631u 0.645 632u 0.555)
Rref ref_src vref 150k
Cref vref 0 1p

* Ramp the overdrive from -3 mV to +3 mV in 0.1 mV steps a strobe, at 645 mV and
* then at 555 mV common mode.
Vtest test_src 0 pwl(0 0.648 25u 0.648 625u 0.642 631u 0.642 632u 0.558 665u 0.558 1265u 0.552)
Rtest test_src vtest 1k

* bias block, its other outputs loaded by their diodes
Xibias vdd 0 test_en ib_op ib_su ib_cmp ibias
Xop_d ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsu_d ib_su ib_su 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* device under test
Xdut vdd_dut 0 test_en vref vtest cclk ib_cmp cmp comparator

* logic input load
Xld_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xld_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set fail = 0

* check the operating point with the comparator off
echo "comparator operating point"
set opok = 0
op
if v(xdut.vsw) < 0.05
  if v(cmp) < 0.05
    if abs(v(vref) - 0.645) < 1e-3
      set opok = 1
    end
  end
end
if $opok = 0
  echo "error: operating point failed or comparator not off at t = 0"
  quit 1
end
let supply = v(vdd)
let off_op_na = i(vdut) * 1e9
set supply_v = "$&supply"
set off_op = "$&off_op_na"
destroy all

* find the trip point on both ramps
echo "comparator offset ramps"
save v(cclk) v(cmp) v(vref) v(vtest) i(vdut) v(xdut.vsw)
tran 100n 1300u
let half = $supply_v / 2
if v(xdut.vsw)[0] > 0.05
  echo "error: ramp transient did not start from the off state"
  set fail = 1
end
meas tran level_start645 find v(cmp) at=29u
meas tran level_end645 find v(cmp) at=629u
meas tran level_start555 find v(cmp) at=669u
meas tran level_end555 find v(cmp) at=1269u
if level_start645 > half
  set fail = 1
end
if level_end645 < half
  set fail = 1
end
if level_start555 > half
  set fail = 1
end
if level_end555 < half
  set fail = 1
end
if $fail = 1
  echo "error: a ramp did not cross the trip point"
end

* average the inputs of the first strobe deciding 1 and the one before it
meas tran flip645 when v(cmp)=$&half rise=1 from=20u to=630u
meas tran flip555 when v(cmp)=$&half rise=1 from=660u to=1270u
let strobe645 = 5u + 10u * floor((flip645 - 5u) / 10u)
let strobe555 = 5u + 10u * floor((flip555 - 5u) / 10u)
if flip645 - strobe645 > 1u
  echo "error: 645 mV ramp decision later than 1 us"
  set fail = 1
end
if flip555 - strobe555 > 1u
  echo "error: 555 mV ramp decision later than 1 us"
  set fail = 1
end
let input_diff = v(vref) - v(vtest)
let sample_at = strobe645 - 10n
meas tran above645 find input_diff at=$&sample_at
let sample_at = strobe645 - 10u - 10n
meas tran below645 find input_diff at=$&sample_at
let sample_at = strobe555 - 10n
meas tran above555 find input_diff at=$&sample_at
let sample_at = strobe555 - 10u - 10n
meas tran below555 find input_diff at=$&sample_at
let offset645 = (above645 + below645) / 2
let offset555 = (above555 + below555) / 2

* normal-mode current after the test enable falls
meas tran off_avg avg i(vdut) from=1290u to=1300u
set trip645_v = "$&offset645"
set trip555_v = "$&offset555"
let offset_mv_555 = offset555 * 1e3
let offset_mv_645 = offset645 * 1e3
let off_na = off_avg * 1e9
set offset555_mv = "$&offset_mv_555"
set offset645_mv = "$&offset_mv_645"
set off_tran = "$&off_na"
destroy all

* Strobe at 0.5 mV either side of the trip point just found, so that a mismatch
* sample is timed at the same overdrive as the nominal circuit. VREF is stepped
* 30 mV away and back 5 us before the strobes at 35 us and 105 us, as a tap
* switch would do in a search.
echo "comparator decisions at +/-0.5 mV overdrive"
let low555 = 0.555 - ($trip555_v) + 0.5m
let high555 = 0.555 - ($trip555_v) - 0.5m
let low645 = 0.645 - ($trip645_v) + 0.5m
let high645 = 0.645 - ($trip645_v) - 0.5m
alter @vref[pwl] = [ 0 0.555 26u 0.555 26.01u 0.525 30u 0.525 30.01u 0.555 51u 0.555 52u 0.645 96u 0.645 96.01u 0.675 100u 0.675 100.01u 0.645 ]
alter @vtest[pwl] = [ 0 $&low555 31u $&low555 31.1u $&high555 41u $&high555 41.1u $&low555 51u $&low555 52u $&low645 91u $&low645 91.1u $&high645 101u $&high645 101.1u $&low645 ]
save v(cclk) v(cmp) v(vref) v(vtest) v(ref_src) i(vdut) v(xdut.vsw) v(xdut.pre_ref) v(xdut.pre_test)
tran 100n 130u
let half = $supply_v / 2
if v(xdut.vsw)[0] > 0.05
  echo "error: decision transient did not start from the off state"
  set fail = 1
end

* check each decision just before the next strobe
compose check_at values 29u 39u 49u 89u 99u 109u
compose check_expect values 0 1 0 0 1 0
let n = 0
repeat 6
  let at_time = check_at[n]
  let expect = check_expect[n]
  meas tran level find v(cmp) at=$&at_time
  if abs(level - expect * 2 * half) > 0.4 * half
    echo "error: wrong decision at t = $&at_time s"
    set fail = 1
  end
  let n = n + 1
end

* time from cclk to cmp, both at half supply
meas tran d555_pos trig v(cclk) val=$&half td=34u rise=1 targ v(cmp) val=$&half td=34u rise=1
meas tran d555_neg trig v(cclk) val=$&half td=44u rise=1 targ v(cmp) val=$&half td=44u fall=1
meas tran d645_pos trig v(cclk) val=$&half td=94u rise=1 targ v(cmp) val=$&half td=94u rise=1
meas tran d645_neg trig v(cclk) val=$&half td=104u rise=1 targ v(cmp) val=$&half td=104u fall=1

* preamp gain from settled inputs before the strobes
let preamp_out = v(xdut.pre_test) - v(xdut.pre_ref)
let preamp_in = v(vref) - v(vtest)
meas tran out555_high find preamp_out at=34.99u
meas tran out555_low find preamp_out at=44.99u
meas tran in555_high find preamp_in at=34.99u
meas tran in555_low find preamp_in at=44.99u
meas tran out645_high find preamp_out at=94.99u
meas tran out645_low find preamp_out at=84.99u
meas tran in645_high find preamp_in at=94.99u
meas tran in645_low find preamp_in at=84.99u

* measure kickback on VREF, peak and left at the next strobe
let kick = abs(v(vref) - v(ref_src))
meas tran kick_peak max kick from=84u to=95.9u
meas tran kick_left1 find kick at=84.99u
meas tran kick_left2 find kick at=94.99u

* test-mode current while reset
meas tran on_avg avg i(vdut) from=120u to=124u
let decision_ns_555_pos = d555_pos * 1e9
let decision_ns_555_neg = d555_neg * 1e9
let decision_ns_645_pos = d645_pos * 1e9
let decision_ns_645_neg = d645_neg * 1e9
let decision_ns_555 = max(decision_ns_555_pos, decision_ns_555_neg)
let decision_ns_645 = max(decision_ns_645_pos, decision_ns_645_neg)
let kick_peak_mv = kick_peak * 1e3
let vref_err_uv = max(kick_left1, kick_left2) * 1e6
let on_ua = on_avg * 1e6
let preamp_gain_555 = (out555_high - out555_low) / (in555_high - in555_low)
let preamp_gain_645 = (out645_high - out645_low) / (in645_high - in645_low)
set decision555 = "$&decision_ns_555"
set decision645 = "$&decision_ns_645"
set decision555_pos = "$&decision_ns_555_pos"
set decision555_neg = "$&decision_ns_555_neg"
set decision645_pos = "$&decision_ns_645_pos"
set decision645_neg = "$&decision_ns_645_neg"
set kick_peak_v = "$&kick_peak_mv"
set vref_err_v = "$&vref_err_uv"
set on_current = "$&on_ua"
set gain555 = "$&preamp_gain_555"
set gain645 = "$&preamp_gain_645"
destroy all

* Hold the test enable low and sweep the test pin from 0 V to the supply. The
* transient starts from the same operating point as the first one.
echo "comparator isolation sweep"
alter @ven[pwl] = [ 0 0 1u 0 ]
alter @vref[pwl] = [ 0 0.645 1u 0.645 ]
alter @vtest[pwl] = [ 0 0.645 10u 0.645 60u 0 110u $supply_v 130u $supply_v ]
save v(vref) v(xdut.vsw) v(cmp)
tran 100n 130u
if v(xdut.vsw)[0] > 0.05
  echo "error: isolation transient did not start from the off state"
  set fail = 1
end
meas tran vref_high max v(vref) from=5u to=130u
meas tran vref_low min v(vref) from=5u to=130u
meas tran cmp_high max v(cmp) from=5u to=130u
if cmp_high > 0.1
  echo "error: cmp not held low with the test enable low"
  set fail = 1
end
let dvref_uv = (vref_high - vref_low) * 1e6

* print figures only if every check passed
if $fail = 0
  echo "decision_ns_555 = $decision555"
  echo "decision_ns_645 = $decision645"
  echo "decision_ns_555_pos = $decision555_pos"
  echo "decision_ns_555_neg = $decision555_neg"
  echo "decision_ns_645_pos = $decision645_pos"
  echo "decision_ns_645_neg = $decision645_neg"
  echo "offset_mv_555 = $offset555_mv"
  echo "offset_mv_645 = $offset645_mv"
  echo "preamp_gain_555 = $gain555"
  echo "preamp_gain_645 = $gain645"
  echo "kick_peak_mv = $kick_peak_v"
  echo "vref_err_uv = $vref_err_v"
  echo "on_ua = $on_current"
  echo "off_na = $off_tran"
  echo "off_op_na = $off_op"
  echo "dvref_uv = $&dvref_uv"
else
  echo "error: comparator bench failed, no figures printed"
  quit 1
end
.endc
.end
