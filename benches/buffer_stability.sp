lifecap_buffer stability and settling into the tester pin
.options klu

vsup vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}

* bias block fed by the bench current, its ota output into a resistor
ibench vdda bench 10u
cbench_pad bench 0 5p
xbias vdda 0 bench pd pd_b iota ibias lifecap_bias
rota vdda iota 30k

* input from a source like the ota output, step 0.9 v to 1.2 v and back
vstep step 0 dc {vcm} pwl(0 {vcm} 100n {vcm} 101n {vref1} 1.1u {vref1} 1.101u {vcm} 2.1u {vcm})
rsource step in 10k
csource in 0 0.2p

xdut vdda 0 in out out ibias pd pd_b lifecap_buffer

* open-loop copy for the phase margin, same bias and load
xbias_open vdda 0 bench_open pd pd_b iota_open ibias_open lifecap_bias
ibench_open vdda bench_open 10u
cbench_open_pad bench_open 0 5p
rota_open vdda iota_open 30k
vopen_level open_source 0 dc {vcm}
ropen_source open_source open_in 10k
copen_source open_in 0 0.2p
xopen vdda 0 open_in inn_open out_open ibias_open pd pd_b lifecap_buffer
lopen out_open inn_open 1e9
copen inject inn_open 1
vinject inject 0 dc 0 ac 1
rpin_open out_open pin_open 1k
cpin_open pin_open 0 20p
.csparam open_high = {vref1}

* tester pin
rpin out pin 1k
cpin pin 0 20p

.control
set num_threads=1

* loop broken at the inverting gate, dc loop closed by the inductor
ac dec 100 1k 2g
let loop = -v(out_open)/v(inn_open)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac phase_low find loopph when loopdb=0 fall=1 > /dev/null
set margin_low = $&phase_low
alter vopen_level dc = $&open_high
ac dec 100 1k 2g
let loop = -v(out_open)/v(inn_open)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac phase_high find loopph when loopdb=0 fall=1 > /dev/null
let margin = 180 + phase_high
if $margin_low < phase_high
  let margin = 180 + $margin_low
end
echo phase_margin_deg = $&margin

* settling of the pin to 10 uv after each edge
tran 0.2n 2.1u 0 0.2n
meas tran final_rise find v(pin) at=1.095u > /dev/null
meas tran final_fall find v(pin) at=2.095u > /dev/null
let error_rise = abs(v(pin)-final_rise)*(time lt 1.1u)
let error_fall = abs(v(pin)-final_fall)*(time gt 1.1u)
meas tran last_rise when error_rise=10u cross=last > /dev/null
meas tran last_fall when error_fall=10u cross=last > /dev/null
let settle = max(last_rise-100n, last_fall-1.1u)*1e9
echo settle_ns = $&settle
rusage time
.endc
.end
