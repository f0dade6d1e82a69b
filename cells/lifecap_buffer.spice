.subckt lifecap_buffer vdda vss inp inn out ibias pd pd_b

* bias from the 10 uA sink on ibias
xmpref ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt and long, drops under 1 v at ss cold
xmptail ntail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1, 10 ua into the tail reference
xmpsink nsink ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2:1, 20 ua halves the mirror ratio into the sink
xmnreft ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; w/l 4 keeps the tail vdsat near 0.13 v
xmntail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 ; 6x, 60 ua tail sets the input pair noise
xmnrefs nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long and strongly inverted, low gm keeps mirrored noise down
xmnsink out nsink vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; 7.5x, 150 ua class a sink

* input stage
xm1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; lvt, wide and short for gm, its noise reaches the pin directly
xm2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matches xm1
xm3 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; lvt, low vsg leaves drain room for xm1 at 1.3 v input
xm4 n1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; matches xm3

* output stage
xmhead source6 pd vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; standard vt header stacks with xm6 in power-down, drops about 10 mv
xm6 out n1 source6 vdda sky130_fd_pr__pfet_01v8_lvt w=288 l=1 nf=24 ad=41.76 as=45.24 pd=294.96 ps=319.54 ; below xm3 current density, lifts n1 for headroom at ss
xrz n1 zero vss sky130_fd_pr__res_high_po w=1.41 l=6 ; about 1.6 kohm, zero into the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pf miller, bottom plate on the driven output

* power-down
xpdref ibias pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only holds a gate
xpdtail ntail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only holds a gate
xpdsink nsink pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only holds a gate
xpd1 n1 pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only holds a gate

.ends lifecap_buffer

