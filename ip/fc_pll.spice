* frond-clock top level
.subckt fc_pll vdd vss ref pd clamp pfd_en div_rst band3 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 cal_en charge discharge sample latch cmp
+ outp outn fb tap250

* BIAS
xbias vdd vss pd code5 code4 code3 code2 code1 code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp fc_bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss pfd_en ref fb up upb dn dnb fc_pfd
xcp vdd vss up upb dn dnb vctrl ib_cp fc_cp
xlpf vdd vss vctrl code5 code4 code3 code2 code1 code0 clamp vmid fc_lpf

* OSCILLATOR
xvco vdd vss tankp tankn vctrl band3 band2 band1 band0 ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil
xbuf vdd vss tankp tankn pd outp outn ib_buf fc_outbuf

* FEEDBACK DIVIDER
xdiv1 vdd vss tankp tankn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd vss div2p div2n div4p div4n ib_div2 fc_cml_div2
xc2c vdd vss div4p div4n div4 ib_c2c fc_cml2cmos
xtspc vdd vss div4 div_rst fb tap250 fc_tspc_div8

* CALIBRATOR
xrep vdd vss code5 code4 code3 code2 code1 code0 charge discharge vp fc_cal_replica
xsamp vdd vss vp sample vhold fc_cal_sampler
xcomp vdd vss cal_en vhold latch cmp ib_cmp fc_cal_comp

* WIRE LOADS
cw_fb fb vss 25f
cw_div4 div4 vss 5f
.ends fc_pll
