.subckt lifecap_array vccd vss vcm vref1 sum out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm
X7 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X12 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X30 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X31 top3 bottom3 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X32 top4 bottom4 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X33 top5 bottom5 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X34 top6 bottom6 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X35 top7 bottom7 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X36 top8 bottom8 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X37 top9 bottom9 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X38 top10 bottom10 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X39 top11 bottom11 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X40 top12 bottom12 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X41 top13 bottom13 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X42 top14 bottom14 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X3 top15 bottom15 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X5 sum out sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X20 top0 xtile0_hold_on sum vss sky130_fd_pr__nfet_01v8_lvt ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=0.15
X21 top0 xtile0_hold_b vcm vccd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
X22 xtile0_hold_b sel0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
C0 sum out 0.52f
C1 top3 vss 4.1f
.ends
