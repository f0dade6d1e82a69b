lifecap_buffer settling of a 0.3 V step at the tester pin

vsup vdda 0 {vdd}

* power-down released through the drivers' source resistance
vpd_source pd_source 0 0
rpd pd_source pd 1k
vpd_b_source pd_b_source 0 {vdd}
rpd_b pd_b_source pd_b 1k

* bias block output, sinking the bench current
ibuffer_bias ibias 0 10u

* The OTA output in hold, stepped between the two reference levels. Its loop bandwidth is about
* 6.4 MHz with the 6 pF hold load (ota_stability at tt), so 4.2 kohm into 6 pF stands for its
* closed-loop output impedance.
vstep step 0 dc {vcm} pwl(0 {vcm} 100n {vcm} 103n {vref1} 2.1u {vref1} 2.103u {vcm} 4.1u {vcm})
rsource step in 4.2k
chold in 0 6p

xdut vdda 0 in out out ibias pd pd_b lifecap_buffer

* tester pin
rpin out pin 1k
cpin pin 0 20p

.csparam low_level = {vcm}
.csparam high_level = {vref1}

.control
set num_threads=1
tran 0.2n 4.1u 0 0.2n

* last 10 uV crossing after each edge, against the pin's value at the end of that half
meas tran pin_high find v(pin) at=2.095u > /dev/null
meas tran pin_low find v(pin) at=4.095u > /dev/null
let error_rise = abs(v(pin)-pin_high)*(time lt 2.1u)
let error_fall = abs(v(pin)-pin_low)*(time gt 2.1u)
meas tran last_rise when error_rise=10u cross=last > /dev/null
meas tran last_fall when error_fall=10u cross=last > /dev/null
let settle_rise = (last_rise-100n)*1e9
let settle_fall = (last_fall-2.1u)*1e9
let settle = max(settle_rise, settle_fall)
echo settle_ns = $&settle
echo settle_rise_ns = $&settle_rise
echo settle_fall_ns = $&settle_fall
echo low_level_v = $&low_level
echo high_level_v = $&high_level
echo pin_high_v = $&pin_high
echo pin_low_v = $&pin_low
rusage time
.endc
.end
