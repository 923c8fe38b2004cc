.subckt fc_dmp45 vdd vss ckp ckn mc outp outn ib_fast ib_slow

* BIAS
* ib_fast sets the four input-rate latches and the clock gate level, ib_slow the rest.
xrlevel ib_fast nbias_fast vss sky130_fd_pr__res_high_po w=0.35 l=6 ; 7 kOhm, lifts the clock gates for tail headroom
xdiode_fast nbias_fast nbias_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same unit as fc_cml_div2
xdiode_slow ib_slow ib_slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_am tail_am nbias_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA
xtail_a tail_a nbias_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA
xtail_bm tail_bm nbias_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA
xtail_b tail_b nbias_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 x 50 uA, drives only A master
xtail_cm tail_cm ib_slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 x 50 uA, half rate
xtail_c tail_c ib_slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA for fc_cml2cmos swing
xtail_r tail_r ib_slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA
xtail_m tail_m ib_slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 x 50 uA

* INPUT COUPLING
xccp gp ckp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; small for input capacitance, four clock pairs behind it
xccn gn ckn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrgp ib_fast gp vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kOhm, corner far below the input band
xrgn ib_fast gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* A MASTER
* D is NOR(A, B), stacked as An over Bn above the clock pair.
xamck1 am_trk gp tail_am vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; narrow for input capacitance
xamck2 am_hld gn tail_am vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xamb1 am_nor bn am_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamb2 amp bp am_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xama1 amn an am_nor vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xama2 amp ap am_nor vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamh1 amn amp am_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xamh2 amp amn am_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xramp vdd amp vss sky130_fd_pr__res_high_po w=1 l=4 ; 1.7 kOhm
xramn vdd amn vss sky130_fd_pr__res_high_po w=1 l=4

* A SLAVE
xack1 a_trk gn tail_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xack2 a_hld gp tail_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xat1 an amp a_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat2 ap amn a_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xah1 an ap a_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xah2 ap an a_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrap vdd ap vss sky130_fd_pr__res_high_po w=1 l=4
xran vdd an vss sky130_fd_pr__res_high_po w=1 l=4

* B MASTER
* D is A AND M, stacked as Ap over Mp above the clock pair.
xbmck1 bm_trk gp tail_bm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbmck2 bm_hld gn tail_bm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbmm1 bm_and mp bm_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmm2 bmp mn bm_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbma1 bmn ap bm_and vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbma2 bmp an bm_and vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmh1 bmn bmp bm_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbmh2 bmp bmn bm_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbmp vdd bmp vss sky130_fd_pr__res_high_po w=1 l=4
xrbmn vdd bmn vss sky130_fd_pr__res_high_po w=1 l=4

* B SLAVE
xbck1 b_trk gn tail_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbck2 b_hld gp tail_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbt1 bn bmp b_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt2 bp bmn b_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbh1 bn bp b_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbh2 bp bn b_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbp vdd bp vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kOhm
xrbn vdd bn vss sky130_fd_pr__res_high_po w=1 l=5

* C MASTER
* C toggles on the rising edge of A. Its clock pairs are driven straight from A, so they run
* close to triode at the top of the swing. A source-follower shift was tried and left them
* below threshold at ss.
xcmck1 cm_trk an tail_cm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmck2 cm_hld ap tail_cm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmt1 cmp outp cm_trk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmt2 cmn outn cm_trk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmh1 cmn cmp cm_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmh2 cmp cmn cm_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrcmp vdd cmp vss sky130_fd_pr__res_high_po w=1 l=6.5 ; 2.5 kOhm
xrcmn vdd cmn vss sky130_fd_pr__res_high_po w=1 l=6.5

* C SLAVE
xcck1 c_trk ap tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcck2 c_hld an tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xct1 outn cmp c_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xct2 outp cmn c_trk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch1 outn outp c_hld vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2 outp outn c_hld vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcp vdd outp vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kOhm, 0.58 V swing at tt
xrcn vdd outn vss sky130_fd_pr__res_high_po w=1 l=5

* MC RETIMING LATCH
* Transparent while A is low, so it closes on the A edge that starts the Cm window.
* Clocked by A rather than Cm, it closes one input period later, about 130 ps more mc time at ss.
xmcinvp mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcinvn mcb mc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrck1 r_trk an tail_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrck2 r_hld ap tail_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrt1 rn mc r_trk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; full CMOS levels
xrt2 rp mcb r_trk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrh1 rn rp r_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrh2 rp rn r_hld vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrrp vdd rp vss sky130_fd_pr__res_high_po w=1 l=4 ; 1.7 kOhm, fast enough to settle M inside the A pulse
xrrn vdd rn vss sky130_fd_pr__res_high_po w=1 l=4

* MODULUS GATE
* M is the retimed mc AND Cm. Cm holds while A is high, which is when B master samples M.
xmgc1 m_and cmp tail_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgc2 mp cmn tail_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgr1 mn rp m_and vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgr2 mp rn m_and vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrmp vdd mp vss sky130_fd_pr__res_high_po w=1 l=4 ; low enough to ride out the B master clock kick
xrmn vdd mn vss sky130_fd_pr__res_high_po w=1 l=4

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet. Nodes inside a series stack share a diffusion and
* carry none.
cw_a_hld a_hld vss 1.55f
cw_a_trk a_trk vss 1.55f
cw_am_hld am_hld vss 1.55f
cw_am_nor am_nor vss 1.55f
cw_am_trk am_trk vss 1.55f
cw_amn amn vss 2.15f
cw_amp amp vss 2.45f
cw_an an vss 4.00f
cw_ap ap vss 4.00f
cw_b_hld b_hld vss 1.55f
cw_b_trk b_trk vss 1.55f
cw_bm_and bm_and vss 1.55f
cw_bm_hld bm_hld vss 1.55f
cw_bm_trk bm_trk vss 1.55f
cw_bmn bmn vss 2.15f
cw_bmp bmp vss 2.45f
cw_bn bn vss 2.15f
cw_bp bp vss 2.15f
cw_c_hld c_hld vss 1.55f
cw_c_trk c_trk vss 1.55f
cw_cm_hld cm_hld vss 1.55f
cw_cm_trk cm_trk vss 1.55f
cw_cmn cmn vss 2.45f
cw_cmp cmp vss 2.45f
cw_gn gn vss 2.45f
cw_gp gp vss 2.45f
cw_m_and m_and vss 1.55f
cw_mcb mcb vss 1.55f
cw_mn mn vss 1.55f
cw_mp mp vss 1.85f
cw_nbias_fast nbias_fast vss 3.40f
cw_r_hld r_hld vss 1.55f
cw_r_trk r_trk vss 1.55f
cw_rn rn vss 2.15f
cw_rp rp vss 2.15f
cw_tail_a tail_a vss 1.55f
cw_tail_am tail_am vss 1.55f
cw_tail_b tail_b vss 1.55f
cw_tail_bm tail_bm vss 1.55f
cw_tail_c tail_c vss 1.55f
cw_tail_cm tail_cm vss 1.55f
cw_tail_m tail_m vss 1.55f
cw_tail_r tail_r vss 1.55f
.ends fc_dmp45
