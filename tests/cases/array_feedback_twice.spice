* two MIMs from sum to out, as a copied feedback line would give
.subckt lifecap_array vccd vss vcm vref1 sum out
X10 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X11 sum out sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X12 sum out sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
.ends
