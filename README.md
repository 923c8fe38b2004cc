# frond-clock

frond-clock is the 4.0 GHz sampling clock of a high-speed data converter on SKY130. It is an
integer-N charge-pump PLL with an LC oscillator, at 1.8 V ±5 % and -40 to 110 °C. A 125 MHz
reference and a fixed divide ratio of 32 give 4.0 GHz. The loop filter's resistor is trimmed
against the reference by a time-domain RC calibrator, and the same code sets the pump current,
so bandwidth, phase margin and reference spur stop following process.

```
 ref 125 MHz ──► RX ──► PFD ──up/dn──► CP ──► LPF (R trimmed) ──vctrl──► VCO ══► outbuf ══► clk_out 4.0 GHz
                         ▲ en                                              ▲  ║ band[3:0]
                   RX ───┘ fb 125 MHz                                      │  ▼
                    ▲                                                      │
             TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄══════════════════╝
                                    1 GHz       2 GHz
 code[5:0] ──► LPF, replica, pump reference
 comparator ◄── sampler ◄── replica C·R ◄── ref/16 charge window
```

Every block is a hand-written SPICE subcircuit on the PDK's nfet_01v8, pfet_01v8, res_high_po
and cap_mim_m3_1, one file each under `ip/`. `ip/fc_pll.spice` is the top level. The coil is a
pi model outside the drawn block, since the PDK has no inductor model. The control logic (start-up
sequence, band search, τ SAR, lock detection, reference watchdog and SPI registers) is
synthesisable SystemVerilog under `rtl/`. A real-number SystemVerilog model of the analog part
(`model/`) is fitted at each corner from block simulations and closed around the real logic in
Icarus for bandwidth, phase margin and lock from cold.

The reference enters through a receiver (fc_refbuf) with a resistive threshold, and fb passes
through a second one, so the PFD sees one edge from both and the static phase error holds for
reference edges of 50 ps to 1 ns (20-80 %) at the reset code 32, before the τ trim, from a
driver on the IP's own supply.

The charge pump, which sets the reference spur, is the one drawn block. `layout/fc_cp.tcl`
places the PDK's devices with Magic's own generators and draws its wiring by coordinates. The
cell is 74.3 x 99.8 µm (7417 µm², from signoff's lvs check on bfbc03a), and every bench that holds
the pump simulates its capacitance-only extraction.

![charge pump layout](doc/img/fc_cp_layout.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` on 5e854de (`signoff run` on each
configuration under `signoff/`), from the bench named. The source is the transistor schematic
(with junction areas and estimated wire loads), the model fitted from it, or the charge pump's
extracted layout. A source marked "pump extracted" is a bench that holds the pump, which then
simulates its extraction while every other block stays a schematic. Mismatch rows give the
range over 20 fixed-seed samples at tt, and the static phase error's also over 20 at ss.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency reached (GHz) | at most 3.90 | 3.643 | 3.457 | 3.849 | vco | schematic, pump extracted |
| highest frequency reached (GHz) | at least 4.10 | 4.340 | 4.151 | 4.541 | vco | schematic, pump extracted |
| band overlap (% of a step) | at least 30 | 128.3 | 97.0 | 149.1 | vco | schematic, pump extracted |
| Kvco at vmid, over the lock window (MHz/V) |  | 143 (131-147) | 152 (105-160) | 130 (124-133) | vco | schematic, pump extracted |
| vmid (V) |  | 0.781 | 0.715 | 0.835 | vco | schematic, pump extracted |
| steep margin (MHz) | at least 0 | 24.7 | 5.8 | 25.6 | vco | schematic, pump extracted |
| vctrl holding 4.0 GHz at -40 / 110 °C (V) | 0.5-1.25 | 0.841 / 0.707 | 0.957 / 0.816 | 0.940 / 0.820 | vco | schematic, pump extracted |
| output duty cycle, worse of outp and outn (%) | 45-55 | 50.22 | 51.53 | 48.58 | vco | schematic, pump extracted |
| output 20-80 % edge, slowest (ps) | at most 40 | 23.02 | 28.27 | 18.25 | vco | schematic, pump extracted |
| output skew, outp less outn (ps) |  | -0.61 | -3.99 | -3.58 | vco | schematic, pump extracted |
| output duty cycle over 1.71-1.89 V and -40 to 110 °C, 9 crossings (%) | 45-55 | 49.69-52.27 | 50.29-53.78 | 48.05-51.41 | outclk | schematic |
| output 20-80 % edge over the same crossings, slowest (ps) | at most 40 | 26.13 | 32.33 | 25.02 | outclk | schematic |
| weaker pin's swing over the same crossings (% of vdd), tank cycles missed | at least 90, 0 | 106.5, 0 | 107.0, 0 | 105.7, 0 | outclk | schematic |
| output duty / slowest edge from a supply ramp and from pd, 1.71 V, -40 °C (%, ps) | 45-55, at most 40 | 52.31 / 25.87 | 53.80 / 32.50 | 49.55 / 21.87 | outclk | schematic |
| filter τ after trim (%) | ±8 | -1.08 | -0.70 | +0.45 | taucal | schematic |
| filter τ after trim, mismatch (%) | ±8 | -1.25 to +1.50 (20) |  |  | taucal | schematic |
| trim inside its range (railed runs) | 0 | 0 | 0 | 0 | taucal | schematic |
| sampler ahead of charge switch (ns) | at least 0.5 | 2.08 | 2.77 | 1.53 | taucal | schematic |
| static phase error, worst over the lock window at the edges of the receiver's shortest and longest delay (ps) | ±30 | -10.21 | -18.61 | +12.43 | pfdcp | schematic, pump extracted |
| the same at each of the two edges (20-80 %) (ps) |  | 1000 ps: +7.20 / 200 ps: -10.21 | 50 ps: +6.89 / 500 ps: -18.61 | 1000 ps: +12.43 / 200 ps: -10.23 | pfdcp | schematic, pump extracted |
| static phase error, mismatch, at the same edges (ps) | ±30 | -16.81 to +25.26 (20) | -26.94 to +29.90 (20) | | pfdcp | schematic, pump extracted |
| reference receiver delay, 50 ps / 1 ns edge (ps) |  | 213.7 / 205.3 | 258.5 / 261.6 | 174.7 / 156.3 | pfdcp | schematic |
| receiver delay range over 50-1000 ps edges (ps) |  | 14.2 | 11.0 | 21.6 | pfdcp | schematic |
| receiver current at 125 MHz, in power-down, one of two |  | 836 uA, 1.71 nA | 821 uA, 16.12 nA | 877 uA, 0.58 nA | pfdcp | schematic |
| pump up less down (%) | ±4 | -2.74 | -2.90 | -2.96 | pump (pump configuration) | extracted layout |
| pump charge error a cycle (fC) |  | 3.53 | 2.70 | 4.24 | pfdcp | schematic, pump extracted |
| divide ratio | 32 ±0.01 % | 32.00004 | 31.99990 | 32.00004 | div | schematic |
| vctrl against vmid, clamp on (mV) | at most 10 | 0.0002 | 0.0003 | 0.0002 | clamp | schematic, pump extracted |
| vctrl less vmid over the first band count (mV) | ±20 | -2.8 | -1.5 | -3.6 | clamp | schematic, pump extracted |
| vctrl step from lock into holdover, reference stopped low or high, the worse (mV) | ±10 | -5.02 | -5.16 | -4.94 | clamp | schematic, pump extracted |
| vctrl droop, 1 µs of holdover after the step (mV) |  | +0.002 | +0.012 | -0.000 | clamp | schematic, pump extracted |
| bandwidth, worst over the lock window (MHz) | 1.4-2.6 | 2.08 (1.93-2.08) | 1.63 (1.63-2.29) | 2.08 (1.98-2.08) | model | model, pump extracted |
| phase margin (°) | at least 55 | 58.0 | 57.9 | 57.5 | model | model, pump extracted |
| bandwidth, worst over the lock window, and phase margin at 110 °C (MHz, °) | 1.4-2.6, at least 55 | 1.8 V: 1.79 (1.79-2.21), 57.9 | | 1.71 V: 2.40 (2.02-2.40), 56.6; 1.89 V: 2.32 (2.06-2.32), 56.9 | model | model, pump extracted |
| lock from cold, to 20 ps (µs) | at most 15 | 10.86 | 11.19 | 10.73 | model | model and RTL, pump extracted |
| reference spur (dBc) | at most -40 | -95.7 | -88.1 | -95.9 | model | schematic, pump extracted |
| random jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.729 | 0.966 | 0.587 | budget | estimate from device noise, schematic, pump extracted |
| of which the reference receiver / its twin on fb (ps rms) |  | 0.258 / 0.146 | 0.330 / 0.201 | 0.206 / 0.111 | budget | estimate from device noise |
| phase error about the loop's own rest point, last 5 of 40 cycles (ps) | at most 20 | 10.25 | 8.08 | 11.09 | loop | schematic, pump extracted |
| model against transistors, each about its own rest point (% of the step) | at most 20 | 3.15 | 5.27 | 6.16 | loop | model and schematic, pump extracted |
| settled offset, from the loop's own charge (ps) |  | -3.71 | +0.38 | -8.65 | loop | schematic, pump extracted |
| settled offset less the charge table's zero with the oscillator's drain (ps) | ±3 | +0.62 | +0.53 | +0.60 | loop | schematic, pump extracted |
| dn limiter events in the closed run, transistors and model |  | 0, 0 | 0, 0 | 0, 0 | loop | schematic and model |
| power (mW) | at most 35 (tt) | 22.56 | 19.84 | 25.75 | loop | schematic, pump extracted |
| logic bench failures, cases | 0, at least 6 | 0 of 23 | | | logic | RTL and model |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| logic flow: routing violations | 0 | 0 | | | flow | routed logic (OpenROAD) |
| logic flow: setup / hold slack, slow corner (ns) | at least 0 | 0.392 / 0.273 | | | flow | routed logic, 5 % derate |
| logic flow: setup / hold slack, fast corner (ns) | at least 0 | 2.776 / 0.092 | | | flow | routed logic, 5 % derate |
| drawn pump: DRC, LVS, area | clean, match | no violation, LVS match, 7417 µm² (pump configuration) | | | signoff drc, lvs | extracted layout |

The band, trim code and lock voltage that bench loop used were band 6, code 28 and 0.784 V at
tt, band 2, code 7 and 0.818 V at ss, and band 12, code 58 and 0.936 V at ff. The static phase
error is read from the ref pin to the divider's fb at the zero of the pump's net charge, with
fb from the divide-by-8 with its wire load and ref through 100 Ohm. Each of the two then passes
a reference receiver. The reference edges (20-80 %) are those of the receiver's shortest and
longest delay among 50, 100, 200, 500 and 1000 ps, read from the bench's own receiver deck: 1000
and 200 ps at tt and ff, 50 and 500 ps at ss. The nominal runs both at five points of the lock
window, and a mismatch sample runs the shortest-delay edge at 0.4 V and the longest at 1.25 V,
where each of 20 ss samples run at both edges and both ends had its highest and lowest figure
(ff17387). The mismatch rows run 20 samples at tt and 20 at ss. The receiver's share of the power is about 3 mW of
the 22.5 mW at tt (18.5 mW before it, on baab085). Bench loop's open and closed runs use gear
integration at reltol 1e-4 and a 2.5 ps step, where halving the step moved the phase error by
0.06 ps and the agreement by 0.98 % at tt (doc/architecture.md, Convergence of the closed
runs). They hold lock high, so the dn limiter is armed, and it held in none of them. The
closed run starts with the filter as the oscillator's start-up leaves it, since the varactors
give back about 60 fC as the swing builds. Each response is judged about its own rest point:
the transistors' where their net charge a cycle on the filter is zero over the last 10 cycles,
the model's where it settles. The running oscillator's drain on vctrl in the open runs (56.5,
80.3 and 19.4 nA) is the solver's: a static deck of the oscillator's input under its own swing
reads 3.3, 91.8 and 4.1 pA. The settled offset carries that drain, which the row above takes
out by moving the charge table's zero by the same charge. Bench loop drives ref with bench
pfdcp's 50 ps edge, so that both see one receiver delay.
The random jitter is an estimate from simulated sensitivities and
device noise (doc/architecture.md, Random-jitter estimate), since ngspice has no periodic noise
analysis and its devices are silent in transient. At tt its largest parts are the oscillator's
bias chain (0.40 ps), the PFD (0.36 ps), the dividers (0.32 ps), the reference receiver on its
1 ns edge (0.26 ps), its twin on fb (0.15 ps) and the output buffer (0.05 ps, outside the loop).
Bench budget's PFD stage decks hold the dn limiter disarmed. In lock it is armed
and idle, but a stage deck holds an fb edge with no reference edge, which the armed limiter
would read as a lost reference. The logic's flow routes 1,714 cells in 18,992 µm² at 46 % utilisation.
Bench model also runs at 110 °C with fast devices at 1.71 and 1.89 V and with tt at 1.8 V,
crossings that the specification's corners do not hold and where the PFD's gain once outgrew the
pump's DC current (DR-84). At all 27 crossings of tt, ss and ff with 1.71-1.89 V and -40 to
110 °C it read 1.63-2.40 MHz and at least 56.6° on 3f8a94a, outside CI (doc/crossings.md, Loop
gain).
Bench outclk drives the output buffer from the running oscillator at every crossing of tt, ss
and ff with 1.71, 1.8 and 1.89 V and -40, 25 and 110 °C, and starts the part from a 20 ns
supply ramp and from pd at 1.71 V and -40 °C (doc/architecture.md, Output clock). Both starts
at all 27 crossings were run once outside CI on e30f34e (`make outclk-starts`,
doc/crossings.md), and every row held.
The four crossings of process against temperature, supply and passives are recorded in
`doc/crossings.md`. Benches pfdcp and clamp were run there again on 3f8a94a. The holdover step
holds at every crossing, and the static phase error at slow_cold (ss, -40 °C, 1.71 V) misses at
-35.59 ps on the 500 ps edge at 1.25 V, a row in signoff/pending. The other benches' crossing
figures are from 9989c65 and earlier.

The static phase error's spread over mismatch, about 8 ps rms at ss, comes mostly from the
pump's current mirrors and the PFD's up output pair (doc/architecture.md, Mismatch spread at
the slow corner). The reset pulse was brought into its 150-250 ps window, and a dummy inverter
on the PFD's fb input centres the error over the lock window, which brought the ss samples
from -39.7 to +23.4 ps to -27.3 to +21.7 ps (doc/design_failures.md, Static phase error with
mismatch at ss). Since the PFD's gain came down to the pump's DC current (DR-84) each fC of
charge error weighs more, and the ss samples read -26.9 to +29.9 ps. Against the ±5 ps once
aimed for in the pump's repair (DR-41), the nominal reads +7.2 / -10.2, +6.9 / -18.6 and
+12.4 / -10.2 ps at tt, ss and ff at the two edges, which includes the receiver's delay range
of 14.2, 11.0 and 21.6 ps over the edge range.

![lock transient at tt](doc/img/lock_transient.png)
![model against transistors at tt](doc/img/model_vs_transistors.png)
![tuning curves at tt](doc/img/vco_tuning.png)
![phase noise by source at tt](doc/img/phase_noise.png)

The four plots come from the tt runs of benches loop, vco and budget in the clean-clone CI run
below, drawn by the same steps as `make plots`, which makes them again together with the layout
picture above.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI.
`signoff run signoff/frond_clock.toml` runs every bench at the typical, slow and fast corners,
with the fixed-seed mismatch runs and the planted faults, and holds each figure to the limits in
`signoff/frond_clock.limits.toml`. `signoff/frond_clock_cp.toml` does the same for the drawn
charge pump alone, with Magic's and KLayout's DRC, LVS in netgen and its extraction. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, with its reason, and that nothing else failed. The CI run above (5e854de)
ended SIGNOFF OPEN on `signoff/frond_clock.toml`: 53 of its 62 spec items passed, the nine
that failed are the fractional rows in the pending list, and the three planted faults were
caught. `signoff/frond_clock_cp.toml` ended SIGNOFF PASS, with DRC, LVS, extraction,
pump_match at tt, ss and ff and the planted layout fault caught.

`signoff/pending` lists what is not built yet, and CI prints it first:

- the rows of the fractional-N mode (frond_clock:spec:frac_*), whose divider, modulator, dn
  stretch and benches are not built yet;
- the parts not built yet, under keys with no colon: the drawn oscillator core and its
  configuration (fc_vco_layout, frond_clock_vco, fault_layout_vco), the prescaler fc_dmp45,
  the program and swallow counter fc_pscount, the modulator fc_frac_mod, and their planted
  faults;
- one row of the crossing configuration, which CI does not run: the static phase error at
  slow_cold (frond_clock_crossings:spec:static_phase_error, -35.59 ps against ±30 ps).

The two stretch rows of the fractional mode (frac_spur_stretch and frac_jitter_stretch) are
not in the list. signoff reports a stretch row that has no figure as a note, not as a failure,
so a pending row for either would have nothing failing under it, which signoff refuses.

## Documents

- doc/architecture.md: the design as built, its loop values, the logic and its registers, the
  model and the benches.
- doc/design_review.rst: the faults found in the plan and in the design as built, their fixes
  and the runs that cover them.
- doc/design_failures.md: each design failure met so far, with its cause and fix.
- doc/crossings.md: the block benches at the crossings of the corners.
- doc/datasheet.md: the datasheet, generated by `make datasheet` from the last sign-off runs.

## Running

Besides `signoff`, the project uses ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout
with its Python module and the OpenROAD flow scripts ($FLOW_HOME), all on the design machines.
On a fresh machine of this kind, from the project's root:

```
make start            # installs what the project uses, runs the closed loop at tt and writes build/datasheet.md from it
make check            # the test command: pytest, then signoff run on each configuration
```

`bash .ci/run` is what CI runs: the installation, `make check`, then `make datasheet`, which
writes doc/datasheet.md from that sign-off run.

The targets that run one bench (`make loop`, `corners`, `model`, `model-params`, `budget`,
`plots` and the others in the table below) finish their work while rows of that bench stand in
`signoff/pending`. `signoff sim` exits 1 whenever a row of the bench has no figure, pending or
not, so each target reads the bench's table instead (spec/table.md and spec/values.csv under
build/signoff/CONFIG.sim.BENCH/) with tools/sim_pending.py. It prints the pending rows with
their reasons, notes a stretch row without a figure and a row held at tt alone that misses at
another corner, and stops the target on a row that was
missed, a row without a figure that is not pending, a bench in which no row has a figure, a
table it cannot read, and any exit of `signoff sim` other than 0 or 1. A bench that crashes or
times out leaves every row without a figure, and its table cannot tell that from figures that
were never printed, so a failed bench is caught through its built rows.

The last run of `make start` on a fresh clone was on 5e854de (`git clone`, then `make start`
with an empty HOME, on an eight-core machine on which the clean-clone CI run below went on at
the same time, unpinned). It exited 0 after 42 min 31.4 s and 44.6 CPU-minutes of user and
system time (2667.5 and 11.8 s), wrote build/datasheet.md, and ended with:

```
datasheet: wrote build/datasheet.md
python3 tools/sim_pending.py build/signoff/frond_clock.sim.loop
bench loop at tt, rows: 5 met, 1 pending, 0 failed
pending: frac_lock_transistors (not measured): fractional mode not built yet: bench loop's 10-cycle fractional run on transistors
```

Bench loop runs two simulations at a time unless FC_BENCH_JOBS says otherwise. Its two open
runs and its closed run follow one another and take most of that time.

The last clean-clone run of `.ci/run`, on 5e854de, ran on all eight cores of this machine
(`env HOME= CI=true /usr/bin/time -v bash .ci/run`, so `make signoff` kept four simulations
going, one a bench), with `make start` on a second fresh clone and, for its first 30 minutes,
three closed runs of bench loop outside it. It passed with exit 0 and took 1 h 42 min 5 s and
394.9 CPU-minutes of user and system time (23454.1 and 242.5 s). The spec check of
signoff/frond_clock.toml took 5808 s and its planted faults 218 s. It ended with SIGNOFF OPEN
for frond_clock (the nine fractional rows in signoff/pending) and SIGNOFF PASS for
frond_clock_cp.

That is over the 200 CPU-minutes CI may take, and its wall time would not fit 120 minutes on
two cores. Bench vco's band-0 staircase at tt, the fixed deck, took 27.9 CPU-s in this run
against 9.6 s in the run on 9aca237 (1 h 9 min 7 s and 136.5 CPU-minutes on two cores), and
on a free core of this machine, with three other simulations running, it took 18.5 s the same
day. Against that run every bench grew 2.1-3.2 times, bench vco, which holds no PFD, 2.25
times, so most of the growth is the machine and its load. Scaled by the fixed deck (2.9 times),
the run comes to about 136 CPU-minutes. The three bench model
runs at 110 °C that the new rows ask for took 17.6 CPU-minutes here, about 6.1 scaled. No run
on a quieter or two-core machine was made in this session.

CPU-minutes of each bench's child runs in that run, from `python3 tools/cpu_table.py` on its
build folder (the logs' own CPU lines; signoff's tools and the benches' python left out):

| bench | tt | ss | ff | samples or points | total |
|---|---|---|---|---|---|
| loop | 44.80 | 43.77 | 55.90 | | 144.48 |
| pfdcp | 9.20 | 9.02 | 12.60 | 63.00 (20 at tt, 20 at ss) | 93.82 |
| model | 6.52 | 5.86 | 7.75 | 17.63 (ff at 110 °C and 1.71 / 1.89 V: 6.14 / 6.09, tt at 110 °C: 5.40) | 37.76 |
| clamp | 8.21 | 8.42 | 7.48 | | 24.10 |
| outclk (9 crossings 0.21-0.45 each, 2 starts 1.83-2.22 each, at each corner) | 6.65 | 6.18 | 6.66 | | 19.47 |
| vco | 6.55 | 6.03 | 6.88 | | 19.46 |
| budget | 4.58 | 4.79 | 9.86 | | 19.23 |
| div | 3.52 | 3.22 | 3.65 | | 10.39 |
| taucal | 0.39 | 0.33 | 0.39 | 6.95 (20 at tt) | 8.07 |
| flow | 5.73 (once) | | | | 5.73 |
| logic | 1.12 (once) | | | | 1.12 |
| pump (pump configuration) | 0.25 | 0.37 | 0.54 | | 1.16 |
| fault_circuit (taucal at each corner) | 0.22 | 0.22 | 0.24 | | 0.68 |
| fault_circuit_model (model at tt) | 3.54 | | | | 3.54 |
| fault_logic (logic) | 0.64 | | | | 0.64 |
| fault_layout (pump configuration) | | | | | not recorded, 1 s of wall time |

The children come to 389.64 CPU-minutes of the run's 394.9.

Earlier cuts, each checked against runs at tighter settings outside CI:
- Bench pfdcp places its pair decks with the driver delays that a short delay deck reads at
  its own corner and sample. Placed with tt nominal's delays, 18 of the 23 runs on 06f7bf0 ran
  their mid pair deck twice.
- Bench pfdcp's charge decks run at trtol 3 (was 1), about 28 % less time a pair deck. Against
  decks at a 1 ps step and reltol 1e-5, the zero of charge at the five vctrl points at tt, ss
  and ff came within 0.41 ps (0.24 ps at trtol 1), and qerr_fc within 0.10 fC.
- Bench model's spur deck runs at trtol 3 and 8 reference cycles, read over the last five (was
  14 and eight): the ripple within 3 % of trtol 1 and within 0.13 % of the longer read.
- Bench clamp's decks run at trtol 3, a quarter less time: holdover_step_mv within 0.14 mV of
  trtol 1 at tt, ss and ff.
- Bench budget's PFD stage decks hold the dn limiter disarmed (26b2969), so the stage deck that
  took 105 s at tt on 06f7bf0 no longer hunts for a DC point.
- On two cores `make signoff` runs two simulations a bench (FC_BENCH_JOBS=2), so that a bench
  left running alone, as the planted model fault's corners at the end, still fills both cores.
  Two copies of one deck on one core took 14.4 and 14.8 CPU-s against 13.9 s alone.

Every bench simulates what it prints. No bench reads another's results and none writes a
cache, so benches model, loop and budget each run their own block decks at their corner.
signoff/frond_clock.toml asks every simulation for the KLU solver (the .noise decks for
Sparse), which ran a 60 ns stretch of the closed loop in 77 % of the time with the same
waveforms to 1e-10 V.

Each transient deck of benches vco, div, model, loop, budget and taucal saves only the vectors
it writes out or reads back (`save` ahead of `tran`), where ngspice would otherwise keep every
node of the circuit at every time point. The waveforms are the same to the last digit, and the
benches printed the same figures at tt on 96753fd and on 3350098. The gain is small. Run side
by side on a shared machine, so that both saw the same load, bench vco's 50 ns staircase of
band 0 took 26.6 s of CPU against 28.0 s, bench div's 4.0 GHz chain deck 30.9 s against 33.9 s
and its swing sweep 84.3 s against 86.7 s. The whole-loop deck (a 64 ns open run, 169 s against
160 s run one after the other) and bench model's spur deck gain nothing within the machine's
noise. What drops is memory: bench loop at tt peaked at 394 MB against 1443 MB, and the swing
sweep at 100 MB against 324 MB. Over the runs in CI we expect about 3 CPU-minutes less, an
estimate that no run of `.ci/run` has measured yet.

Every child process of a bench (ngspice, vvp in benches model, loop and logic, and iverilog in
bench logic) ends its log in the run folder with its own user and system CPU time, which the
bench takes from wait4 on that child's pid, since a bench runs several at once from threads.
After a sign-off run, `python3 tools/cpu_table.py` prints the CPU-minutes of every bench at each
corner and sample, of each planted fault's reruns (signoff keeps them under
build/signoff/frond_clock/faults/NAME/run), and the CPU seconds of bench vco's band-0 staircase
at tt, a fixed deck that lets runs on hosts of different speed be compared. A log without its
CPU line stops the table. The flow bench runs its tools one at a time and prints their time as
its own figure cpu_s, which the table reads. Signoff's own tools, the model's iverilog compiles
and the benches' python are not counted.

Three cuts since the run on 7404f60, each checked against the figures it must not move:
- A mismatch sample of bench pfdcp runs the lock window's two ends (0.4 and 1.25 V) alone, each
  pair deck placed from the sample's own delay deck. The 20 samples at tt run at all five points
  (4cadb76) had their worst point at an end, 10 at each, at least 0.71 ps beyond the worst inner
  point. At the ends alone (d8ef36e) a sample's worst moved by at most 0.21 ps, the row's worst
  went from 23.55 to 23.53 ps, and the 20 samples took 618 CPU-s against 1940 s.
- Bench vco steps the bands away from 4.0 GHz through 0.5, 0.625, 0.75, 0.875 and 1.25 V alone.
  Bands 0 and 15 and those within a step of the target still run all nine points. At tt, ss and
  ff (4eedf7f against 4cadb76), overlap_pct moved by at most 0.2 points, steep_margin_mhz by
  0.01 MHz, the other rows not at all, and the bench took 634 CPU-s over the three corners
  against 796 s. The tuning plot now draws those bands from five points.
- The planted filter slip is aimed at row phase_margin_typical, which holds the same 55° at
  tt alone, so its check reruns bench model once (2.36 CPU-minutes in the run on ceb72aa) and
  not at every corner. Row phase_margin still holds every corner.

Cuts made to pay for the 20 samples at ss (DR-72), each checked against the figures it must
not move:
- A mismatch sample of bench pfdcp runs two pair decks, the shortest-delay edge at 0.4 V and the
  longest-delay edge at 1.25 V, in place of both edges at both ends. In the 20 ss samples run
  with all four on ff17387, every sample's highest figure came at the first and its lowest at
  the second. Samples 1 and 2 at ss then gave the same figures to the last digit, in about
  33 CPU-s of ngspice a sample against 66-75 s.
- Bench pfdcp's receiver deck runs a 10 ps step in place of 5 ps, in half the time. The five
  delays moved by 0.23 to 0.42 ps and their range from 10.75 to 10.92 ps at ss (ff17387).
- Bench loop's closed run turns its PFD on after a 24 ns warm-up in place of 48 ns and stops
  2 ns after its 41st reference edge, and its open runs read the tank over 8 ns in place of
  16 ns. The whole-PLL runs take 8.3 % fewer time points at each corner, and agree_pct moved by
  at most 0.77 %, lock_err_ps by 0.11 ps and offset_gap_ps by 0.15 ps at tt, ss and ff (bench
  loop on c8b4ba3 and after, outside CI). A larger step and looser tolerances were tried and
  did not hold (doc/design_failures.md, Benches).

In the run on baab085 pfdcp's 20 samples took 8.0 CPU-minutes and bench vco 9.1, against
about 41 and 27 from the shares of the run on 7404f60, on a host about 1.4-2 times faster by
the staircase deck. With both reference edges the samples took 20.6 CPU-minutes on ceb72aa. Bench taucal's samples keep both skews: over 20 samples at tt the worst code came
from the late run in 8, the early run in 8, and both agreed in 4.

`make signoff` keeps as many simulations going as the machine has cores, at most four
(`signoff run -j`), and each bench runs one simulation at a time (FC_BENCH_JOBS=1), or two on
a machine of two cores. The largest single run is bench loop's 40-cycle closed run.

| target | what it runs |
|---|---|
| `make check` | pytest on the measurement code, the RTL and the model, then `signoff run` on every configuration |
| `make loop CORNER=tt` | the closed loop on transistors at one corner, and the model from the same start |
| `make corners` | the closed loop at tt, ss and ff |
| `make tau-cal CORNER=tt` | the calibrator's SAR on transistors, then the filter's R·Cz |
| `make model CORNER=tt` | block measurements, the fitted model, bandwidth, margin, lock from cold and spur |
| `make logic` | the self-checking logic bench and the reset test |
| `make vco`, `pfdcp`, `div`, `clamp`, `pump` | one block bench at CORNER |
| `make crossings` | the block benches at the four crossings (outside CI) |
| `make outclk CORNER=tt` | the output clock at the nine crossings of supply and temperature, and from a supply ramp and from pd at 1.71 V and -40 °C |
| `make outclk-starts` | both starts of the output clock at all 27 crossings of process, supply and temperature (outside CI) |
| `make model-params` | the fitted parameter files under tests/cases, which bench logic reads |
| `make plots` | the PNGs under doc/img from the tt runs and the layout |
| `make layout` | draws the charge pump into build/layout/fc_cp.gds and renders its picture |
| `make budget CORNER=tt` | the random-jitter estimate at one corner, and at tt the phase-noise plot under doc/img |
| `make flow` | the control logic through the stock OpenROAD flow, then its timing at the slow and fast corners |
| `make datasheet` | doc/datasheet.md from the last `signoff run` of both configurations (the fixed text is doc/datasheet.in.md) |
| `make start` | the installation, the closed loop at tt, a datasheet of that run in build/datasheet.md and the rows that stay pending |
