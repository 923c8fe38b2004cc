# frond-clock

frond-clock is the 4.0 GHz sampling clock of a high-speed data converter on SKY130. It is an
integer-N charge-pump PLL with an LC oscillator, at 1.8 V ±5 % and -40 to 110 °C. A 125 MHz
reference and a fixed divide ratio of 32 give 4.0 GHz. The loop filter's resistor is trimmed
against the reference by a time-domain RC calibrator, and the same code sets the pump current,
so bandwidth, phase margin and reference spur stop following process.

```
 ref 125 MHz ──► PFD ──up/dn──► CP ──► LPF (R trimmed) ──vctrl──► VCO ══► outbuf ══► clk_out 4.0 GHz
                  ▲ en                                              ▲  ║ band[3:0]
                  │ fb 125 MHz                                      │  ▼
             TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄══════════╝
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

The charge pump, which sets the reference spur, is the one drawn block. `layout/fc_cp.tcl`
places the PDK's devices with Magic's own generators and draws its wiring by coordinates. The
cell is 74.3 x 102.0 µm (7580 µm², from signoff's lvs check), and every bench that holds the
pump simulates its capacitance-only extraction.

![charge pump layout](doc/img/fc_cp_layout.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run` on each
configuration under `signoff/`), from the bench named. The source is the transistor schematic
(with junction areas and estimated wire loads), the model fitted from it, or the charge pump's
extracted layout. A source marked "pump extracted" is a bench that holds the pump, which then
simulates its extraction while every other block stays a schematic. Mismatch rows give the
range over 20 fixed-seed samples at tt.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency reached (GHz) | at most 3.90 | 3.645 | 3.458 | 3.851 | vco | schematic, pump extracted |
| highest frequency reached (GHz) | at least 4.10 | 4.342 | 4.152 | 4.544 | vco | schematic, pump extracted |
| band overlap (% of a step) | at least 30 | 128.3 | 96.8 | 149.0 | vco | schematic, pump extracted |
| Kvco at vmid, over the lock window (MHz/V) | | 143 (129-144) | 152 (105-160) | 130 (125-133) | vco | schematic, pump extracted |
| vmid (V) | | 0.781 | 0.715 | 0.835 | vco | schematic, pump extracted |
| steep margin (MHz) | at least 0 | 24.6 | 5.9 | 26.1 | vco | schematic, pump extracted |
| vctrl holding 4.0 GHz at -40 / 110 °C (V) | 0.5-1.25 | 0.829 / 0.697 | 0.945 / 0.806 | 0.926 / 0.809 | vco | schematic, pump extracted |
| filter τ after trim (%) | ±8 | -1.08 | -0.70 | +0.45 | taucal | schematic |
| filter τ after trim, mismatch (%) | ±8 | -1.15 to +1.72 | | | taucal | schematic |
| trim inside its range (railed runs) | 0 | 0 | 0 | 0 | taucal | schematic |
| sampler ahead of charge switch (ns) | at least 0.5 | 2.08 | 2.78 | 1.53 | taucal | schematic |
| static phase error before trim (ps) | ±30 | -11.00 | -12.99 | -12.64 | pfdcp | schematic, pump extracted |
| static phase error, mismatch (ps) | ±30 | -19.96 to +12.86 | | | pfdcp | schematic, pump extracted |
| pump up less down (%) | ±4 | -2.74 | -2.90 | -2.96 | pump | extracted layout |
| pump charge error a cycle (fC) | | 5.24 | 3.58 | 6.30 | pfdcp | schematic, pump extracted |
| divide ratio | 32 ±0.01 % | 32.00003 | 31.99993 | 32.00001 | div | schematic |
| vctrl against vmid, clamp on (mV) | at most 10 | 0.0002 | 0.0005 | 0.0002 | clamp | schematic, pump extracted |
| vctrl less vmid over the first band count (mV) | ±20 | -2.8 | -1.5 | -3.6 | clamp | schematic, pump extracted |
| vctrl droop, 1 µs with the PFD held (mV) | | +3.36 | +3.59 | +3.92 | clamp | schematic, pump extracted |
| bandwidth, worst over the lock window (MHz) | 1.4-2.6 | 2.25 (2.08-2.25) | 1.64 (1.64-2.30) | 2.15 (2.06-2.15) | model | model, pump extracted |
| phase margin (°) | at least 55 | 57.5 | 57.9 | 57.3 | model | model, pump extracted |
| lock from cold, to 20 ps (µs) | at most 15 | 10.49 | 10.36 | 10.94 | model | model and RTL, pump extracted |
| reference spur (dBc) | at most -40 | -91.2 | -92.3 | -86.5 | model | schematic, pump extracted |
| random jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.608 | 0.791 | 0.497 | budget | estimate from device noise, schematic, pump extracted |
| phase error, last 5 of 40 cycles (ps) | at most 20 | 7.56 | 0.75 | 14.82 | loop | schematic, pump extracted |
| model against transistors (% of the step) | at most 20 | 4.54 | 19.40 | 9.95 | loop | model and schematic, pump extracted |
| power (mW) | at most 35 (tt) | 17.99 | 15.75 | 20.58 | loop | schematic, pump extracted |
| logic bench failures, cases | 0, at least 6 | 0 of 19 | | | logic | RTL and model |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| logic flow: routing violations | 0 | 0 | | | flow | routed logic (OpenROAD) |
| logic flow: setup / hold slack, slow corner (ns) | at least 0 | 0.360 / 0.324 | | | flow | routed logic, 5 % derate |
| logic flow: setup / hold slack, fast corner (ns) | at least 0 | 2.767 / 0.124 | | | flow | routed logic, 5 % derate |
| drawn pump: DRC, LVS, area | clean, match | clean (KLayout and Magic), 26 devices and 8 ports match, 7580 µm² | | | signoff drc, lvs | extracted layout |

The band, trim code and lock voltage that bench loop used were band 6, code 28 and 0.766 V at
tt, band 2, code 7 and 0.805 V at ss, and band 12, code 58 and 0.920 V at ff. The random jitter
is an estimate from simulated sensitivities and device noise (doc/architecture.md, Random-jitter
estimate), since ngspice has no periodic noise analysis and its devices are silent in
transient. At tt its largest parts are the oscillator's bias chain (0.41 ps), the dividers
(0.28 ps) and the PFD (0.23 ps). The logic's flow routes 1,680 cells in 18,610 µm² at 47 %
utilisation. The four crossings of process against temperature, supply and passives are
recorded in `doc/crossings.md` (runs outside CI), where every row is now met.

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
in `signoff/pending`, with its reason, and that nothing else failed.

`signoff/pending` lists what is not built yet, and CI prints it first:

- the rows of the fractional-N mode (frond_clock:spec:frac_*), whose divider, modulator, dn
  stretch and benches are not built yet;
- the parts not built yet, under keys with no colon: the drawn oscillator core and its
  configuration (fc_vco_layout, frond_clock_vco, fault_layout_vco), the prescaler fc_dmp45,
  the program and swallow counter fc_pscount, the modulator fc_frac_mod, and their planted
  faults.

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

The whole of `.ci/run` took 82 min 14 s on a clean clone of 1f30369, held to two cores of
this machine (`taskset -c 0,1`, so that `make signoff` keeps two simulations going, as on a
2-core machine), with 153.7 CPU-minutes of user and system time (150.9 and 2.8). That is under
the 200 CPU-minutes that CI may spend and under its 120 minutes on two cores. The spec check of
signoff/frond_clock.toml took 4198 s of it and the planted faults 633 s. The run before it, on
57b3b74 (whose code differs only in how run_ngspice writes its log), gave the same values.csv
and took 93 min 53 s and 179.8 CPU-minutes, with other simulations running on the machine's
other cores during its first 20 minutes.

CI failed on 5adc4e2, the commit before, after 4315 s in all, in the spec check of
signoff/frond_clock.toml, on a machine where the planted faults took 761 s against 541 s here.
The part of its output on record names no failed row; bench loop, which ran 1340-1434 s a
corner here against a 30-minute limit, would have run past that limit on such a machine
(doc/design_failures.md, Benches). Since then bench loop's limit is 60 minutes;
signoff/frond_clock.toml asks every simulation for the KLU solver (the .noise decks for
Sparse), which ran a 60 ns stretch of the closed loop in 77 % of the time with the same
waveforms to 1e-10 V; and a deck that benches model, loop and budget simulate alike at one
corner runs once in a sign-off run (tools/fccache.py), which cut bench loop's block
measurements from 176-208 s a corner to 38-48 s. Between the run on 841bdd4 and this one, the
figures at tt are the same and a few at ss and ff moved in the last digit (model agreement at
ss 19.38 to 19.40 %, lock error at ff 14.81 to 14.82 ps, spur at ss -92.37 to -92.28 dBc). The
run on 841bdd4 took 60 min 11 s and 209.2 CPU-minutes on this 8-core machine with four
simulations at once.

`make signoff` keeps as many simulations going as the machine has cores, at most four
(`signoff run -j`), and FC_BENCH_JOBS=1 makes each bench run one simulation at a time. The
largest single run is bench loop's 40-cycle closed run, 905-934 s a corner in that run.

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
| `make model-params` | the fitted parameter files under tests/cases, which bench logic reads |
| `make plots` | the PNGs under doc/img from the tt runs and the layout |
| `make layout` | draws the charge pump into build/layout/fc_cp.gds and renders its picture |
| `make budget CORNER=tt` | the random-jitter estimate at one corner, and at tt the phase-noise plot under doc/img |
| `make flow` | the control logic through the stock OpenROAD flow, then its timing at the slow and fast corners |
| `make datasheet` | doc/datasheet.md from the last `signoff run` of both configurations (the fixed text is doc/datasheet.in.md) |
| `make start` | the installation, the closed loop at tt and a datasheet of that run in build/datasheet.md |
