# Design failures

Each note gives what failed, its cause and the fix. The runs are the block benches and scratch
decks at the corner named.

## Dividers

- The first CML stage, with its clock pair DC-coupled to the tank's 0.9 V common mode, left its
  tail node at 0.05-0.1 V, so the tail carried 0.28 of 0.45 mA. The clock pair is now AC-coupled
  through MIM capacitors and biased from ib.
- The second stage never divided with 3 um track and latch pairs. Its gm·R was about 1.2, the
  stage did not self-oscillate and the symmetric state was stable. The pairs are now 5 um.
- At the fast-and-hot crossing (ff, 110 °C, 1.71 V) one stage never started with 1.1 kOhm loads,
  because the symmetric state stayed stable there. The loads are now 1.5 kOhm, for gm·R above 3.
- An initial condition on a stage output upset the coupling capacitors' bias, whose time
  constant was 8 ns with 60 kOhm. The bias resistors are now 20 kOhm and no initial condition is
  needed.
- A pulse-swallow divider (a CML ÷4/5 prescaler and a TSPC program and swallow counter,
  commit b28cf75, backed out in 0949584) counted every modulus from 28 to 36 in bench div at
  tt and ss, but it made the benches that hold it far dearer. In a clean-clone CI run on eight
  cores, shared with other runs and stopped part-way, bench pfdcp took 97.1 CPU-minutes against
  34.8 in the last CI run held to two cores, vco 23.6 against 9.0 and model 23.2 against 8.2,
  while taucal, which holds no divider, took 6.6 against 4.1. From those figures and bench
  div's own runs we estimate the whole CI at well over its 200 CPU-minutes; it was not run to
  the end. The counter's 226 devices tick at 1 GHz in every pfdcp deck, which needs only fb's
  edge. The divider was backed out, and the benches that need only fb's edge or the tank's
  load are to be made cheaper before it returns.

## Oscillator

- The PDK's varactor (cap_var_lvt) stopped ngspice at band 8, tt, with a cosh argument out of
  range and then a time step too small, and its loss was high. The varactor is now an
  inversion-mode PMOS with source, drain and well on vctrl.
- A start with uic left the bank's bias nodes at 0 V for about 7 ns, so band 0 read lower than
  band 8, and an initial condition on the tank drove it to -1.6 and 2.9 V. The bench now starts
  from the operating point with a 100 ps, 1 mA current kick.
- At ss the tail sat in triode (tail node 76 mV, swing 0.36 V on band 15). The pairs were widened
  to 48 and 150 um and the tail to 480/0.35, which leaves the tail node near 0.27 V at ss.
- Biasing the off bank nodes from the inverted band bit would have put about 2.4 V across the off
  switch's gate oxide. Those nodes now rest at the tank's common mode through 41 kOhm, with
  pull-downs.
- The first sizing missed reach_low at ff (3.917 GHz). The fixed capacitance and the bank were
  retuned for 3.67-4.36 GHz at tt.
- The output buffer's duty was 44.7 % at ss. Cross-coupled keepers mended it but drew 1.05 mA in
  power-down, so they have their own header and footer, gated alike in both chains.
- At ff the BSIM4 parameter check failed (negative u0) on an nfet of w 6 with nf 2 and l 0.15.
  The device is now one finger.
- The frequency creeps up about 5 MHz in the first 8 ns after start, so the bench counts from
  8 ns and compares the two halves of its window.

- The first closed loop at tt showed about 40 mV peak to peak on vctrl at 8 GHz. The varactors
  coupled the tank's common-mode ripple at twice the oscillator frequency onto vctrl, where only
  C2 filtered it. The varactors' control node is now fed through 257 Ohm with 2 pF to vss (a pole
  near 270 MHz at tt), which cuts the ripple on vctrl by 28 dB.
- The temperature sweep of the band picked at ss found no start at ss, 1.71 V and -40 °C. The
  PMOS source-gate voltage is about 1.1 V there and the NMOS gate-source voltage about 0.8 V, so
  the tail node sat at 9 mV and the core drew 0.34 mA. The tail was removed and the PMOS gates are
  AC-coupled from the tank and biased from a diode.
- At ff and 110 °C the tail-set swing grew to 3.3 V peak to peak on 1.75 times the bias current,
  and the band picked at -40 °C could not reach 4.0 GHz, because the swing turns into frequency
  above about 2 V peak to peak. With the swing bounded by the rails the band's temperature
  coefficient is now 0.05-0.12 MHz/°C.
- A PMOS tail on top with the NMOS pair at vss set the tank's common mode at 0.65 V, which put
  the varactor into inversion so that the frequency fell with vctrl above 0.9 V. A resistor
  under the NMOS sources let the common mode rise with current, and ff at 110 °C lost 124 MHz. A
  peak-detector amplitude loop had too little gain near the rails. None of these was kept.
- The tail-less core first missed the band overlap at ss (29.4 %), because Kvco fell to
  94 MHz/V there. The varactors were widened to 85 um and the fixed capacitor cut, for 43 % at ss.

- The varactors' source and drain sat on vtune with the n-well, so the channel inverted once
  vtune rose above about 1 V and every band flattened and turned over above 0.9-1.25 V
  (35-70 MHz/V, then negative). A part whose target sat above its band locked on the flat top
  with half the crossover (DR-19). Source and drain now sit at vss, so the varactor moves only
  between accumulation and depletion and Kvco stays within 102-160 MHz/V over every lock window.
  Of the widths tried (85, 64 and 72 um) 64 um left ss -2 MHz short of the steep window, and
  72 um with a 17.5 um fixed capacitor was kept.
- With 2 ns of settling a step, the stepped tuning run at ss still read the frequency moving by
  0.6 MHz, because the isolation RC with the varactor junctions is about 1 ns. Each step now
  settles 3 ns. The 2 ns count holds 7-9 edges in the lowest bands, so the bench takes 6 edges as
  its least.
- vco_drift_hot at the slow_cold crossing was 0.498 V, because vmid was flat over temperature
  while the tank runs about 0.14 MHz/°C faster as it heats, so the band picked cold sat too low
  on its curve once heated. A weak-inversion diode at the foot of the vmid ladder lifts vmid by
  about 0.1 V at -40 °C, and slow_cold now picks band 2 and holds 4.0 GHz at 0.807 V at 110 °C.
  A triode NMOS in the ladder's lower leg or a PMOS in its upper leg moved vmid the wrong way.
- The output buffer missed both of its rows at ss when first measured at the lock point with
  20 fF and its 5.8 fF wire on each output: 38.9 % duty, 46.1 ps edges and -15.8 ps of skew,
  counted from 8 to 10 ns while the cross-coupled keepers were still settling (a 30 ns run
  outside the bench settled near 45 %). The output PMOS was too weak for the load, so the
  fall beat the rise. The output PMOS grew from 12 to 16 um and the second stage from 6/3 to
  8/4 um, and the bench counts from 16 to 18 ns (bench vco at tt, ss and ff in the
  development runs before the clean-clone run).
- At the same vctrl, a run at a 1 ps step puts the tank about 5 MHz higher than bench vco's
  5 ps runs (4.0053 against 4.000 GHz at tt), as trap's phase error at 5 ps predicts. Every
  frequency bench vco prints carries that bias. It is recorded and not yet corrected.

## Output buffer

- fc_outbuf gave no output clock at ss with 1.71 V at -40 and 25 °C, with 1.8 V at -40 and
  25 °C and with 1.89 V at -40 °C, and at tt with 1.71 V and -40 °C, nor after a supply ramp or
  pd at ss and tt, 1.71 V, -40 °C. At tt, 1.8 V, -40 °C the weaker pin swung 77 % of vdd (bench
  outclk on 20a0a0b). Bench vco had run the buffer only at each corner's own supply and
  temperature, and the crossing runs printed no output-clock figure, so nothing had put slow
  devices at low supply below 110 °C.
- Cause: with ss devices at -40 °C the nfet and pfet thresholds come to 0.71 and 0.94 V (at
  1 uA/um, a scratch deck), nearly 1.71 V together, so the self-biased first inverter sat with
  both devices near threshold. Driven by the CML stage's 0.85 V swing, it swung only 0.39-0.98 V at
  4 GHz into a second stage 1.6 times its own size, and the keepers, at half the second stage's
  drive, latched the middle nodes apart. At 110 °C both thresholds are about 0.6 V and the same
  buffer ran.
- Attempts, on scratch decks of the oscillator, its loads and the buffer at a 1 ps step:
  - First inverter doubled to 10/5 um with a 16 um header: a clock at every crossing tried but
    ss, 1.71 V, -40 °C, where the keepers still latched (swing 15 and 24 % of vdd).
  - With the keepers also at half their width: a clock there, with a 44.4 ps rise. With no
    keepers, 40.0 ps.
  - With a 12/6 um second stage and a 20 um output PMOS as well: 46 ps, since the larger second
    stage loaded the first.
  - With 800 Ohm CML loads (no keepers): 32.6 ps, while the CML node's own rise stayed at 50 ps.
  - With a 2.0 mA tail in place of 1.4 mA (no keepers): the first inverter's input swung 0.93 V
    against 0.73 V and the output rise fell to 30.0 ps.
  - A coupling capacitor of 11 um square (about 260 fF) in place of 8 um square moved the duty by under 0.1 point. A 6.5 um
    first-stage NMOS moved the duty down by 1.4-2.3 points at every crossing tried, which left
    ff at 46.8 %.
- Fix: the first inverter at 10/5 um with a 16 um header, the keepers at 1.5/0.75 um (a fifth of
  the second stage), and the CML tail at 2.0 mA (20 units of 100 uA), which gives 1.2 V of CML
  swing at tt. The buffer's current at tt, 1.8 V, 25 °C rose from 2.80 to 3.25 mA, and with pd
  high at ff, 1.89 V, 110 °C from 3.53 to 4.04 uA (bench outclk on 20a0a0b and e30f34e).

## Bias

- The first start-up circuit sensed nb with a weak inverter and stuck at about 1.4 uA at ss and
  -40 °C. It was replaced by a copy of the core current that gates a PMOS kick.

## Filter and calibrator

- With 24 um bypass switches the six closed switches came to 1.9 % of R at tt and 2.25 % at ss,
  over the 2 % allowed, and the MSB step was 0.8 LSB too large. The switches are now 60 um.
- The first threshold ladder (5 x 6.7 kOhm with an 8 um enable switch) drew 53 uA and dropped
  22 mV across the switch, which set the threshold 1.2 % low. 19.7 kOhm units and a 16 um switch
  brought it to 0.359 V.
- Without a bypass of R and with a 40 uA buffer, the clamp left vctrl 120 mV from vmid 1 us after
  it turned on at ss, because Cz settles only through R·Cz and the tail was in triode. The clamp
  now also shorts R, and the buffer has three times the tail current and a wider pair.
- A replica sized to Cz/8 on vp, as first planned, trimmed the filter 14.1 % long at tt. The hold
  capacitor and the strays on vp take a share of the charge step as well as adding to the time
  constant. The replica's MIM is now 2.88 pF, with about 3.4 pF in all on vp.

## Reference receiver

The runs are scratch decks of the receiver alone driving the PFD's ref input from a 100 Ohm
source, with ideal 50 uA bias, at tt, ss and ff and twelve mismatch seeds at tt.

- A chain of CMOS inverters with its first stage near vdd/2 delayed a 1 ns (20-80 %) edge by
  57, 112 and 9 ps more than a 50 ps edge at tt, ss and ff. Each inverter integrates a slow
  ramp, and its trip moved from 35 mV under vdd/2 at tt to 61 mV under at ff, so no fixed trip
  could cancel the lag at every corner. The receiver now compares with a resistive threshold
  through resistor-loaded pairs.
- With two pairs and a copy of fc_cml2cmos as converter, the delay's spread over the seeds was
  7.3 ps rms on the 50 ps edge and 14.2 ps on the 1 ns edge. The input-referred offset was
  13 mV rms, most of it from the converter's minimum-length mirrors and the small first pair,
  and the converter's slow node (80 ps) turned its current mismatch into delay. Larger pairs,
  wider divider resistors, a third pair and a single-mirror converter brought it to 2.3 and
  3.3 ps.
- Devices longer than 0.3 um in the first pair or the converter's mirror lengthened the lag so
  much that the threshold's offset had to reach 90 mV, and the lag then varied with the seed by
  as much as the offset had removed (5-12 ps rms).
- At the crossing slow_cold the static phase error on the 1 ns edge read -38.8 ps (50 ps
  edge -19.6 ps). fc_bias's constant-gm current falls with the high-resistance poly, and the
  stages' load resistors rise with it, so the lag on a slow edge grows by about 18 ps while the
  threshold's offset stays 6 % of vdd. Two changes were tried in scratch copies of bench
  pfdcp's receiver deck (fc_bias included) at tt, ss, ff and slow_cold, on c8ae5d9's netlists:
  - Twice the tail currents with half the load resistance: the 1 ns less 50 ps delay moved from
    -8.5, +3.0, -18.6 and +17.6 ps to -6.6, +2.4, -16.2 and +33.1 ps. At -40 °C and 1.71 V the
    first pair's tail has no headroom at a 0.8 V threshold, and more current takes away more.
  - A low-threshold first pair (nfet_01v8_lvt) with the offset at 5.5 %: -13.2, -3.9, -19.7 and
    +4.5 ps, which would put the 1 ns edge's static phase error near +5, -7, +12 and -24 ps.
    Over twelve mismatch seeds at tt (receiver alone, ideal bias) the delay's spread on the
    1 ns edge grew from 5.1 to 6.6 ps rms, and the tt mismatch row is the one the sign-off
    holds, so it was not taken.
  - The same with the low-threshold pair twice as wide (32 um by 0.3 um): -13.8, -4.1, -20.8
    and +2.3 ps, and 5.6 ps rms over the twelve seeds. Bench pfdcp at tt with its 20 samples
    (`signoff sim` on the working tree after 84ebab6) then read -7.2 / +9.8 ps nominal (50 ps /
    1 ns) but -25.8 to +35.1 ps over the samples, one outside ±30 ps, with 11-13 ps rms at
    every point against 6-9 ps with the standard pair. The low-threshold devices' mismatch
    outweighs what they win at slow_cold, so the standard pair stays and slow_cold stays open.
- Bench loop drove ref with a 50 ps ramp (30 ps 20-80 %) while bench pfdcp's charge table,
  which bench loop compares its rest point with, moved to 50 ps 20-80 % edges. The receiver's
  delay differs by a few picoseconds between the two, and offset_gap_ps read 2.94 ps at tt
  against its ±3 ps. Bench loop now drives ref with pfdcp's edge and source resistance, and
  reads 0.86 ps (signoff sim at tt on c8ae5d9).
- In power-down the converter's pair, with both gates at vdd, joined cx and mid, so a pull-down
  on mid drew 169 uA through the mirror's diode at tt. mid is now pulled up to vdd, with cx,
  and the output rests high (1.7 nA).

The receiver's delay range over the five edges (50 ps to 1 ns) was 14.1, 10.8 and 21.6 ps at tt,
ss and ff on ff17387, and it adds straight into the static phase error between the edges of
shortest and longest delay (DR-68). The tries below ran bench pfdcp's receiver deck with fc_bias
on ff17387's netlists with the candidate cell swapped in, in scratch, and the spread over fixed
mismatch seeds in the same deck (12 seeds at tt, 8 at ss).

- A faster first stage alone (twelve or nine tail fingers with its loads shortened to match, or
  a 4 um second pair, or L 0.15 um in the second pair) cut the first stage's share of the lag
  from 32 to 11 ps, but the range grew to 16-18 ps at tt. The later stages run linearly on a
  slow edge and took the lag back, so the 1 ns less 50 ps lag stayed at 35-38 ps.
- A split tail with an RC between the halves in the first or second stage put a zero against
  the lag. In the second stage (about 2 kOhm and 44 fF, threshold unchanged) it overcompensated
  to 30.3, 26.1 and 35.3 ps at tt, ss and ff. At 6 kOhm and 20 fF with the threshold at vdd/2
  the range fell to 6.5, 8.5 and 6.8 ps, but the tails' mismatch became offset, 8.5 ps rms on
  the 1 ns edge at tt against 6.0, and slow_cold read 29.9 ps.
- Feedforward capacitors from the first stage's outputs to the second's sped the fast edge and
  slowed the slow one, and the range at tt grew to 41-58 ps.
- A resistor in each source of the second pair with a MIM capacitor between the sources
  (about 3 kOhm each and 20-32 fF) puts the zero in a ratio of poly and MIM, which follows the
  chain's lag over the corners where the 6 % threshold offset did not. With the threshold at
  vdd/2, longer second and third stage loads and an 8 um third pair to win back the gain, the
  range fell to 3.6, 4.4 and 2.6 ps at tt, ss and ff (27 fF). The degeneration cuts the second
  stage's gain (the first two stages' gain at ss from about 5 to 1.8), so the later stages'
  offsets weigh more on a slow edge, and the delay's spread on the 1 ns edge at ss rose from
  3.28 to 5.49 ps rms over the 8 seeds. The cap is sensitive: 12.5 fF left 14.7 ps at tt.
- At slow_cold the converter's input pair runs nearly in triode (cx at 0.65 V against t4 at
  0.49 V), which adds to the first tail's lost headroom (t1 at 54 mV with the input low). The
  longer third-stage loads lower the converter's input level and cut that crossing's range from
  about 30 to 10-15 ps on these candidates. The first tail's headroom was not changed.

## Charge pump

- The first pump missed the static phase error row at tt (spe_ps -41 ps) and put 12 fC a cycle
  of charge error into vctrl. Near the crossing of each complementary gate pair both steering
  switches are briefly off, and the charge of the heavy source nodes (L 2 um devices) is then
  paid back from vctrl, with the dump buffer's offset adding to it. Drivers that made before
  they broke reached -24 ps but needed 47-120 ps of skew inside a pair and distorted the pulses,
  so they were not kept.
- The W 10 / L 0.15 steering switches act as source followers, so their source nodes follow
  the gate waveforms. With upb rising about 30 ps before up fell, the pump delivered about 7 fC a
  cycle of net charge. The complements are now made with matched timing, upb from an inverter on
  the inner node.
- A latch on the PFD outputs that was stronger than the drivers gave 130 ps edges. The latch now
  sits on the inner nodes. An inner latch fed through a transmission gate drove back into the
  flip-flop and stopped it, so it is driven by an inverter.
- Gate kick of the steering switches added about 2 fC a cycle on vctrl. Half-size dummies on the
  complementary gates cancel it, which brought the charge error to 2.9 fC at tt.
- With L 2 um source devices the static phase error reached -16.5 ps at ss and 1.25 V, from lost
  headroom. L 1.5 um brought it to -12.8 ps.
- Gate delays alone spread the PFD's reset pulse 1.88:1 from ss to ff, against 1.67:1 allowed by
  150-250 ps. An RC stage with a 1.9 kOhm poly resistor in the reset path brought it to 150-247 ps.
- The first drawing of fc_cp failed Magic's latch-up rules LU.2 and LU.3 (39 markers). The
  middle of the mirror rows and of the switch rows lay more than 15 um from a tap contact. An
  n-tap and a p-tap bar now cross each ring between the mirror channel and the switch gate
  channel, and the top channel sits 0.6 um from the ring.
- With every mirror unit drawn the same way round, sp ran 0.3 um beside vdd strips and carried
  80.8 fF, 48 fF of it to vdd. The units now alternate, so a drain strip faces a drain of its own
  net, and like units are paired. sp fell to 63.8 fF.
- That drawing's wiring on sp and sn (63.8 and 40.8 fF) doubled the charge error a cycle to
  5.04, 3.32 and 6.16 fC at tt, ss and ff (clean-clone CI run on a3b6bee), against the 3 fC of
  DR-12. Pairs of units drawn as one two-finger device with a shared drain, and narrower sp and
  sn tracks and columns, brought sp to 45.5 fF and sn to 27.8 fF and halved their drain
  junctions. The charge error fell to 3.47, 3.17 and 4.32 fC (bench pfdcp on 1da8168).
- Source units in the middle of each row, drain strips of local interconnect alone and metal4
  columns then brought sp to 29.9 fF and sn to 20.7 fF, and the charge error to 3.41, 3.23 and
  4.26 fC (bench pfdcp on bfbc03a). That is the third drawing aimed at the source nodes, and the
  target is still missed. The best figures are 3.41 fC at tt, 3.17 fC at ss and 4.26 fC at ff.
  At tt the spike as up turns on fell from 3.3 to 0.7 fC. The rest of the span is the pulse
  that leads at the zero-charge offset and the turn-off of both pulses (-1.9 fC at tt, -2.5 fC
  at ff), and at tt and ss neither moved by more than 0.1 fC between the last two drawings, so
  shorter source nodes will not close the gap. The leading pulse follows the static offset,
  which moved by +9 to +13 ps with the lighter nodes (+7.22, +19.20 and -3.38 ps at tt, ss and
  ff), so the repair of the PFD's skew (DR-41) is to be judged on this drawing.
- The turn-off charge sits in the feedthrough dummies. A scratch copy of bench pfdcp's charge
  deck at tt on bfbc03a, with each device on vctrl fed through its own zero-volt source, shows
  that at the bottom of the dip xdmdn has still to take back 2.2 of the 5.6 fC it gave up while
  dnb was low, and xdmup 0.6 fC, while the two steering switches are within 0.1 fC of their
  charge at the end of the cycle. The dummies' charge follows the edges of dnb and up against
  dn and upb, which the PFD sets. Feeding the dump buffer's input pair from a copy of vctrl
  widened the span from 3.41 to 3.75 fC, so that pair is not the cause.
- Steering switches of L 0.15 um drawn as two fingers around a shared source, to halve the
  source junction, shorted sp to vctrl and dump. The generator alternates the gate contacts of
  L 0.15 um fingers between the two sides whatever topc and botc say, so one lands where the
  strips leave, and the switches stay single fingers.
- After the pump was redrawn with short sp and sn (1da8168), bench pfdcp read +7.83, +20.04 and
  -3.57 ps at tt, ss and ff (worst over the five vctrl points), and with the dn width limiter
  merged as well the bench's own offset search read +10.73, +23.84 and -1.60 ps (scratch runs
  of benches/pfdcp.py's functions on the merged netlist). The parts are in doc/architecture.md
  (Static phase error). The corner-to-corner part was the PFD's input skew, dn set 9.2, 14.9 and
  5.2 ps after up at tt, ss and ff, and the vctrl-dependent part the pump's.
- Output drivers that made before they broke (up and upb with 2 um PMOS and 3 um NMOS, dn and
  dnb with 6 um PMOS and 1 um NMOS) put the up pair's crossing at 0.34 V and the dn pair's at
  1.54 V, and sp then moved over 1.225-1.280 V instead of 1.225-1.378 V. The switch thresholds
  no longer offset the mismatch, though. In the scratch deck at tt on the redrawn pump the net
  charge at zero offset gave +15.7 ps at 0.4 V and +3.7 ps at 1.25 V (+6.7 and +2.2 ps before),
  and the charge span a cycle at 0.875 V rose from 2.9 to 5.6 fC. Not kept.
- A stronger series stack on fb (xd5 2.6 um against 2 um) advanced dn by a gate delay's worth,
  -12, -16 and -9 ps at tt, ss and ff, against a skew of 9, 15 and 5 ps. The offset search read
  -8.65 to -0.43 ps at tt, -10.78 to +8.39 ps at ss and -10.58 to -8.54 ps at ff. Not kept.
- Two inverters in front of each flip-flop input, the first with a 4 um pull-down against a
  1 um pull-up, cut the input skew to 4.3, 8.3 and 1.4 ps. Bench pfdcp on 7916a95 reads +4.41,
  +15.98 and -6.64 ps at tt, ss and ff, and qerr_fc 3.48, 3.61 and 4.25 fC. Its 20 mismatch
  samples at tt read -17.47 to +26.20 ps against the ±20 ps aimed for (-15.51 to +18.52 ps on
  a3b6bee), sample 15 at 0.4 V being the worst. On the present drawing (65d7b1d) the bench
  reads -4.92, +14.83 and -6.87 ps and 3.40, 3.60 and 4.19 fC. This is kept. The static phase
  error stays outside ±5 ps at ss and ff after these three attempts, with +14.83 ps at ss and
  -6.87 ps at ff as the best figures. At ss the error spans 20 ps over vctrl, because at 0.4 V
  the sink runs with sn at 0.28-0.40 V and at 1.25 V down exceeds up by 2.9 %. The fix lies in
  the pump (more headroom for the sink at the window's bottom, a closer match at its top), not
  in the PFD.
- The charge error a cycle stays above 3 fC at every corner (3.48, 3.61 and 4.25 fC on
  7916a95, 3.40, 3.60 and 4.19 fC on 65d7b1d). At tt and 0.875 V on 7916a95 the cumulative
  charge in the scratch deck falls by 2.4 fC while both pairs change over at the set edge,
  before either switch carries its current, and by 2.1 fC at the reset edge, where the down
  current's tail lasts about 20 ps longer than the up current's. The drivers that made before they broke gave a 5.6 fC span at zero offset, the
  stronger fb stack was not run for it, and the buffered inputs left it at the figures above.
  The best are 3.40, 3.17 and 4.19 fC at tt, ss and ff (65d7b1d, and 1da8168 at ss before the
  buffers).
- The reset pulse is 221, 285 and 171 ps at tt, ss and ff on 7916a95 (scratch deck at 0.875 V),
  above its 250 ps at ss. It was 271 ps at ss in bench budget of the clean-clone CI run on
  a3b6bee, and 211, 271 and 162 ps on the redrawn pump before the dn width limiter was merged.
  The limiter adds a 3 um drain on d1, the RC stage's node. The spread from ss to ff is 1.67:1,
  the window's own ratio, so the RC share of the reset path has to grow. No attempt was made
  yet.
- The reset pulse was brought into its window on 5e7505a: 198.5, 244.9 and 155.6 ps at tt, ss
  and ff (284.1 at ss and 170.6 at ff before, scratch copy of bench pfdcp's pair deck at
  0.875 V). Added resistance lengthens the pulse by only about 1.3 times as much at ss as at ff,
  against 2:1 for the NMOS stages and 1.9:1 for the series pull-ups, so the stages around the
  resistor were widened and the resistor lengthened, and the NAND was made to trip high. On the
  way:
  - The xhigh_po resistor spreads 1.34:1 from ss to ff in ngspice as well, so it gained nothing.
  - A reset taken from a NAND of the flip-flops' outputs in place of the PMOS series pairs was
    slower, 305-316 ps at ss.
  - Series pull-ups of 12 and 16 um (with a shorter resistor) read -20.4 and -18.0 ps at ss in
    bench pfdcp, but raised qerr_fc by 0.24 and 0.38 fC at tt, because their gates slow the set
    edge of yu and yd and delay upb against up. They stop at 10 um.
  - At ss and 0.4 V a shorter pulse moves the zero of charge down by about 0.2 ps for each
    picosecond lost, because up exceeds down from about 100 to 250 ps into the overlap while
    the sink settles, and a shorter overlap cuts that charge off. The 500 ps edge at 0.4 V went
    from -1.66 to -11.52 ps, and spe_ps at ss from -21.92 to -21.47 ps. tt read -14.29 ps
    (-14.18) and ff -13.32 ps (-11.13). qerr_fc went from 3.73 to 3.14 fC at ss and rose by
    0.14 and 0.13 fC at tt and ff.

## Dn limiter

The runs are a scratch deck of fc_pfd alone (ref and fb through 150 Ohm with 20 fF, 10 fF on
each output) and bench clamp's step run.

- The first limiter latched hold from a starved-inverter timer and acted only through d1. dn at
  the loss of the reference was 795 ps wide at tt and 995 ps at ss, near the 10 mV row at ss,
  because hold to d1 to rst to the flip-flop took 390 ps at tt. limit now resets the feedback
  flip-flop's first stage directly and the timer is shorter (xl3s L 0.9 um), which gave 555 ps at
  tt and 785 ps at ss.
- That latch held the PFD in reset for good with fb leading by 100 ps at tt and ff. The timer
  fired after the reference edge had come, the normal reset ran, and ref high with fb low then
  lasted only the 100 ps of lead at each falling edge, too short to clear it. hold is now set
  only while dn is still high and no reference edge has come since (dn_seen, up_clear).
- A static latch has two DC states. Bench clamp's step run starts with en high, and at ss and ff
  the operating point put hold high, so the PFD sat in reset and the run read 0.00 mV. Clearing
  hold while en is low did not settle the DC state at ss. A slow self-clear does, if it trips
  below the latch's own threshold. With a starved inverter as its delay, the operating point sat
  at an equilibrium with hold_lag at 0.79 V, which lost the first edge pair at tt and ff. The
  delay is now an RC (two L 12 um nfets and a MOS capacitor) behind an inverter that trips near
  0.55 V, and hold = 0 is the only operating point at every corner.
- With the limiter in the model (dn_limit 0.55 ns), bench logic's cold_ff and cold_tt_minus10
  lock one window later, at 15.55 us against the 15 us limit (14.53 us without it). Their
  release leaves fb well ahead, and the limited dn pulls the loop back more slowly. dn_limit
  1.2 ns passes both and 0.8 ns still fails cold_ff, but 1.2 ns of dn steps vctrl by about
  11.6 mV at tt. With main's free-running divider (9068249) applied on top, those two lock at
  13.50 us and ref_stop_wait and ref_stop_settle miss instead. They lock at 14.51 us without
  the limiter and with dn_limit 0.8 ns. The limiter is now armed by the logic's lock (pin
  limit_en), so acquisition runs with the whole dn and only a locked loop has its dn cut.
- At the crossing ss_passives_low (ss, 1.8 V, 25 °C, R and C low) bench clamp read a holdover
  step of -10.06 mV against the ±10 mV of the project's row, because dn at the loss of the
  reference ran for 784 ps before the limiter cut it, into the low-R filter. Each stage after
  the timer was doubled (the hold stack, dn_long's inverter, limit's pull-up and the reset
  pull-down on xd), which cut dn to 662 ps there (scratch copy of the droop deck). Bench clamp
  on 5e7505a read -8.42, -5.45, -5.66 and -3.27 mV at ss_passives_low, slow_cold, fast_hot_low
  and ff_passives_high (-10.06, -6.44, -6.62 and -3.89 before), and -5.02, -5.17 and -5.00 mV
  at tt, ss and ff. The timer itself (xl3s) was left as it was.

## Static phase error with mismatch at ss

Row static_phase_error_mismatch_slow holds bench pfdcp's 20 mismatch samples at ss within
±30 ps, at the edges of the receiver's shortest and longest delay. Each attempt below was judged
by `signoff sim signoff/frond_clock.toml pfdcp --corner ss --samples 20` (and `--corner tt`
for the typical row) on the commit named, outside CI. On ff17387 the samples read -39.67 to
+23.42 ps, two of them beyond -30 ps, about a nominal of +9.23 / -21.92 ps (50 ps edge at 0.4 V,
500 ps edge at 1.25 V). The spread's split by device group is in doc/architecture.md (Mismatch
spread at the slow corner): pump mirrors 6.4 / 5.1 ps rms, PFD 5.4 / 5.1, reference receiver
3.2 / 4.5, fb receiver 2.9 / 3.0 ps.

- Attempt 1, the reset pulse in its window (5e7505a, Charge pump above): the samples read
  -37.01 to +13.85 ps on 60830c4, two beyond -30 ps. The pulse cut the pump mirrors' share in
  proportion, but also the up-heavy charge at 0.4 V, so the whole distribution moved down.
- Attempt 2, the flatter receiver (the source-resistor zero of the Reference receiver notes
  above) on top of attempt 1: the nominal moved to -11.61 / -16.40 ps at ss (edges 50 and
  200 ps) and -9.11 / -12.86 ps at tt, but the samples read -43.85 to +32.10 ps at ss and
  -35.94 to +21.11 ps at tt, so the typical row would fail as well. The receiver's lower
  gain before the third stage lets the later stages' offsets weigh more on every edge. Not
  kept.
- Attempt 3, the PFD's mismatch share cut by larger devices in its output pairs and
  flip-flops, on ff17387: the up output pair sets most of it (4.2 / 3.7 ps rms, most of that
  from xu11, the 1 um device sized for zero net charge at 0.19 ps/mV), then the two flip-flops
  and the dn pair (2.2-2.5 ps each). The input buffers, the reset path and the limiter add
  under 0.5 ps each. Scaling the up and dn pairs and flip-flops by 1.5 cut the PFD's share by
  36 % over 8 samples and kept qerr_fc, but moved the nominal by +2.65 ps at tt and +3.65 ps
  at ff at 0.4 V. Doubling them cut it by 44-49 % and moved it by up to +4.2 ps, and trimming
  xu11 and xu12 back to the old nominal raised qerr_fc by 0.67-0.89 fC. None was kept.
- Attempt 4, centring: after attempt 1 the ss samples lay mostly below the nominal, whose own
  window ran from +0.78 to -21.47 ps. A dummy inverter on the PFD's fbi holds fb back and
  moves the whole curve up. Both inputs come through one receiver, so the load alone sets the
  skew, and it follows the gate delays (most at ss). With a 2 um / 1 um dummy on 49514e1 the ss
  samples read -22.13 to +26.71 ps, but the tt samples -13.75 to +32.24 ps, one above +30.
  With 1 um / 0.5 um (54c8bb1) the nominal reads +8.91 / -8.22 ps at tt, +7.41 / -14.71 ps at
  ss and +13.99 / -7.91 ps at ff, the ss samples -27.29 to +21.69 ps and the tt samples
  -18.24 to +27.99 ps. This is kept, and every static phase error row is met, with 2.7 and
  2.0 ps of margin in the two mismatch rows. The spread itself (about 8 ps rms at ss) is not
  smaller, so the pump's mirrors and the PFD's up output pair remain the places to cut it.

## Loop gain at 110 °C

- Bench model read 2.818 MHz and 54.78° at ff, 1.71 V, 110 °C and 2.750 MHz at ff, 1.89 V,
  110 °C, against 1.4-2.6 MHz and 55°, and 2.526 MHz at tt, 1.8 V, 110 °C (`signoff sim ...
  model --at`, on 25a03a4). The gain it fits to the charge table near its zero stood at 1.14
  and 1.39 times the DC current (up and down) at ff, 1.71 V, 110 °C, against 1.11 and 1.15 at
  ss (DR-73). The trim holds Icp·R on the DC current, so the crossover followed the
  gain. The specification's corners pair ff with -40 °C, and no bench had put fast devices at
  110 °C.
- Cause: the PFD's set edges pushed each other apart near zero offset. A scratch copy of bench
  pfdcp's charge deck at ff, 1.89 V, 110 °C (code 51, 0.819 V) saved the PFD's inner nodes.
  The receivers' outputs moved exactly with the pins, but over ±15 ps yd's fall moved 1.08 ps
  for each picosecond of fb and yu's fall 0.08 ps the other way, so the up and dn widths
  differed by 1.30 ps for each picosecond of offset. The reset gate took yu and yd straight
  onto two PMOS series pairs. Once the first node has fallen, the later one also drives the
  Miller charge of a device whose partner is already on, and yu and yd are pulled down by
  2 um stacks against keepers alone. With the gate fed from ideal copies of yu and yd the
  width gain fell to 1.00 and the charge slope from 303-340 to 258-282 uA, against 246 uA DC.
- What remains of the excess follows the reset pulse, since a shorter pulse reads the pump
  current sooner after it turns on. With the inverters and NAND below, a 2.9 kOhm resistor in
  place of 3.4 kOhm cut the pulse by 14-19 ps and raised the slope at code 32 and 0.875 V by
  7-9 %.
- Attempts, each judged by the reset pulse at tt, ss and ff (the same scratch deck, code 32,
  0.875 V, mean of up and dn about zero offset):
  - Inverters of 6/3 um from yu and yd into a NAND of two 8 um NMOS stacks, with the 3.4 kOhm
    resistor: the set edges no longer pushed apart, but the pulse grew to 211, 265 and 162 ps,
    beyond 250 ps at ss, because yu and yd fell sooner under the lighter load.
  - Wider stages (8/4 um with 12 um stacks, 10/5 um with 16 um) lengthened it further, to 213,
    267 and 165 ps and 216, 269 and 168 ps.
  - 6/3 um with 8 um stacks and a 2.9 kOhm resistor: 196, 247 and 149 ps, below 150 ps at ff.
- Fix (3f8a94a): inverters of 8/4 um from yu and yd into a NAND of two swapped 12 um NMOS
  stacks with 2 um pull-ups, and the resistor at 2.9 kOhm (L 5.0 um): 197.2, 248.5 and
  151.6 ps in the scratch deck, and 198.2, 248.4 and 153.1 ps in bench model at the lock
  point. Bench model at all 27 crossings of tt, ss and ff with 1.71-1.89 V and -40 to 110 °C
  reads 1.626-2.398 MHz and at least 56.62°, with the fitted gain at 0.77-1.08 of the DC
  current (doc/crossings.md, Loop gain).
- Cost: the lower gain turns each femtocoulomb of charge error into more picoseconds. Bench
  pfdcp's 20 mismatch samples at ss read -26.94 to +29.90 ps (sample 2, on the 50 ps edge at
  0.4 V), against -27.29 to +21.69 ps before. The PFD's device count changed, so each seed
  draws other values and the samples cannot be compared one by one. At the crossing slow_cold
  the nominal part reads -35.59 ps on the 500 ps edge at 1.25 V, against -32.65 ps, which
  stays in signoff/pending.

## Closed loop

- The first whole transistor loop at tt settled toward the first pump's -38 ps static offset
  from a 50 ps start, an effective step of 88 ps, and ended at 18.5 ps from that offset. The
  pump's second pass brought the offset within 10 ps.
- With the band searched at vctrl = vdd/2 the loop at tt picked band 8 and locked at 1.227 V,
  where the tuning curve has flattened to about 30 MHz/V. The loop was too slow to settle in 40
  cycles (26.7 ps). vmid is now 0.43·vdd, the middle of a band in frequency, and the bench
  searches with the real clamp holding vctrl. Band 7 then locks at 0.73 V.
- At ff the loop undershot to -31 ps and ended at 26.5 ps. The oscillator's start pulls charge
  through the varactors and lifts vctrl by about 35 mV, which C2 hands to Cz through R over about
  20 ns. The open-loop runs read their frequency during that transient, so the preset was about
  2.5 MHz from the settled lock point and the loop had to move Cz. The open-loop runs now read
  from 100 ns, and the closed loop starts after the same 100 ns.
- With the loop judged about its own settled offset (fitted against the model's step
  response), the closed runs settle 5.4-7.1 ps more negative than bench pfdcp's zero-charge
  offset fed through real edges, against the 3 ps of row offset_agreement (-7.11, -5.43 and
  -6.70 ps at tt, ss and ff in the development runs). The fit itself is stable, since it gave
  the same offset with the old pump model and within 0.02 ps in a replay from an equal step.
  The cause is not found. The first candidates are the oscillator's ripple on vctrl and the
  supply, which the pfdcp bench does not have, and the divider's own fb edge in the loop. The
  row stands in signoff/pending after this one recorded attempt.
- A second attempt took the settled offset from the closed run's own net charge a cycle (the
  charge on Cz and C2, read mid-cycle in the last 10 cycles and set against the charge table at
  the same offsets) instead of the fit against the model's step response. The transistors
  undershoot deeper than the model (-22.45 against -14.39 ps at tt) and end the 40 cycles 13 ps
  short of rest, so the fit lay 5.7 ps beyond the charge's reading at tt and 6.1 ps at
  ff. In bench loop at commit 7b8c9b4 the charge gave -5.66, -0.13 and -12.76 ps at tt, ss
  and ff against fitted values of -11.32, -0.29 and -18.86 ps, and offset_gap_ps came to -1.48,
  -5.32 and -0.32 ps, so ss still failed. The ss run's charge lay about 1.5 fC a cycle below
  the table's at every offset from the 50 ps start to the end, which points to a steady drain
  on vctrl and not to the fit. These candidates did not hold, at the lock voltage in bench
  loop's tt run at commit 8f1a233 (which also wrote the pump's bias nodes) and in scratch decks
  built in the bench's folders:
  - The pump's bias nodes in the closed run at tt sat within 0.2 mV of the charge deck's
    (ib_cp 0.8470 against 0.8472 V, pdio 0.5272 V in both).
  - Counting the seventh cycle of a longer charge deck instead of the first moved the net
    charge by 0.12 fC at most (0.5 ps) at tt.
  - DC operating points gave 4 pA at tt and 0.13 nA at ss through the filter, the clamp switch
    and the oscillator's input with a tied tank, and 25 pA through the idle pump at ss.
  - Ref and fb are read at vdd/2 on the same nodes with the same wire loads in the loop and in
    the charge decks, and vdd is an ideal source in both, so supply ripple cannot differ.
- A third attempt found the drain. Once the tank swings, the oscillator draws a steady current
  from vctrl through its control input, which the charge decks' tied tank does not. The
  open-loop run shows it with the PFD held off, as the filter's charge falling after the
  warm-up: 60.7, 215.6 and 15.7 nA at tt, ss and ff (0.49, 1.72 and 0.13 fC a cycle), rising
  with temperature (25, 110 and -40 °C). Fitting C2 freely to the same runs over windows from
  16, 24 or 32 ns on put it within 6 % of the AC fit and moved the drain by 7 nA at most. The
  drain is close to the charge by which the closed runs at 7b8c9b4 lay below the table over
  their last 10 cycles (0.35, 1.5 and 0.07 fC a cycle). An oscillator-alone scratch deck with
  vctrl forced by an ideal source gave 95, 175 and 140 nA, so the drain is read from the whole
  PLL's own open-loop run only. The bench now compares the settled offset with the table's zero
  moved by that charge. In bench loop at commit 51cfe09 the loaded offsets are -6.29, -0.78 and
  -12.96 ps against settled offsets of -5.66, -0.13 and -12.76 ps, so offset_gap_ps is 0.63,
  0.65 and 0.20 ps at tt, ss and ff and the row is met. The model keeps the table's own zero,
  so its settled value (model_settled_ps) still leaves out the drain.
- A 100-cycle closed run at tt, outside CI (bench loop at commit 7b8c9b4 with CYCLES = 100 and
  its time limits raised), ended at -8.94 ps, its last ten cycles within 0.05 ps of each other.
  Over those ten cycles the charge read -7.31 ps, and the fit over all 100 cycles -8.92 ps
  (-11.32 over the first 40, as in the 40-cycle run). Neither 40-cycle reading is the rest
  point, then. The fit lies about 2.4-4.0 ps beyond it and the charge about 1.7-3.3 ps short
  of it. Against the loaded offset of -6.29 ps the gap is -1.0 to -2.6 ps on that run, still
  inside the row's 3 ps, while bench loop prints the 40-cycle charge reading (0.63 ps). About
  the charge reading, lock_err_ps and agree_pct would be 14.53 ps and 14.59 % on the same run's
  first 40 cycles, and about the 100-cycle fit 11.27 ps and 8.44 %, against 8.87 ps and
  11.95 % about the 40-cycle fit that the bench uses. No run longer than 40 cycles was made at
  ss or ff.
- The open-loop runs' warm-up was later cut from 100 to 48 ns to save time, and the start-up
  transient above came back. In bench loop at tt (reltol 1e-4, chgtol 1e-16, outside CI) the
  open run's vctrl sat 23 mV above its initial value at 8 ns and was still falling 1.1 mV
  every 8 ns at 56 ns, so the oscillator slowed by 0.2 MHz every 8 ns while the closed loop ran.
  The transistors then trailed the model by a near-constant 6.8 ps from cycle 15 to 22, which
  made agree_pct 12.5 % and lock_err_ps 13.2 ps about the loop's own rest point. The open runs
  now measure the charge the start-up gives the filter (63-65 fC at tt), and the second open run
  and the closed run start with vctrl lower by that charge over C2 and the zero node below
  ground by the same step, so the filter comes out of the start-up at rest. With the default
  reltol at 5 ps the same change took agree_pct from 13.55 to 3.79 % and lock_err_ps from
  13.50 to 5.53 ps (runs K and K2 of the convergence record in doc/architecture.md).

## Benches

- Bench taucal's hold-off window (3 ns either side) missed the replica's charge switch opening
  at ss, 3.2 ns after charge falls. The window is now 3 ns before and 8 ns after.
- The `stop when time` conditions of taucal's back-to-back run stayed active in the following
  .ac, and every point failed with "time: no such node". They are cleared with `delete all`.
- Sampling pfdcp's net charge at ±30 ps across its bend at zero offset erred by 2 ps. A run at
  0 ps now picks the side of the second point.
- A 20 ps step at default tolerances moved pfdcp's net charge by 0.8 fC (1.8 ps). A 50 ps
  step with trtol=1 and reltol=1e-4 stays within 0.05 fC of a 2 ps reference.
- The pump current sweep took 100-200 s at ff with the PFD, the filter and unloaded bias
  outputs in the deck. A deck of the pump and its bias alone gives the same currents in 8 s.

- Bench chain first counted 33 tank cycles in the first fb period after div_rst was released.
  That period runs about 9 ps long while the TSPC's dynamic nodes leave reset, and a tank edge
  fell inside it. The count now starts at the second fb edge and places each fb edge between
  tank edges by interpolation.
- fault_circuit was first not counted as caught in the clean-clone CI run. At ff the SAR
  railed at code 63 and bench taucal exited with an error, so sign-off read the row as not
  measured there rather than as moved from pass to fail at tt and ss. A railed trim is now the
  figure railed, judged by rows cal_range and cal_range_mismatch, and the filter's time
  constant at that code is still printed and judged by tau_trim.
- CI on 5adc4e2 failed its spec check after 4315 s, on a machine where the planted faults
  took 761 s against 541 s here, while the spec check ended far sooner than that ratio gives,
  which points to runs cut off. Bench loop ran 1340-1434 s a corner here
  against its limit of 30 minutes (80 %), and at that ratio would run past it at every corner.
  The part of CI's output on record shows no failed row, so this is inferred, not read. The
  bench's limit is now 60 minutes and the closed run's own time-out 50 (was 30), and the
  simulations of signoff/frond_clock.toml run on KLU (.noise on Sparse), which gave the same
  closed-loop waveforms to 1e-10 V in 77 % of the time over a 60 ns stretch. The clean-clone
  runs on two cores that followed took 93 min 53 s and 179.8, then 82 min 14 s and 153.7
  CPU-minutes (README).
- Removing the simulation cache and feeding bench pfdcp through the divider's real edges made
  the sign-off run dearer. One pfdcp mismatch sample went from about 120 to 208 CPU-seconds on
  a loaded machine, because fc_tspc_div8 toggling at 1 GHz sets the time step (about 1,370
  points a transient against 660). Placing the pair decks from the mid point's own edges and
  counting an earlier cycle won back about 11 % of the points. Bench taucal's decks at trtol=1
  with a 1 ns step limit cut it to about a third of its CPU, within 0.06 mV of vhold and 1 ps
  of the holdoff. The clean-clone run on a3b6bee held to two cores then took 99 min 55 s and
  186.2 CPU-minutes, 5 s inside the 100 minutes we aim for, and bench pfdcp with its 20
  samples took about 29 minutes of it. A mismatch sample places its mid pair again in most
  runs, since mismatch moves the divider's fb delay by a few picoseconds (4.1 ps in sample 1),
  so it simulates six pair decks.
- Once every net carried its wire load, benches div and budget failed at their first deck at
  tt: bench div's tank deck loaded the bias lines, the bands and the dividers' outputs again on
  top of the oscillator piece it builds on, and budget's PFD deck loaded ref, the pump's nets
  and the code again on top of pfdcp's piece. ngspice stops at the second element of one name.
  Each deck now loads a net once, and a test builds every bench deck and looks for an element
  named twice.
- Bench pfdcp failed under `signoff sim`, whose run folder has dots in its name, because the
  pair deck's file name was made by replacing every dot in the whole path. Only the file's own
  name is changed now.
- In the clean-clone CI run on 06f7bf0, bench budget stopped at ff: its PFD stage deck for the
  new fb input buffer (edge_fb_1), which holds fb high and ref low at the switching point, found
  no DC operating point within its 2 min. With the dn limiter armed that held state is the
  lost-reference state, whose self-clear relaxes and has no DC point, and at tt the deck had
  converged in 14 s by chance. The stage decks now hold the limiter disarmed (in lock it is armed
  and idle, but a stage deck holds an fb edge with no reference edge, which the armed limiter
  reads as a lost reference), and the ff deck converges in 18 s (26b2969). Row jitter at ff had no value in that run.
- The same run took 222.6 CPU-minutes and 122 minutes on two cores, against 186.2 and 100 on
  a3b6bee, because the PFD grew from 55 devices to 129 with the limiter, its armed flag and the
  input buffers, and every deck that holds it grew too. Mended without touching the circuits:
  bench pfdcp places its pair decks from a delay deck at its own corner and sample (18 of 23
  runs had placed their mid pair twice), and its charge decks, bench model's spur deck and
  bench clamp's decks run at trtol 3, each checked against tighter runs (README); the spur deck
  reads 5 of 8 cycles instead of 8 of 14, and on two cores each bench runs two simulations.
  The clean-clone run on 7404f60 then took 92 min 12 s and 180.1 CPU-minutes. A lighter
  limiter and one transient a pair deck were not needed and were not tried.
- Bench loop's oscillator drain (DR-47) read 59.7 nA at tt from the filter's charge in the
  open-loop run, 37 uV on vctrl over 16 ns, well under the default reltol's error on a node
  at 0.78 V. The same deck read 3.3 nA at reltol 1e-4, and 12-332 nA at the default as the
  step or truncation limit changed (DR-55). The closed runs rest where the pump cancels that
  error. Running bench loop's open and closed runs at reltol 1e-4 is the fix; it is not built,
  because it costs CI time the budget does not hold yet.
- `make start` on a fresh clone of 79a4fa7 ran bench loop at tt for about 10 minutes and
  stopped with exit 2 before writing build/datasheet.md (DR-56). `signoff sim` exits 1 when
  any row of the bench has no figure, and row frac_lock_transistors is pending and not built;
  every target built on `signoff sim` of a bench with a pending row stopped the same way. The
  targets now read the bench's table with tools/sim_pending.py against signoff/pending and
  fail only on a missed row, a row without a figure that is not pending, a bench with no
  figure at all or an unreadable table. `make start` on a fresh clone of 375d917 exited 0.
- Bench loop's whole-PLL runs are about 90 % of the bench, and at a 2.5 ps step every point is
  capped by the step (25,847 points in 64 ns, about 3.1 iterations a point), so their time
  follows the simulated time over the step. Single runs of the second open-run deck at tt on
  c8b4ba3 (121 CPU-s as it stood): gear at 3.33, 4 and 5 ps was only 23, 25 and 19 % cheaper,
  because the truncation check then rejected 2,947 to 7,058 steps, and the tank ran 3.0, 5.3
  and 7.3 MHz slow, 21-51 mV of lock voltage. maxord 3 at 5 ps gave the same as gear at 5 ps.
  bypass=1 was 15 % cheaper but read a drain of 4 uA and moved vctrl by 50 mV, and reltol 3e-4
  was 7 % cheaper with a drain of about 142 nA. A shorter warm-up of the open runs would move
  the gap between their two lock voltages across SLOPE_SPAN at tt and ss and was not run. The
  cuts kept (24 ns closed warm-up, 8 ns open span) save 8 % of the time points.

## Logic and model

- Every analog-facing output first came from a pair of non-blocking assignments (a default,
  then an override), which gave zero-width pulses that the model's edge-sensitive code saw.
  Each such output is now a single flop assigned once an edge.
- On a restart from the closed loop, clamp rose on the same edge on which pfd_en fell, and a
  check at the clamp edge saw both high. clamp now rises one cycle later.
- The watchdog first compared two registered samples and raised holdover three fb cycles after
  the first missing reference edge. It now compares the falling-edge sample with the one before.
- Stale fb samples taken before div_rst stopped the divider could raise a false holdover once
  fb restarted. The watch is cleared while div_rst is high and waits for two real samples.
- With the tt table moved up by 10 MHz the band search repeated forever. The watchdog sampled a
  single reference toggle on fb's falling edge. After an aligned divider start those edges sit on
  the reference edges, and a slow fb cycle that holds two reference edges reads as no edge, so
  two misses restarted the sequence every time. The watchdog now samples a two-bit Gray count of
  reference edges, which an fb cycle holding two edges still changes.
- In Icarus an asynchronous reset acts only on an edge. A bench that held rst_n low (or csb high)
  from time 0 left the flops unknown, so the benches drive both from unknown a picosecond in.
- The SPI master first sampled miso on the rising sclk edge itself, and zero-delay simulation
  then passed a miso launched on the rising edge. It samples 10 ns before the edge and checks
  10 ns after.
- A 25 MHz rail is 3.2 counts a window, so a per-window lol check also catches it. A 4 MHz
  slip (half a count a window) was added to the railed case, and a per-window detector fails it.
- The model took 37 s for a 20 us cold start with 20 ps sub-steps when lock sat on a table point.
  Cutting the phase path exactly at the table points brought it to 3 s.
- Once the logic bench watched lol from release, it rose 1.07 us after the loop closed in 10 of
  19 cases and stayed up until lock. The running sum raised lol from the first closed window,
  while the phase was still pulling in from the divider's free-running phase (DR-26). lol is now
  armed at the first lock, or after eight windows with the loop closed and no lock.
- Between two losses the running sum restarted, and a loop slipping by 1-3 MHz passed the
  four-window qualification again, so lock was high most of the time (48 of 64 windows at
  1 MHz). The railed case tried only 4 and 25 MHz. After lol from a held lock, lock now returns
  only after 32 clean windows, and railed adds ±1 and ±2 MHz slips (DR-28).

## Logic flow

- With the platform's adder map, Yosys built the tap250 counters' increments from ripple chains
  of half adders, and the slow corner missed setup by 13 ps at 250 MHz under the derate. ABC
  now maps the adders (ADDER_MAP_FILE empty), which leaves 0.31 ns.
- The first full flow took 13.5 CPU-minutes, about 6 of them in two pin-access passes. Pin
  access now uses one access point a pin and the detailed router reuses the global router's
  (-no_pin_access). The flow costs 4.4-5.1 CPU-minutes with the same routing passes.
- Once antenna repair after detailed routing added a diode, the second detailed route failed
  (DRT-0218, the diode's pin had no access point), because the router reuses the global
  router's pin access. The repair now runs pin access again whenever it inserts a diode.

## Random-jitter estimate

- One kicked oscillator read by a crossing fit gave ISFs 73 % apart between the two kick signs,
  because start-up drift (21 fs a cycle at 5 ns) and the bias network's 1-2 ns tail went into
  every step. An unkicked copy in the same transient is now the phase reference.
- Kicks spaced 5 + 7/24 cycles fell in pairs once the period was 0.1 % off nominal, leaving
  60° gaps in the ISF. They are now 2 + 3/10 cycles apart, in two blocks of ten.
- Holding only the AC-coupled oscillator nodes in .noise pushed their coupling current through
  the gate resistors into pdio at DC, and the bias path read 6.3 dB low. Every inner node is now
  held at its cycle value.
- The kit's nfet_01v8 gives NaN thermal noise when fully on at ff and -40 °C, which voided the
  .noise totals. Generators are read one by one, and a NaN outside the bank and bias switches
  stops the run.
- Under the simulator's HSPICE mode every point of a DC sweep needed gmin stepping, so the
  stage decks took 30-60 s each. They ramp the input in a slow transient, with gear
  integration because trap rang on the floating TSPC nodes. The pump table of benches model and
  loop was changed to a ramp for the same reason (46 s to about 5 s at tt).
- The stage decks behind the CML dividers and the TSPC stages ran free with their clock held,
  on the masters' outputs and on leakage. Each deck now holds the masters' outputs and the
  TSPC stages' first nodes.
- The first PFD edge pair gave stage jitter up to twice the later ones, because the precharged
  nodes start at vdd. The second pair is read.
