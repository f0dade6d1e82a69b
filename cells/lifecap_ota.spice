.subckt lifecap_ota vdda vss inp inn out ibias pd pd_b

* bias from the 10 uA sink on ibias
xmpb0 ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; diode, five 4 um fingers as the unit of every pmos mirror
xmpb1 nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA into the tail reference
xmnb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail reference, 10 uA of the 75
xmpb3 ncasc ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 uA for the nmos cascode gate
xmnb3 ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; narrow and long so the sinks see about 0.4 V
xmpb4 pcasc pcasc vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=1.5 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; weak diode, sets the fold nodes about 0.17 V below vdda
xmnb4 pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA, half the tail reference

* input pair and tail
xm0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 75 uA, vdsat about 0.2 V, more gm per unit of fold noise
xm1 fold_left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, small gate keeps the summing node light
xm2 fold_right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xm1

* folding sources and cascodes
xm3 fold_left ibias vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; 48 uA, wide for headroom at 1.3 V out and 1.62 V
xm4 fold_right ibias vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; matches xm3
xm5 mirror pcasc fold_left vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion keeps vdsat near 0.1 V
xm6 out pcasc fold_right vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xm5
xm7 mirror ncasc sink_left vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nmos cascode, 10 uA, two fingers on one shared drain
xm8 out ncasc sink_right vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xm7
xm9 sink_left mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; large overdrive keeps its noise low, two fingers for the ABBA row
xm10 sink_right mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches xm9

* end dummies held off, gate and outer strip on the rail, so that no dummy strip lands on a fold,
* mirror or sink node; each shares its inner strip with the device it ends, whose ad or as counts it
xmd5 fold_left vdda vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=0 as=5.8 pd=0 ps=40.58 ; ends of the xm5 island
xmd7 sink_left vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=0 as=2.9 pd=0 ps=20.58 ; ends of the xm7 island
xmd8 sink_right vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=0 as=2.9 pd=0 ps=20.58 ; source ends of the two xm8 islands
xmd9 sink_left vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=2 ad=0 as=0.435 pd=0 ps=3.58 ; ends of the sink row, beside the xm9 drains

* hold bandwidth
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; 6 pf, hold loop near 6.5 mhz, narrow for noise within the settling margin

* power-down
xsp1 ibias pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the pmos gates off
xsp2 pcasc pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the cascode gates off
xsn1 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail off
xsn2 ncasc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nmos cascodes off
xsn3 mirror pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks off

.ends
