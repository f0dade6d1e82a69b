* lifecap_array, extracted by Magic
.subckt lifecap_array vccd vss vcm vref1 sum out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm
X381 top5 bottom5 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X321 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X241 top9 bottom9 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X60 top14 bottom14 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X186 top3 bottom3 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X189 sum out sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X29 top12 bottom12 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X133 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X274 top7 bottom7 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X130 top10 bottom10 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X193 top15 bottom15 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X2 top10 xtile10_hold_on sum vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X401 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X382 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X17 top8 bottom8 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X402 top3 bottom3 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X83 top13 bottom13 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X34 vcm xtile1_bot_b bottom1 vccd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
X412 xtile9_xtop_nand_a_113_47 sel9 xtile9_top_on vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X356 top4 bottom4 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X335 top11 bottom11 sky130_fd_pr__cap_mim_m3_1
+ l=22.21 w=22.21
X336 top6 bottom6 sky130_fd_pr__cap_mim_m3_1 l=2.221e+07u w=2.221e+07u
Cw286 bottom3 top3 3.74264e-15
Cw12 bottom0 sum 3.6882e-15
Cw40 top7 out 2.1e-18
Cw41 top5 sum 2.0511e-15
Cw97 bottom12 out 1.5022e-15
.ends lifecap_array
