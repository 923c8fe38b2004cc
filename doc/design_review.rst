Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. Each fault below comes with the case that shows it, its severity, the fix taken into the
plan and the test or run that covers it now. Where the covering part is not built yet, the
entry says so and names its key in ``signoff/pending`` where it has one.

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
     - Bench loop at tt (row lock_transistors_typical). Bench model at tt, ss and ff (rows
       bandwidth and phase_margin, worst over the lock window).
   * - DR-2
     - During a band count the pump pushes about Icp/2 into the clamp's vmid ladder and moves
       vctrl by 0.45 V, so bands near the target are misjudged.
     - blocks lock
     - The PFD is held in reset while clamp is high, and vmid is buffered.
     - Bench clamp: clamp high, pfd_en low, PFD fed 125 and 126 MHz, vctrl held to vmid
       (row clamp_hold). Bench logic checks in every case that pfd_en is never high while
       clamp is high.
   * - DR-3
     - At ss a one-sided binary search stops a step and a count from the target and needs vctrl
       below the pump's window.
     - blocks lock
     - Count from an aligned divider start, nearest-band check on both edges of tap250, bands
       span at least 2.5 steps. The aligned start was later given up for DR-42, and the
       counts come from a free-running divider.
     - Bench logic cases band_boundary and cold_tt_minus20 to cold_tt_plus20. Bench model's
       lock_us takes the worst of three cold starts with the target half a step either side.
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
     - Bench logic cases railed (25 and 4 MHz off each way) and band_off.
   * - DR-6
     - The reference stops in lock, the logic clock stops with lock still high and the SPI is
       unreachable.
     - unsafe state
     - fb-clocked watchdog, SPI shift register on sclk.
     - Bench logic case ref_stop, including a read answered over sclk with the reference
       stopped.
   * - DR-7
     - An SPI read at 10 MHz through 62.5 MHz sampling returns a shifted bit in about a third of
       the phases.
     - unsafe state
     - Shift register on sclk, MISO launched on the falling edge, request and acknowledge.
     - Bench logic case spi_phase (16 phases, miso held 10 ns around each rising sclk edge).
       Bench flow times the sclk domain on the routed block at the slow and fast corners.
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
     - Bench loop (rows lock_transistors_typical, lock_transistors, model_agreement).
   * - DR-11
     - Short pump source devices at ss move up against down by 12-23 % over vctrl, 29-58 ps.
     - misses a row
     - Source devices of L 1 um or more, up and down within 4 % over the window.
     - Bench pfdcp over five vctrl points from 0.4 to 1.25 V, on the extracted pump (rows
       static_phase_error and its mismatch row).
   * - DR-12
     - With Icp tripled the pump's disturbance charge grows on the same C2.
     - erodes margin
     - Pump charge error under 3 fC a cycle, design target -55 dBc.
     - Bench pfdcp prints the charge error. Bench model's row ref_spur is taken on the
       extracted pump. The extraction's charge error misses the 3 fC target at tt and ff and is
       listed as pump_charge_error.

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
       Bench logic checks every SAR decision against cmp, and fault_logic reverses it.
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

Review of the first loop as built
---------------------------------

One reader with the specification, the plan, these notes and the netlists worked by hand
calculation on the committed bench results. Nothing was simulated in that reading. Five faults
and two further findings were reported, and all were taken.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-19
     - Above about 0.9 V each band flattens to 35-70 MHz/V. At ss a band has only about 20 MHz
       of steep tuning above vmid, so a part whose target sits half a step and a count above
       its band locks near 1.1 V at about 35 MHz/V. The crossover falls by half or more, and
       cooling by 150 °C after calibration rails vctrl.
     - blocks lock over temperature, misses bandwidth and phase margin
     - The varactors' source and drain move from vtune to vss, so the channel never inverts
       and Kvco stays within 102-160 MHz/V over every lock window. Kvco·Icp·R now spreads 1.05:1
       over the corners. The varactor is 72 um, the fixed capacitor 17.5 um, and fc_lpf's C2
       0.42 pF for the larger control input.
     - Bench vco at tt, ss and ff (row vco_steep_margin: 26.4, 4.2 and 22.0 MHz), from nine
       vctrl points a band over 0.3-1.25 V with the band picked at the clamp's vmid. Rows
       bandwidth and phase_margin in bench model hold the worst over the lock window.
   * - DR-20
     - The model started at the transistors' lock voltage turns any error of its tuning table
       there into a frequency step. 1 MHz opens a 14.5 ps gap at tt, 29 % of the 50 ps step.
     - misses model agreement
     - The model starts at its own equilibrium with the same 50 ps error and filter charge. The
       table's offset and slope at the lock point come from the open-loop transistor runs.
     - Bench loop (row model_agreement at tt, ss and ff).
   * - DR-21
     - With the reference gone dn stays set, and vctrl falls to the pump's floor in about 5 ns,
       long before a 16-cycle watchdog. The lock detector's running sum never returns within
       ±1 afterwards.
     - unsafe state
     - An fb-domain watchdog holds the PFD in reset after two fb cycles without a reference
       edge, raises ref_lost and lol, and releases after the logic has counted the reference
       again. The running sum is cleared when lol rises or the loop is enabled.
     - Bench logic case ref_stop: within three fb cycles pfd_en is low, ref_lost and lol are
       high and lock is low, vctrl holds within 2 mV, pfd_en returns only after the reference
       is counted again, and lock returns. Bench clamp's second run holds the transistor PFD in
       reset near lock for 1 us (droop_mv +1.47, +1.63, +0.32 mV at tt, ss, ff).
   * - DR-22
     - In lock fb and ref rise within tens of ps, so a watchdog or counter that samples one on
       the other's rising edge sits in the aperture, and a binary count read mid-increment
       jumps the running sum by up to 128.
     - unsafe state
     - A two-bit Gray count of reference edges is sampled on fb's falling edge. Counts cross
       from tap250 in Gray code, and a window's count is the difference of two snapshots.
     - Bench logic case fb_align at 0, +30 and -30 ps with 10 ps of edge jitter: no lol, lock
       holds, COUNT reads 511 to 513. The zero-delay simulation cannot show metastability, so
       the Gray crossing rests on the design itself.
   * - DR-23
     - The replica was trimmed with the hold capacitor on vp through the whole charge. Raising
       sample only in the last logic cycle trims 3.8 % long, and a discharge on or before the
       latch edge drains vhold.
     - erodes margin, a wrong bit
     - sample is high from before discharge falls until charge falls, latch rises one logic
       cycle later and discharge no earlier than the cycle after latch
       (benches/cal_edges.csv).
     - Bench taucal: seven back-to-back periods built from benches/cal_edges.csv in one
       transient, cmp read and the code changed on the cycle-2 edge, sample 0.3 ns late and
       early (tau_err_pct -1.08, -0.70, +0.45 % at tt, ss, ff). Bench logic checks the RTL's
       edges against the same file cycle by cycle in every cold start.
   * - load
     - Benches pfdcp and clamp loaded the pump with fc_lpf alone, without the oscillator's
       control input (about 1.1 pF behind 450 Ω) that sits on vctrl in the loop.
     - a bench short of its load
     - Both benches carry an fc_vco instance on vctrl, its tank held at its own common
       mode so that it cannot oscillate.
     - Benches pfdcp and clamp at tt, ss and ff (rows static_phase_error and clamp_hold).
   * - cost
     - CI took 65 minutes and 286 CPU-minutes on 8 cores, which a 2-core machine could not
       finish within CI's 120 minutes.
     - CI cannot land
     - pfdcp takes two charge runs a point at a 50 ps step and prints only spe_ps in a
       mismatch sample, taucal runs seven periods in one transient, vco steps vctrl in one run a
       band, and bench loop takes its preset from the model with at most two open-loop runs.
     - The clean-clone CI run recorded in the README (CPU-minutes and wall time).

Review of the oscillator change and the logic
---------------------------------------------

The accumulation-mode varactor changed the architecture, so the design as built was read again
by one reader with no part in it, with the specification, the plan and a summary of the
changes and their bench figures. The reader worked by hand calculation and small python3 loop
models, and simulated the pump's DC currents at ss at both temperature ends, the clamp's
start-up at ss and 1.71 V at both ends, and band 8 of the oscillator at ss without its loads.
Four faults were reported. Three were mended, DR-26 later than the other two, and DR-27 stands as
an operating condition in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-24
     - At ss, -40 °C and 1.71 V the clamp buffer's tail sits at 25 mV and slews at about
       10 uA. From a discharged Cz, vctrl is 0.25 V when the first search window opens and
       0.64 V when it closes, against vmid 0.724 V. Band 8 then reads about 42 MHz low, and the
       search can end one band from the nearest, leaving the lock point near 0.30 V after heating.
     - erodes margin
     - The logic waits 128 logic cycles (2 us) before the first count in place of 32, which
       moves the loop's release by 1.5 us. The buffer's tail is unchanged.
     - Bench clamp's third run from a discharged filter (row clamp_first_count, the mean of
       vctrl less vmid over the first count within ±20 mV): -9.8 mV at the slow_cold crossing.
   * - DR-25
     - The lock window runs under the pump's stated 0.5-1.25 V window at every corner (low edge
       0.39 V at ss, 0.42 V at tt, 0.46 V at ff). The pump matched within 2.5 % at 0.40 V, ss,
       110 °C, but nothing tested it there.
     - erodes margin
     - Bench pfdcp's lowest point moves from 0.5 to 0.4 V. The pump matches within 4 % from
       0.30-0.36 V up at every corner and crossing (pfdcp.match_window_low_v).
     - Bench pfdcp (rows static_phase_error and its mismatch row, 11.9 ps at 0.4 V, ss).
   * - DR-26
     - The divider runs free after the last search window, so the PFD is enabled at a random fb
       phase. When fb trails by 2 ns or more the first closed window is 2-4 counts off, and lol
       rises about 1 us after release and stays up until lock (11 of 15 starts in an event
       model). The phase is within 20 ps 1.5 us after release.
     - none
     - lol is armed by the first lock, or after eight windows with the loop closed and no lock,
       so the running sum cannot raise it while the phase pulls in (rtl/fc_lock_detect.sv,
       ARM_WINDOWS).
     - Bench logic watches lol from release or restart to the first lock in the cold starts,
       cal_stuck, ref_stop, reset_mid_search, forced, railed and fb_align. On the unrepaired
       detector 10 of 19 cases missed, with lol 1.07 µs after the loop closed. railed and
       ref_stop show lol after a held lock, and band_off shows lol 11.9 µs after its restart with
       no lock. tests/test_rtl.py drives the detector alone.
   * - DR-27
     - Every register sits on the logic clock, which stops with the reference. A write during a
       reference loss is carried out late, later frames are dropped, and a read returns the last
       word read, which may still show lock.
     - none
     - None in the logic. The lock, lol and ref_lost pins stay correct, because they are gated in
       the fb domain, and rst_n still forces pd. The datasheet states that the registers need
       the reference.
     - Bench logic case ref_stop covers a read issued before the loss.

The same reading found that the bandwidth spans 1.60-2.39 MHz at ss over the lock window
(computed from the plan's loop values with the measured Kvco window), that the Gray counters
and the running sum stay within ±1 in lock, that the SAR's edges match benches/cal_edges.csv,
and that no false holdover can occur while fb is above about 83 MHz.


Review of the cold-rising vmid and the lock detector's arming
--------------------------------------------------------------

The vmid ladder's temperature slope and the arming of lol (DR-26) changed the design, so both
were read again by one reader with no part in them, with the specification, the design notes
and the crossings. The reader ran DC operating points of fc_lpf at 31 points of process,
supply, temperature and passives and 20 mismatch samples, benches clamp, model and loop at ff
and clamp at fast_hot_low on the new ladder, the lock detector alone in Icarus, and small
python3 models of the lock window. Four faults were reported. One was mended and three are
stated in the notes or the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-28
     - A loop held a few MHz off showed lock most of the time. After lol the sum restarted and
       four clean windows declared lock again, which cleared lol. With the detector alone, lock
       was high for 48 of 64 windows at 1 MHz, 33 at 2 MHz and 17 at 3 MHz. The fault predates
       DR-26.
     - unsafe state
     - Once lol has risen from a held lock, lock returns only after 32 windows within ±1
       (RELOCK_WINDOWS), which catches slips of 0.5 MHz and more. The first lock after a
       restart keeps its four windows.
     - Bench logic case railed runs ±1 and ±2 MHz slips from a held lock, where lol must rise
       and then stay high with lock low for 40 or 24 windows, and ref_stop needs 32 windows
       before lock returns. On the unrepaired detector railed had 8 misses and ref_stop one.
       tests/test_rtl.py drives the detector alone through a 1 MHz slip each way. Slips under
       about 0.5 MHz can still show lock between losses.
   * - DR-29
     - At ff, -40 °C the higher vmid (0.835 V) makes the model's search pick band 12 in place of
       11, so the lock point moves from 0.644 to 0.92 V, and the parameter files of the logic
       bench still held the flat ladder's vmid.
     - none
     - Parameter files refitted (tests/cases/model_params_*.txt). Every row holds at ff on the
       new band: lock error 14.81 ps, agreement 9.94 %, margin 57.3°, spur -86.5 dBc.
     - Benches model and loop at ff.
   * - DR-30
     - The trim holds over temperature only as well as the resistor tracks. At ss process the
       SAR finds code 12 at -40 °C and 6 at 110 °C, so a part trimmed cold and then heated reads
       about +8.4 % against the ±8 % of row tau_trim, which bench taucal reads at one
       temperature.
     - erodes margin
     - None in the circuit. Bandwidth does not move, because the pump current follows the
       trimmed string, and the margin falls by about 0.7°. The datasheet states that the trim
       is made at start-up and again by a restart.
     - Bench taucal's codes at the ss corner and the slow_cold crossing (doc/crossings.md).
   * - DR-31
     - The notes still gave the flat ladder's Kvco window (133-147, 102-160, 123-133 MHz/V) and
       its 0.39 V low window edge at ss.
     - none
     - Figures updated from bench vco on the new ladder (128-144, 105-160, 125-133 MHz/V; low
       edge 0.48 V at ss and 0.42 V at ff_passives_high).
     - Bench vco.

The same reading found vmid rising 0.093-0.097 V from 110 to -40 °C at every corner, between
0.70 V (fast_hot_low) and 0.84 V over the corners and crossings, with supply sensitivity halved
to 0.22 V/V and mismatch of ±1.3 mV from the ladder and diode. The clamp buffer keeps at least
226 mV on its input pair at the highest vmid, the first count stays within -5.1 mV at every
corner and crossing run, no band picked hot leaves 1.25 V when cooled, and no case rails the SAR
at a specification corner.

Review of the fractional mode and the drawn oscillator
------------------------------------------------------

The plan for the fractional mode (N.f from 31.2 to 32.8, a MASH 1-1-1 modulator with a 24-bit
fraction) and for the drawn oscillator core was read by one reader with no part in it, with the
specification, the plan, the design notes, the README and the netlists. The reader worked by
hand calculation and small python3 models, and nothing was simulated on the PDK. Five faults
were reported and all were taken into the plan. No limit was eased. None of the covering parts
is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-32
     - The plan stretched dn as dn OR its delayed copy. That gives two 0.19 ns pulses 0.6 ns
       apart, 0.39 ns of dn in place of 0.99 ns, so the loop settles only 0.21 ns off zero. The
       dithered modulator swings the phase by ±0.41-0.49 ns and crosses zero about one cycle in
       eight, where the slope of charge against phase changes 2:1 (2·Idn on one side, Iup on
       the other). A gate-delay stretch of 0.8 ns is also only about 0.58 ns at ff.
     - misses fractional spur and jitter
     - A real stretch, in which dn's falling edge is delayed and dnb follows, of at least
       0.65 ns at ff.
     - Bench pfdcp: net charge against phase error from -0.6 to +0.6 ns, both slopes within
       10 % at every corner (row frac_charge_kink). Not built yet
       (``frond_clock:spec:frac_charge_kink``).
   * - DR-33
     - The stretch moves about 204 fC in and out of the filter each cycle, 38.8 uA at 125 MHz
       and 27.5 mV on vtune, which gives -36 dBc at tt and -30 dBc at ss. Any offset of
       Icp × 0.5 ns or more sets this spur, whatever the shape of the stretch.
     - misses fractional reference spur
     - In fractional mode Icp is halved and a third pole near 15 MHz is switched in, a series
       R before the oscillator's control input. The spur comes to about -60 dBc at tt and
       -54 dBc at ss.
     - Bench model at every corner (row frac_ref_spur). Not built yet
       (``frond_clock:spec:frac_ref_spur``).
   * - DR-34
     - The modulator's noise shaped by the integer loop (2.15 MHz, one pole near 8 MHz)
       integrates to 1.91, 2.10 and 1.93 ps at tt, ss and ff on its own, where the plan had
       0.25 ps. The loop's response falls 40 dB a decade past the pole while the modulator's
       noise rises 40 dB a decade, so 83 % of the variance lies between 10 and 40 MHz.
     - misses fractional jitter
     - The fractional loop runs at about 1.2 MHz with Icp halved and the 15 MHz pole, which
       leaves 0.59 ps of quantization noise at 52 degrees of margin.
     - Bench budget (row frac_jitter) and bench model (rows frac_bandwidth and
       frac_phase_margin) at every corner. Not built yet (``frond_clock:spec:frac_jitter``,
       ``frac_bandwidth``, ``frac_phase_margin``).
   * - DR-35
     - fc_lock_detect compares the tap250 count with 512. At N.f = 32.8 a window reads 524.8,
       so lock never rises and lol rises on a locked loop once armed. With a 4-bit target at
       32 + 1/3 the sum gains a third of a count a window and lol rises by window 6. A tap250
       taken from the program counter reads Σ⌊N_k/4⌋, 498.6 ± 5.6.
     - blocks the lock output
     - In fractional mode the detector counts fb edges (or ΣN_k), with the full fraction in
       the running sum.
     - Bench logic cases at N.f 31.2, 32 + 1/3 and 32.8 that hold lock for 64 windows with no
       lol, and railed slips that must raise it. Not built yet. They come with the modulator
       (``fc_frac_mod``).
   * - DR-36
     - A 40-cycle fractional transistor run (about 19 CPU-minutes) and a divider bench over 81
       transitions at two frequencies (about 24 CPU-minutes) take CI to about 194 CPU-minutes
       and 105 minutes on two cores, before the extracted oscillator makes six benches dearer.
     - erodes the CI budget
     - The fractional loop runs on transistors in a short form, 10 cycles started in lock from
       bench loop's tt preset. frac_divider runs short steps at every corner and one de Bruijn
       sequence at tt. The oscillator core bench takes bands 0 and 15 at two vctrl points. CPU
       time is recorded before landing.
     - The CPU-minutes and wall time of the clean-clone CI run in the README, once the
       fractional mode and the drawn oscillator are built. Neither is built yet
       (``frond_clock_vco``, ``fc_vco_layout`` and the fractional rows).

The same reading found five lesser points, which were also taken into the plan and are not
built yet:

- A new target applied while locked restarts the sequence from the band search, because it can
  lie outside the band.
- The end-of-range failure bit waits for the end band's steep span. At ss band 0 reads
  4.082 GHz at vmid and still locks 4.10 GHz near 0.83 V.
- The oscillator core's row reads over vctrl 0.5-1.25 V, like the reach rows
  (vco_core_margin).
- The planted oscillator slip is a bank switch's drain strap cut, caught by LVS
  (``fault_layout_vco``). A wire moved to a lower metal shifts the tank by about 3 MHz, which a
  row with 50 MHz of margin cannot see.
- The prescaler (``fc_dmp45``) needs at least five CML latches, about 2.3 mA, and fc_cml2cmos
  sits inside its mc loop.

Review of the whole loop as built
---------------------------------

The whole loop as built was read by one reader working as a designer, with every netlist,
benches loop, pfdcp and model, the lock, model and phase-noise plots, the pending list (empty
then), both configurations and ``.ci/run``. That reader also ran crossings inside the
specification's ranges outside CI. A second reader with no part in the design was told those
findings and read the design as built again. Ten findings were taken, two of them lesser
(DR-44 and DR-45). Figures at tt, ss and ff come from the clean-clone CI run on 1f30369 in the
README, and figures at crossings and in holdover from the readers' own runs. DR-41 and DR-45
are built in part. DR-47 came later, from bench loop's own runs while its settled offset was
mended, and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-37
     - Benches shared results through a simulation cache (tools/fccache.py, FC_SIM_CACHE from
       ``make signoff``). A deck that several benches simulated at one corner ran once, and
       the others printed figures from its copies.
     - a bench prints what it did not simulate
     - The cache and its tests are removed. Each bench simulates what it prints and writes
       no cache.
     - No run covers it. tools/fccache.py and FC_SIM_CACHE are gone from the tree, and the
       rule stands in the design notes (Model and loop benches).
   * - DR-38
     - Estimated wire loads stood on eight nets only (tank, vctrl, vtune, nz, vmid, one
       replica node, fb and div4). The nets between blocks and the internal nodes of the PFD,
       the CML latches, the TSPC divider and the output buffer carried none, so static phase
       error, reset width and divider speed were optimistic.
     - optimistic rows
     - One rule, 0.13 fF/um of estimated route plus 0.3 fF a device terminal
       (doc/architecture.md), on every net between blocks in ip/fc_pll.spice and on every
       internal node of fc_pfd, fc_cml_div2, fc_cml2cmos, fc_tspc_div8 and fc_outbuf. A bench
       that drives a block alone adds the load of the net that drives it.
     - Every bench that holds these blocks.
   * - DR-39
     - Model agreement was 19.40 % at ss against 20 %, and above 20 % at one crossing. The
       model took the pump's DC currents, but a pump driven by 50 ps of phase error delivers
       less than Icp × 50 ps because of its switch edges and charge sharing on sp and sn, so
       the transistors start slower than the model.
     - misses model agreement at a crossing
     - The model's pump is fitted from a transient table of net charge a cycle against phase
       error, by its slope and its charge at zero.
     - Bench loop at tt, ss and ff (row model_agreement, loop.agree_pct), with 12 % as the
       design target.
   * - DR-40
     - The 40-cycle transistor runs ended while the loop still moved. Fitted to their final
       values with the step response, they settle near -9.8, +0.1 and -17.9 ps at tt, ss and
       ff, against the -10.5, -7.2 and -12.6 ps that bench loop subtracted. At ss the lock figure was a tail
       and an offset error cancelling, and most of the agreement gap was that offset error.
     - rows judged on a moving loop
     - Bench loop fits and prints settled_offset_ps and judges lock_err_ps and agree_pct about
       it. Bench pfdcp is fed through real edges, fb from the divider's last stage and ref
       through its source impedance.
     - Bench loop at tt, ss and ff (rows offset_agreement with loop.offset_gap_ps within
       ±3 ps, lock_transistors and model_agreement). The settled offset that the row judges
       is now the zero of the closed run's own net charge a cycle, and the fit judges
       lock_err_ps and agree_pct (doc/architecture.md, Model and loop benches).
   * - DR-41
     - Static phase error is -11.00 to -12.99 ps at the three corners before mismatch and
       about -23 ps at a hot, low-supply crossing, where mismatch can carry it past 30 ps. The
       pump's charge error is 5.24, 3.58 and 6.30 fC at tt, ss and ff against the 3 fC of
       DR-12.
     - erodes margin, misses a row at a crossing with mismatch
     - The pump is redrawn with short sp and sn nodes, and the PFD's skew between up and dn
       is mended.
     - Bench pfdcp (rows static_phase_error and static_phase_error_mismatch, qerr_fc). The
       pump is redrawn with short sp and sn, and the PFD's inputs are buffered so that fb's
       slow-topped edge no longer sets dn late. In the clean-clone CI run on 7404f60 the
       static phase error is -4.75, +14.70 and -6.86 ps and the charge error 3.38, 3.50 and
       4.06 fC at tt, ss and ff, so the ±5 ps aimed for is met at tt alone (a hair outside
       it in a 1 ps step run, -5.11 ps) and the 3 fC at no corner. The 20 mismatch samples
       read -18.39 to +23.55 ps, inside the row's ±30 ps but not the ±20 ps aimed for.
       What remains at ss is the pump's spread over vctrl (doc/architecture.md, Static phase
       error).
   * - DR-42
     - With the reference missing at reset the logic clock never runs, pd stays high and fb
       never runs, so the fb-domain watchdog stays in reset. ref_lost, lol and lock are all
       low, which looks like a start under way. The same holds while div_rst is high, in the
       2 us wait and each settle, about 2.8 us of a 9 us start.
     - unsafe state
     - ref_lost is raised in every state. The divider is held only in OFF, so fb clocks the
       watchdog through the wait and the settles, and a flag set asynchronously by the reset
       and whenever the watch is cleared holds ref_lost high until the logic has counted 16
       cycles of reference with the watch running. The search gives up its aligned divider
       start (DR-3) for this.
     - Bench logic cases ref_absent_reset, ref_stop_wait and ref_stop_settle: ref_lost high
       from the fall of rst_n, or within three fb cycles of the first missing edge, low within
       40 logic cycles of the return, then a whole cold start.
   * - DR-43
     - Until the watchdog acts, 16 ns after the loss, the unanswered dn stays high. At tt
       vctrl falls to 0.17 V (nz to -0.62 V) and settles 134 mV low, about 19 MHz of holdover
       error. Bench clamp's droop run dropped the PFD's enable 2 ns before the loss and read
       +3.4 mV.
     - unsafe state
     - The charge between the loss and holdover is bounded, by a limit on dn's width in the
       PFD or by faster detection. The droop run drops the enable when the RTL asserts
       holdover.
     - Bench clamp's holdover_step_mv within ±10 mV as a project row, and logic case ref_stop
       comparing vctrl with its locked value. Built: fc_pfd's dn limiter, the model's
       dn_limit, and the droop run's en falling when the RTL asserts holdover.
   * - DR-44
     - Benches div and budget drove the divider at 0.8 V peak, against the tank's
       1.17-1.83 V.
     - lesser, a bench short of its drive
     - Benches div and budget drive the divider at the tank's own swing.
     - Benches div and budget (rows divide_ratio and jitter).
   * - DR-45
     - The lock time counts the static offset inside its 20 ps, so a part with a -18 ps
       offset and mismatch would never count as locked.
     - lesser, erodes margin
     - The repair of DR-41.
     - As DR-41. Not built yet.
   * - DR-46
     - The output clock, fc_outbuf into the converter's clock input, had no bench.
     - a block with no bench
     - Bench vco measures duty cycle, 20-80 % edges and skew at the lock point with 20 fF and
       the wire on each output. Bench budget adds the buffer's edge noise, which the loop
       does not filter.
     - Bench vco at tt, ss and ff (rows outbuf_duty within 45-55 % and outbuf_edge at most
       40 ps) and bench budget (row jitter).
   * - DR-47
     - Bench pfdcp's static phase error and the model's static offset come from decks whose
       oscillator does not run. The running oscillator draws a steady current from vctrl
       through its control input (60.7, 215.6 and 15.7 nA at tt, ss and ff in bench loop's
       open-loop runs, 0.49-1.72 fC a cycle), so the loop rests 2.1, 6.0 and 0.5 ps more
       negative than the charge table's zero. An oscillator-alone deck with vctrl forced gave
       95, 175 and 140 nA, so the drain is not pinned yet. Found by bench loop's second and
       third attempts at row offset_agreement.
     - optimistic row
     - Bench pfdcp and the model take the drain into their static offset, from decks with
       the oscillator running, once the drain is understood.
     - Bench pfdcp (rows static_phase_error and static_phase_error_mismatch) and bench loop
       (row offset_agreement, which already moves the table's zero by the drain). Not built
       yet. It belongs with the repair of DR-41.

Review of the repairs of DR-41 to DR-43
---------------------------------------

The changes for DR-41 to DR-43 were read by one reader with no part in them: the diffs of the
RTL, the PFD's dn limiter, the model, benches clamp, pll, pfdcp and budget, the logic bench's
new cases and the design notes, with the branches of the pump drawing and of the PFD's input
buffers read as diffs. The reader ran copies of bench clamp's ss step deck and open-loop PFD
and pump decks at ss, one thread each, outside the project's build folders. The layout script,
the register file, the synthesis flow and the limiter's single DC state were not read or
checked. Seven findings were taken, five of them lesser (DR-50 to DR-54). DR-48 is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-48
     - The limiter's hold cleared whenever fb fell with ref high. A reference that stops at
       its high level then let every fb edge before holdover start another cut dn, 1.80 ns
       of dn against 0.90 ns for a low stop, and the step at ss was -11.79 mV against the
       ±10 mV row. Benches clamp and logic stopped the reference low only.
     - misses a row
     - hold clears only once ref has been low since it was set (flag armed in fc_pfd), so a
       reference stuck high holds it until en falls. The model's limiter likewise.
     - Bench clamp's step run with the reference stopped low and stopped high, the row
       holdover_step_mv taking the worse, at tt, ss and ff (-6.08 mV high and -6.09 mV low
       at ss on 20437e7, bench clamp run alone). Logic case ref_stop_high.
   * - DR-49
     - The model's dn_limit is 0.55 ns, the tt figure, at every corner, and no bench sets
       it. The dn at the loss is 0.89 ns at ss at the pin. Logic case ref_stop's 8 mV
       tolerance was set from the tt value, and the datasheet quoted bench clamp figures from
       before the limiter was armed by lock.
     - optimistic row
     - Bench clamp prints the dn width at the loss, and the model takes dn_limit per corner
       from it. The datasheet quotes the CI run.
     - The datasheet's holdover figures come from the CI run. The per-corner dn_limit is not
       built yet.
   * - DR-50
     - With lock high and one reference edge missing, a reference that returns 2 ns or more
       ahead of fb clears hold on its returning edge and is swallowed, so the PFD gives a cut
       dn every cycle with no up (0.89-0.91 ns a cycle at ss, vctrl 0.87 to 0.54 V in 12
       cycles open loop). A plain PFD gives 7.3 ns of dn a cycle in the same case.
     - lesser, not a regression
     - None chosen. A missing-edge recovery is not asked for by the specification.
     - A model case with one missing edge and a 2-5 ns return lead, checking lol and the
       frequency excursion. Not built yet.
   * - DR-51
     - With a good reference and a dead oscillator or divider the watch is never primed,
       so ref_lost stays high for good and points at the reference. STATUS[2] is
       holdover_seen and reads 0 while the pin is high after reset.
     - lesser, a misleading status
     - A separate status for fb not running, and the register table's entry renamed.
     - A logic case with the model's oscillator off. Not built yet.
   * - DR-52
     - The watch now sees fb while the oscillator and bias start. A divider that ran above
       250 MHz then (CML self-oscillation, TSPC runts while the tank grows) would give a false
       holdover and restart the 2 us wait. No bench looks at fb in that window.
     - lesser, not shown
     - None chosen until a run shows it.
     - Bench div or vco from pd falling with div_rst low, with fb's fastest period over the
       first 2 us. Not built yet.
   * - DR-53
     - Bench logic's lock pin comes at 13.5-14.5 us against its 15 us, and it moves a whole
       1.024 us window with the divider's phase at release, which each case samples once.
     - lesser, margin unknown
     - None chosen.
     - Row lock_time at every corner in CI. Cold starts with the release phase swept in bench
       logic are not built yet.
   * - DR-54
     - The pump drawing and the PFD's input buffers were measured on different trees, and
       the buffered flip-flop inputs shorten the time between the limiter's release (raw
       pins) and the edge it must swallow.
     - lesser, unmeasured
     - Measure the merge.
     - Benches pfdcp and clamp at tt, ss and ff on the merged tree in CI: in the run on
       7404f60 the static phase error above, and holdover_step_mv -6.00, -6.16 and -5.99 mV.

Bench tolerances and the oscillator's drain
-------------------------------------------

While bench time was cut back (bench pfdcp's, clamp's and the spur deck's truncation limit,
each checked against runs at tighter settings), bench loop's open-loop deck at tt was run again
outside CI at other time steps and tolerances, one thread each, from the deck of the CI run on
06f7bf0. The oscillator drain that DR-47 reads from the filter's charge is 3.3 nA with reltol
1e-4 and 59.7 nA with the default 1e-3, both at the 5 ps step; at the default reltol it is
12.4, 59.7, 78.9 (trtol 1), 122.0, 331.6 and 267.3 nA at steps of 6.25, 5, 5, 4, 3 and 2.5 ps,
and 46.8 nA with gear at 5 ps. Over the 16 ns window 59.7 nA is 37 uV on vctrl, under the
default reltol's 0.8 mV at vctrl. The drain is the solver's error, not the oscillator's.
Bench loop at tt, run whole outside CI with the step of its open and closed runs changed,
followed it: at 6.25, 5 and 2.5 ps it read a drain of 12.5, 59.7 and 276.0 nA, a settled
offset of -0.05, -1.32 and -8.29 ps, lock_err_ps 7.69, 7.91 and 9.90, agree_pct 8.67, 10.48
and 14.48 and offset_gap_ps 1.26, 1.33 and 1.91 (the 5 ps figures from the CI run on
06f7bf0).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-55
     - Bench loop's open and closed runs use the default reltol (1e-3). The filter's charge
       then moves by solver error alone at a rate of 12-332 nA at tt as the step or truncation
       limit changes, against 3.3 nA at reltol 1e-4, and the closed loop rests where the pump
       cancels that charge: 0.5 fC a cycle (about 2 ps) at tt with the drain of the CI run on
       06f7bf0, 1.7 fC (about 7 ps) at ss. The table's zero is moved by the same error
       (loaded_offset_ps), so row offset_gap compares two readings of one artefact, and
       settled_offset_ps, lock_err_ps and agree_pct carry it. DR-47's drain of 60.7, 215.6 and
       15.7 nA is this error.
     - a figure that measures the solver
     - The open and closed runs at reltol 1e-4. The 64 ns open run took 221 CPU-s against
       177 s (trtol 1) and 171 s (gear) at the same step, run beside it, so the closed runs
       would cost some 10-15 CPU-minutes more in CI, which the CI budget does not hold yet.
     - Bench loop (rows lock_transistors, lock_transistors_typical, model_agreement and
       offset_agreement) with its open and closed runs at gear, reltol 1e-4 and a 2.5 ps step,
       and its static drain deck (static_drain_na, 3.3 pA at tt). The convergence runs are in
       doc/architecture.md (Convergence of the closed runs). The drain is the solver's at
       every setting tried (17.7-291.5 nA), so the settled offset still moves by up to 1.5 ps
       with it between settings, while offset_gap_ps takes it out.

Fourth review: the repaired loop and the fractional plan
---------------------------------------------------------

After the two repair parts landed, the design was read again as a designer would read it: the
PFD with its dn limiter and input buffers, the redrawn pump, the wire loads, benches loop,
pfdcp and clamp, the lock, model and phase-noise plots, the pending list and both
configurations. One fresh reader hunted faults between the circuits as built and the plans of
the drawn oscillator and the fractional mode, by reading and small loop models. Two findings
were checked by runs outside CI: `make start` on a fresh clone of 79a4fa7, and bench pfdcp at
tt with a slower reference edge. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-56
     - `make start` on a fresh clone runs the tt loop for 10 minutes and stops with exit 2
       before the datasheet, because `signoff sim` exits 1 when row frac_lock_transistors
       (pending, not built) printed no figure. make loop, corners, model and model-params stop
       the same way on their pending rows.
     - blocks a new user
     - The convenience targets finish their main job and print what stays pending, with its
       reason. A bench that fails, a row out of its limits or a row with no figure that is not
       pending still fails the target. Nothing of signoff's checks is re-implemented.
     - `make start` on a fresh clone with an empty HOME (README, Running): on baab085 it exited
       0 after 16 min 19.5 s, wrote build/datasheet.md and listed the one pending row.
   * - DR-57
     - The PFD's input inverters trip near 0.65 V (4:1 NMOS to PMOS), so the PFD sees ref
       early by (0.9 V less the trip) over the edge's slew, and every bench drives ref with a
       50 ps edge. Bench pfdcp at tt with a 150 ps (20-80 %) reference edge gave -19.75 ps
       against -4.75 ps, and the 20 mismatch samples (-18.4 to +23.6 ps) would then reach about
       -33 ps.
     - misses static_phase_error for a real reference
     - A reference receiver on transistors (fc_refbuf) between the ref pin and the PFD, which
       accepts the slowest edge the datasheet allows and gives the PFD an edge like fb's. The
       datasheet states the reference input's edge range.
     - Rows static_phase_error and static_phase_error_mismatch at both ends of the stated
       edge range: bench pfdcp runs the lock window's five points and the mismatch samples'
       two ends with 50 ps and 1 ns edges, read from the ref pin and the divider's fb.
       `signoff sim` at tt, ss and ff on 3664b61 (doc/architecture.md, Reference receiver) and
       the clean-clone CI run in the README.
   * - DR-58
     - The project's DR-55 read the oscillator's drain as the solver's error. Runs of bench
       loop at tt outside CI on 79a4fa7 with the charge tolerance tightened (chgtol 1e-16,
       where the default 1e-14 C lets each step err by about 10 fC) moved the settled offset
       by 0.47 ps, agreement by 1.0 % and lock error by 0.08 ps as the step went from 5 to
       2.5 ps, and read a drain of 81-95 nA, as gear at 2.5 ps did (93.8 nA) and an
       oscillator-alone deck did (95 nA). Judged about the loop's own charge zero instead of an
       offset fitted to the model, agreement read 13.0-14.0 % and lock error 13.0-13.3 ps.
       The closed run also held lock low, so the dn limiter was disarmed as in no locked part.
     - a figure that measures the solver
     - Open and closed runs at settings where halving the step moves lock_err_ps, agree_pct
       and the settled offset by under 1 ps, 1 % and 1 ps. Each response judged about its own
       rest point (the transistors' charge zero, the model's equilibrium). The closed run with
       lock high. The drain, where it is the circuit's, in bench pfdcp's offset and the model.
     - Rows lock_transistors, lock_transistors_typical, model_agreement and
       offset_agreement, and the convergence runs in doc/architecture.md (bench loop). In the
       clean-clone CI run on baab085 (gear, reltol 1e-4, 2.5 ps, lock high, no limiter event,
       the filter preset at the start): lock error 9.05, 6.89 and 10.84 ps and agreement 4.81,
       3.63 and 5.72 % at tt, ss and ff. Halving the step at tt moved them by 0.06 ps and
       0.98 %; the settled offset moved by 1.5 ps with the solver's drain, which a static deck
       shows is not the circuit's (3.3 pA at tt), so nothing went into pfdcp or the model.
   * - DR-59
     - The CI run on 7404f60 took 180.1 CPU-minutes and 92 minutes on two cores. DR-58, the
       reference receiver, the oscillator's extraction in six benches, the fractional benches
       and the reruns of each planted fault's bench at every corner add about 40-70
       CPU-minutes, 113-128 minutes on two cores against CI's 120-minute stop.
     - CI cannot land
     - Cuts first, bench by bench from the CI run's own deck times, to at most 150
       CPU-minutes with DR-58 paid, so that the oscillator and the fractional parts have 50.
     - The README's per-bench CPU table from the clean-clone CI run: on baab085, 97.9
       CPU-minutes and 51 min 52.6 s held to two cores, with the staircase deck at 9.9 CPU-s.
   * - DR-60
     - The dn limiter, armed by lock, fires on dn still high after up has ended, which is what
       a stretch built in the flip-flop looks like. At ss it would cut dn and swallow the next
       reference edge every cycle. Swept from -0.6 to +0.6 ns with lock high, every fb lead
       past the limiter's 0.3-0.5 ns reads the same cut charge, a 29-50 % kink on a correct
       design, and the loop rests near -S rather than about zero.
     - blocks fractional lock, misses frac_charge_kink
     - The stretch is built in the dn and dnb drivers, downstream of the node the limiter
       watches. The kink table is swept about the corner's own rest point with lock high, and
       the fractional and integer transistor runs hold lock high.
     - Rows frac_charge_kink and frac_lock_transistors, and a pfdcp deck in fractional mode
       with lock high showing no limiter event. Not built yet.
   * - DR-61
     - Counting fb edges in fractional mode (DR-35's fix) makes one count 32 oscillator
       cycles, not 8. A 1 MHz slip then moves the sum 0.032 counts a window, the 32-window
       relock sees about 1 count and declares lock on a slipping loop, and the logic bench's
       railed and slip cases no longer raise or hold lol.
     - unsafe state in fractional mode
     - Keep a count of 8 oscillator cycles in fractional mode: a free-running divide-by-4 of
       the prescaler's output, Gray-counted on both edges, plus the modulator's own sum of
       divide-by-5 cycles, against 512·N.f/32 a window.
     - Logic cases in which railed and slipping loops in fractional mode raise lol and keep
       lock low. Not built yet.
   * - DR-62
     - The third pole's series R takes the oscillator input's 1.21 pF away from the pump node,
       which keeps only C2's 0.42 pF. The pump-to-vtune transfer at 125 MHz then falls 8.5 dB,
       not 18, so the fractional reference spur is about -50.5 and -44.5 dBc at tt and ss with
       52.7°, and the stretch's charge swings the pump node 0.15-0.33 V a cycle, past the up
       source's matched edge at the top of the lock window.
     - misses the plan's spur and margin
     - C2, the series R and Icp sized together for margin, spur and the pump node's swing,
       with targets stated from the network as drawn. The model's fractional charge table is
       taken at both ends of the lock window as well as at the lock point.
     - Rows frac_ref_spur, frac_phase_margin and frac_charge_kink at every corner. Not built
       yet.

Lesser findings of the same reading:

- An apply while locked changes N before pfd_en falls, so fb walks about 0.4 ns a cycle and the
  armed limiter cuts dn and swallows edges until it does. The new N is to apply only after
  pfd_en has fallen. Not built yet (the fractional registers).
- Bench budget's PFD stage decks hold the limiter disarmed, which the notes called "as in
  lock". In lock the limiter is armed and idle; the stage decks hold it disarmed so that a held
  fb edge without a reference edge does not read as a lost reference.
- The datasheet called lock_transistors the largest phase error. It is the largest phase error
  over the last five cycles about the loop's own settled offset.

Review of the reference receiver
--------------------------------

The receiver (fc_refbuf, with its twin on fb and two new bias lines from fc_bias) changed the
plan's front end, so one fresh reader reviewed 3664b61 against dba1e9c. The reader read the
change whole and ran, in a clone, bench pfdcp at ff (nominal and three mismatch samples), at
ss without samples, at the crossing fast_hot_low, and scratch decks of the receiver alone for
reference levels, supply and duty cycle. Benches loop, budget and clamp, the tt samples and
the power-down and start-up sequences were not run by the reader. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-63
     - The receiver trips at a fixed share of the IP's own vdd, and every bench drives ref from
       0 to exactly that vdd. On a 1 ns edge a millivolt between the reference's mid-level and
       vdd/2 moves the trip by about a picosecond. Receiver alone at tt with the IP at 1.80 V
       and a 1 ns edge: 206.9 ps for a 0-1.80 V reference, 249.2 ps for 0-1.71 V and 168.6 ps
       for 0-1.89 V. The 50 ps edge moves by under 3 ps. The twin on fb cannot cancel it. A
       reference on its own 1.8 V ±5 % supply would put the tt offset near -35 or +45 ps.
     - misses static_phase_error for a real reference
     - The datasheet states the reference's levels as vss to the IP's own vdd (a driver on the
       same supply) and the sensitivity to a high level away from vdd. Not built: a bench case
       with the swing at vdd ±5 %, or a threshold taken from the reference's own levels.
     - The datasheet's reference input section. The bench case is not built yet.
   * - DR-64
     - With the reference on a supply of its own, in-band noise on the IP's vdd moves the trip
       against fixed reference levels. The threshold's MIM filters only above about 6 MHz. On
       the 1 ns edge the ref path moves +0.29 ps/mV and the twin on a fast fb edge -0.10 ps/mV,
       so the loop sees about 0.39 ps of reference phase per mV (0.03 ps/mV on the 50 ps edge,
       about 0.06 ps/mV with a reference on the same supply). These are static sensitivities
       from supply steps; no run with a supply tone was made.
     - erodes the jitter margin; no supply requirement stated
     - The datasheet states the reference driver's supply. Not built: a supply share in bench
       budget from the measured sensitivity at the slowest stated edge.
     - Not built yet.
   * - DR-65
     - crossings/frond_clock_crossings.toml lacked fc_refbuf (and bench pfdcp's list lacked
       fc_tspc_div8 from an earlier change), so bench pfdcp at a crossing stopped on an
       unknown subcircuit. With the lists mended in the reader's clone, fast_hot_low gave
       -14.1 ps (50 ps edge) and +12.5 ps (1 ns), a delay range of 14.8 ps, 1320.6 uA a
       receiver and 727 nA in power-down.
     - the crossing runs cannot run
     - The crossing configuration lists fc_refbuf in its library and in benches div, pfdcp and
       clamp, and fc_tspc_div8 in bench pfdcp.
     - `signoff validate` of the crossing configuration. The four crossings were not run
       again after the change, apart from the reader's fast_hot_low run above.
   * - DR-66
     - The 6 % threshold was first set at tt, with ss and ff run only at 5 %. The lag it
       cancels follows the process and the trip does not: the 1 ns less 50 ps delay is -8.5,
       +3.0 and -18.6 ps at tt, ss and ff, and the range over five edges 14.1, 10.8 and
       21.3 ps. Static phase error is -8.0 / +7.0, -10.6 / -15.5 and -7.5 / +11.0 ps (50 ps /
       1 ns). The netlists' comments claimed a delay within a few picoseconds and delays that
       cancel at every corner.
     - erodes the static phase error margin; the corner figures were not stated
     - The threshold is judged at all three corners (at 5 % the 1 ns edge read -8.7, -22.0 and
       +3.8 ps, so 6 % balances ss against ff), the corner figures are stated in
       doc/architecture.md and the comments say what the runs show. The delay range is
       printed at every corner, not held as a row.
     - Bench pfdcp at tt, ss and ff on 3664b61 (doc/architecture.md, Reference receiver) and
       the clean-clone CI run in the README.

Lesser findings of the same reading:

- Benches div and budget loaded fb with a small inverter in place of the twin's input pair.
  Both now load fb with the twin itself, on its own bias line. Bench chain (benches/chain.py,
  in the crossing configuration alone) keeps the small inverter.
- The threshold node settles with a time constant of about 26 ns after each edge's kick, so
  three 1 ns edges in a row read 207.95, 206.97 and 206.25 ps at tt, and a 30-70 % reference
  duty moves the delay by 1.2 ps. Not changed.
- The input has no hysteresis, so a reference left at a mid-level could make refin chatter
  while the logic reads the raw pin. Read only, not simulated, not built.
- The input is a thin-oxide gate. The datasheet states levels of vss to vdd, so a 3.3 V
  reference is outside the stated range.
- At the crossing fast_hot_low a receiver draws 727 nA in power-down, against 0.58-16.1 nA at
  the specification's corners.

Fifth review: the reference receiver in the loop
------------------------------------------------

After the reference receiver and its twin on fb landed, the design was read again as a designer
would read it: the receiver and its bias lines, bench pfdcp's edges and samples, bench loop's
runs and rest points, the plots, the crossing record, the open points, both configurations and
the pending list. One fresh reader hunted faults at the ends of the specification's ranges and
recomputed the reference spur, with runs outside CI on df65339 (a clean-clone CI held to two
cores, `make start` on a fresh clone, and bench pfdcp at tt and ss with 200 and 500 ps
reference edges). The spur checks out: the pump's charge doublet through the filter predicts
-82 to -87 dBc at 125 MHz, and bench model gives -83.5 to -102 dBc. One limit was added and none
eased: static_phase_error_mismatch_slow, 20 mismatch samples at ss. The repairs' runs below were
made outside CI with `signoff sim` of the bench named, and the clean-clone CI run in the README
covers every row again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-67
     - The mismatch row ran at tt alone. Bench pfdcp's samples at ss, run outside the sign-off
       on 3664b61, reached -36.6 ps on the 1 ns edge at vctrl 1.25 V in 2 of 20. The ss nominal
       was -15.5 ps there (CI on df65339), and the tt samples spanned -21.6 to +18.8 ps about a
       nominal -8.0 ps, so the spread alone took 20 of the 30 ps.
     - misses static_phase_error_mismatch at the slow corner
     - The spread was split by device group with twin models that keep every draw
       (doc/architecture.md, Mismatch spread at the slow corner): the pump's mirrors and the
       PFD's up output pair set most of it. The reset pulse was brought into its window
       (198.5, 244.9 and 155.6 ps at tt, ss and ff), and a dummy inverter on the PFD's fbi
       centres the error over the lock window. Larger PFD output pairs and a flatter receiver
       were tried and not kept (doc/design_failures.md, Static phase error with mismatch at
       ss). The spread, about 8 ps rms at ss, is not smaller.
     - Row static_phase_error_mismatch_slow in CI. Bench pfdcp with 20 samples on the
       circuits of 54c8bb1: -27.29 to +21.69 ps at ss and -18.24 to +27.99 ps at tt.
   * - DR-68
     - Bench pfdcp ran its pair decks at 50 ps and 1 ns edges only, but the receiver's delay
       peaks inside the range (200 ps at tt, 500 ps at ss). With the edges set to 200 and
       500 ps on df65339 it read -14.13 ps at tt and -21.85 ps at ss, against -8.01 and
       -15.53 ps at the ends.
     - the row is judged where the receiver does not peak
     - spe_ps, nominal and in every sample, is read at the edges of the receiver's shortest and
       longest delay, picked from the five-edge receiver deck of the same run. The nominal runs
       both edges at the five vctrl points; a sample runs the shortest edge at 0.4 V and the
       longest at 1.25 V, where each of the 20 ss samples run at both edges and both ends on
       ff17387 had its highest and its lowest figure. The receiver's range was cut to 3.6,
       4.4 and 2.6 ps by a zero in its second stage, but that raised its mismatch on slow
       edges and the samples grew to -43.9 ps at ss, so the range stays 14.2, 11.0 and
       21.6 ps at tt, ss and ff, printed at every corner.
     - Rows static_phase_error and both mismatch rows, with the edges named in the README and
       datasheet. Tests of the sample cases in tests/test_benches.py.
   * - DR-69
     - At slow_cold the crossing run on c8ae5d9 read -38.8 ps on the 1 ns edge at 1.25 V. The
       receiver's first tail sits under its saturation voltage, the bias falls to 518 uA and
       the stages lag a slow edge 18 ps more than a fast one.
     - misses static_phase_error at a crossing
     - Not mended. The PFD's centring moved the crossing from -41.1 to -32.65 ps (500 ps edge,
       1.25 V, bench pfdcp on e7ca3a4), and the receiver candidates that cut its range there
       from 20.7 to 15.2 ps widened the mismatch spread and were not kept. The row stands in
       signoff/pending with its figure.
     - Row static_phase_error of crossings/frond_clock_crossings.toml, run at the four
       crossings (doc/crossings.md).
   * - DR-70
     - The trip is a share of the IP's own vdd (the project's DR-63, fix not built then). At tt
       on a 1 ns edge, a reference swinging to 1.71 or 1.89 V while the IP runs at 1.80 V moved
       the receiver's delay by +42 and -38 ps.
     - static phase error depends on the reference's rail
     - Bench pfdcp runs a reference on its own rail at the other end of 1.8 V ±5 % on the 1 ns
       edge at mid vctrl and prints spe_ref_1p71v_ps, spe_ref_1p89v_ps and the shift from the
       IP's own rail. On the circuits of 54c8bb1 the shift is -37.2 / +42.6 ps at tt (1.71 /
       1.89 V), +77.1 ps at ss (1.89 V) and -83.4 ps at ff (1.71 V). The zero lies beyond the
       pair's 60 ps side run at ss and ff, so a second pair runs from the zero the first points
       to. The threshold stays a share of the IP's vdd, and the datasheet states that the
       reference must be driven from the IP's own supply, with these figures.
     - Bench pfdcp's rail case at every corner, and the datasheet's reference input section.
   * - DR-71
     - The crossing run read a holdover step of -10.06 mV at ss_passives_low (ss, 1.8 V, 25 °C,
       R and C low) against ±10 mV.
     - misses holdover_step_mv at a crossing
     - The dn limiter's stages after its timer were doubled, which cuts dn at the loss of the
       reference from 784 to 662 ps at ss_passives_low (5e7505a).
     - Row holdover_step_mv of the crossing configuration, run at the four crossings
       (doc/crossings.md), and at tt, ss and ff in CI.
   * - DR-72
     - The clean-clone CI on df65339 held to two cores took 61 min 12 s and 118.9 CPU-minutes
       on the reader's host, and the same benches 131.2 and 164.5 CPU-minutes on ours. Bench
       loop took 37 % of it. The samples at ss add about 20-25 CPU-minutes, and the drawn
       oscillator and the fractional parts about 40-60 more.
     - CI cannot land the remaining parts
     - A mismatch sample runs two pair decks in place of four, and the receiver deck a 10 ps
       step (half its time, delays within 0.42 ps). Bench loop's closed run warms up for 24 ns
       in place of 48 ns and its open runs read 8 ns in place of 16 ns, 8 % fewer time points.
       Gear at 3.3-5 ps, bypass and a looser reltol were tried and moved the figures or saved
       little (doc/design_failures.md, Benches). Each cut is recorded beside its constant with the
       runs that checked it.
     - The README's per-bench CPU table from the clean-clone CI run.

The repairs were read against the clean-clone CI run on 8730ed9, and our own findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-73
     - The shorter reset pulse (5e7505a) raised the small-signal gain that bench model fits to
       the pump's charge table near its zero: the up and down scales over the DC currents went
       from 0.98 and 1.00 to 1.11 and 1.15 at ss (bench loop on c8b4ba3 and in the CI run on
       8730ed9), and from 0.90 and 0.96 to 0.96 and 1.03 at tt. The bandwidth's
       top over the lock window rose to 2.57 MHz at ss against 2.6, and 2.24 MHz at tt (2.11
       before). Phase margin stays 56.9-57.5°. The gain change is read from the charge
       table's slope and was not split into its causes.
     - erodes the bandwidth margin at ss to 0.03 MHz
     - Mended with DR-84, whose cause (the PFD's set edges pushing apart) carried most of the
       excess.
     - Row bandwidth at tt, ss and ff in CI.
   * - DR-83
     - fc_outbuf gave no output clock at ss, 1.71 V, below 110 °C, or at tt, 1.71 V, -40 °C.
     - no output clock
     - Larger first inverter, keepers at a fifth, 2.0 mA CML tail.
     - Bench outclk: 27 crossings, two starts.
   * - DR-84
     - fc_pfd's reset gate on yu and yd pushed the set edges apart, so loop gain outgrew the
       pump's DC current (2.82 MHz, 54.8° at ff, 1.71 V, 110 °C).
     - bandwidth, margin
     - Reset NAND behind inverters.
     - Rows bandwidth_fast_hot, phase_margin_fast_hot.
   * - DR-85
     - The documents gave the static phase error rows as the locked part's, though read at reset
       code 32 before the τ trim; at ss's trimmed code samples exceed ±30 ps.
     - misleading datasheet
     - Both state the code and its limit.
     - README, datasheet.
