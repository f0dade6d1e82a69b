.subckt lifecap_bias vdda vss ibias pd pd_b iota ibuf

* wide-swing cascode mirror of the bench current
xrdrop ibias gate_bottom vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kohm, holds the bottom drains 12 to 87 mV above vdsat, since more would lift the output floor past the ota diode's 0.41 V at ss
xmn_in drain_in gate_bottom vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for matching and output resistance, four fingers for the common-centroid row
xmc_in gate_bottom ibias drain_in vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vdsat keeps the 0.45 V output floor
xmn_ota drain_ota gate_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xmn_in
xmc_ota iota ibias drain_ota vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmc_in
xmn_buf drain_buf gate_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xmn_in
xmc_buf ibuf ibias drain_buf vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmc_in

* power-down
* The input branch stays on in power-down and carries the bench current, so the ibias pin and
* its pad stay at the operating voltage. Only the output mirrors are cut, at their gates.
xsw_gate gate_bottom pd_b gate_mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no dc current, so it adds no mirror error
xsn_gate gate_mirror pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output mirrors off

.ends
