* frond-clock top level with transistor PFD, pump, filter and bias, and an ideal oscillator
* and divider, for loop bring-up only
.subckt fc_pll vdd vss ref pd clamp pfd_en lock div_rst band3 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 cal_en charge discharge sample latch cmp
+ outp outn fb tap250
.param f0=4.0e9 kvco=110e6 v0=0.9

xbias vdd vss pd code5 code4 code3 code2 code1 code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
xpfd vdd vss pfd_en lock ref fb up upb dn dnb fc_pfd
xcp vdd vss up upb dn dnb vctrl ib_cp fc_cp
xlpf vdd vss vctrl code5 code4 code3 code2 code1 code0 clamp vmid fc_lpf

* OSCILLATOR AND DIVIDER AS ONE PHASE
rphase phase vss 1e12
cphase phase vss 1n
bphase vss phase i = (time > 0 ? 1 : 0) * ({f0} + {kvco} * (v(vctrl) - {v0})) * 1e-9
btankp tankp vss v = 0.9 + 0.5 * sin(2 * pi * v(phase))
btankn tankn vss v = 0.9 - 0.5 * sin(2 * pi * v(phase))
bfb fb vss v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * v(phase) / 32 - 0.3))

* BIAS SINKS
vib_vco ib_vco vss 0.6
vib_div1 ib_div1 vss 0.6
vib_div2 ib_div2 vss 0.6
vib_c2c ib_c2c vss 0.6
vib_buf ib_buf vss 0.6
vib_cmp ib_cmp vss 0.6
rout_p outp vss 1k
rout_n outn vss 1k
rtap tap250 vss 1k
rcmp cmp vss 1k
.ends fc_pll
