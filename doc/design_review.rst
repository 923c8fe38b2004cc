Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. Each fault below comes with the case that shows it, its severity, the fix taken into the
plan and the test or run that covers it now. Where the covering part is not built yet, the
entry says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Icp 100 uA, R 8.5 kOhm, Kvco 80 MHz/V and N 32 put the crossover at 0.47 MHz with 39 degrees
       of margin, and a 40-cycle run ends near 40 ps.
     - blocks lock
     - Icp 300 uA, Kvco 110 MHz/V, R 13.0 kOhm, Cz 24.5 pF, C2 1.63 pF.
     - Bench loop at tt (row lock_transistors_typical). Rows bandwidth and phase_margin wait for
       the model.
   * - DR-2
     - During a band count the pump pushes about Icp/2 into the clamp's vmid ladder and moves
       vctrl by 0.45 V, so bands near the target are misjudged.
     - blocks lock
     - The PFD is held in reset while clamp is high, and vmid is buffered.
     - Bench clamp: clamp high, pfd_en low, PFD fed 125 and 126 MHz, vctrl held to vmid
       (row clamp_hold). The logic bench check of pfd_en waits for the logic.
   * - DR-3
     - At ss a one-sided binary search stops a step and a count from the target and needs vctrl
       below the pump's window.
     - blocks lock
     - Count from an aligned divider start, nearest-band check on both edges of tap250, bands
       span at least 2.5 steps.
     - Not built yet: model cold-start cases and a logic case at the band boundary.
   * - DR-4
     - The varactor swing shrinks from 1.69 to 1.24 steps at ss, leaving 24 % overlap.
     - misses a row
     - Varactor sized for at least 2.5 steps.
     - Bench vco at every corner (row vco_band_overlap).
   * - DR-5
     - A loop railed 25 MHz off averages 128.2 counts a window, so lock is declared while it
       slips a cycle every few microseconds.
     - unsafe state
     - Running sum of count errors over back-to-back windows, lol at plus or minus 2.
     - Not built yet: logic bench cases.
   * - DR-6
     - The reference stops in lock, the logic clock stops with lock still high and the SPI is
       unreachable.
     - unsafe state
     - fb-clocked watchdog, SPI shift register on sclk.
     - Not built yet: logic bench case.
   * - DR-7
     - An SPI read at 10 MHz through 62.5 MHz sampling returns a shifted bit in about a third of
       the phases.
     - unsafe state
     - Shift register on sclk, MISO launched on the falling edge, request and acknowledge.
     - Not built yet: logic bench case and flow slack.
   * - DR-8
     - Bypass switches at vctrl in the filter and at 1.0-1.7 V in the replica differ in
       resistance, so the filter lands near +10 % after trim.
     - misses a row
     - R at the ground end in both, switched segments at the vss end.
     - Bench taucal at every corner and with mismatch (rows tau_trim, tau_trim_mismatch).
   * - DR-9
     - Switch and sampler strays on the Cz/8 node weigh eight times more than in the filter, so
       the filter comes out 6-11 % low after trim.
     - misses a row
     - Strays counted in the replica's capacitance and taken from its MIM.
     - Bench taucal, which measures the filter's own R·Cz.
   * - DR-10
     - A 100 ps start, an interpolated lock voltage and trap at 5 ps leave 16-40 ps at the end of
       the 40-cycle run.
     - misses a row
     - 50 ps start, lock voltage and states from an open-loop run at the same step, first reference
       edge placed from the predicted feedback edge.
     - Bench loop (rows lock_transistors_typical, lock_transistors); model_agreement waits for the
       model.
   * - DR-11
     - Short pump source devices at ss move up against down by 12-23 % over vctrl, 29-58 ps.
     - misses a row
     - Source devices of L 1 um or more, up and down within 4 % over the window.
     - Bench pfdcp over five vctrl points (rows static_phase_error and its mismatch row).
   * - DR-12
     - With Icp tripled the pump's disturbance charge grows on the same C2.
     - erodes margin
     - Pump charge error under 3 fC a cycle, design target -55 dBc.
     - Bench pfdcp prints the charge error. Row ref_spur waits for the model and the drawn pump.

Second reading
--------------

A second reading of the plan, again by reading alone, found three more cases. Each was run on
the blocks as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-13
     - With τ 10 % long the circuit's vp decays to 0.232·vdd, above the 0.2·vdd threshold, while
       the plan's model formula V_A(1 - e^(-T/2τ)) gives 0.768·V_A, below its 0.8·V_A threshold.
       With no convention for cmp or the code's direction, the logic and the bench can each pass
       with opposite polarities and the SAR runs to an end code on the chip.
     - blocks trim
     - cmp is high when vhold exceeds 0.2·vdd, which means τ is long. A higher code gives a larger
       resistance. The SAR sets the bit under test and keeps it when cmp is low. The model must
       take vp as V_A·e^(-T/2τ).
     - Bench taucal runs the SAR by that rule on the transistors, and fails on an end code.
       The model and the logic are not built yet.
   * - DR-14
     - Once charge falls the replica's R pulls vp to vss within a few ns, so a sample taken a
       logic cycle after charge falls reads about 2 % of vp, and 0.3 ns of skew between the two
       edges costs about 4 % of τ.
     - misses a row
     - The replica's charge switch opens only after a delayed copy of charge has fallen, so the
       sampler always opens first, whatever the skew between the two register outputs.
     - Bench taucal drives sample 0.3 ns late and 0.3 ns early against charge, prints the worse
       τ and the hold-off between the sampler and the charge switch opening (row cal_holdoff).
   * - DR-15
     - A band chosen at one temperature must hold lock from -40 to 110 °C. The second reading
       estimated 0.15 V of vctrl drift. The first oscillator drifted about -0.4 MHz/°C, which
       needed 0.43 V of vctrl at tt and 0.57 V at ff, more than the pump's matched window leaves
       after the band search.
     - loses lock
     - The oscillator lost its tail, so its swing is bounded by the rails and no longer follows
       the bias current. The band drifts 0.05-0.12 MHz/°C. A band step while locked was not
       needed.
     - Bench vco holds the band picked at the corner over -40 and 110 °C at the corner's process
       and supply (rows vco_start_cold, vco_start_hot, vco_drift_cold, vco_drift_hot).

Review of the revised plan
--------------------------

The plan as built (doc/architecture.md, with the tail-less oscillator, the lower Icp·R, the
replica capacitor and the varactor isolation) was read against the specification by one reader
with no part in it, by hand calculation and small python3 loop models. Three faults were
reported. One held and two rested on a topology that the notes did not then describe.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-16
     - The varactor isolation RC (257 Ohm, 2 pF) and the varactors sit in parallel with C2 at
       loop frequencies. The loop's shunt capacitance grows from 1.63 to about 4 pF, the third
       pole falls from 8 to 4 MHz and the margin from 59 to 44-47 degrees at the three corners.
     - misses a row
     - fc_lpf keeps 0.45 pF and the oscillator's control input 0.7 pF with the varactors, so
       the shunt capacitance is 1.63 pF again (an AC run of each at tt reads 0.50 and 1.13 pF).
     - Bench loop; rows phase_margin and bandwidth wait for the model.
   * - DR-17
     - The trimmed string was taken to sit at vctrl in the filter and between vp and vdd in the
       replica, where its NMOS bypass switches stop conducting.
     - none
     - No change. The string sits at the ground end in both (vctrl-Cz-R-vss and
       vdd-C-vp-R-vss), as the notes now state.
     - Bench taucal, met at tt, ss and ff and over 20 mismatch samples.
   * - DR-18
     - A replica charged from 0 V through R reaches 0.8·vdd on target, so against a 0.2·vdd
       threshold cmp is always high and the SAR ends at code 0.
     - none
     - No change. vp is the node between C and R and decays from V_A, so it reads
       V_A·e^(-T/2τ), which is 0.2·V_A on target.
     - Bench taucal, which fails on an end code.
