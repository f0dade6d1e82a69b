lifecap wake-up from power-down to the first CDS pair that agrees with its biased repeat
.include $ROOT/cells/lifecap_top.spice
.include $ROOT/benches/cosim/lifecap_sequencer.spice

* bench supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vref1_source vref1_bench 0 {vref1}
rvref1 vref1_bench vref1 100
vcm_source vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100

* tester pin
rpin pin_out pin 1k
cpin pin 0 20p

* tester controls, 1 ns edges behind 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
cclk clk 0 20f
rrst rst_source rst_n 50
rwake wake_source wake 50
rtm tm_source tm 50
rstrobe strobe_source strobe 50

xsequencer clk rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy
+ lifecap_sequencer_cosim
xtop vdda vccd 0 ibias_pin vref1 vcm pin_out pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm lifecap_top
vmid mid 0 {vdd/2}

* power-down under reset for 1 us, wake at 1 us, test mode from 5.6 us, strobes every 1.5 us
ibias vdda ibias_pin 10u
vrst rst_source 0 pwl(0 0 50n 0 51n {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtm tm_source 0 pwl(0 0 5.6u 0 5.601u {vdd})
vstrobe strobe_source 0 pwl(0 0 7.5u 0 7.501u {vdd} 7.65u {vdd} 7.651u 0
+ 9u 0 9.001u {vdd} 9.15u {vdd} 9.151u 0
+ 10.5u 0 10.501u {vdd} 10.65u {vdd} 10.651u 0
+ 12u 0 12.001u {vdd} 12.15u {vdd} 12.151u 0
+ 13.5u 0 13.501u {vdd} 13.65u {vdd} 13.651u 0)

.control
set num_threads=1
save v(pin) v(valid) v(frame) v(mid)
tran 10n 13.6u

* field scan: ends of the first four halves
meas tran field_end0 when v(valid)=v(mid) fall=1
meas tran field_end1 when v(valid)=v(mid) fall=2
meas tran field_end2 when v(valid)=v(mid) fall=3
meas tran field_end3 when v(valid)=v(mid) fall=4
let at0 = field_end0 - 2n
let at1 = field_end1 - 2n
let at2 = field_end2 - 2n
let at3 = field_end3 - 2n
meas tran field0 find v(pin) at=$&at0
meas tran field1 find v(pin) at=$&at1
meas tran field2 find v(pin) at=$&at2
meas tran field3 find v(pin) at=$&at3

* test mode repeat, held output read just before the next strobe
meas tran repeat0 find v(pin) at=8.98u
meas tran repeat1 find v(pin) at=10.48u
meas tran repeat2 find v(pin) at=11.98u
meas tran repeat3 find v(pin) at=13.48u
meas tran frame_repeat find v(frame) at=8.98u

let vn_field0 = field0 - field1
let vn_field1 = field2 - field3
let vn_repeat0 = repeat0 - repeat1
let vn_repeat1 = repeat2 - repeat3
let miss0_uv = 1e6 * abs(vn_field0 - vn_repeat0)
let miss1_uv = 1e6 * abs(vn_field1 - vn_repeat1)
echo "first_pair_vn_v = $&vn_field0"
echo "first_pair_miss_uv = $&miss0_uv"
echo "second_pair_miss_uv = $&miss1_uv"

* a pair counts once it lies within 60 uV of its repeat
if miss0_uv < 60
  let wakeup_us = 1e6 * (field_end1 - 1u)
  echo "wakeup_us = $&wakeup_us"
else
  if miss1_uv < 60
    let wakeup_us = 1e6 * (field_end3 - 1u)
    echo "wakeup_us = $&wakeup_us"
  else
    echo "no pair of the first two agrees with its repeat, so no wake-up time is printed"
  end
end
.endc
.end
