lifecap supply current in power-down and during a scan
* KLU halves the CPU time of this deck, whose sequencer adds 2,320 transistors, and gives the
* same currents as the default solver
.options klu
.include $ROOT/cells/lifecap_top.spice
* the sequencer's kit cells as extracted from their layout, since the kit's schematic cells have
* no junction areas or cell wiring and draw less than half the current
.include $ROOT/build/synth/lifecap_sequencer_drawn.spice

* bench supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vsequencer vccd_sequencer 0 {vdd}
vref1_source vref1_bench 0 {vref1}
rvref1 vref1_bench vref1 100
vcm_source vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100

* pad, esd and trace on every bench-fed pin
cibias_pad ibias_pin 0 5p
cvref1_pad vref1 0 5p
cvcm_pad vcm 0 5p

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

* synthesised sequencer on the kit's extracted cells, fed from its own vccd source
xsequencer vccd_sequencer 0 clk rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm
+ valid frame busy lifecap_sequencer
xtop vdda vccd 0 ibias_pin vref1 vcm pin_out pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm lifecap_top

* status outputs into the product's logic or pad buffers, the load of the flow's constraints
cvalid_load valid 0 10f
cframe_load frame 0 10f
cbusy_load busy 0 10f
vmid mid 0 {vdd/2}

* power-down under reset with the bench bias off, then bias on, reset released and a field scan
ibias vdda ibias_pin pwl(0 0 2u 0 2.01u 10u)
vrst rst_source 0 pwl(0 0 2.1u 0 2.101u {vdd})
vwake wake_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
vtm tm_source 0 0
vstrobe strobe_source 0 0

.control
set num_threads=1
save v(pin) v(valid) v(busy) v(pd) v(mid) vdda#branch vccd#branch vsequencer#branch
tran 10n 6u

* the active window is one whole CDS pair, from the first valid to the third
meas tran active_start when v(valid)=v(mid) rise=1
meas tran active_end when v(valid)=v(mid) rise=3
let active_halves = (active_end - active_start) / 1u

* currents into the supplies' positive pins are negative in ngspice
meas tran pd_vdda avg vdda#branch from=1u to=2u
meas tran pd_vccd avg vccd#branch from=1u to=2u
meas tran pd_sequencer avg vsequencer#branch from=1u to=2u
meas tran active_vdda avg vdda#branch from=active_start to=active_end
meas tran active_vccd avg vccd#branch from=active_start to=active_end
meas tran active_sequencer avg vsequencer#branch from=active_start to=active_end
meas tran active_busy avg v(busy) from=active_start to=active_end
meas tran active_pd avg v(pd) from=active_start to=active_end
let pd_current_na = -1e9 * pd_vdda
let pd_vccd_current_na = -1e9 * (pd_vccd + pd_sequencer)
let pd_sequencer_current_na = -1e9 * pd_sequencer
let active_current_ma = -1e3 * (active_vdda + active_vccd + active_sequencer)
let active_vdda_current_ma = -1e3 * active_vdda
let seq_current_ma = -1e3 * active_sequencer
echo "power-down: 1 to 2 us, under reset with the clock running and the bench bias off"
echo "pd_current_na = $&pd_current_na"
echo "pd_vccd_current_na = $&pd_vccd_current_na"
echo "pd_sequencer_current_na = $&pd_sequencer_current_na"
echo "active: $&active_start to $&active_end s of a field scan, busy $&active_busy V, pd $&active_pd V"
echo "active_halves = $&active_halves"
echo "active_current_ma = $&active_current_ma"
echo "active_vdda_current_ma = $&active_vdda_current_ma"
echo "seq_current_ma = $&seq_current_ma"
rusage time
.endc
.end
