* frond-clock top level with ideal blocks, for loop bring-up only
.subckt fc_pll vdd vss ref pd clamp pfd_en lock div_rst band3 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 cal_en charge discharge sample latch cmp
+ outp outn fb tap250
.param icp=300u rz=13.0k cz=24.5p c2=1.63p f0=4.0e9 kvco=110e6 v0=0.9

* PHASE DETECTOR
abridge [ref fb pfd_en] [ref_d fb_d en_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ahigh high_d tie_high
.model tie_high d_pullup
alow low_d tie_low
.model tie_low d_pulldown
aup high_d ref_d low_d clear_d up_d upb_d flop
adn high_d fb_d low_d clear_d dn_d dnb_d flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
aboth [up_d dn_d] both_d and_gate
.model and_gate d_and(rise_delay=180p fall_delay=10p)
aen_n en_d en_n_d invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aclear [both_d en_n_d] clear_d or_gate
.model or_gate d_or(rise_delay=1p fall_delay=1p)
aout [up_d dn_d] [up dn] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND FILTER
bpump vss vctrl i = {icp} * (v(up) - v(dn))
rz vctrl_z vss {rz}
cz vctrl vctrl_z {cz}
c2 vctrl vss {c2}

* OSCILLATOR AND DIVIDER AS ONE PHASE
* phase in cycles: 1 nF charged by f x 1 nA
cphase phase vss 1n
* the source starts after the operating point, which has no solution for a charged integrator
rphase phase vss 1e12
bphase vss phase i = (time > 0 ? 1 : 0) * ({f0} + {kvco} * (v(vctrl) - {v0})) * 1e-9
btankp tankp vss v = 0.9 + 0.5 * sin(2 * pi * v(phase))
btankn tankn vss v = 0.9 - 0.5 * sin(2 * pi * v(phase))
bfb fb vss v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * v(phase) / 32 - 0.3))
rout_p outp vss 1k
rout_n outn vss 1k
rtap tap250 vss 1k
rcmp cmp vss 1k
.ends fc_pll
