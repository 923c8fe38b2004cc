.subckt fc_lpf vdd vss vctrl code5 code4 code3 code2 code1 code0 clamp vmid

* ZERO AND POLE
* MIM 2 fF/um2 plus the kit's edge term, so 4 x 55.19 um squares give 24.5 pF.
xcz0 vctrl nz sky130_fd_pr__cap_mim_m3_1 w=55.19 l=55.19
xcz1 vctrl nz sky130_fd_pr__cap_mim_m3_1 w=55.19 l=55.19
xcz2 vctrl nz sky130_fd_pr__cap_mim_m3_1 w=55.19 l=55.19
xcz3 vctrl nz sky130_fd_pr__cap_mim_m3_1 w=55.19 l=55.19
xr vdd nz vss vss code5 code4 code3 code2 code1 code0 fc_rtrim
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 ; 0.42 pF, the oscillator's control input adds about 1.2 pF

* CLAMP CONTROL
xpcb clampb clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MIDPOINT LADDER
* vmid sits near 0.43 vdd at 25 C, the middle of the oscillator's band in frequency, because
* the tuning curve flattens above about 1 V. A band picked there locks on the steep part.
* The tank runs 0.10-0.14 MHz/C faster as it heats, so the lock voltage of a band picked at
* -40 C falls by about 0.13 V at 110 C. A diode in weak inversion at the foot of the ladder
* lifts vmid by about 0.1 V from 110 C to -40 C, so a band picked cold is picked higher on its
* curve.
xpld ltop clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 21 uA ladder
xrl0 ltop vref vss sky130_fd_pr__res_high_po w=1 l=146
xrl1 vref ldio vss sky130_fd_pr__res_high_po w=1 l=33
xnld ldio ldio vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; weak inversion, about -0.8 mV/C

* BUFFER BIAS
xpbs bbias clampb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbs bbias ndio vss sky130_fd_pr__res_high_po w=1 l=160 ; about 20 uA at tt
xndio ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntail tail ndio vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 3x for slew into Cz

* UNITY-GAIN BUFFER
xnin1 mirr vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low vgs, tail headroom at ss
xnin2 vmid vmid tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpld1 mirr mirr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpld2 vmid mirr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pull vmid down and the mirror up while the clamp is released, so that the buffer output is
* defined and draws no current.
xnoff vmid clampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffm mirr clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CLAMP SWITCH
xnsw vctrl clamp vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw vctrl clampb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* R BYPASS DURING CLAMP
* Grounding the bottom plate lets the buffer charge Cz directly instead of waiting out R Cz,
* and leaves Cz at exactly vmid when the clamp is released. nz rests at 0 V in lock, so the
* open switch leaks nothing.
xnbp nz clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOADS
cw_nz nz vss 15f ; Cz bottom plate to the trim string
cw_vmid vmid vss 8.3f ; 50 um, buffer to clamp switch
.ends fc_lpf
