lifecap_ota open-loop dc gain at both output levels

* supply, input common mode and bench bias
vsup vdda 0 {vdd}
vvcm vcm 0 {vcm}
ibias_sink ibias 0 10u
.csparam step_high = {vref1-vcm}

* power-down released through the sequencer's drive resistance
vpd pd_source 0 0
rpd pd_source pd 100
vpd_b pd_b_source 0 {vdd}
rpd_b pd_b_source pd_b 100

* ac drive on inp, at vcm for dc
vinput inp vcm dc 0 ac 1

xdut vdda 0 inp inn out ibias pd pd_b lifecap_ota

* next stage: the buffer's input device (xm1 of lifecap_buffer) at half its tail current, and the wire to it
xbuffer_input vdda out buffer_tail 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=161 ps=161
ibuffer_tail buffer_tail 0 30u
cout_wire out 0 30f

* The inductor closes the loop at dc with out held at inn plus vlevel, and the capacitor holds inn
* at ac ground, so v(out)/v(inp) at 1 Hz is the open-loop gain at that output level.
lclose out close 1e12
vlevel close inn dc 0
chold inn 0 1000

.control
set num_threads=1

* out at vcm
op
set out_low_v = $&v(out)
ac dec 10 0.1 10
let gain = db(v(out)/v(inp))
meas ac gain_low_db find gain at=1 > /dev/null
set gain_low_db = $&gain_low_db

* out at vref1
alter vlevel dc = $&step_high
op
set out_high_v = $&v(out)
ac dec 10 0.1 10
let gain = db(v(out)/v(inp))
meas ac gain_high_db find gain at=1 > /dev/null
set gain_high_db = $&gain_high_db

let dc_gain_db = gain_high_db
if $gain_low_db < gain_high_db
  let dc_gain_db = $gain_low_db
end
echo "dc_gain_db = $&dc_gain_db"
echo "gain_low_db = $gain_low_db"
echo "out_low_v = $out_low_v"
echo "gain_high_db = $gain_high_db"
echo "out_high_v = $out_high_v"
rusage time
.endc
.end
