* frond-clock top level
.subckt fc_pll vdd vss ref pd clamp pfd_en lock div_rst band3 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 cal_en charge discharge sample latch cmp
+ outp outn fb tap250

* BIAS
xbias vdd vss pd code5 code4 code3 code2 code1 code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias

* REFERENCE RECEIVER AND ITS FEEDBACK TWIN
* fb passes through a second receiver, so the two delays cancel but for the receiver's spread
* over edge rates, and the PFD sees one edge on both inputs.
xrefbuf vdd vss pd ref refin ib_refbuf fc_refbuf
xfbbuf vdd vss pd fb fbin ib_fbbuf fc_refbuf

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss pfd_en lock refin fbin up upb dn dnb fc_pfd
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
* 0.13 fF/um of estimated route and 0.3 fF a device terminal on the net (doc/architecture.md).
* The tank pair and vctrl carry theirs inside fc_vco, and vmid inside fc_lpf.
cw_ref ref vss 20.1f ; 150 um, pin to the receiver
cw_fb fb vss 24.6f ; 180 um, divider to the receiver's twin and the logic
cw_refin refin vss 3.7f ; 10 um, receiver to the PFD
cw_fbin fbin vss 3.7f
cw_tap250 tap250 vss 26.6f ; 200 um, divider to the logic
cw_up up vss 4.5f ; 25 um, PFD to pump
cw_upb upb vss 4.5f
cw_dn dn vss 4.5f
cw_dnb dnb vss 4.5f
cw_div2p div2p vss 5.7f ; 30 um, first divider to second
cw_div2n div2n vss 5.7f
cw_div4p div4p vss 5.7f ; 30 um, second divider to CML-to-CMOS
cw_div4n div4n vss 5.7f
cw_div4 div4 vss 5.7f ; 30 um, CML-to-CMOS to TSPC
cw_ib_vco ib_vco vss 20.7f ; 150 um, bias to the oscillator
cw_ib_div1 ib_div1 vss 16.8f ; 120 um
cw_ib_div2 ib_div2 vss 16.8f ; 120 um
cw_ib_c2c ib_c2c vss 14.2f ; 100 um
cw_ib_buf ib_buf vss 21.0f ; 150 um
cw_ib_cmp ib_cmp vss 34.0f ; 250 um
cw_ib_cp ib_cp vss 9.9f ; 60 um
cw_ib_refbuf ib_refbuf vss 20.7f ; 150 um
cw_ib_fbbuf ib_fbbuf vss 20.7f ; 150 um
cw_vhold vhold vss 4.1f ; 20 um, sampler to comparator
cw_outp outp vss 5.8f ; 40 um, buffer to the output pins
cw_outn outn vss 5.8f
cw_pd pd vss 42.6f ; 300 um, logic to every block
cw_clamp clamp vss 34.0f ; 250 um, logic to the filter and its pins
cw_pfd_en pfd_en vss 33.1f
cw_lock lock vss 33.1f
cw_div_rst div_rst vss 35.2f
cw_band3 band3 vss 33.4f
cw_band2 band2 vss 33.4f
cw_band1 band1 vss 33.4f
cw_band0 band0 vss 33.4f
cw_code5 code5 vss 40.8f ; 300 um, logic to filter, replica and bias
cw_code4 code4 vss 40.8f
cw_code3 code3 vss 40.8f
cw_code2 code2 vss 40.8f
cw_code1 code1 vss 40.8f
cw_code0 code0 vss 40.8f
cw_cal_en cal_en vss 34.0f ; 250 um, logic to the calibrator and back
cw_charge charge vss 33.7f
cw_discharge discharge vss 33.1f
cw_sample sample vss 33.1f
cw_latch latch vss 33.1f
cw_cmp cmp vss 33.1f
.ends fc_pll
