.subckt fc_cal_replica vdd vss code5 code4 code3 code2 code1 code0 charge discharge vp

* CHARGE HOLD-OFF
* The switch turns on with charge but turns off only when a delayed copy of charge has also
* fallen (1.5 ns later at ff). The sampler then always opens first, because R pulls vp to vss
* within a few ns once the top plate floats.
xpd1 d1 charge vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long L for delay
xnd1 d1 charge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR OF CHARGE AND ITS DELAYED COPY
xpn1 nor1 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2 chgb charge nor1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn1 chgb charge vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fast turn-on edge
xnn2 chgb d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHARGE SWITCH
xpch ntop chgb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; ron far below R

* REPLICA C AND R
* The hold capacitor and the strays on vp take a share of the step when charge rises, besides
* adding to the time constant. C is 2.88 pF and the node totals about 3.4 pF, which puts the
* comparator trip at R = 318.3 ns / Cz.
xc0 ntop vp sky130_fd_pr__cap_mim_m3_1 w=37.8 l=37.8
xr vdd vp vss vss code5 code4 code3 code2 code1 code0 fc_rtrim

* RESET OF BOTH PLATES
xndt ntop discharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndp vp discharge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, its drain is on vp

* WIRE LOADS
cw_vp vp vss 8f ; replica to sampler
.ends fc_cal_replica
