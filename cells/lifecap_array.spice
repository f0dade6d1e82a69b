.subckt lifecap_tile vccd vss vcm refline sum top bottom sel hold reset_b sample sample_wide
* lvt devices because a standard nfet is off at 0.9 V at ss 1.62 V -40 C (body effect); the pmos
* carries the 0.9 V level there, so it is the wide one: 5 um gives about 5 kohm, except in the
* top-plate switch, which is kept small (see its comment)

* top plate to summing node
xhold_nand sel hold vss vss vccd vccd hold_b sky130_fd_sc_hd__nand2_1
xhold_inv hold_b vss vss vccd vccd hold_on sky130_fd_sc_hd__inv_1
xhold_n top hold_on sum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; least width, its junction sits on the summing node
xhold_p top hold_b sum vccd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ron 5 kohm at 0.9 V ss

* top plate to vcm
xtop_nand sel reset_b vss vss vccd vccd top_on sky130_fd_sc_hd__nand2_1
xtop_inv top_on vss vss vccd vccd top_b sky130_fd_sc_hd__inv_1
* small on purpose: the charge that this switch leaves on the top plate as it opens depends on
* how stiffly the reference switch holds the bottom plate, which differs between the halves, and
* on the gating cells' edge; its spread from unit to unit scales with the switch's size
xtop_n top top_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; least width, helps the pmos at tt and ff
xtop_p top top_b vcm vccd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ron 26 kohm at 0.9 V ss: 1.1 pF settles with 29 ns, 13 time constants in the six reset ticks

* bottom plate to reference line
xref_nand sel sample vss vss vccd vccd ref_b sky130_fd_sc_hd__nand2_1
xref_inv ref_b vss vss vccd vccd ref_on sky130_fd_sc_hd__inv_1
xref_n bottom ref_on refline vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; helps the pmos at tt and ff
xref_p bottom ref_b refline vccd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ron 5 kohm at 0.9 V ss

* bottom plate to vcm
xbot_nand sel sample_wide vss vss vccd vccd bot_on sky130_fd_sc_hd__nand2_1
xbot_inv bot_on vss vss vccd vccd bot_b sky130_fd_sc_hd__inv_1
xbot_n bottom bot_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; helps the pmos at tt and ff
xbot_p bottom bot_b vcm vccd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ron 5 kohm at 0.9 V ss
.ends lifecap_tile

.subckt lifecap_array vccd vss vcm vref1 sum out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm

* unit capacitors
xunit0 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit1 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit2 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit3 top3 bottom3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit4 top4 bottom4 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit5 top5 bottom5 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit6 top6 bottom6 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit7 top7 bottom7 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit8 top8 bottom8 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit9 top9 bottom9 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit10 top10 bottom10 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit11 top11 bottom11 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit12 top12 bottom12 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit13 top13 bottom13 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit14 top14 bottom14 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit15 top15 bottom15 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* unit switches
xtile0 vccd vss vcm refline sum top0 bottom0 sel0 hold reset_b sample sample_wide lifecap_tile
xtile1 vccd vss vcm refline sum top1 bottom1 sel1 hold reset_b sample sample_wide lifecap_tile
xtile2 vccd vss vcm refline sum top2 bottom2 sel2 hold reset_b sample sample_wide lifecap_tile
xtile3 vccd vss vcm refline sum top3 bottom3 sel3 hold reset_b sample sample_wide lifecap_tile
xtile4 vccd vss vcm refline sum top4 bottom4 sel4 hold reset_b sample sample_wide lifecap_tile
xtile5 vccd vss vcm refline sum top5 bottom5 sel5 hold reset_b sample sample_wide lifecap_tile
xtile6 vccd vss vcm refline sum top6 bottom6 sel6 hold reset_b sample sample_wide lifecap_tile
xtile7 vccd vss vcm refline sum top7 bottom7 sel7 hold reset_b sample sample_wide lifecap_tile
xtile8 vccd vss vcm refline sum top8 bottom8 sel8 hold reset_b sample sample_wide lifecap_tile
xtile9 vccd vss vcm refline sum top9 bottom9 sel9 hold reset_b sample sample_wide lifecap_tile
xtile10 vccd vss vcm refline sum top10 bottom10 sel10 hold reset_b sample sample_wide lifecap_tile
xtile11 vccd vss vcm refline sum top11 bottom11 sel11 hold reset_b sample sample_wide lifecap_tile
xtile12 vccd vss vcm refline sum top12 bottom12 sel12 hold reset_b sample sample_wide lifecap_tile
xtile13 vccd vss vcm refline sum top13 bottom13 sel13 hold reset_b sample sample_wide lifecap_tile
xtile14 vccd vss vcm refline sum top14 bottom14 sel14 hold reset_b sample sample_wide lifecap_tile
xtile15 vccd vss vcm refline sum top15 bottom15 sel15 hold reset_b sample sample_wide lifecap_tile

* feedback unit, top plate on the summing node
xfeedback sum out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* feedback reset, a t-switch whose middle node rests on vcm so the open switch sees no voltage
xreset_inv reset vss vss vccd vccd reset_b sky130_fd_sc_hd__inv_2
xreset_buf reset_b vss vss vccd vccd reset_on sky130_fd_sc_hd__inv_1
xreset_sum_n sum reset_on middle vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; least width on the summing node
xreset_sum_p sum reset_b middle vccd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ron 5 kohm at 0.9 V ss
xreset_out_n middle reset_on out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; helps the pmos at tt and ff
xreset_out_p middle reset_b out vccd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ron 5 kohm at 0.9 V ss
xrest_n middle reset_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; only holds the middle node
xrest_p middle reset_on vcm vccd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only holds the middle node

* reference line select
xvref1_inv ref_vref1 vss vss vccd vccd vref1_b sky130_fd_sc_hd__inv_2
xvref1_n refline ref_vref1 vref1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps the pmos at tt and ff
xvref1_p refline vref1_b vref1 vccd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; shared by every tile, twice the tile switch
xvcm_inv ref_vcm vss vss vccd vccd vcm_b sky130_fd_sc_hd__inv_2
xvcm_n refline ref_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps the pmos at tt and ff
xvcm_p refline vcm_b vcm vccd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; shared by every tile, twice the tile switch

* grounded dummy ring and inner dummy
xdummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy16 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy17 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy18 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy19 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy20 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy21 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy22 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends lifecap_array
