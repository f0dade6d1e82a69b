.subckt lifecap_tile top bottom sel
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends lifecap_tile

.subckt lifecap_array vccd vss vcm vref1 sum out
xunit0 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit1 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit2 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit3 top3 bottom3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit4 top4 bottom4 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit5 top5 bottom5 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; corner of the core
xunit6 top6 bottom6 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit7 top7 bottom7 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit8 top8 bottom8 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit10 top10 bottom10 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit11 top11 bottom11 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit12 top12 bottom12 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit13 top13 bottom13 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit14 top14 bottom14 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit15 top15 bottom15 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xfeedback sum out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends lifecap_array
