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
| Kvco at vmid | 110 MHz/V | 143 MHz/V (152 at ss, 130 at ff), 128-144 over the lock window at tt | accumulation-mode PMOS varactors, measured by bench vco |
| Icp | 300 uA | 252 uA (9 x ib_cp) | Icp·R is 3.4 V in place of 3.9 V, which puts the crossover over the lock window within 1.63-2.29 MHz at the three corners (bench model on 3f8a94a) |
| R after trim | 13.0 kOhm | 8.8 kOhm + code · 150 Ohm, code 27 at tt | bench taucal |
| Cz, C2 | 24.5 pF, 1.63 pF | the same, C2 split 0.42 pF in fc_lpf and 1.21 pF at the oscillator's input | |
| replica capacitance | Cz/8 = 3.06 pF on vp | 2.88 pF MIM, about 3.4 pF on vp with the 0.4 pF hold capacitor and strays | strays to vss take a share of the charge step as well as adding to the time constant, so a node total of Cz/8 trims the filter 14 % long |

The filter is vctrl-Cz-R-vss in parallel with the shunt capacitance on vctrl. R, the trimmed
string, sits at the ground end, so its DC level is 0 V and its bypass switches have full gate
drive at every vctrl. The shunt capacitance of 1.63 pF is split between fc_lpf (a 0.42 pF MIM
and the string's strays) and the oscillator's control input (its 0.7 pF isolation capacitor and
the varactors' well, 1.21 pF measured as the charge drawn by a 50 mV step at tt), because the
two are in parallel at loop frequencies. The filter zero sits at 500 kHz and its pole near 8 MHz.

Icp comes from a fraction of vdd forced across a copy of the trimmed string under the same
code, so Icp·R is a fixed fraction of vdd after trim.

The clamp holds vctrl at vmid during the band search, and bench vco picks its band
at that vmid as fc_lpf's buffer holds it. The lock window is the band's frequency at vmid plus or
minus half a step and a count (7.8 MHz), plus the drift from -40 to 110 °C after calibration.
Over that window Kvco stays within 128-144 MHz/V at tt, 105-160 at ss and 125-133 at ff, so
bandwidth and margin hold wherever a part's target falls in its band (bench vco,
steep_margin_mhz). The window's low edge reaches about 0.48 V at ss and 0.42 V at the ff_passives_high crossing
(0.39 V at ss before vmid rose when cold), so bench pfdcp takes its
lowest point at 0.4 V.

vmid is about 0.43·vdd at 25 °C (0.781 V at tt) and rises about 0.1 V from 110 to -40 °C (0.716 to
0.813 V at ss and 1.71 V), because a weak-inversion NMOS diode sits at the foot of its ladder. The
tank runs 0.10-0.14 MHz/°C faster as it heats, so a band picked cold loses about 0.13 V of lock
voltage once heated. With a flat vmid the slow_cold crossing picked band 1, which needed 0.498 V
at 110 °C. The rising vmid picks band 2 there, which holds 4.0 GHz at 0.807 V when heated.

## Calibrator

The replica is vdd-switch-C-vp-R-vss, with R a copy of the trimmed string at the ground end.
After discharge empties both plates, the charge switch ties C's top plate to vdd. vp jumps to
nearly vdd and decays through R, so at the end of the 64 ns charge it holds vp = V_A·e^(-T/2τ),
and the voltage across C is V_A(1 - e^(-T/2τ)). On target vp equals 0.2·V_A, which is the
comparator's threshold from a ladder on the same vdd. A long τ leaves vp above the threshold
(cmp high, the SAR clears the bit), a short τ below it. The string's switched segments sit at
the vss end and carry at most a fraction of vp.

One SAR trial takes a period T of 8 logic cycles (128 ns). The edges are fixed in
benches/cal_edges.csv, which bench taucal drives and bench logic checks against the RTL.

| signal | high from cycle | to cycle |
|---|---|---|
| charge | 4 | 8 |
| sample | 2 | 8 |
| latch | 1 | 2 |
| discharge | 2 | 3 |

Cycle 0 starts on the edge on which charge and sample fall. The hold capacitor is therefore on
vp from before discharge falls until charge falls, as it was when the replica was sized. The
SAR reads cmp and changes the code on the cycle-2 edge, while discharge is high (DR-23).

## Blocks

| block | file | ports |
|---|---|---|
| bias | fc_bias | vdd vss pd code5..code0 ib_vco ib_div1 ib_div2 ib_c2c ib_buf ib_cmp ib_cp ib_refbuf ib_fbbuf |
| reference receiver (twice) | fc_refbuf | vdd vss pd in out ib |
| PFD | fc_pfd | vdd vss en limit_en ref fb up upb dn dnb |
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
coefficient is 0.10-0.14 MHz/°C. The price is power, 8.8 mW at tt in place of 5.4 mW.

The varactors are PMOS devices (72 um, L 0.5 um) with the gate on the tank, the n-well on vtune
and source and drain at vss. With source and drain on vtune, as first built, the channel
inverted once vtune rose above about 1 V, and every band flattened and then turned over. With
source and drain at vss the channel cannot invert, so the capacitance falls steadily from
accumulation into depletion and the curve is nearly linear from 0.3 to 1.25 V. We chose this
over varactor units AC-coupled to the tank with staggered biases, because each coupled gate
node needs a bias resistor of 20 kOhm or more to keep the tank's Q, which puts a 5-12 ns pole on
every vctrl step. The curve also follows the tank's own common mode, so Kvco at vmid spreads only
130-152 MHz/V over the corners and Kvco·Icp·R spreads 1.05:1, against 1.5:1 before.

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

The loop runs on the PFD and pump's small-signal gain, the net charge a cycle for each second of
offset about the lock point, while the trim holds Icp·R on the pump's DC current. The two agree
only if the PFD's output widths follow its input offset one for one. fc_pfd therefore feeds its
reset NAND through an inverter from each flip-flop, so that neither state node (yu, yd) carries
a gate whose load depends on the other flip-flop. With PMOS series pairs on yu and yd the later
set edge came late by up to 3 ps, the widths moved 1.3 times the offset at ff and 110 °C, and
the bandwidth reached 2.8 MHz there (doc/design_failures.md, Loop gain at 110 °C). What remains
of the excess follows the reset pulse, because the pump's current is read when the pulse ends,
and bench model fits it from the charge table on each side of the zero.

## Reference receiver

The reference reaches the PFD through fc_refbuf, and fb passes through a second copy of the same
cell, so the two delays cancel at every corner and the PFD's inputs see one edge shape (refin and
fbin, 28-29 ps 20-80 % rise at tt). The PFD's own input inverters trip near 0.65 V, so fed
straight from the pin the PFD saw a 150 ps reference edge 15 ps earlier than a 50 ps one (DR-57).
The receiver takes CMOS levels with 20-80 % edges from 50 ps to 1 ns, which the datasheet states.

The receiver compares its input with a resistive threshold, so its trip does not move with the
process as an inverter's does. Three resistor-loaded NMOS pairs (300, 200 and 200 uA, gains near
3 each) drive a mirror-loaded pair that converts to CMOS (200 uA), and two inverters give the
same output drive as the divider's fb buffer. The bias is 50 uA from fc_bias, and each receiver
draws about 0.84 mA at tt, 1.7 mA for the two. In power-down the threshold divider is opened,
the tails lose their bias and the output sits high with no path to ground (1.7 nA at tt).

Every linear stage lags a slow ramp by its whole time constant and a step by less, and the
converter's node integrates, so the delay from the input's vdd/2 crossing grows with a slower
edge. The threshold is therefore set 6 % under vdd/2 (54 mV at 1.8 V), which trips a slow edge
early by about the lag that the stages add. The lag grows from ff to ss while the trip stays a
fixed share of vdd, so no one threshold cancels it at every corner. At 5 % the static phase
error on the 1 ns edge read -8.7, -22.0 and +3.8 ps at tt, ss and ff, and 6 % balances ss
against ff. Bench pfdcp reads the receiver alone for five edges (50, 100, 200, 500 and
1000 ps), picks the edges of its shortest and longest delay, and holds the static phase error
at both, since the delay peaks inside the range (near 200 ps at tt and ff, 500 ps at ss). The
figures below are from `signoff sim` of bench pfdcp at each corner on the circuits of 3f8a94a
(the PFD with its reset pulse in its window, the dummy on fbi and the reset NAND behind its
inverters), with 20 mismatch samples at tt and at ss as the sign-off runs them.

| figure | tt | ss | ff |
|---|---|---|---|
| receiver delay, 50 ps / 1 ns edge (ps) | 213.7 / 205.3 | 258.5 / 261.6 | 174.7 / 156.3 |
| delay range over the five edges (ps) | 14.2 | 11.0 | 21.6 |
| edges of shortest / longest delay (ps) | 1000 / 200 | 50 / 500 | 1000 / 200 |
| static phase error at those edges, worst over the lock window (ps) | +7.20 / -10.21 | +6.89 / -18.61 | +12.43 / -10.23 |
| static phase error, 20 mismatch samples (ps) | -16.81 to +25.26 | -26.94 to +29.90 | not run |
| supply current, one receiver at 125 MHz (uA) | 836 | 821 | 877 |
| power-down current, one receiver (nA) | 1.71 | 16.1 | 0.58 |
| input capacitance (fF) | 18.9 | 19.7 | 18.5 |

A zero in the second stage (a resistor in each source of its pair with a MIM capacitor between
the sources) cut the range to 3.6, 4.4 and 2.6 ps at tt, ss and ff, but it took gain from the
stages in front of the third, whose offsets then weighed more, and the samples spread wider
(doc/design_failures.md, Reference receiver), so the 6 % threshold stays.

The trip is a share of the receiver's own vdd, so the reference must swing from vss to that
same supply. In scratch decks of the receiver alone at tt (review of 3664b61, DR-63), a
reference high level 90 mV from vdd moved the delay on the 1 ns edge by about 40 ps and on the
50 ps edge by under 3 ps. For the same reason in-band noise on vdd moves the trip against a
reference that does not share the supply, by about 0.39 ps/mV between the two receivers on
the 1 ns edge (DR-64).

The sizes come from scratch decks of the receiver alone into the PFD's input at tt, ss and ff,
and twelve mismatch seeds at tt:

- The first pair (16 um by 0.3 um) and the divider (1 um by about 200 um of high-resistance
  poly) set most of the offset, 3.5 mV rms for the whole receiver with an 8 by 0.3 um second
  pair (16 seeds at tt, DC sweep of the receiver as built). On the 1 ns edge a millivolt is
  about a picosecond.
- The first pair's gates sit near 0.84 V, which leaves its tail node at about 0.09 V, under
  the tail's saturation voltage. At the switching point the first stage runs on about 180 uA
  at tt and 145 uA at ss of the 300 uA mirrored, and less at ss and -40 °C, which is where the
  crossing slow_cold loses its lag balance.
- With two stages in front of the converter, the converter's node still integrated a slow
  ramp and added 8-10 ps between the edges; the third stage steers it fully within a few
  picoseconds on either edge.
- The delay's spread over mismatch seeds is 2.3 ps rms on the 50 ps edge and 3.3 ps rms on the
  1 ns edge. The divider's own 14 uA sets the threshold's noise, filtered by a 20 by 20 um MIM
  capacitor that also holds th against the first pair's kick on each edge.

Bench budget counts the receiver's six stages as shares of their own: refbuf with the reference
on its slowest edge (1 ns) and fbbuf on fb's edge. Both are in-band and shaped as the PFD's
noise.

## Reference loss and the dn limiter

When the reference stops, the first fb edge without a reference edge sets dn. The watchdog
samples the reference count on fb's fall and compares it on fb's rise, so it asserts holdover,
and pfd_en falls, on the second fb rise after that edge, 16 ns later (logic case ref_stop reads
16.05 ns). Until then dn would stay high, and at tt that stepped vctrl 134 mV down, about
19 MHz of holdover error (DR-43).

fc_pfd therefore limits dn. A starved inverter times how long yd has been low, and once dn has
been high for 0.3-0.5 ns with no reference edge since, a latch (hold) resets the feedback
flip-flop and pulls d1 low against xr3 and xr4, so that the reset holds both flip-flops. The next
reference edge is swallowed, and hold clears once ref has risen and is high while fb is low,
which first happens after that edge. A flag (armed) records that ref has been low since hold was
set, so a reference that stops high never clears hold at fb's fall. Without it every fb edge
before holdover started another cut dn, and the step at ss was -11.79 mV with the reference
stopped high (DR-48). A wide fb lead thus gives dn alone, cut short, in every cycle, and
never an up pulse of the wrong sign, which a plain timeout that reset both flip-flops would
give from the next reference edge. With the reference gone hold stays until en falls, so the
second and third fb edges set nothing.
The stages after the timer were made twice as wide on 5e7505a, which cut dn at the loss of
the reference from 784 to 662 ps at ss_passives_low and brought the holdover step there from
-10.06 to -8.42 mV. The timer's own 0.3-0.5 ns was not measured again.

hold is set only while dn is still high and no reference edge has come. Once both edges have
come, the normal reset runs and nothing would clear a latch set late. In lock the reference edge
comes within the offset, so the limiter never acts there. hold also clears while en is low, and
a slow self-clear (over 45 ns at ff) leaves hold low as the only DC state, so that a run that
starts with en high does not start held.

| figure | tt | ss | ff |
|---|---|---|---|
| dn in lock, aligned edges (ps) | 225 | 285 | 175 |
| dn at the loss of the reference (ps) | 595 | 840 | 430 |
| limiter acts with fb 0.3 ns ahead | no | no | yes |
| holdover_step_mv, bench clamp (mV) | -5.44 | -5.63 | -5.38 |

The first three rows come from a scratch deck of fc_pfd alone (ref and fb through 150 Ohm with
20 fF, 10 fF on each output, 5 ps step), the last from bench clamp on 6447397. The limiter adds
one small inverter's input to yd and to yu (0.13 um2 of gate and 0.6 fF of wire each), a 1.5 um
junction to xd and its copy to xu, a 3 um drain to d1, and small gates to the ref, fb and en
pins. The loads on yu and xu only mirror those on yd and xd, so that up and dn stay matched.
In the same deck at tt with aligned edges up and dn still match within 0.1 ps, but both rise
4 ps later and the reset pulse grows from 215 to 226 ps. Bench pfdcp at tt moved by +2.3 to
+3.5 ps over its five vctrl points (spe_ps -6.15 to -3.14 ps) and its charge error from 5.04
to 4.65 fC a cycle, both runs on this tree with and without the limiter. The pump's charge
error depends on the pulse width (Charge pump layout), which is the likely path, and the
limiter itself never acts there.

The sequence releases the PFD with the divider free-running, so the phase at release is
arbitrary and the first dn can last most of a period. The model's three cold starts at tt met fb
leads of up to 4.0 ns. A limiter that acted there slowed the pull-in: with dn_limit 0.55 ns,
bench logic's cold_ff and cold_tt_minus10 locked one 1.024 us window later, at 15.55 us against
the 15 us limit, and no single limit both passed those cases and held the step within 10 mV
(1.2 ns passed them and steps vctrl about 11.6 mV at tt). The limiter is therefore armed by the
logic's lock, through pin limit_en of fc_pfd (net lock of fc_pll). While the loop acquires the
PFD keeps its whole dn, and once lock has been declared the phase error is tens of picoseconds,
so the limiter acts only on a missing reference edge. lock stays high until holdover is
asserted, which covers the 16 ns that matter. A reference lost before lock gives the old step,
and the loop pulls it back once the reference returns, with lock low and the limiter disarmed.

Bench clamp's step run starts from vctrl at 0.875 V with four aligned edge pairs, stops the
reference, and drops en on the fb edge on which the RTL asserts holdover. holdover_step_mv is
vctrl averaged over five reference periods 200 ns after en falls (ten times the filter's
R Cz C2 / (Cz + C2)) less the level the filter's charge held at the first missing edge, which
is vctrl less Cz/(Cz + C2) of the zero node's voltage. droop_mv is vctrl's change over the
following 1 us. The droop run used to drop en 2 ns before the loss and read +3.4 mV from en's
fall. Most of that was the last lock pulses' kick on C2 settling into Cz, since read from the
settled level the drift over 1 us is under 0.02 mV at every corner.

## Output clock

fc_outbuf turns the tank into the converter's clock. A CML pair with a 2.0 mA tail and 600 Ohm
loads takes the tank at full steering (about 15 fF on each tank node) and gives about 1.2 V of
swing at tt. Each output then has its own CMOS chain of three inverters. The first (10 um PMOS
under a 16 um header, 5 um NMOS) is AC-coupled through 140 fF and biased at its own threshold
by a 20 kOhm feedback resistor, so the duty cycle does not follow the CML stage's common mode.
The second (8/4 um) drives the last (16 um PMOS, 6 um NMOS), which drives the pin.
Cross-coupled keepers between the two chains' middle stages, at a fifth of the second stage's
drive, hold outp and outn in antiphase. pd turns off the chains' headers and the keepers'
supply, and pulls the CML bias to vss.

The first inverter sets the buffer's weakest case. With ss devices at 1.71 V and -40 °C the
nfet and pfet thresholds add up to nearly vdd, so at the inverter's self-biased point both
devices sit near threshold and only the input swing turns them on. The CML swing (about 1.0 V
there) and a fan-out of about one from the first stage into the second are chosen for that
case, and the keepers are kept weak enough that such a stage still flips them.

Bench vco runs the oscillator at the corner's lock point (the band it picks and the vctrl that
holds 4.0 GHz) with the buffer loaded by 20 fF on each output (the converter's clock input) and
the 5.8 fF of the outp and outn wires, at a 1 ps step limit. It counts eight cycles from
16 ns, so that the keepers, which start latched from the operating point, have settled, and
the two halves of the count must agree within 0.2 points. The figures below come from the
clean-clone CI run on 9aca237 (bench vco).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| duty cycle, worse of outp and outn (%) | 45-55 | 50.22 | 51.53 | 48.58 |
| slowest 20-80 % rise (ps) | at most 40 | 23.02 | 28.27 | 18.25 |
| slowest 20-80 % fall (ps) | at most 40 | 22.27 | 28.08 | 17.44 |
| skew, outp less outn at mid-supply (ps) | | -0.61 | -3.99 | -3.58 |

The rise is the slower edge at every corner, so the output stage's PMOS limits it. The
buffer's own edge noise is in the jitter estimate (Random-jitter estimate), outside the loop.

Bench outclk runs the same oscillator, dividers and buffer with fc_pll's instance lines and
wire loads at every crossing of tt, ss and ff with 1.71, 1.8 and 1.89 V and -40, 25 and 110 °C
(the rows' at), R and C following the process corner. It holds vctrl at 0.85 V in the band that
bench vco picks at each process (6, 2 and 12), where the tank runs at 3.97-4.03 GHz over the
crossings. From the operating point it counts 16 tank cycles after 18 ns. At 1.71 V and -40 °C
it also starts the part from a 20 ns supply ramp with pd low (ramp_ns 20) and from pd falling
at 10 ns with the supply up (ramp_ns 0), and counts the last 16 tank cycles of 250 ns. The
bias comes up about 100 ns after either. The tank then starts from the solver's own asymmetry
with no kick, so a part, whose noise starts it sooner, gives its clock sooner than the start
times below. The runs use a 5 ps step limit, which against 1 ps at all 27 crossings moved the
duty cycle by at most 0.07 points and read the slowest edge 0.24-0.67 ps slower. The figures
come from bench outclk on e30f34e (`make outclk CORNER=tt,ss,ff`), and the clean-clone CI run
on 9aca237 gave the same figures to the last digit.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| duty cycle over the 9 crossings, worse of outp and outn (%) | 45-55 | 49.69-52.27 | 50.29-53.78 | 48.05-51.41 |
| slowest 20-80 % edge over the 9 crossings (ps) | at most 40 | 26.13 | 32.33 | 25.02 |
| at | | 1.71 V, 110 °C | 1.71 V, -40 °C | 1.71 V, 110 °C |
| weaker pin's swing (% of vdd) | at least 90 | 106.5-109.9 | 107.0-110.3 | 105.7-108.2 |
| buffer current from vdd (mA) | | 2.74-3.68 | 2.40-3.35 | 3.14-4.05 |
| duty cycle from a supply ramp / from pd, 1.71 V, -40 °C (%) | 45-55 | 52.31 / 52.29 | 53.80 / 53.80 | 49.55 / 49.54 |
| slowest edge from a supply ramp / from pd (ps) | at most 40 | 25.87 / 25.87 | 32.50 / 32.45 | 21.87 / 21.87 |
| first full clock cycle after the ramp's end / after pd falls (ns) | | 94.6 / 97.2 | 112.7 / 110.9 | 76.5 / 78.6 |
| buffer current with pd high (nA) | | 0.04 | 0.03 | 0.71 |

Every crossing was also started from a supply ramp and from pd once outside CI
(`make outclk-starts`), and doc/crossings.md records it.

## Estimated wire loads

Until a block is drawn, its schematic carries estimated wire loads as named capacitors to vss
(cw_*), all by one rule:

- 0.13 fF for each um of estimated route. This is a minimum-width metal1 or metal2 wire with one
  neighbour at minimum spacing, from Magic's sky130A extraction values (metal2: 17.5 aF/um2 of
  area, 37.8 aF/um of fringe on each edge, 50 aF/um to a neighbour 0.3 um away).
- 0.3 fF for each device terminal on the net, drivers included, for its contact and via stack.
- Inside a block, 5 um of route a node, and 10 um where more than six terminals meet. A node
  inside a series stack shares a diffusion and carries none, since its junction is in the device
  models.

The nets between blocks carry theirs in ip/fc_pll.spice, with the route of each estimated from a
floorplan in which the PFD abuts the pump, the dividers sit beside the tank, and the logic lies
250-300 um away.

| net | route (um) | load (fF) |
|---|---|---|
| up, upb, dn, dnb | 25 | 4.5 |
| div2p/n, div4p/n, div4 | 30 | 5.7 |
| ref | 150 | 20.1 |
| fb | 180 | 24.6 |
| tap250 | 200 | 26.6 |
| bias lines ib_* | 60-250 | 9.9-34.0 |
| vhold | 20 | 4.1 |
| outp, outn (to the output pins) | 40 | 5.8 |
| logic controls and buses | 250-300 | 33.1-42.6 |

The tank pair (110 um to the coil, the dividers and the buffer, 19.4 and 19.7 fF) and vctrl
(120 um from the pump through the filter, 20.4 fF) carry theirs inside fc_vco, and vmid (8.3 fF)
inside fc_lpf. Every internal node of fc_pfd, fc_cml_div2, fc_cml2cmos, fc_tspc_div8 and
fc_outbuf carries its own. The drawn pump carries none, because its extraction stands in. A
bench that drives a block alone adds the load of the net that drives it, which
tools/fcbench.py reads from fc_pll's cw_* lines.

## Charge pump layout

fc_cp is the one drawn block. layout/fc_cp.tcl places the PDK's devices with Magic's own
generators and draws every wire, ring and label by coordinates, and `make layout` writes
build/layout/fc_cp.gds and its picture. The cell is 74.3 x 99.8 um (7417 um2). Every bench that
holds the pump simulates its capacitance-only extraction, and each bench log names the netlist
of every block it simulated (a line `netlist fc_cp: extracted layout, ...`).

- PMOS sits on top in one n-well with an n+ ring and a tap bar to vdd, and NMOS below in a p+
  ring with a tap bar to vss, so only vss taps the substrate.
- Each mirror is two rows whose gate contacts face one shared strap. The lower row is the
  mirror image of the upper, so the source, diode and tail units share one centroid. Like units
  are drawn in pairs, as one two-finger device that shares its drain, and each row ends in a
  dummy on either side. The source units fill the middle of each row and the tail units its
  ends, so the sp and sn tracks span the source units alone.
- The drain strips of the source units carry local interconnect only, and one mcon at the end
  of each joins it to its track. The strip's resistance is harmless in the drain of a current
  source, and its metal1 would add about 0.7 fF to each PMOS strip.
- The steering pairs sit on the vertical axis with their half-size dummies outside them, vctrl
  on the left and dump on the right. The replica switch sits under the PMOS diode units, and the
  dump buffer's pairs beside the dump node.
- sp and sn run on 0.4 um metal2 tracks with a wider gap to the track beside them, and join
  across the rows on 0.6 um metal4 columns, clear of the metal2 and metal3 wiring. The bias MIM
  capacitors sit on the left, each beside the mirror whose gate it holds.

| net | sp | sn | vctrl | dump | pdio | ib_cp | all |
|---|---|---|---|---|---|---|---|
| extracted wiring (fF) | 29.9 | 20.7 | 21.2 | 32.7 | 120.8 | 79.1 | 633.8 |

The wiring figures are the sums of Magic's capacitors on each net in the extraction that
signoff writes (`signoff extract`). Junctions stay in the device models, and the schematic
carries the halved drain junctions of the paired units.

![charge pump layout](img/fc_cp_layout.png)

The extraction holds capacitance only, so the DC currents and pump_match are those of the
schematic to the printed digit. The transient figures move with the source nodes. Each time a
steering pair changes over, it borrows charge from vctrl to swing sp or sn. The first drawing,
with single units and 2.4 um metal3 columns, added 64 fF to sp and 41 fF to sn and doubled the
charge error a cycle at tt and ff against the schematic. The present drawing adds 30 and 21 fF,
and the drain junctions on sp and sn are half as large.

| figure | first drawing tt / ss / ff | present drawing tt / ss / ff | bench |
|---|---|---|---|
| sp and sn wiring (fF) | 63.8 and 40.8 | 29.9 and 20.7 | signoff extract |
| pump_match (%) | -2.74 / -2.90 / -2.96 | -2.74 / -2.90 / -2.96 | pump |
| static_phase_error (ps) | -6.15 / +8.41 / -12.73 | +7.22 / +19.20 / -3.38 | pfdcp |
| static_phase_error_mismatch, 20 samples at tt (ps) | -15.51 to +18.52 | -10.60 to +19.55 | pfdcp |
| charge error a cycle (fC) | 5.04 / 3.32 / 6.16 | 3.41 / 3.23 / 4.26 | pfdcp |

The first drawing's figures come from the clean-clone CI run on a3b6bee recorded in the README,
and the present ones from `signoff run signoff/frond_clock_cp.toml` and from `signoff sim
signoff/frond_clock.toml pfdcp --corner X --samples 0` at each corner and with `--samples 20`
at tt, on bfbc03a. Benches model and loop have not been run on the present drawing.

The up pulses used to lose more charge than the down pulses, because sp carried more wiring and
the larger junctions. With both nodes lighter the balance has turned, and the static phase
error moved by +9 to +13 ps at every corner, which leaves +19.2 ps at ss at 0.4 V. At tt the
spike as up turns on fell from 3.3 to 0.7 fC. What remains of the charge error a cycle is the
pulse that leads at the zero-charge offset and the turn-off of both pulses (-1.9 fC at tt and
-2.5 fC at ff), and at tt and ss neither moved by more than 0.1 fC between the last two
drawings. The charge error still misses the 3 fC of DR-12 (doc/design_failures.md).

## Static phase error

Bench pfdcp's static phase error is the ref less fb offset where the pump's net charge a cycle
is zero. Since the reference receiver went in it is read at the receivers' inputs, the ref pin
and the divider's fb, at the edges of the receiver's shortest and longest delay (Reference
receiver). The split below and the figures after it are from before the receiver, when ref and
fb went straight into the PFD's pins. We split it into its parts with scratch decks built from the
bench's own charge deck (ref through its source resistance, fb from fc_tspc_div8) at zero offset
at the pins, on a 2 ps step, with 0 V sources in series with the two steering switches on
vctrl. The runs were made on the redrawn pump (1da8168) with the PFD as it stood before its
inputs were buffered. Each part is given in picoseconds of up conducting longer than down, which
is the sign of the static phase error.

- Input skew: yd falls after yu with ref and fb level at vdd/2. fb reaches vdd/2 as fast as
  ref but takes about 60 ps more to reach the top of its swing, and the flip-flop's series
  stack responds to that top. The skew is 9.2, 14.9 and 5.2 ps at tt, ss and ff at every vctrl,
  and it is the part that changes most between corners.
- Gate widths: the width of upb low less that of dn high at vdd/2, where the steering switches
  sit. It holds the input skew and the drivers' response to the switches' gates, which load
  them more as vctrl rises (upb low grows, dn high shrinks).
- Mismatch: the DC up less down current from the bench's sweep, times the reset pulse.
- Gate kick: the charge into vctrl that does not pass the switch channels, which the
  half-size dummies cancel to within 0.7 ps.
- Charge sharing: what is left, the charge that sp and sn borrow from vctrl and the switches'
  own thresholds, which depend on vctrl through sp and sn.

| corner, vctrl (V) | gate widths | mismatch | gate kick | charge sharing | sum | spe_ps (bench) |
|---|---|---|---|---|---|---|
| tt, 0.4 | +2.13 | +3.44 | -0.24 | +1.36 | +6.70 | +7.83 |
| tt, 0.875 | +7.91 | -3.41 | -0.20 | -0.27 | +4.03 | +4.03 |
| tt, 1.25 | +13.50 | -5.70 | -0.09 | -5.52 | +2.20 | +2.51 |
| ss, 0.4 | +3.83 | +6.12 | -0.66 | +7.66 | +16.94 | +20.04 |
| ss, 0.875 | +11.82 | -3.28 | -0.62 | +3.87 | +11.79 | +11.62 |
| ss, 1.25 | +18.99 | -7.76 | -0.18 | -7.09 | +3.97 | +4.92 |
| ff, 0.4 | -4.65 | +2.39 | +0.07 | +0.68 | -1.51 | -1.95 |
| ff, 0.875 | -0.54 | -3.04 | +0.16 | +0.71 | -2.70 | -2.97 |
| ff, 1.25 | +3.52 | -4.74 | +0.08 | -0.51 | -1.66 | -1.62 |

The sum is the net charge at zero offset over the mean pump current. The bench reads the zero
of the charge between that run and one 60 ps away, and the charge bends near zero, so the two
differ by up to 3 ps. The reset pulse (mean width of up and dn at vdd/2) was 211, 271 and 162 ps
at tt, ss and ff in the same runs. The running oscillator's drain on vctrl (DR-47) is not in
these decks, and it is the solver's, not the circuit's (DR-55, DR-58). A static deck of the
oscillator's control input under its own swing reads 3.3 pA at tt, while the transient reading
in bench loop's open runs moves between 17.7 and 291.5 nA at tt with the solver's settings
(Model and loop benches).

The input skew was the one part of the PFD that followed the edges it is fed rather than its
load, so each input is now buffered by two inverters whose first has a strong pull-down (4 um
against 1 um). It trips low on the rising edge, where ref and fb are still level. In the same
scratch deck at tt and 0.875 V the skew fell from 9.2 to 4.3 ps (a balanced 2 um and 1 um first
stage left 9.4 ps, and 1 um and 2 um left 6.3 ps).

Bench pfdcp on the design with the buffered inputs, the dn width limiter and the present pump
drawing (65d7b1d) gives the figures below. The mismatch samples, the input skew and the reset
pulse come from 7916a95, with the second drawing, where the five points at tt, ss and ff read
0.1-2.3 ps above these (+4.41, +15.98 and -6.64 ps worst). The skew and the pulse are read in
the scratch deck at 0.875 V.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| spe_ps, worst of the five points | ±5 | -4.92 | +14.83 | -6.87 |
| spe at 0.4 / 0.6375 / 0.875 / 1.0625 / 1.25 V | | +3.48 / -1.04 / -1.58 / -2.09 / -4.92 | +14.83 / +5.84 / +4.56 / +3.93 / -4.71 | -4.78 / -6.71 / -6.82 / -6.34 / -6.87 |
| spe_ps, 20 mismatch samples (7916a95) | ±20 | -17.47 to +26.20 | | |
| qerr_fc | 3 | 3.40 | 3.60 | 4.19 |
| input skew, yd less yu (ps) | | 4.25 | 8.32 | 1.39 |
| reset pulse (ps) | 150-250 | 221.1 | 284.6 | 170.7 |

Before the buffers, on the redrawn pump alone, the bench read +7.83, +20.04 and -3.57 ps and a
charge error of 3.47, 3.17 and 4.32 fC. With the limiter merged and before the buffers, the
bench's offset search read +10.73, +23.84 and -1.60 ps. The buffers bring tt within ±5 ps. At ss
the skew is still 8.3 ps and the pump's spread over vctrl stays, and at ff the offset moved
about 2 ps further than the skew fell, which is not analysed. The mismatch samples spread
wider than on a3b6bee (standard deviation 8.5-10.6 ps over the five points, against 5.9-7.7 ps
in the clean-clone CI run there), with the worst, sample 15, at 0.4 V. The PFD gained devices
in front of the pump in the netlist, so each seed now draws other values and the samples
cannot be compared one by one. The growth is not yet split between the input buffers, the
limiter and the redrawn pump.

Bench budget times the buffers as two more stages of each input path. At tt on e8dd85f it reads
0.286 ps of PFD jitter and 0.659 ps in all (0.272 and 0.652 ps on a3b6bee), and a reset pulse of
221.6 ps. It was not run at ss or ff.

What is left varies with vctrl more at ss than at the other corners. At ss and 0.4 V the sink
runs with sn at 0.28-0.40 V, so the down pulses lose charge while sn settles, and the DC up less
down current goes from +2.2 % at 0.4 V to -2.9 % at 1.25 V. The mismatch and charge-sharing parts
fall by 29 ps from 0.4 to 1.25 V at ss against 16 ps at tt, and the gate widths take back 15 ps
of it. No uniform delay in the PFD can bring that spread within ±5 ps, so the pump's headroom at
the window's bottom and its mismatch at the top are what remains (doc/design_failures.md,
Charge pump).

### Mismatch spread at the slow corner

Row static_phase_error_mismatch_slow holds 20 mismatch samples at ss within ±30 ps (DR-67). To
find which devices set the spread, we ran bench pfdcp's own functions (receiver deck, delay
deck, and the pair decks of the shortest edge at 0.4 V and the longest at 1.25 V) on ff17387
with the mismatch of one device group at a time. The devices of every other group were moved to
twin subcircuits of the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 whose mismatch
term carries a factor of zero, so AGAUSS is still drawn in the same order and every device
keeps its own draw. The twins at a factor of one gave sample 1 to the last digit, and at zero
gave the ss nominal. The reference receiver's mismatch alone moves the pick of edges in six
of the 20 samples, so the groups were compared at the nominal's edges (50 and 500 ps).

| group | rms shift, shortest edge at 0.4 V (ps) | rms shift, longest edge at 1.25 V (ps) |
|---|---|---|
| pump (fc_cp, extracted) | 6.11 | 5.26 |
| of which sources and mirrors | 6.38 | 5.11 |
| of which steering switches and dummies | 2.20 | 1.64 |
| of which dump buffer | 1.68 | 0.67 |
| PFD | 5.37 | 5.12 |
| reference receiver | 3.20 | 4.47 |
| fb receiver | 2.88 | 3.00 |
| bias | 0.60 | 0.57 |
| filter, oscillator input, divider | 0.10 | 0.12 |
| every device (the sign-off's samples) | 8.27 | 8.17 |

The shifts are about the ss nominal (+9.23 and -21.92 ps) over samples 1-20. In each sample the
groups' shifts add up to the whole within 1.25 ps. The groups' mean squares add up to 1.25 times
the whole, a cross term mostly between pump and PFD whose correlation (-0.15 and -0.26) lies
within chance for 20 samples. The pump's mirrors and the PFD set most of the spread, and the
reference receiver's share grows on the slow edge, where its threshold offset weighs more.

The spread itself was not cut: larger devices in the PFD's output pairs moved the nominal or
raised the charge error, and the pump is drawn. With the reset pulse in its window the ss
samples lay mostly under a nominal that ran from +0.78 to -21.47 ps, so a dummy inverter on the
PFD's fbi now holds fb back by about 6, 7 and 5 ps at tt, ss and ff. Both inputs come through
one receiver, so the load alone sets that skew, and it follows the gate delays. On the circuits
of 54c8bb1 the samples read -27.29 to +21.69 ps at ss and -18.24 to +27.99 ps at tt.

## Logic

The control logic (rtl/, SystemVerilog, one module a file) runs on ref/2 (62.5 MHz), made by one
flop in fc_ctrl. The tap250 domain holds only two free-running 10-bit Gray counters, one on
each edge. fb clocks the reference watchdog on both edges and sclk the SPI shift register. Every
crossing is a two-flop synchroniser, or a frame held steady by a request and acknowledge.

| port | dir | meaning |
|---|---|---|
| ref_clk, fb, tap250 | in | reference; divider outputs (`ref` is a SystemVerilog keyword) |
| rst_n | in | asynchronous reset, active low |
| spi_csb, spi_sclk, spi_mosi, spi_miso | in, out | SPI mode 0, MISO launched on the falling edge |
| band[3:0], code[5:0] | out | oscillator bank; trim code to filter, replica and pump reference |
| clamp, pfd_en, div_rst | out | filter clamp; PFD enable; TSPC divider reset |
| cal_en, charge, discharge, sample, latch | out | calibrator, by benches/cal_edges.csv |
| cmp | in | comparator, high when τ is long |
| pd, lock, lol, ref_lost | out | power-down of the analog blocks; status |

| state | clamp | pfd_en | div_rst | what happens |
|---|---|---|---|---|
| OFF | 1 | 0 | 1 | reset or CTRL.pd, pd high |
| WAIT | 1 | 0 | 0 | 128 logic cycles (2 us) for bias, oscillator and the clamp's slew |
| SEARCH | 1 | 0 | 0 | four binary steps of 150 reference cycles, SAR alongside |
| CHECK | 1 | 0 | 0 | the final band and its neighbour across the target, the nearer kept |
| CAL | 1 | 0 | 0 | SAR still running (band forced, or the search finished first) |
| RELEASE | 0 | 0 | 0 | 2 cycles, clamp off before pfd_en |
| CLOSED | 0 | 1 | 0 | lock detect running |
| HOLD | 0 | 0 | 0 | reference lost in CLOSED, back to CLOSED after release |

Each search step settles 16 reference cycles and counts tap250 on both edges over 128
reference cycles (512 at 4.0 GHz, 7.8 MHz a count). The divider runs freely from the start of
the wait, so a count starts at whatever phase tap250 has. The
bit under test is kept while the count is above target. A count is the difference of two Gray
snapshots, so a snapshot taken on a tap250 edge reads one low at most, and the running sum over
back-to-back windows telescopes to within ±1 in lock. Lock is declared after four windows with
the sum within ±1. Once lock has been declared, lol rises when the sum reaches ±2, and a loop
that has run eight windows after closing without lock is armed as well (DR-26). After lol has
risen from a held lock, by the sum or by holdover, lock returns only after 32 windows within ±1,
so a loop slipping by 0.5 MHz or more never shows lock between two losses (DR-28). The sum is
cleared when lol rises and when
the loop is enabled. The SAR tries one bit a period of 8 logic cycles and keeps it when cmp is
low. A search ending on band 0 or 15 with its count on the wrong side sets band_fail, and a SAR
ending at code 0 or 63 sets cal_fail. Both are sticky and the loop still closes.

The watchdog samples a two-bit Gray count of reference edges on fb's falling edge. Two fb
cycles with no change hold the PFD in reset, raise ref_lost and lol and drop lock, gated in the
fb domain because the logic clock has stopped. Holdover is released 16 logic cycles after the
reference returns, through a handshake into the fb domain. The watch is cleared while div_rst
is high, which is only in OFF. A reference lost before the loop closes restarts the sequence
from the first cycle of WAIT once holdover is released.

The watch needs fb, and fb runs only with pd low and div_rst low. In reset and with CTRL.pd
set nothing runs but the reference and sclk, and with no reference the logic clock and the
release of the logic reset stop too. ref_lost is therefore also driven by a logic-domain flag
that is set asynchronously by the logic reset and whenever the watch is cleared (its primed
state, taken through two flops). The flag falls only after the logic has counted 16 cycles of
reference with the watch running. With the reference missing at reset, ref_lost is high from
the fall of rst_n without any clock, while lock and lol stay low. Bench logic sees it fall
312 to 353 ns after the reference returns. While pd is high ref_lost reads high whether or not the reference is
there, since nothing watches it then.

We chose to let the divider run rather than hold it through the wait and each settle. fb and
tap250 are the only clocks that do not come from the reference, and div_rst holds both, so
with the divider held no clock is left that could see the reference go. Any hold that the
logic clock ends can freeze high when the reference stops in it, so a shorter hold would not
close the gap either. The search loses its aligned divider start (DR-3). A count read from a
free-running divider can be one off, and the nearest-band check already allows for a count
either way. In bench logic the cold starts pick the same bands and codes as with the aligned
start. Lock still comes 13.5 or 14.5 us after release, a window earlier in cold_ff and
cold_tt_minus10 and a window later in cold_tt_plus20, since the loop now closes at another
divider phase. Bench model's lock from cold, which runs this RTL, has not been run again
since. The watch now runs in every state with pd low. A reference lost in WAIT or in a
settle raises holdover, ref_lost and lol within three fb cycles, as in the closed loop, and
the holdover timing in CLOSED is unchanged.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] cal_skip, [1] band_force, [2] code_force, [3] restart (reads 0), [4] pd | 0 |
| 1 | BAND_SET | rw | [3:0] band used with band_force | 8 |
| 2 | CODE_SET | rw | [5:0] code used with code_force | 32 |
| 3 | STATUS | r | [0] lock, [1] lol, [2] ref_lost, [3] cal_fail, [4] band_fail, [5] done, [10:8] state | |
| 4 | BAND | r | [3:0] band in use | |
| 5 | CODE | r | [5:0] code in use | |
| 6 | COUNT | r | [10:0] last window count | |

A frame is 16 bits, MSB first: bit 15 set for a read, bits 14-11 the address, bits 10-0 the
data. A read returns {address, 0, data} in the next frame, so the host must leave csb high for
more than 64 ns between frames. The SAR runs only when cal_skip and code_force are both clear,
and band_force skips the search and the check. A restart, or pd cleared, starts again from WAIT
and clears the sticky bits. The registers sit on the logic clock, so while the reference is
lost a write is carried out only when it returns, and a read returns the last word read (DR-27).

Yosys (read_slang) synthesises fc_ctrl to about 1,370 generic cells and 336 flops with no
latch (tests/test_rtl.py).

## Logic implementation

Bench flow takes fc_ctrl through the stock OpenROAD flow on sky130hd (flow/config.mk,
flow/fc_ctrl.sdc) and then times the routed block one corner at a time, with that corner's
Liberty file alone, the flow's extracted parasitics, the SDC and a 5 % derate (0.95 early,
1.05 late). The flow repairs at both corners at once with a hold margin of 0.1 ns. The kit has
no standard-cell view at 1.71 V or 110 °C, so the slow corner is ss at 1.60 V and 100 °C, the
nearest hot view, and the fast corner ff at 1.95 V and -40 °C. The flow's `make lvs` fails as
installed and is left out.

| clock | period | source |
|---|---|---|
| ref_clk | 8 ns | reference pin |
| logic_clk | 16 ns | generated, ref_clk/2 on the divider flop's output |
| fb | 8 ns | divider output |
| tap250 | 4 ns, both edges | divider tap |
| spi_sclk | 100 ns | host |

Only ref_clk and logic_clk share a timebase. The other four groups are asynchronous, and every
crossing between them goes through a Gray count into two-flop synchronisers (tap250 and the
reference watchdog), two-flop synchronisers (holdover, its release and the watch's primed
state) or request and acknowledge (SPI). STA
leaves the skew between Gray bits unbounded under the groups, so it was read from the routed
block at the slow corner: 0.12 ns at the synchroniser inputs against the 4 ns tap250 period.
rst_n carries the only false path, since only u_reset needs a timed release. Port delays count
from the mean clock arrival at the registers: cmp and the analog controls get 8 ns against
logic_clk, pfd_en and the status pins also 4 ns against fb, and the SPI pins 20 ns against sclk
(csb and mosi on the falling edge, miso on the rising one). The SDC is read again after the
clock tree is built, before timing repair.

The routed block has 1,680 cells (18,610 µm², 47 % utilisation) in a die about 201 µm square.
The results are in the README. The flow took 9.7 CPU-minutes on one thread in the first clean-clone CI
run, with one pin access point a pin, the detailed router reusing the global router's access,
and pin access run again whenever antenna repair after routing inserts a diode.

## Real-number model

The model (model/fc_pll_model.sv) is event-driven SystemVerilog on reals. It has no time step:
between events the filter and the oscillator phase are solved exactly.

- PFD and pump: a tri-state PFD resets t_reset after the later edge and is held in reset while
  pfd_en is low. The pump sources icp_up while up alone is on, sinks icp_dn while dn alone is
  on, and gives their difference while both are on. The pump's own zero sits at
  t_reset·(up − dn)/min(up, dn). The rest of the measured static offset delays one PFD input,
  so the loop settles with ref − fb = static_offset at the pins. A dn that has had no
  reference edge for dn_limit (0.55 ns unless the parameter file sets it) ends there while
  limit_en (the logic's lock) is high, and the PFD then ignores both inputs until ref is high
  while fb is low, as fc_pfd's limiter does.
- Filter: the charge on Cz and C2 grows at the pump current, and vctrl − vcz settles to
  Icp·R·Cz/(Cz + C2) with τ = R·Cz·C2/(Cz + C2). The clamp ties vctrl and vcz to vmid. vctrl is
  limited to the rails at each event.
- Oscillator: the band's tuning table is interpolated linearly and held flat beyond its ends,
  plus freq_shift. Because vctrl has at most one extremum between events, the phase is
  integrated in closed form, cut where the path crosses a table point.
- Dividers: tap250 toggles every n_div/4 oscillator cycles and fb every n_div/2. Both are held
  low while div_rst is high, and the count restarts on release.
- Calibrator: vp = v_a·e^(−t/τ(code)) from the rise of charge, held by the sampler when sample
  falls. On latch, cmp = vhold > 0.2·v_a + cmp_offset. cal_en low clears cmp.

| top | run | plusargs |
|---|---|---|
| fc_step_top | model alone, preset band and code, phase step | +model_params +phase_log +band +code +ref_first (s) +cycles |
| fc_model_top | fc_ctrl closed around the model from reset, STATUS read over the SPI at the end | +model_params +phase_log +rst_release (s, default 100 ns) +stop_us |

A parameter file holds one key a line, the number of values and the values, with # starting a
comment. tools/fcmodel.py writes and reads these files and runs both tops. With the design
values (Icp 260 uA, R 13.4 kOhm, Cz 24.5 pF, C2 1.63 pF, 129 MHz/V), a 50 ps step agrees with an
independent RK4 solution to 0.001 ps. A 20 us cold start takes about 3 s of CPU.

## Logic bench

Bench logic (tb/fc_logic_tb.sv, run by benches/logic.py) closes fc_ctrl around the model in
Icarus. Each case is one run that ends in one PASS or MISS line, and the runner prints failures,
cases, reset_unknown and one case_NAME figure a case (1 when it passed).

| case | set-up | checks |
|---|---|---|
| cold_tt, cold_ss, cold_ff | fitted parameters of the corner (tests/cases) | lock within 15 us of rst_n release, the band nearest the target at vmid, the SAR's code, STATUS, the calibrator's edges cycle by cycle against benches/cal_edges.csv, every SAR decision against cmp, lol low from release to the first lock |
| cold_tt_minus20 to cold_tt_plus20 | tt table moved -20, -10, +10, +20 MHz | as cold_tt |
| band_boundary | target midway between two bands | as cold_tt, either band accepted |
| cal_stuck_high, cal_stuck_low | cmp held high or low | code 0 or 63, cal_fail set, lock within 30 us |
| band_low_end, band_high_end | target 40 MHz beyond band 0 or 15 | end band kept, band_fail set, loop closed |
| ref_stop | reference stopped in lock, then restarted | within three fb cycles pfd_en low, ref_lost and lol high, lock low; vctrl 200 ns later within 8 mV of the level the filter's charge held in lock, and within 2 mV over the rest of the hold; pfd_en back no sooner than four reference cycles after the restart; lock back no sooner than 32 windows after pfd_en, within 40 windows of the restart |
| ref_stop_high | as ref_stop with the reference stopped after a rise, so it stays high | as ref_stop |
| reset_mid_search | rst_n pulsed 2.5 us into the search | reset values, then a full cold start |
| forced | band and code forced over SPI, calibration skipped | forced values on the outputs and in the registers, cal_en never high, lock |
| ref_absent_reset | no reference from before rst_n falls until 2 us after its release | ref_lost high and lock and lol low from rst_n's fall, pd high; once the reference returns ref_lost low within 40 logic cycles and a cold start as cold_tt from the return |
| ref_stop_wait | reference stopped 1 us into WAIT for 2 us | ref_lost low before the stop and high within three fb cycles of the first missing edge (fb's period taken from its last two edges), lock low while stopped; ref_lost low within 40 logic cycles of the return, then a cold start as cold_tt from the fall of ref_lost |
| ref_stop_settle | reference stopped 3 logic cycles into the second settle of the search for 2 us | as ref_stop_wait |
| spi_phase | 16 frame start phases 1 ns apart at 10 MHz | BAND_SET and CODE_SET written and read back |
| railed | bench divider 25 and 4 MHz off each way, then 1 and 2 MHz slips each way from a held lock | lol within 3 or 8 windows and lock low after; in a slip lol rises and stays high with lock low for 40 (1 MHz) or 24 (2 MHz) windows; lock back within 40 windows |
| band_off | band one step off, 25 MHz from the target | lol rises (armed eight windows after the loop closes), lock not held |
| fb_align | fb at 0, +30 and -30 ps with ±10 ps of seeded jitter | lock held, no lol, COUNT 511 to 513 |

Every case also checks that pfd_en is never high while clamp is high, and that miso holds 10 ns
either side of each rising sclk edge. The reset test (tb/fc_reset_tb.sv) drives fb, tap250, cmp
and the SPI pins from a fixed-seed $random, holds rst_n low for four logic cycles and counts the
output bits (23) that are X or Z at the end of reset or in the 64 logic cycles after it. A
zero-delay simulation resolves a sampling race by event order, so fb_align cannot show
metastability, and the Gray crossings rest on the design itself.

## Model and loop benches

One script (benches/pll.py) serves bench model and bench loop. Both measure the blocks at their
corner, each with its own small decks, and fit the model's parameters from them. Every bench
simulates what it prints, so the two benches (and bench budget) each run their own copies of
the decks they have in common.

- Pump: up and down currents over vctrl from a DC sweep, and net charge a cycle at six phase
  offsets (-30 to +50 ps) at the lock voltage from bench pfdcp's decks, with ref and fb fed
  through real edges. Two lines meeting at a bend are fitted to the charge. The model's static
  offset is their zero, its source and sink tables are scaled by the fitted gain on each side
  over the DC current, and its reset overlap puts its own bend on the fitted one, no longer
  than the reset width.
- Filter: R and Cz at the trim code and the whole shunt capacitance on vctrl (the oscillator's
  input included), fitted to the admittance seen at vctrl. The fitted R agrees with the
  string's DC value within 0.1 %.
- Oscillator: bands 0 and 15 at nine vctrl points (0.4-1.4 V) and bands 1, 2, 4 and 8 at
  0.75 and 0.875 V. The other bands follow from each bank bit's frequency step. Against all 16
  bands measured in full at tt the scheme errs by 1.05 MHz at most, 0.13 of a count
  (the script's table-check mode, run once outside CI with the signoff variables of a tt model
  run, 353 CPU-seconds).
- Calibrator: the replica's τ per code from vp's decay at two codes, and the comparator's trip
  point from a ramp of vhold with latch pulses.
- Drift: the picked band at vmid at -40 and 110 °C, in short oscillator runs.

Bench model then runs three cold starts around the RTL (the fitted table, and the target half a
step above and below the picked band) and prints the worst lock time. The phase error is
judged as it stands, with the static offset left in, which is the stricter reading. Bandwidth and margin are
read with the local Kvco and the model's scaled pump over the lock window, and the worst is
printed. The spur comes from a transistor run of PFD, pump, filter and the oscillator's input
at the lock offset, fed through the same real edges, as the 125 MHz part of vtune with the
measured Kvco, on the extracted pump.

Bench loop takes the trim code from the calibrator's SAR on transistors and the band from the
model's cold start. Two open-loop runs of the whole PLL, with the PFD held off, find the lock
voltage. The first starts at the table's lock point. The second starts at the voltage the
first one and the table's slope give, and it starts the way the closed run will (below). Then
40 reference cycles of the transistor loop run from a 50 ps error, and the model runs from its
own rest point with the same step. Every open and closed run holds lock high, as the logic
holds it in a locked part, so the PFD's dn limiter is armed. The bench prints how often the
limiter held in the closed run (limiter_events) and in the model (model_limiter_events), and
both were 0 at tt, ss and ff.

The oscillator's start gives the filter charge. As the tank's swing builds up, the varactors'
wells give back about 64 fC at tt through the 450 Ohm isolation, which lifts vctrl and the zero
node together by some 36 mV within the first nanoseconds. R then hands the charge to Cz over
R·C2, about 20 ns, so vctrl was still falling about 1 mV every 8 ns after a 48 ns warm-up and the
closed loop chased a drifting oscillator (doc/design_failures.md, Closed loop). The open runs
read that charge as the filter's charge after the warm-up less its charge at the start
(released_fc). The second open run and the closed run start with vctrl lower by that charge
over C2 and the zero node below ground by the same step, so the filter comes out of the
start-up at rest.

Each response is judged about its own rest point, found apart from the comparison:

- The transistors' rest point is the offset at which their own net charge a cycle is zero.
  The charge held on the filter, Cz (vctrl - vz) + C2 vctrl with the fitted Cz and C2, is
  averaged over 1 ns half a cycle after each of the last 11 reference edges, and the
  differences are the net charge of the last 10 cycles. The charge table's two lines are moved
  by the mean of the loop's charge less theirs at the loop's own offsets, and their zero is
  the settled offset (settled_offset_ps).
- The model's rest point is the value it settles at after 400 cycles (model_settled_ps). A
  first model run finds it, and the second starts as far from it as the transistors started
  from theirs.
- lock_err_ps is the largest of the last 5 of 40 errors less the settled offset. agree_pct is
  the largest gap between the two responses, each less its own rest point, over the 40 cycles,
  as a share of the transistors' first error.
- The fit e = s_fit + a (m - m_inf) of the transistors' errors to the model's response is
  printed as settled_fit_ps and settled_gain. It is not used, since it would make the agreement
  its own objective.

The running oscillator's drain on vctrl is read from the second open run as the falling slope
of the filter's charge after the warm-up (oscillator_drain_na). The table's zero moved by that
charge a cycle is the loaded offset (loaded_offset_ps), and offset_gap_ps is the settled offset
less the loaded offset. The drain is the solver's, not the circuit's. A static deck
(static_drain_na) holds the tank by sources at 32 points of one cycle of the second open run's
own swing and common mode, and averages the DC current from vctrl. It reads 3.3 pA at tt,
since junction leakage is all that a varactor with its gate on the tank can draw at DC (the
kit's pfet_01v8 has no gate tunnelling current). At 110 °C the same deck read 92 pA. The
transient reading went from 17.7 to 291.5 nA over the settings below, and so the settled
offset follows the solver while offset_gap_ps does not. Nothing of the drain goes into bench
pfdcp's offset or the model.

### Convergence of the closed runs

The open and closed runs use gear integration with reltol 1e-4 and a 2.5 ps step. The runs
below are bench loop at tt outside
CI, each `signoff sim signoff/frond_clock.toml loop --corner tt` with only the options and step
of the open and closed runs changed, one thread each, eight or nine at once on one host. Runs
A to K are bench loop as in commit e233298, before the filter preset at the start (A, B and C
without its static drain deck, which moves no other figure). K2, K2h, A2, B2 and C2 are as in
8c5707e, with the preset, and G2 and G2h add the second open run that is now always made. The CPU is the closed run's alone and the whole bench's, in seconds.

| run | integration | reltol | chgtol (C) | step (ps) | drain (nA) | settled offset (ps) | offset gap (ps) | lock_err (ps) | agree (%) | closed CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| K | trap | 1e-3 | 1e-16 | 5 | 60.8 | -1.42 | 1.30 | 13.50 | 13.55 | 438 | 611 |
| J | trap | 3e-4 | 1e-16 | 5 | 19.2 | -0.19 | 1.18 | 13.45 | 15.34 | 628 | 955 |
| A | trap | 1e-4 | 1e-16 | 5 | 79.8 | -2.08 | 1.24 | 13.24 | 12.54 | 1159 | 1772 |
| B | trap | 1e-4 | 1e-16 | 2.5 | 95.5 | -2.52 | 1.29 | 13.35 | 13.58 | 1049 | 1555 |
| C | trap | 5e-5 | 5e-17 | 2.5 | 37.7 | -0.83 | 1.12 | 13.82 | 14.83 | 1642 | 2467 |
| G | gear | 1e-4 | 1e-14 | 2.5 | 93.2 | -2.12 | 1.65 | 13.17 | 12.63 | 728 | 993 |
| K2 | trap | 1e-3 | 1e-16 | 5 | 60.8 | -2.11 | 0.62 | 5.53 | 3.79 | 409 | 587 |
| K2h | trap | 1e-3 | 1e-16 | 2.5 | 269.5 | -7.83 | 1.75 | 10.16 | 12.54 | 550 | 897 |
| A2 | trap | 1e-4 | 1e-16 | 5 | 80.2 | -2.44 | 0.90 | 8.95 | 3.22 | 990 | 1445 |
| B2 | trap | 1e-4 | 1e-16 | 2.5 | 100.3 | -2.90 | 1.10 | 9.20 | 4.73 | 867 | 1322 |
| C2 | trap | 5e-5 | 5e-17 | 2.5 | 40.7 | -1.17 | 0.87 | 8.93 | 4.06 | 1487 | 2089 |
| G2 | gear | 1e-4 | 1e-14 | 2.5 | 79.5 | -2.49 | 0.83 | 9.05 | 4.87 | 691 | 1039 |
| G2h | gear | 1e-4 | 1e-14 | 1.25 | 32.4 | -0.98 | 0.79 | 8.99 | 3.89 | 1179 | 1762 |
K2 started from a first error of 32.5 ps, since its one open run had no preset. The bench now
always runs the second open run, whose fb edge places the reference. Trap at reltol 5e-5 and
chgtol 1e-17 stopped with a time step too small in the second open run, and its first took
528 CPU-s.

From A2 at 5 ps to B2 at 2.5 ps, lock_err_ps moved by 0.25 ps, the settled offset by 0.46 ps
and agree_pct by 1.51 %. From A2 to C2 (half the step, reltol and chgtol halved) they moved by
0.02 ps, 1.27 ps and 0.84 %. The settled offset follows the drain the solver makes, 0.32 fC a
cycle or 1.26 ps for the 39.5 nA between A2 and C2, and offset_gap_ps, which takes the same
drain out, stayed within 0.27 ps over A2, B2, C2 and G2. So lock_err_ps converges at these
settings, the settled offset converges once the solver's drain is taken out, and agree_pct
moves by up to 1.5 %, or 0.8 ps of the 51 ps step, against the 1 % aimed for. The default
reltol does not converge (K2 to K2h moved the settled offset by 5.7 ps).

Gear at reltol 1e-4 and 2.5 ps (G2) is what the bench uses. Halving its step (G2h) moved
lock_err_ps by 0.06 ps, agree_pct by 0.98 % and offset_gap_ps by 0.04 ps, and the settled
offset by 1.51 ps with 47 nA less drain, which is the solver's 1.5 ps. It costs about 70 % of
the trap runs at 5 ps. At 2.5 ps gear runs the tank about 4 MHz slow (4.0011 against
4.0048-4.0056 GHz in the first open run at tt), so the lock voltage sits some 25 mV higher than
with trap (0.778 against 0.753 V at tt), where Kvco differs by under 1 %.

Both settings were run at the three corners on the present bench (9bc0d47, outside CI, each
`signoff sim ... loop --corner C` with the options set, bench CPU in seconds):

| corner | setting | lock_err (ps) | agree (%) | offset gap (ps) | settled offset (ps) | drain (nA) | bench CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | gear, 2.5 ps | 9.05 | 4.81 | 0.83 | -2.49 | 79.5 | 1034 |
| ss | gear, 2.5 ps | 6.89 | 3.63 | 0.41 | +4.90 | 80.3 | 907 |
| ff | gear, 2.5 ps | 10.84 | 5.72 | 1.54 | -7.70 | 4.9 | 1124 |
| tt | trap, 5 ps, chgtol 1e-16 | 8.95 | 3.17 | 0.90 | -2.44 | 80.2 | 1332 |
| ss | trap, 5 ps, chgtol 1e-16 | 6.36 | 2.11 | 0.53 | +5.03 | 87.3 | 1080 |
| ff | trap, 5 ps, chgtol 1e-16 | 11.01 | 5.25 | 1.60 | -7.85 | 10.8 | 1679 |

The limiter held in none of these runs, on transistors or in the model.

## Random-jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate from simulated sensitivities and device noise, never from a noiseless
run. Bench budget (benches/budget.py, with the shaping and integration in tools/fcbudget.py)
finds the loop at its corner from its own block runs, takes every source as single-sideband
phase noise L(f), shapes it by the closed loop and integrates S_phi = 2L from 10 kHz to 40 MHz.
The jitter is the root of that integral over 2π·4.0 GHz.

The loop is the fitted model's at the corner, from the cheapest runs that set it:

- the trim code that bench model predicts from the replica's τ and the comparator's trip,
- vmid, Cz and C2 from the filter's admittance, and R from the trimmed string at that code,
- the band the sequencer's search keeps at vmid (four binary steps, then the final band against
  its neighbour across the target), from oscillator runs with their loads,
- the lock voltage and the local Kvco from a three-point staircase of that band,
- Icp as the mean of up and down at the lock voltage, and the PFD's reset time from two edges
  in phase,
- N = 32 and the half-period sampling delay, in the open-loop gain of tools/fcloop.

| source | noise | into the loop | shaping |
|---|---|---|---|
| oscillator | benches/vconoise.py: ISF from charge kicks, .noise at the cycle's bias points | free-running phase | abs(1 − H)² |
| pump | .noise of the output current at the lock voltage with both switches on | folded by the switching window, input-referred by 2π/Icp | abs(N·H)² |
| filter resistor | 4kTR at the code and the corner's temperature | in series with R | Cz/(Cz + C2), the filter's pole, Kvco/f, 1/(1 + G) |
| PFD, receivers, dividers | .noise of each stage held at its switching point | edge-time noise over the slope, sampled once a reference period | abs(N·H)² |
| output buffer | .noise of each stage of the outp chain held at its switching point | edge-time noise over the slope, read once an output cycle | none, it lies outside the loop |

The pump's switches let its noise into vctrl for t_reset of every reference period. The
window's harmonics fold the noise from around every multiple of 125 MHz, each weighted by
(d·sinc(k·d))², so white noise passes with the duty d and flicker with d².

Each timing path is cut into its stages: six in each receiver (three pairs, the converter and
two inverters), three from refin to upb, the up switch's gate, four from fbin to dn, and
fourteen from the tank to fb (both CML dividers, the CML-to-CMOS stage, the three
TSPC stages and the fb buffer). A transient of the path gives each stage's switching instant,
its slope and the other inputs of its drivers at that instant. The stage's own deck holds those
inputs, ramps one input slowly until the output sits at mid-swing, and runs .noise there. The
output noise over the slope is the edge's timing noise. Read once a reference period, the noise
from above 62.5 MHz folds into the band as white noise and the noise below it, flicker included,
passes as it is.

The oscillator's noise comes from benches/vconoise.py. One transient holds two copies of the
oscillator with bench vco's loads, and 20 kicks of 25 fC (1.5 % of q_max, ten of each sign,
36° apart over the cycle) go into one of them. The other, unkicked, is the phase reference, so
start-up drift and the bias network's slow tail stay out of each kick's step. The steps give
the ISF (Γrms 0.36 at every corner, close to the 0.354 of an ideal sinusoid with half of a
single-ended kick in common mode). .noise at 12 bias points of the cycle, with the tank and every
inner node held at their cycle values, gives each device's noise current into the tank, which
is weighed by the ISF (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators"). The bias chain's slow noise moves the frequency through the pull of the bias
current on it (pushing, -0.16 to -0.28 MHz/uA), which a frozen bias point does not show, so
it is taken through a pushing run in place of the ISF. The coil's own noise through the ISF
matches Leeson's formula for a tank whose only loss is the coil within 5 %.

The bias chain sets the oscillator's noise (95-99 % of it at 1 MHz), well above the
cross-coupled pair (-123 dBc/Hz at 1 MHz at tt). A low-pass on the pair's gate bias would cut
it, if the budget ever tightens.

The results are in the README, from the clean-clone CI run.

What the estimate leaves out or overstates:

- A stage held at its switching point shows its whole small-signal gain, so its noise, and its
  flicker most of all, is larger than during a real edge. The PFD's, the dividers' and the
  output buffer's shares are therefore upper bounds.
- The output buffer's share counts the outp chain alone, as if the converter read outp
  single-ended, which overstates it for a differential clock input.
- Supply, substrate and reference noise and the bias's noise into the PFD, the dividers and the
  output buffer are not counted. The bias's noise into the pump and into the oscillator is.
- The divider is driven by a sine at the peak differential swing that the bench's own
  oscillator run shows at the lock point (1.64 V at tt, 1.47 V at ss, 1.80 V at ff in the CI run on
  a3b6bee), and not by
  the oscillator itself.
- The pump's window is taken as rectangular, t_reset wide.
- The varactors' pull by the noise of their own control node (rtune, about -131 dBc/Hz at
  1 MHz) and the nfet_01v8 generators that the kit gives NaN thermal noise when fully on at ff
  and -40 °C (bank pull-downs and bias switches, under 1e-5 of the total at tt) are left out.

## Figures moved by the wire loads, the real edges and the settled offset

The estimated wire loads, the divider driven at the tank's swing, bench pfdcp fed through real
edges, the model's pump from the charge table, the settled offset and the output buffer's
noise went in together. These figures moved by more than 5 % between the clean-clone CI run on
1f30369 (before) and the clean-clone CI run on a3b6bee (after), each in the bench named.

| figure | bench | corner | before | after | cause |
|---|---|---|---|---|---|
| static phase error, worst over the lock window (ps) | pfdcp | tt | -11.00 | -6.15 | ref and fb through real edges, read at the PFD's pins |
| | | ss | -12.99 | +8.41 | as at tt |
| static phase error, mismatch (ps) | pfdcp | tt | -19.96 to +12.86 | -15.51 to +18.52 | as above |
| pump charge error a cycle (fC) | pfdcp | ss | 3.58 | 3.32 | as above |
| steep margin (MHz) | vco | ss | 5.9 | 6.2 | wire loads on the oscillator's outputs and bias lines |
| vctrl droop, 1 us with the PFD held (mV) | clamp | tt | +3.36 | +3.89 | wire loads on the PFD's and the pump's nets; not separated further |
| | | ff | +3.92 | +4.68 | as at tt |
| vctrl against vmid, clamp on (mV) | clamp | ss | 0.0005 | 0.0004 | below 1 uV either way |
| | | ff | 0.0002 | 0.0001 | as at ss |
| bandwidth, worst over the lock window (MHz) | model | tt | 2.25 | 2.09 | the model's pump gain from the charge table, 0.88-0.96 of the DC current at tt and 0.91-0.98 at ff (1.00-1.03 at ss) |
| | | ff | 2.15 | 1.95 | as at tt |
| lock from cold (us) | model | ss | 10.36 | 11.55 | as for the bandwidth |
| reference spur (dBc) | model | tt | -91.2 | -105.2 | the spur run sits at the real-edge table's zero and is fed through the same edges; why tt moved 14 dB and ss and ff under 4 dB is not analysed |
| random jitter (ps rms) | budget | tt | 0.608 | 0.652 | the output buffer's share (0.079 ps), wire loads on the PFD and divider nodes, the divider driven at the tank's swing |
| | | ss | 0.791 | 0.865 | as at tt, buffer 0.133 ps |
| | | ff | 0.497 | 0.526 | as at tt, buffer 0.058 ps |
| phase error, last 5 of 40 cycles (ps) | loop | tt | 7.56 | 8.87 | judged about the fitted settled offset, before about pfdcp's ideal-edge offset |
| | | ss | 0.75 | 7.44 | as at tt |
| | | ff | 14.82 | 10.82 | as at tt |
| model against transistors (%) | loop | tt | 4.54 | 11.95 | judged about the fitted settled offset, with the model's pump from the charge table |
| | | ss | 19.40 | 11.03 | as at tt |

In the run on a3b6bee the agreement was 11.95, 11.03 and 9.58 % at tt, ss and ff, against
4.54, 19.40 and 9.95 % before, judged about the fitted settled offset. Bench loop now judges it
about each response's own rest point, with the filter preset at the start (Model and loop
benches). Every other row of the README's table moved by 5 % or less.

## Open points

- The PFD's complementary outputs are skewed 12-14 ps, against 5 ps planned. Aligning them at
  mid-supply raised the pump's charge error, because the steering pairs respond to the start of
  each edge.
- The static phase error before mismatch is +8.91 / -8.22, +7.41 / -14.71 and +13.99 /
  -7.91 ps at tt, ss and ff at the edges of the receiver's shortest and longest delay (circuits
  of 54c8bb1), against the ±5 ps once aimed for (Static phase error). At ss it spans 22 ps over
  the lock window and both edges, 11 ps of it the receiver's range and most of the rest the
  pump's sink headroom at 0.4 V and its mismatch at 1.25 V.
- The reset pulse is 198.2, 248.4 and 153.1 ps at tt, ss and ff (bench model at the lock point
  on 3f8a94a), inside its 150-250 ps window with under 4 ps to spare at each end, and
  253.7 ps at ss, 1.71 V, -40 °C (doc/crossings.md, Loop gain).
- With the PFD's gain brought down to the pump's DC current (DR-84), each femtocoulomb of
  charge error gives more picoseconds of static phase error. The mismatch samples at ss reach
  +29.90 ps against ±30 ps, and the crossing slow_cold reads -35.59 ps (doc/design_failures.md,
  Loop gain at 110 °C).
- The tail-less oscillator draws 8.8 mW at tt against the 5.4 mW planned for it.
- The registers stop with the reference (DR-27). The lock, lol and ref_lost pins stay correct,
  and the datasheet states that SPI access needs the reference.
- Bench loop's 40 cycles end some 7-11 ps short of the loop's rest point, so the settled
  offset is read from the net charge of the last 10 cycles, not from the errors. No run longer
  than 40 cycles was made on the present bench.
- The oscillator drain that bench loop reads in its open runs (5-80 nA over the corners, and
  17.7-291.5 nA at tt over the settings of the convergence runs) is the solver's. The static
  deck reads 3.3 pA at tt. The closed runs rest where the pump cancels it, so the settled
  offset carries up to about 2 ps of it at tt and moves by 1.5 ps when the step is halved,
  while offset_gap_ps, lock_err_ps and agree_pct do not. Under a tighter reltol and chgtol the
  drain falls (40 nA at reltol 5e-5 and chgtol 5e-17) at 1.5 times the cost, and reltol 5e-5
  with chgtol 1e-17 stopped with a time step too small.
- The trim has little range left at the slow and fast corners. The SAR ends at code 6 or 7 at ss
  and 58 at ff of 0-63, and code 63 at ff is only about 4 % of R above the trimmed point. The
  mismatch rows run at tt only, so no run has shown whether a mismatch sample at ss or ff rails
  the SAR.
- The extracted pump puts 3.4 fC a cycle of charge error into vctrl at tt and 4.3 fC at ff
  (bench pfdcp on bfbc03a), against the 3 fC planned (DR-12), and 3.40, 3.60 and 4.19 fC at tt,
  ss and ff with the PFD's inputs buffered (65d7b1d). On the first drawing the spur was
  -92.0 and -90.5 dBc at ss and ff, and -105.2 dBc at tt, where the cause of the lower figure is
  not analysed. Bench model has not been run on the present drawing.
- The dn limiter's hold clears when ref is high while fb is low, or while en is low. A fb lead
  of nearly a whole period would leave the first window as narrow as the rest of the period, and
  no run has shown how narrow a window still clears it at ss. Armed by lock, the limiter meets
  such a lead only after a phase jump in lock (a supply or reference step), where the self-clear
  bounds the hold and the loop loses the cycles in between.

- The reference must swing from vss to the IP's own vdd, because the receiver's trip is a
  share of that vdd (DR-63). Bench pfdcp's rail case, a reference on its own supply at the
  other end of 1.8 V ±5 % on the 1 ns edge, moves the static phase error by -37.2 and +42.6 ps
  at tt, +77.1 ps at ss and -83.4 ps at ff (circuits of 54c8bb1). In-band supply noise against
  such a reference (DR-64) is not in bench budget.
- The static phase error's spread over mismatch is about 8 ps rms at ss, set by the pump's
  mirrors and the PFD's up output pair (Mismatch spread at the slow corner). The two mismatch
  rows hold with 2.0 ps (tt) and 2.7 ps (ss) of margin on the circuits of 54c8bb1.
- At the crossing slow_cold (ss, -40 °C, 1.71 V, high R and C) the static phase error on the
  1 ns edge is -38.8 ps (doc/crossings.md), because the receiver's bias falls to 518 uA and its
  stages lag the slow edge 18 ps more than the fast one. The receiver's lag follows the poly
  resistors and the bias, and the threshold's offset follows neither.
- The receiver's threshold node settles over about 26 ns after each edge's kick, so a reading
  depends by about a picosecond on the edges before it and on the reference's duty cycle.

## Loop bring-up

The loop was first closed on ideal blocks (benches/behavioural), with the plan's values, and
then on transistor PFD, pump, filter and bias around an ideal oscillator and divider, before
every block was swapped for transistors. Each step ran the first loop's bench script at tt from
a 50 ps start with a preset band and code. Its options for a stand-in top level are gone with it,
since benches/pll.py took its place.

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
