* the feedback unit with its plates swapped, top plate on the OTA output
.subckt lifecap_array vccd vss vcm vref1 sum out
X10 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X11 out sum sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
.ends
