lifecap noise per CDS result, estimated from .noise
.options sparse

* supplies, bias and references
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
ibias vdda ibias_pin 10u
vref1_source vref1_bench 0 {vref1}
rvref1 vref1_bench vref1 100
vcm_source vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
.csparam step_high = {vref1 - vcm}
.csparam high_target = {vref1}

* pad, esd and trace on every bench-fed pin
cibias_pad ibias_pin 0 5p
cvref1_pad vref1 0 5p
cvcm_pad vcm 0 5p

* static phases through the sequencer's output drivers, levels set below
vpd pd 0 0
vsel0 sel0 0 {vdd}
vreset reset 0 {vdd}
vsample sample 0 {vdd}
vwide sample_wide 0 {vdd}
vhold hold 0 0
vref_vref1 ref_vref1 0 {vdd}
vref_vcm ref_vcm 0 0
xpd_buf pd 0 0 vccd vccd pd_drive sky130_fd_sc_hd__buf_2
xpd_inv pd 0 0 vccd vccd pd_b_drive sky130_fd_sc_hd__inv_2
xsel0_buf sel0 0 0 vccd vccd sel0_drive sky130_fd_sc_hd__buf_2
xreset_buf reset 0 0 vccd vccd reset_drive sky130_fd_sc_hd__buf_4
xsample_buf sample 0 0 vccd vccd sample_drive sky130_fd_sc_hd__buf_4
xwide_buf sample_wide 0 0 vccd vccd wide_drive sky130_fd_sc_hd__buf_4
xhold_buf hold 0 0 vccd vccd hold_drive sky130_fd_sc_hd__buf_4
xvref1_buf ref_vref1 0 0 vccd vccd vref1_drive sky130_fd_sc_hd__buf_4
xvcm_buf ref_vcm 0 0 vccd vccd vcm_drive sky130_fd_sc_hd__buf_4

* the stage
xbias vdda 0 ibias_pin pd_drive pd_b_drive ota_bias buffer_bias lifecap_bias
xota vdda 0 vcm sum ota_out ota_bias pd_drive pd_b_drive lifecap_ota
xbuffer vdda 0 ota_out pin_out pin_out buffer_bias pd_drive pd_b_drive lifecap_buffer
xarray vccd 0 vcm vref1 sum ota_out sel0_drive 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ reset_drive sample_drive wide_drive hold_drive vref1_drive vcm_drive lifecap_array
csum_wire sum 0 10f
cota_out_wire ota_out 0 30f
cpin_wire pin_out 0 50f

* tester pin
rpin pin_out pin 1k
cpin pin 0 20p

* dc loop for the hold configuration, open above a few hertz, holds ota_out at sum + vlevel
vlevel loop_middle sum 0
lloop loop_middle ota_out 1e9

* ac drive on the output, only for the island capacitance run
cground ota_out ground_switch 1
rground ground_switch ground_drive 1e15
vground ground_drive 0 dc 0 ac 0

* island probe: its output is the charge frozen on the summing node, divided by the feedback unit
eisland island 0 vol='(1 + island_ratio) * v(sum) - v(ota_out)'
.param island_ratio = 0.3

* noise analyses need an input source, this one drives nothing
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* bench temperature for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

* resistor and capacitor for the kT/C check of this deck
rcheck check 0 10k
xcheck check 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
let hi = @vdda[dc]
set hi = $&hi

* kT/C check on a resistor and one unit, total against the integral used below
op
let kelvin = 273.15 + v(temperature)
let unit_capacitance = @c.xcheck.c1[capacitance]
let expected = 1e6 * sqrt(1.380649e-23 * kelvin / unit_capacitance)
set ktc_expected_uv = $&expected
noise v(check) vnoise_input dec 20 1 1e11
let total = 1e6 * onoise_total
set ktc_check_uv = $&total
setplot previous
let integral = integ(onoise_spectrum^2)
let total = 1e6 * sqrt(integral[length(integral) - 1])
set ktc_integral_uv = $&total
destroy all

* sample configuration: charge on the selected unit at the top-plate opening, full bandwidth
* The kit's switch models make 8 to 13 % less channel noise than kT/C at zero vds, so the
* sampled terms of the total come from capacitance, and this run is printed beside them.
noise v(xarray.top0, xarray.bottom0) vnoise_input dec 20 1 1e11
let total = 1e6 * onoise_total
set unit_switch_uv = $&total
destroy all

* island capacitance against the feedback unit, isolated summing node (tick 7)
* an ac step on the output divides onto the island as cfb / (cfb + cp), which needs no device name
alter vreset dc = 0
alter @rground[resistance] = 1e-3
alter vground ac = 1
ac lin 1 1meg 1meg
let ratio = abs(v(ota_out)) / abs(v(sum)) - 1
set parasitic_ratio = $&ratio
destroy all
alterparam island_ratio = $parasitic_ratio
reset

* frozen summing-node charge at the feedback reset opening, full bandwidth
noise v(island) vnoise_input dec 20 1 1e11
let total = 1e6 * onoise_total
set island_switch_uv = $&total
destroy all

* hold configuration at both output levels, at the pin
* the spectrum is weighted by the difference of two samples one half apart, so the bench's
* own 5 hz resonance of the dc loop inductor with the feedback unit drops out with the flicker
alter vreset dc = 0
alter vsample dc = 0
alter vwide dc = 0
alter vhold dc = $hi
op
let level = v(ota_out)
set hold_low_ota_out_v = $&level
destroy all
noise v(pin) vnoise_input dec 20 1 1e11
setplot previous
let integral = integ(onoise_spectrum^2 * 2 * sin(pi * frequency * 1e-6)^2)
let total = 1e6 * sqrt(integral[length(integral) - 1])
set hold_low_uv = $&total
destroy all
alter vlevel dc = $&step_high
op
let level = v(ota_out)
set hold_high_ota_out_v = $&level
let error = 1e3 * abs(v(ota_out) - $&high_target)
set high_level_error_mv = $&error
destroy all
noise v(pin) vnoise_input dec 20 1 1e11
setplot previous
set wr_singlescale
wrdata noise_spectrum_pin.txt onoise_spectrum
let integral = integ(onoise_spectrum^2 * 2 * sin(pi * frequency * 1e-6)^2)
let total = 1e6 * sqrt(integral[length(integral) - 1])
set hold_high_uv = $&total
destroy all

* sampled terms from capacitance: kT/Cn across the unit, kT (Cfb + Cp) / Cfb^2 for the island,
* with the feedback unit the size of the check unit
let unit_uv = $ktc_expected_uv
let island_uv = $ktc_expected_uv * sqrt(1 + $parasitic_ratio)

* one CDS result: two independent halves
let noise = sqrt(2 * (unit_uv^2 + island_uv^2) + $hold_low_uv^2 + $hold_high_uv^2)
echo "ktc_check_uv = $ktc_check_uv"
echo "ktc_integral_uv = $ktc_integral_uv"
echo "ktc_expected_uv = $ktc_expected_uv"
echo "unit_sample_uv = $&unit_uv"
echo "unit_switch_uv = $unit_switch_uv"
echo "island_parasitic_ratio = $parasitic_ratio"
echo "island_reset_uv = $&island_uv"
echo "island_switch_uv = $island_switch_uv"
echo "hold_low_uv = $hold_low_uv"
echo "hold_low_ota_out_v = $hold_low_ota_out_v"
echo "hold_high_uv = $hold_high_uv"
echo "hold_high_ota_out_v = $hold_high_ota_out_v"
echo "high_level_error_mv = $high_level_error_mv"
echo "noise_uv = $&noise"
rusage time
.endc
.end
