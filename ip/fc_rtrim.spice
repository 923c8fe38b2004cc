.subckt fc_rtrim vdd top bot vss code5 code4 code3 code2 code1 code0

* FIXED PART
* Four 2.2 kOhm pieces put the bottom of the range at 8.8 kOhm.
xrf0 top nf1 vss sky130_fd_pr__res_high_po w=2 l=12.3
xrf1 nf1 nf2 vss sky130_fd_pr__res_high_po w=2 l=12.3
xrf2 nf2 nf3 vss sky130_fd_pr__res_high_po w=2 l=12.3
xrf3 nf3 n6 vss sky130_fd_pr__res_high_po w=2 l=12.3

* BINARY SEGMENTS
* Every segment is built from one 600 Ohm unit (w 2, l 2.46) in series or parallel, so the
* head and body resistance keep the same share in each bit across corners and temperature.
* LSB is a quarter unit (150 Ohm). The LSB sits at bot so that the closed switches stay low.
xs5a n6 n5a vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5b n5a n5b vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5c n5b n5c vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5d n5c n5d vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5e n5d n5e vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5f n5e n5f vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5g n5f n5g vss sky130_fd_pr__res_high_po w=2 l=2.46
xs5h n5g n5 vss sky130_fd_pr__res_high_po w=2 l=2.46

xs4a n5 n4a vss sky130_fd_pr__res_high_po w=2 l=2.46
xs4b n4a n4b vss sky130_fd_pr__res_high_po w=2 l=2.46
xs4c n4b n4c vss sky130_fd_pr__res_high_po w=2 l=2.46
xs4d n4c n4 vss sky130_fd_pr__res_high_po w=2 l=2.46

xs3a n4 n3a vss sky130_fd_pr__res_high_po w=2 l=2.46
xs3b n3a n3 vss sky130_fd_pr__res_high_po w=2 l=2.46

xs2a n3 n2 vss sky130_fd_pr__res_high_po w=2 l=2.46

xs1a n2 n1 vss sky130_fd_pr__res_high_po w=2 l=2.46
xs1b n2 n1 vss sky130_fd_pr__res_high_po w=2 l=2.46

xs0a n1 bot vss sky130_fd_pr__res_high_po w=2 l=2.46
xs0b n1 bot vss sky130_fd_pr__res_high_po w=2 l=2.46
xs0c n1 bot vss sky130_fd_pr__res_high_po w=2 l=2.46
xs0d n1 bot vss sky130_fd_pr__res_high_po w=2 l=2.46

* BYPASS SWITCHES
* A switch is closed while its bit is low, so a higher code leaves more resistance in.
xm5 n6 b5n n5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; six closed stay under 1 % of R
xm4 n5 b4n n4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm3 n4 b3n n3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 n3 b2n n2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1 n2 b1n n1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm0 n1 b0n bot vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* CODE INVERTERS
xp5 b5n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static load only
xn5 b5n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 b4n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 b4n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 b3n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 b3n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 b2n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b2n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 b1n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 b1n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 b0n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 b0n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends fc_rtrim
