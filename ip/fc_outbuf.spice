.subckt fc_outbuf vdd vss tankp tankn pd outp outn ib

* POWER-DOWN INVERTER
xpdi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CML STAGE
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L 0.5 for mirror accuracy
xmoff ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; 20 x 100 uA
xmi_p cmln tankp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; full steering, 15 fF on the tank
xmi_n cmlp tankn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrl_p vdd cmlp vss sky130_fd_pr__res_high_po w=2 l=2.5 ; about 600 Ohm, 1.2 V swing
xrl_n vdd cmln vss sky130_fd_pr__res_high_po w=2 l=2.5

* CMOS CHAIN P
* The first inverter of each chain is biased at its own threshold through its feedback
* resistor, so the duty cycle holds at any CML common mode. With slow devices at 1.71 V and
* -40 C the two thresholds add up to nearly vdd, so at that bias point both devices sit near
* threshold and only the input swing turns them on. The CML swing and this stage's size are
* set for that case.
xcc_p cmln in_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 140 fF
xrf_p in_p s1_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kOhm feedback
xhd_p hd_p pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; header, 1.6x the inverter PMOS
xs1p_p s1_p in_p hd_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; fan-out near one into stage 2
xs1n_p s1_p in_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1off_p s1_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p_p s2_p s1_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; scaled with the output stage, which it drives
xs2n_p s2_p s1_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p_p outp s2_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 2.7x the NMOS, rise and fall matched at ss
xs3n_p outp s2_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CMOS CHAIN N
xcc_n cmlp in_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrf_n in_n s1_n vss sky130_fd_pr__res_high_po w=0.35 l=20
xhd_n hd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xs1p_n s1_n in_n hd_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs1n_n s1_n in_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1off_n s1_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p_n s2_n s1_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2n_n s2_n s1_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p_n outn s2_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xs3n_n outn s2_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CROSS-COUPLED KEEPERS
* The keepers pull the two chains into exact antiphase, which holds the duty cycle at the slow
* corner. They are kept weak against stage 2, since at half its drive they latched whatever a
* slow first stage left. Their own header and footer open in power-down, where both chains
* rest at the same level.
xkhd khd pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xkft kft pdb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one finger, w=6 nf=2 fails the model check at ff
xkp_p s2_n s2_p khd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; a fifth of the stage-2 drive
xkn_p s2_n s2_p kft vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xkp_n s2_p s2_n khd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xkn_n s2_p s2_n kft vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet. Nodes inside a series stack share a diffusion and
* carry none.
cw_cmln cmln vss 1.55f
cw_cmlp cmlp vss 1.55f
cw_hd_n hd_n vss 1.25f
cw_hd_p hd_p vss 1.25f
cw_in_n in_n vss 1.85f
cw_in_p in_p vss 1.85f
cw_kft kft vss 1.55f
cw_khd khd vss 1.55f
cw_pdb pdb vss 1.55f
cw_s1_n s1_n vss 2.45f
cw_s1_p s1_p vss 2.45f
cw_s2_n s2_n vss 3.70f
cw_s2_p s2_p vss 3.70f
cw_tail tail vss 1.55f
.ends fc_outbuf
