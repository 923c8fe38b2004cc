.subckt fc_bias vdd vss pd code5 code4 code3 code2 code1 code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf ib_cmp ib_cp
+ ib_refbuf ib_fbbuf

* POWER-DOWN INVERTER
xpdi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CONSTANT-GM CORE
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L 2 um for matching
xm2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; K = 4
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=16.7 ; sets 20 uA in the core
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 ; 10 uA a unit
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2

* START-UP
xsu1 sense pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit of core current
xsu2 sense vdd sux vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 1 uA pull-down
xsu3 sux vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu4 kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu5 nb sense kick vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong kick, start in 0.2 us

* POWER-DOWN CLAMPS
xpd1 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED OUTPUTS
xo_vco ib_vco pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10 ; 100 uA
xo_div1 ib_div1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 ; 50 uA
xo_div2 ib_div2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 ; 50 uA
xo_c2c ib_c2c pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 ; 50 uA
xo_buf ib_buf pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10 ; 100 uA
xo_cmp ib_cmp pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 ; 20 uA
xo_refbuf ib_refbuf pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 ; 50 uA
xo_fbbuf ib_fbbuf pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 ; 50 uA

* PUMP REFERENCE LADDER
* Five equal units give vdd/5, and the 13/12 output mirror below makes ib_cp times
* the filter resistor 0.39 V. The pump multiplies ib_cp by 9, so Icp times R is 3.5 V
* at any trim code.
xlad1 vdd lad1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xlad2 lad1 lad2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xlad3 lad2 lad3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xlad4 lad3 vref vss sky130_fd_pr__res_high_po w=0.35 l=40
xlad5 vref ladb vss sky130_fd_pr__res_high_po w=0.35 l=40
xladsw ladb pdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.1 % of the leg

* PUMP REFERENCE AMPLIFIER
xat tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 ; 20 uA tail
xa1 am top tail vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; PMOS pair for 0.36 V input
xa2 pg vref tail vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa3 am am vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 4 um for gain
xa4 pg am vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole

* TRIMMED COPY AND PUMP OUTPUT
xpass top pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12 ; 28 uA at mid code
xrcopy vdd top vss vss code5 code4 code3 code2 code1 code0 fc_rtrim
xo_cp ib_cp pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13 ; 13/12 of the copy

.ends fc_bias
