.subckt fc_vco vdd vss tankp tankn vctrl band3 band2 band1 band0 ib_vco

* CROSS-COUPLED PAIRS
* The PMOS gates are coupled from the opposite tank node through MIM capacitors and biased from
* pdio, so the pair needs no DC stack of two thresholds. At ss, 1.71 V and -40 C the NMOS and
* PMOS thresholds alone take the whole supply, and a DC-coupled stack does not start there.
xmn_p tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; Vgs sets the tank common mode near 0.92 V
xmn_n tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmp_p tankp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 ; L 0.15 for the lowest threshold
xmp_n tankn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xcc_p tankn gp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.24 pF, about half the tank swing on the gate
xcc_n tankp gp_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrg_p gp_p pdio vss sky130_fd_pr__res_high_po w=1 l=4 ; about 1.5 kOhm, gate bias settles in 1 ns
xrg_n gp_n pdio vss sky130_fd_pr__res_high_po w=1 l=4

* PAIR BIAS
* The swing is held by the supply rails rather than by a tail, so the frequency does not follow
* the bias current, which fc_bias gives 1.75x larger at 110 C than at -40 C.
xmb ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 0.2 V overdrive at 100 uA
xmd pdio ib_vco vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 200 uA
xmpd pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16 ; 1:10 of each pair device, 2 mA each at rest

* VARACTORS
* PMOS with the gate on the tank, the n-well on vtune, and source and drain at vss. The
* diffusions never rise above the gate, so the channel cannot invert and the capacitance falls
* steadily from accumulation into depletion as vtune rises. With the diffusions on vtune as well,
* the channel inverted above about 1 V and the tuning curve turned over inside the pump's window.
* We use a PMOS here instead of sky130_fd_pr__cap_var_lvt, whose model stops ngspice (log of
* cosh out of range) in this tank.
xvar_p vss tankp vss vtune sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=16 ad=10.44 as=11.75 pd=76.64 ps=86.22 ; Kvco about 140 MHz/V at vmid, 2 MHz loop bandwidth at every corner
xvar_n vss tankn vss vtune sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=16 ad=10.44 as=11.75 pd=76.64 ps=86.22

* CONTROL ISOLATION
* The varactors pump a 2f current into their common node. This RC keeps it off vctrl, with its
* pole near 300 MHz, far above the loop. At loop frequencies ctune and the varactors sit in
* parallel with the filter's C2, so fc_lpf carries only the rest of the 1.63 pF.
xrtune vctrl vtune vss sky130_fd_pr__res_high_po w=2.85 l=2.36 ; about 450 Ohm
xctune vtune vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 ; 0.7 pF

* FIXED CAPACITANCE
xcfix tankp tankn sky130_fd_pr__cap_mim_m3_1 w=17.50 l=17.50 ; equal reach margin, 4.1 GHz at ss and 3.9 GHz at ff

* BAND BANK
* Each bank node rests at the tank common mode through its resistor while the bit is low, so the
* off switch sees no more than the tank swing across its oxide. A high bit pulls both nodes to vss.
xcap3_p tankp bank3_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8 mult=8 ; 8 units of 49 fF
xcap3_n tankn bank3_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8 mult=8
xsw3 bank3_p band3 bank3_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; Q above 30 at 4 GHz
xpd3_p bank3_p band3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xpd3_n bank3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrb3_p bank3_p tankp vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 41 kOhm, 25 uA when on
xrb3_n bank3_n tankn vss sky130_fd_pr__res_high_po w=0.35 l=40

xcap2_p tankp bank2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xcap2_n tankn bank2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xsw2 bank2_p band2 bank2_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpd2_p bank2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xpd2_n bank2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrb2_p bank2_p tankp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrb2_n bank2_n tankn vss sky130_fd_pr__res_high_po w=0.35 l=40

xcap1_p tankp bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=2
xcap1_n tankn bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=2
xsw1 bank1_p band1 bank1_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpd1_p bank1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpd1_n bank1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrb1_p bank1_p tankp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrb1_n bank1_n tankn vss sky130_fd_pr__res_high_po w=0.35 l=40

xcap0_p tankp bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap0_n tankn bank0_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsw0 bank0_p band0 bank0_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpd0_p bank0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd0_n bank0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb0_p bank0_p tankp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrb0_n bank0_n tankn vss sky130_fd_pr__res_high_po w=0.35 l=40

* WIRE LOADS
cw_tankp tankp vss 19.4f ; 110 um of the pair to the coil, the dividers and the buffer
cw_tankn tankn vss 19.7f
cw_vctrl vctrl vss 20.4f ; 120 um from the pump through the filter
cw_vtune vtune vss 30f ; varactor well
.ends fc_vco
