.subckt fc_cml2cmos vdd vss inp inn out ib

* BIAS
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA

* INPUT PAIR
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp drainp drainp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PUSH-PULL OUTPUT
* The inp side pulls the output up and the inn side pulls it down through the NMOS mirror,
* so it swings rail to rail even with the input common mode near 1.5 V.
xpup mid drainp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2x for edge rate
xpmir mirr drainn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndio mirr mirr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnpdn mid mirr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INVERTERS
xi1p midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n midb mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p out midb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the TSPC clock
xi2n out midb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet. Nodes inside a series stack share a diffusion and
* carry none.
cw_drainn drainn vss 1.85f
cw_drainp drainp vss 1.85f
cw_mid mid vss 1.85f
cw_midb midb vss 1.85f
cw_mirr mirr vss 1.85f
cw_tail tail vss 1.55f
.ends fc_cml2cmos
