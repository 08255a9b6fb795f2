* Trim search co-simulation

* Tester clock, TEST_EN and START
* START pulses are 1 us wide, 1 us after a falling clock edge, every 150 us.
vclk clk_a 0 PWL(0 0 4.999u 0 5u 1 9.999u 1 10u 0) r=0
vtest test_en_a 0 PWL(0 0 20u 0 20.001u 1)
vstart start_a 0 PWL(0 0 51u 0 51.001u 1 52u 1 52.001u 0 150u 0) r=0

* OTRIM for normal mode (code 5)
votrim3 otrim3_a 0 0
votrim2 otrim2_a 0 1
votrim1 otrim1_a 0 0
votrim0 otrim0_a 0 1

* Target in code units, changed 11 us before each START
vtarget target 0 PWL(0 0 40u 0 40.001u 9.7 190u 9.7 190.001u -1 340u -1 340.001u 20
+ 490u 20 490.001u 0.3 640u 0.3 640.001u 0.6 790u 0.6 790.001u 14.4 940u 14.4
+ 940.001u 14.6 1090u 14.6 1090.001u 7.2 1240u 7.2 1240.001u 5.8 1390u 5.8 1390.001u 2.45)

* Bridges into the logic
ain [clk_a test_en_a start_a otrim3_a otrim2_a otrim1_a otrim0_a]
+ [clk test_en start otrim3 otrim2 otrim1 otrim0] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.5

* Search logic
* d_cosim takes each vector MSB first: din[7] is the first node. The library
* path is relative, so ngspice must be run from the project root.
alogic [otrim3 otrim2 otrim1 otrim0 cmp start test_en clk]
+ [done strobe half code3 code2 code1 code0] trim_logic
.model trim_logic d_cosim simulation="build/cosim/trim_ctrl_cosim.so"

* Bridges out of the logic
aout [code3 code2 code1 code0 half strobe done]
+ [code3_a code2_a code1_a code0_a half_a strobe_a done_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1

* Comparator model
* The tap sits half a step below the code while half is low. The decision is
* latched 0.8 us after the strobe's rising edge and held until the next one.
bcode code_value 0 V = 8*v(code3_a) + 4*v(code2_a) + 2*v(code1_a) + v(code0_a)
btap tap 0 V = v(code_value) - 0.5*(1 - v(half_a))
babove above_a 0 V = v(tap) - v(target)
aabove [above_a] [above] bridge_compare
.model bridge_compare adc_bridge in_low=0 in_high=0
alatch above strobe NULL NULL cmp NULL latch
.model latch d_dff clk_delay=0.8u

.control
set num_threads=1
tran 1n 1550u 0 1u

* Check normal mode
let code_normal = -1
let half_normal = -1
meas tran code_normal find v(code_value) at=15u
meas tran half_normal find v(half_a) at=15u
let errors = 0
if abs(code_normal - 5) > 0.1 | half_normal < 0.9 | half_normal > 1.1
  let errors = errors + 1
end

* Check each search just before the next target
compose expected values 10 0 15 0 1 14 15 7 6 2
let case = 0
repeat 10
  let settled = 40e-6 + 150e-6 * (case + 1) - 1e-6
  let pulse = 51e-6 + 150e-6 * case
  let early = pulse + 10e-9
  let number = case + 1
  let code_found = -1
  let done_found = -1
  let done_early = -1
  let search_time = -1
  meas tran code_found find v(code_value) at=$&settled
  meas tran done_found find v(done_a) at=$&settled
  meas tran done_early find v(done_a) at=$&early
  meas tran search_time trig v(start_a) val=0.5 rise=$&number targ v(done_a) val=0.5 rise=$&number
  let wanted = expected[case]
  let search_us = search_time * 1e6
  echo case $&number: expected $&wanted got $&code_found with DONE $&done_found after $&search_us us
  if number > 1
    let done_fall = -1
    meas tran done_fall trig v(start_a) val=0.5 rise=$&number targ v(done_a) val=0.5 fall=$&case
    let fall_ns = done_fall * 1e9
    echo case $&number: DONE fell $&fall_ns ns after START
  end
  if abs(code_found - wanted) > 0.1 | done_found < 0.9 | done_early < 0 | done_early > 0.1
    let errors = errors + 1
  end
  if search_us < 0 | search_us > 120
    let errors = errors + 1
  end
  let case = case + 1
end
echo "search_errors = $&errors"
.endc

.end
