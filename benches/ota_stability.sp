lifecap_ota loop stability in the hold and reset configurations
.options klu

* supplies, references and bench bias
vsup vdda 0 {vdd}
vdig vccd 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
vvref1 vref1_source 0 {vref1}
rvref1 vref1_source vref1 100
ibench vdda ibias 10u
.csparam level_high = {vdd}
.csparam step_high = {vref1-vcm}

* pad, esd and trace on every bench-fed pin
cibias_pad ibias 0 5p
cvref1_pad vref1 0 5p
cvcm_pad vcm 0 5p

* power-down released
vpd pd_source 0 0
rpd pd_source pd 100
vpdb pd_b_source 0 {vdd}
rpdb pd_b_source pd_b 100

* array controls: dc values give the hold configuration, the pwl runs reset then one charge transfer
vsel0 sel0_source 0 dc {vdd}
rsel0 sel0_source sel0 100
vsel_idle sel_idle_source 0 dc 0
rsel_idle sel_idle_source sel_idle 100
vreset reset_source 0 dc 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rreset reset_source reset 100
vsample sample_source 0 dc 0 pwl(0 {vdd} 362.5n {vdd} 363.5n 0)
rsample sample_source sample 100
vwide wide_source 0 dc 0 pwl(0 {vdd} 425n {vdd} 426n 0)
rwide wide_source sample_wide 100
vhold hold_source 0 dc {vdd} pwl(0 0 362.5n 0 363.5n {vdd})
rhold hold_source hold 100
vref_vref1 ref_vref1_source 0 dc {vdd}
rref_vref1 ref_vref1_source ref_vref1 100
vref_vcm ref_vcm_source 0 dc 0
rref_vcm ref_vcm_source ref_vcm 100

* blocks
xbias vdda 0 ibias pd pd_b ota_bias buffer_bias lifecap_bias
xota vdda 0 vcm sum ota_out ota_bias pd pd_b lifecap_ota
xarray vccd 0 vcm vref1 sum out sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle
+ sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle reset sample sample_wide hold
+ ref_vref1 ref_vcm lifecap_array
xbuffer vdda 0 out pin_out pin_out buffer_bias pd pd_b lifecap_buffer
csum_wire sum 0 10f
cout_wire out 0 30f
rpin pin_out pin 1k
cpin pin 0 20p

* loop probe at the ota output: series voltage and shunt current injection (middlebrook)
vinject out ota_out dc 0 ac 0
iinject 0 out dc 0 ac 0

* the hold loop has only capacitive feedback, so a large inductor closes it at dc with out
* held at the summing node plus vlevel
* The 1 ohm gives the inductor's branch a resistance. Without it the hold step's transient stopped
* at its first step (timestep too small on vlevel#branch) at ff 1.62 V 85 C and at ss with res and
* cap low, 1.62 V -40 C.
lclose out close_series 1G
rclose close_series close 1
vlevel close sum dc 0

.control
set num_threads=1
let pm_worst = 360
let ugf_worst = 1e12
let gain_worst = 1000
let pm_reset = 0
let config = 0
while config < 3
  if config = 1
    alter vlevel dc = $&step_high
  end
  if config = 2
    alter vlevel dc = 0
    alter vreset dc = $&level_high
    alter vhold dc = 0
    alter vsample dc = $&level_high
    alter vwide dc = $&level_high
  end

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(ota_out)/v(out)
  let gain = db(-v(ota_out)/(v(sum)-v(vcm)))
  meas ac gain_low find gain at=10 > /dev/null
  set vplot = $curplot

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 10 1g
  let ti = i(vinject)/(1-i(vinject))
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac unity when loopdb=0 fall=1 > /dev/null
  meas ac phase find loopph when loopdb=0 fall=1 > /dev/null
  let pm = 180 + phase
  let ugf = unity
  let gain_at = {$vplot}.gain_low

  if config < 2
    if pm < pm_worst
      let pm_worst = pm
    end
    if ugf < ugf_worst
      let ugf_worst = ugf
    end
    if gain_at < gain_worst
      let gain_worst = gain_at
    end
  else
    let pm_reset = pm
  end
  let config = config + 1
end

* hold step: reset, then the selected bottom plate moves from vref1 to vcm with the top on sum
alter @vinject[acmag] = 0
alter @iinject[acmag] = 0
* The trapezoidal rule stopped at the sample edge (timestep too small on vcm) at ff, 1.62 V, 85 C
* on the drawn core, and gear alone at ss with a slower mirror pole. Gear with a 10 uV vntol
* integrates the step everywhere; 10 uV is 0.003 % of the 0.3 V step whose overshoot is read.
option method=gear vntol=1e-5
tran 0.5n 1.4u
meas tran out_before find v(out) at=420n > /dev/null
meas tran out_final find v(out) at=1.4u > /dev/null
meas tran out_peak max v(out) from=426n to=1.4u > /dev/null
let overshoot = 100*(out_peak - out_final)/(out_final - out_before)

let bandwidth = ugf_worst/1e6
echo "phase_margin_deg = $&pm_worst"
echo "reset_phase_margin_deg = $&pm_reset"
echo "step_overshoot_pct = $&overshoot"
echo "loop_bandwidth_mhz = $&bandwidth"
echo "dc_gain_db = $&gain_worst"
rusage time
.endc
.end
