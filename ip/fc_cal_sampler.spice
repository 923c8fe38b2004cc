.subckt fc_cal_sampler vdd vss vp sample vhold

* GATE DRIVE
* The dummy gate is one inverter later than the switch gate, so it turns on only after the
* switch has opened and takes back the channel charge from vhold.
xpg1 sb sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1 sb sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpg2 sg sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng2 sg sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg3 sgd sg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng3 sgd sg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH AND DUMMY
xnsw vp sg vhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.1 ns with the hold cap
xndm vhold sgd vhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half size

* HOLD CAPACITOR
xch vhold vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; 0.4 pF
.ends fc_cal_sampler
