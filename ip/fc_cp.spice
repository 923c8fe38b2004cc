.subckt fc_cp vdd vss up upb dn dnb vctrl ib_cp

* BIAS MIRRORS
* The pump runs 18 half units against the diode's 2, so Icp is 9 x ib_cp (about 260 uA after
* trim). Icp x R is then 3.5 V, which centres the bandwidth on 2 MHz over the measured Kvco of
* 106-146 MHz/V across the corners, while ib_cp stays at its 30 uA reference.
xnd ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 ; half units of 15 uA, L 2 um for rout
xnm pdio ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* The replica switch puts the PMOS diode at the drain voltage that the source sees behind a
* closed switch, which removes most of the systematic up/down offset.
xpd prep pdio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xprep pdio vss prep vdd sky130_fd_pr__pfet_01v8 w=1.11 l=0.15 ad=0.322 as=0.322 pd=2.8 ps=2.8 ; 2/18 of a switch
xcnb ib_cp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds the gates against switch kickback
xcpb vdd pdio sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SOURCE AND SINK
* Units are drawn in pairs that share the drain, which halves the junction on sp and sn.
xps sp pdio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=16 mult=16 ; 9 x ib_cp with xps1, L 1.5 um for headroom at 1.25 V
xps1 sp pdio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 ; the odd unit of each row
xns sn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.435 as=0.87 pd=3.29 ps=6.58 m=16 mult=16 ; 9 x ib_cp with xns1
xns1 sn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2

* STEERING SWITCHES
xsup vctrl upb sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsud dump up sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdn vctrl dn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same gate load as the PMOS pair
xsdd dump dnb sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FEEDTHROUGH DUMMIES
* Half-size devices on the complementary gates cancel the gate kick of each steering switch, on
* vctrl and on the dump node alike, so every PFD output carries the same load.
xdmup vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdmdn vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdmupd dump upb dump vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdmdnd dump dn dump vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DUMP BUFFER, NMOS HALF
xbnt tn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.435 as=0.87 pd=3.29 ps=6.58 m=8 mult=8 ; 120 uA tail
xbna la vctrl tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbnb dump dump tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpl la la vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpm dump la vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DUMP BUFFER, PMOS HALF
xbpt tp pdio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=8 mult=8 ; 120 uA tail
xbpa lb vctrl tp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpb dump dump tp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbnl lb lb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbnm dump lb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends fc_cp
