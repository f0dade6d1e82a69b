.subckt lifecap_top vdda vccd vss ibias vref1 vcm pin_out pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm

* analog blocks
xbias vdda vss ibias pd_drive pd_b_drive ota_bias buffer_bias lifecap_bias
xota vdda vss vcm sum ota_out ota_bias pd_drive pd_b_drive lifecap_ota
* unity follower, its feedback wired here
xbuffer vdda vss ota_out pin_out pin_out buffer_bias pd_drive pd_b_drive lifecap_buffer
xarray vccd vss vcm vref1 sum ota_out sel0_drive sel1_drive sel2_drive sel3_drive sel4_drive
+ sel5_drive sel6_drive sel7_drive sel8_drive sel9_drive sel10_drive sel11_drive sel12_drive
+ sel13_drive sel14_drive sel15_drive reset_drive sample_drive wide_drive hold_drive vref1_drive
+ vcm_drive lifecap_array

* sequencer output drivers
xpd_buf pd vss vss vccd vccd pd_drive sky130_fd_sc_hd__buf_2
xpd_inv pd vss vss vccd vccd pd_b_drive sky130_fd_sc_hd__inv_2
xsel0_buf sel0 vss vss vccd vccd sel0_drive sky130_fd_sc_hd__buf_2
xsel1_buf sel1 vss vss vccd vccd sel1_drive sky130_fd_sc_hd__buf_2
xsel2_buf sel2 vss vss vccd vccd sel2_drive sky130_fd_sc_hd__buf_2
xsel3_buf sel3 vss vss vccd vccd sel3_drive sky130_fd_sc_hd__buf_2
xsel4_buf sel4 vss vss vccd vccd sel4_drive sky130_fd_sc_hd__buf_2
xsel5_buf sel5 vss vss vccd vccd sel5_drive sky130_fd_sc_hd__buf_2
xsel6_buf sel6 vss vss vccd vccd sel6_drive sky130_fd_sc_hd__buf_2
xsel7_buf sel7 vss vss vccd vccd sel7_drive sky130_fd_sc_hd__buf_2
xsel8_buf sel8 vss vss vccd vccd sel8_drive sky130_fd_sc_hd__buf_2
xsel9_buf sel9 vss vss vccd vccd sel9_drive sky130_fd_sc_hd__buf_2
xsel10_buf sel10 vss vss vccd vccd sel10_drive sky130_fd_sc_hd__buf_2
xsel11_buf sel11 vss vss vccd vccd sel11_drive sky130_fd_sc_hd__buf_2
xsel12_buf sel12 vss vss vccd vccd sel12_drive sky130_fd_sc_hd__buf_2
xsel13_buf sel13 vss vss vccd vccd sel13_drive sky130_fd_sc_hd__buf_2
xsel14_buf sel14 vss vss vccd vccd sel14_drive sky130_fd_sc_hd__buf_2
xsel15_buf sel15 vss vss vccd vccd sel15_drive sky130_fd_sc_hd__buf_2
xreset_buf reset vss vss vccd vccd reset_drive sky130_fd_sc_hd__buf_4
xsample_buf sample vss vss vccd vccd sample_drive sky130_fd_sc_hd__buf_4
xsample_wide_buf sample_wide vss vss vccd vccd wide_drive sky130_fd_sc_hd__buf_4
xhold_buf hold vss vss vccd vccd hold_drive sky130_fd_sc_hd__buf_4
xref_vref1_buf ref_vref1 vss vss vccd vccd vref1_drive sky130_fd_sc_hd__buf_4
xref_vcm_buf ref_vcm vss vss vccd vccd vcm_drive sky130_fd_sc_hd__buf_4

* estimated wiring
csum_wire sum vss 10f
cota_out_wire ota_out vss 30f
cpin_wire pin_out vss 50f
cpd_wire pd_drive vss 30f
cpd_b_wire pd_b_drive vss 30f
.ends lifecap_top
