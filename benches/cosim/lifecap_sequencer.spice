.subckt lifecap_sequencer_cosim clk rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy

* clock bridge
aclock [clk] [clock] clock_in

xsequencer clock rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy
+ lifecap_sequencer_clocked

* One threshold, because a band between in_low and in_high passes through unknown and Icarus
* counts 0, x, 1 as two clock edges.
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.ends lifecap_sequencer_cosim

* The clock port is a digital node. The field scan drives it from a digital source, because an
* analog clock ramp costs four breakpoints a period and makes the tick edges depend on the
* time step.
.subckt lifecap_sequencer_clocked clock rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy

* input bridges
ain [rst_n wake tm strobe] [rst_n_d wake_d tm_d strobe_d] sequencer_in

* sequencer
asequencer [clock rst_n_d wake_d tm_d strobe_d] [pd_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d reset_d sample_d sample_wide_d hold_d ref_vref1_d
+ ref_vcm_d valid_d frame_d busy_d] sequencer_rtl

* output bridges
aout [pd_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d reset_d sample_d sample_wide_d hold_d ref_vref1_d
+ ref_vcm_d valid_d frame_d busy_d]
+ [pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy]
+ sequencer_out

.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* signoff links a $ROOT path into the run folder. ngspice lowers the case of this path, so a deck
* written elsewhere replaces it with a lower-case link of its own.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lifecap_sequencer.vvp"] delay=50p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n
.ends lifecap_sequencer_clocked
