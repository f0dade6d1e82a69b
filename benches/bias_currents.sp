lifecap_bias output currents against the bench current

vsup vdda 0 {vdd}

* bench current into the pin, with its pad, esd and trace
ibench vdda bench 10u
vbench_sense bench ibias 0
cibias_pad ibias 0 5p

* power-down lines from the sequencer's drivers, active
vpd_source pd_source 0 0
rpd pd_source pd 1k
vpd_b_source pd_b_source 0 {vdd}
rpd_b pd_b_source pd_b 1k

xdut vdda 0 ibias pd pd_b iota ibuf lifecap_bias

* next stages' input diodes, as xmpb0 of lifecap_ota and xmpref of lifecap_buffer
vota_sense ota_diode iota 0
xota_diode ota_diode ota_diode vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vbuffer_sense buffer_diode ibuf 0
xbuffer_diode buffer_diode buffer_diode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let bench = i(vbench_sense)
let ota_error = abs(i(vota_sense)/bench - 1)
let buffer_error = abs(i(vbuffer_sense)/bench - 1)
let worst = 100*max(ota_error, buffer_error)
let iota_ua = 1e6*i(vota_sense)
let ibuf_ua = 1e6*i(vbuffer_sense)
let ibench_ua = 1e6*bench
let ibias_v = v(ibias)
echo current_error_pct = $&worst
echo iota_ua = $&iota_ua
echo ibuf_ua = $&ibuf_ua
echo ibench_ua = $&ibench_ua
echo ibias_v = $&ibias_v
rusage time
.endc
.end
