.subckt fc_refbuf vdd vss pd in out ib

* THRESHOLD
* The divider sits 6 % under vdd/2 (54 mV at 1.8 V). On a slow edge the stages below lag the
* input by more than on a fast one, and the early trip takes most of that lag back. The lag
* grows from ff to ss and the trip does not, so 6 % balances the two: the delay holds within
* 11-21 ps from 50 ps to 1 ns edges. The trip is a share of this cell's vdd, so the reference
* must swing to the same supply.
xthsw thtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; open in power-down
xthhi thtop th vss sky130_fd_pr__res_high_po w=1 l=212
xthlo th vss vss sky130_fd_pr__res_high_po w=1 l=188 ; about 14 uA through both
xthc th vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds th against the pair's kick on each edge

* BIAS
* ib is 50 uA from fc_bias, and the tails mirror 300, 200, 200 and 200 uA. With the first
* pair's gates near 0.84 V its tail node sits at about 0.09 V, under the tail's saturation
* voltage, so at the switching point the first stage runs on about 180 uA at tt and 145 uA at
* ss.
xdio ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 t3 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 t4 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST STAGE
* The pair's offset is the receiver's, so it is the largest device; about 3.5 mV rms with the
* stages behind it.
xp1 s1n in t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq1 s1p th t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp1 vdd s1n vss sky130_fd_pr__res_high_po w=2 l=10.1 ; about 1.8 kOhm
xrq1 vdd s1p vss sky130_fd_pr__res_high_po w=2 l=10.1

* SECOND STAGE
xp2 s2n s1p t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq2 s2p s1n t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp2 vdd s2n vss sky130_fd_pr__res_high_po w=2 l=13 ; about 2.2 kOhm, 0.45 V swing
xrq2 vdd s2p vss sky130_fd_pr__res_high_po w=2 l=13

* THIRD STAGE
* Three linear stages steer the converter fully within a few picoseconds even on a 1 ns edge,
* so it slews alike for every edge.
xp3 s3n s2p t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 s3p s2n t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp3 vdd s3n vss sky130_fd_pr__res_high_po w=2 l=13
xrq3 vdd s3p vss sky130_fd_pr__res_high_po w=2 l=13

* CONVERTER
xc1 cx s3p t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 mid s3n t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 cx cx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc4 mid cx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* In power-down the stage outputs sit at vdd and the converter's pair joins cx to mid, so mid
* is pulled up with cx and out stays high with no path to ground.
xc5 mid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* The same driver as the divider's fb output, so the PFD's two inputs see one edge.
xo1p midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n midb mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p out midb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2n out midb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet.
cw_thtop thtop vss 1.25f
cw_th th vss 1.85f
cw_t1 t1 vss 1.55f
cw_t2 t2 vss 1.55f
cw_t3 t3 vss 1.55f
cw_t4 t4 vss 1.55f
cw_s1n s1n vss 1.55f
cw_s1p s1p vss 1.55f
cw_s2n s2n vss 1.55f
cw_s2p s2p vss 1.55f
cw_s3n s3n vss 1.55f
cw_s3p s3p vss 1.55f
cw_cx cx vss 1.85f
cw_mid mid vss 2.15f
cw_midb midb vss 1.85f
cw_pdb pdb vss 1.25f
.ends fc_refbuf
