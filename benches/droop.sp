lifecap held-output droop in test mode
* gmin's shunt across every junction would stand in for the leakage this testbench measures
.options gmin=1e-15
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

* test mode from reset, one strobe, then the held output
ibias vdda ibias_pin 10u
vrst rst_source 0 pwl(0 0 50n 0 51n {vdd})
vwake wake_source 0 0
vtm tm_source 0 pwl(0 0 100n 0 101n {vdd})
vstrobe strobe_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.65u {vdd} 1.651u 0)

.control
set num_threads=1
save v(pin) v(valid) v(mid)
tran 10n 24u
meas tran held when v(valid)=v(mid) rise=1
let at_start = held + 1u
let at_end = held + 21u
meas tran pin_start find v(pin) at=$&at_start
meas tran pin_end find v(pin) at=$&at_end
let droop_uv = 1e6 * abs(pin_end - pin_start)
echo "droop_uv = $&droop_uv"

* junction currents on the summing net at the end of the hold
* ngspice reports a pmos junction current with the opposite sign to an nmos one
let junction_sum = 0
let junction_sum = junction_sum + @m.xtop.xarray.xtile0.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile0.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile1.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile1.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile2.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile2.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile3.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile3.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile4.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile4.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile5.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile5.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile6.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile6.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile7.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile7.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile8.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile8.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile9.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile9.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile10.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile10.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile11.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile11.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile12.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile12.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile13.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile13.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile14.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile14.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xtile15.xhold_n.msky130_fd_pr__nfet_01v8_lvt[ibs]
let junction_sum = junction_sum - @m.xtop.xarray.xtile15.xhold_p.msky130_fd_pr__pfet_01v8_lvt[ibs]
let junction_sum = junction_sum + @m.xtop.xarray.xreset_sum_n.msky130_fd_pr__nfet_01v8_lvt[ibd]
let junction_sum = junction_sum - @m.xtop.xarray.xreset_sum_p.msky130_fd_pr__pfet_01v8_lvt[ibd]
let sum_junction_pa = 1e12 * abs(junction_sum)
echo "sum_junction_pa = $&sum_junction_pa"
.endc
.end
