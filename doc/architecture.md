# frond-clock design notes

frond-clock multiplies a 125 MHz reference by 32 to give the 4.0 GHz sampling clock of a data
converter. It is a type-II charge-pump loop with an LC oscillator on SKY130, at 1.8 V ±5 % and
-40 to 110 °C. The loop filter's resistor is trimmed at start-up by a time-domain RC
calibrator, and the same code sets the pump current, so that Icp·R and with it the bandwidth
stay fixed against process. These notes give the design as built. Where a block bench moved a
number away from the first plan, the number here is the built one and the reason is given.

## Frequency plan and conventions

- Reference and PFD 125 MHz, N = 32 = 2 · 2 · 8, logic clock ref/2.
- Calibration period T = 16 reference cycles = 128 ns. The replica charges for 64 ns.
- The oscillator's frequency rises with vctrl. A higher band code adds bank capacitance and
  lowers the frequency.
- The pump sources current into vctrl while up is asserted, so a late feedback edge raises
  the frequency.
- A higher trim code gives a larger resistance in every copy of the trimmed string.
- cmp is high when vhold exceeds 0.2·vdd, which means that τ is too long. The SAR sets the bit
  under test, runs one period and keeps the bit when cmp is low.
- Phase error is the reference edge time less the feedback edge time, both at the PFD's pins.

## Loop values

| quantity | first plan | as built (tt) | reason |
|---|---|---|---|
| Kvco at lock | 110 MHz/V | 129 MHz/V (106 at ss, 146 at ff) | inversion-mode PMOS varactors sized for the band overlap at ss, measured by bench vco |
| Icp | 300 uA | about 260 uA (9 x ib_cp) | Icp·R is 3.5 V in place of 3.9 V, which centres the bandwidth on 2 MHz over the measured Kvco at the three corners |
| R after trim | 13.0 kOhm | 8.8 kOhm + code · 150 Ohm, code 27 at tt | bench taucal |
| Cz, C2 | 24.5 pF, 1.63 pF | the same | |
| replica capacitance | Cz/8 = 3.06 pF on vp | 2.88 pF MIM, about 3.4 pF on vp with the 0.4 pF hold capacitor and strays | strays to vss take a share of the charge step as well as adding to the time constant, so a node total of Cz/8 trims the filter 14 % long |

The filter is vctrl-Cz-R-vss in parallel with the shunt capacitance on vctrl. R, the trimmed
string, sits at the ground end, so its DC level is 0 V and its bypass switches have full gate
drive at every vctrl. The shunt capacitance of 1.63 pF is split between fc_lpf (0.45 pF MIM and
the string's strays, about 0.5 pF) and the oscillator's control input (its 0.7 pF isolation
capacitor and the varactors, about 1.13 pF), because the two are in parallel at loop
frequencies. The filter zero sits at 500 kHz and its pole near 8 MHz.

Icp comes from a fraction of vdd forced across a copy of the trimmed string under the same
code, so Icp·R is a fixed fraction of vdd after trim.

The clamp holds vctrl at vmid = 0.43·vdd during the band search. The tuning curve is steep
below about 1 V and flattens above it, so vmid sits in the middle of a band in frequency rather
than at vdd/2, and the band picked there locks on the steep part.

## Calibrator

The replica is vdd-switch-C-vp-R-vss, with R a copy of the trimmed string at the ground end.
After discharge empties both plates, the charge switch ties C's top plate to vdd. vp jumps to
nearly vdd and decays through R, so at the end of the 64 ns charge it holds vp = V_A·e^(-T/2τ),
and the voltage across C is V_A(1 - e^(-T/2τ)). On target vp equals 0.2·V_A, which is the
comparator's threshold from a ladder on the same vdd. A long τ leaves vp above the threshold
(cmp high, the SAR clears the bit), a short τ below it. The string's switched segments sit at
the vss end and carry at most a fraction of vp.

## Blocks

| block | file | ports |
|---|---|---|
| bias | fc_bias | vdd vss pd code5..code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf ib_cmp ib_cp |
| PFD | fc_pfd | vdd vss en ref fb up upb dn dnb |
| charge pump | fc_cp | vdd vss up upb dn dnb vctrl ib_cp |
| trimmed string | fc_rtrim | vdd top bot vss code5..code0 |
| loop filter | fc_lpf | vdd vss vctrl code5..code0 clamp vmid |
| oscillator | fc_vco | vdd vss tankp tankn vctrl band3..band0 ib_vco |
| coil | fc_coil | tankp tankn ct |
| divide-by-2 (twice) | fc_cml_div2 | vdd vss ckp ckn qp qn ib |
| CML to CMOS | fc_cml2cmos | vdd vss inp inn out ib |
| divide-by-8 | fc_tspc_div8 | vdd vss ck rst fb tap250 |
| output buffer | fc_outbuf | vdd vss tankp tankn pd outp outn ib |
| replica | fc_cal_replica | vdd vss code5..code0 charge discharge vp |
| sampler | fc_cal_sampler | vdd vss vp sample vhold |
| comparator | fc_cal_comp | vdd vss en vhold latch cmp ib |

fc_rtrim has a vdd port that the first plan did not list, because each bypass switch is driven
by the complement of its code bit from an inverter inside the cell. It is instantiated inside
fc_lpf, fc_cal_replica and fc_bias. The coil's substrate branches return to its centre tap,
which is a virtual ground for the differential mode, since the coil cell has no ground port.

The oscillator has no tail. The NMOS pair's sources are at vss and the PMOS pair's at vdd, and
the PMOS gates are AC-coupled from the opposite tank node through MIM capacitors and biased from a
diode carrying twice ib_vco. A tail current source left no headroom at ss, 1.71 V and -40 °C,
where the two gate-source voltages alone come to about 1.9 V, and the oscillator did not start.
Without the tail the swing is bounded by the rails, so the frequency no longer follows the bias
current, which fc_bias lets rise 1.75 times from -40 to 110 °C at ff. The band's temperature
coefficient is 0.05-0.12 MHz/°C. The price is power, 8.8 mW at tt in place of 5.4 mW.

The varactors' control node is fed from vctrl through 450 Ohm with 0.7 pF to vss, a pole near
300 MHz. This keeps most of the tank's ripple at twice the oscillator frequency off vctrl.

Both CML dividers use one cell at about 0.85 mA each, in place of 1.2 and 0.6 mA. The total is
the same and one cell serves both. The first stage is AC-coupled to the tank through MIM
capacitors, because the tank's 0.9 V common mode starved the tail when DC-coupled.

The replica's charge switch opens only after a delayed copy of charge has fallen (about 2 ns
at tt). The sampler therefore always opens first, even when the logic drops charge and sample
on one clock edge with skew.

The pump runs 18 half-units of source and sink against a diode of 2 (Icp = 9 x ib_cp) with
L 1.5 um source devices, half-size dummy switches against gate kick, and a replica switch that
sets the source mirror's drain voltage. Up and down match within 4 % over 0.30-1.39 V at tt.

## Open points

- The PFD's complementary outputs are skewed 12-14 ps, against 5 ps planned. Aligning them at
  mid-supply raised the pump's charge error, because the steering pairs respond to the start of
  each edge.
- The tail-less oscillator draws 8.8 mW at tt against the 5.4 mW planned for it.

## Loop bring-up

The loop was first closed on ideal blocks (benches/behavioural), with the plan's values, and
then on transistor PFD, pump, filter and bias around an ideal oscillator and divider, before
every block was swapped for transistors. Each step ran benches/loop.py at tt from a 50 ps start
with a preset band and code.

| step | largest error, last 5 of 40 cycles |
|---|---|
| ideal blocks (fc_pll_behavioural.spice) | 7.6 ps |
| transistor PFD, pump, filter, bias (fc_pll_stage2.spice) | 3.4 ps |
| every block on transistors, first cut | 18.5 ps from a -38 ps offset |
| every block on transistors, as built (signoff sim, bench loop) | 1.9 ps |

## References

- Kwang Lee, "Integrated Filter Circuits Design for Mobile Communications" (title translated
  from Korean), Journal of the Korean Institute of Communications and Information Sciences,
  2013, section II.2: the time-domain RC tuning principle behind the calibrator.
- Chan-Young Jeong and Changsik Yoo, "A 2-6 GHz Wide-band CMOS Frequency Synthesizer With Single
  LC-tank VCO" (title translated from Korean), Journal of the Institute of Electronics Engineers
  of Korea (SD), 2009, section III.1: the switched-capacitor LC oscillator and its gain across
  bands.
