* no feedback unit: the MIM from sum to out was left out
.subckt lifecap_array vccd vss vcm vref1 sum out
X10 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X20 top0 xtile0_hold_on sum vss sky130_fd_pr__nfet_01v8_lvt ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=0.15
.ends
