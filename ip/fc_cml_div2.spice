.subckt fc_cml_div2 vdd vss ckp ckn qp qn ib

* BIAS
* The clock gates are biased from ib one diode drop plus 0.35 V above vss, so the tail keeps
* its headroom with the tank common mode anywhere near vdd/2.
xrlevel ib nbias vss sky130_fd_pr__res_high_po w=0.35 l=6 ; 7 kOhm, 0.35 V tail headroom
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low Vdsat, L 0.5 for matching
xtailm tailm nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 9 x 50 uA
xtails tails nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 9 x 50 uA

* INPUT COUPLING
xccp gp ckp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 10x the clock gates, bottom plate to the input
xccn gn ckn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrgp ib gp vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kOhm, corner far below 3.6 GHz
xrgn ib gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* MASTER LATCH
xmck1 msrc1 gp tailm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; full steering at 0.4 V
xmck2 msrc2 gn tailm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtr1 mn qn msrc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gm R above 3
xmtr2 mp qp msrc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlt1 mn mp msrc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; self-oscillates, so no dead state
xmlt2 mp mn msrc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Loads under 1.4 kOhm leave the all-symmetric state stable at ff and 110 C, and the
* divider then never starts, so keep the loop gain this high.
xmrp vdd mp vss sky130_fd_pr__res_high_po w=1 l=3.5 ; 1.5 kOhm, 0.7 V swing
xmrn vdd mn vss sky130_fd_pr__res_high_po w=1 l=3.5

* SLAVE LATCH
xsck1 ssrc1 gn tails vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsck2 ssrc2 gp tails vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstr1 qn mp ssrc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstr2 qp mn ssrc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xslt1 qn qp ssrc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xslt2 qp qn ssrc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp vdd qp vss sky130_fd_pr__res_high_po w=1 l=3.5
xsrn vdd qn vss sky130_fd_pr__res_high_po w=1 l=3.5

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet. Nodes inside a series stack share a diffusion and
* carry none.
cw_gn gn vss 1.85f
cw_gp gp vss 1.85f
cw_mn mn vss 2.15f
cw_mp mp vss 2.15f
cw_msrc1 msrc1 vss 1.55f
cw_msrc2 msrc2 vss 1.55f
cw_nbias nbias vss 2.15f
cw_ssrc1 ssrc1 vss 1.55f
cw_ssrc2 ssrc2 vss 1.55f
cw_tailm tailm vss 1.55f
cw_tails tails vss 1.55f
.ends fc_cml_div2
