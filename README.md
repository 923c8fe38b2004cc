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
| lowest frequency reached (GHz) | at most 3.90 | 3.645 | 3.458 | 3.851 | vco | schematic |
| highest frequency reached (GHz) | at least 4.10 | 4.342 | 4.152 | 4.544 | vco | schematic |
| band overlap (% of a step) | at least 30 | 128.5 | 96.8 | 149.4 | vco | schematic |
| Kvco at vmid, over the lock window (MHz/V) | | 143 (133-147) | 152 (102-160) | 130 (123-133) | vco | schematic |
| steep margin (MHz) | at least 0 | 26.4 | 4.2 | 22.0 | vco | schematic, pump extracted |
| vctrl holding 4.0 GHz at -40 / 110 °C (V) | 0.5-1.25 | 0.829 / 0.697 | 0.946 / 0.806 | 0.926 / 0.811 | vco | schematic |
| filter τ after trim (%) | ±8 | -1.08 | -0.70 | +0.45 | taucal | schematic |
| filter τ after trim, mismatch (%) | ±8 | -1.15 to +1.72 | | | taucal | schematic |
| sampler ahead of charge switch (ns) | at least 0.5 | 2.08 | 2.78 | 1.53 | taucal | schematic |
| static phase error before trim (ps) | ±30 | -11.00 | -12.99 | -12.64 | pfdcp | schematic, pump extracted |
| static phase error, mismatch (ps) | ±30 | -19.96 to +12.85 | | | pfdcp | schematic, pump extracted |
| pump up less down (%) | ±4 | -2.74 | -2.90 | -2.96 | pump | extracted layout |
| pump charge error a cycle (fC) | | 5.24 | 3.58 | 6.30 | pfdcp | schematic, pump extracted |
| divide ratio | 32 ±0.01 % | 32.00003 | 31.99993 | 32.00001 | div | schematic |
| vctrl against vmid, clamp on (mV) | at most 10 | 0.0002 | 0.0005 | 0.0002 | clamp | schematic, pump extracted |
| vctrl less vmid over the first band count (mV) | ±20 | -2.4 | -1.7 | -2.9 | clamp | schematic, pump extracted |
| vctrl droop, 1 µs with the PFD held (mV) | | +3.36 | +3.59 | +3.92 | clamp | schematic, pump extracted |
| bandwidth, worst over the lock window (MHz) | 1.4-2.6 | 2.24 (2.10-2.24) | 1.60 (1.60-2.30) | 2.19 (2.06-2.19) | model | model, pump extracted |
| phase margin (°) | at least 55 | 57.4 | 58.0 | 56.9 | model | model, pump extracted |
| lock from cold, to 20 ps (µs) | at most 15 | 10.56 | 10.99 | 10.78 | model | model and RTL, pump extracted |
| reference spur (dBc) | at most -40 | -91.2 | -91.3 | -94.3 | model | schematic, pump extracted |
| phase error, last 5 of 40 cycles (ps) | at most 20 | 7.56 | 0.85 | 16.84 | loop | schematic, pump extracted |
| model against transistors (% of the step) | at most 20 | 4.58 | 19.63 | 15.42 | loop | model and schematic, pump extracted |
| power (mW) | at most 35 (tt) | 17.99 | 15.75 | 20.70 | loop | schematic, pump extracted |
| logic bench failures, cases | 0, at least 6 | 0 of 19 | | | logic | RTL and model |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| drawn pump: DRC, LVS, area | clean, match | clean (KLayout and Magic), 26 devices and 8 ports match, 7580 µm² | | | signoff drc, lvs | extracted layout |
| random jitter, flow slack and routing | | not built | | | budget, flow | |

The band, trim code and lock voltage that bench loop used were band 6, code 28 and 0.766 V at
tt, band 2, code 7 and 0.805 V at ss, and band 11, code 58 and 0.644 V at ff. The four
crossings of process against temperature, supply and passives are recorded in
`doc/crossings.md` (runs outside CI, on the schematic pump, one miss there: vco_drift_hot at
0.498 V at slow_cold).

![lock transient at tt](doc/img/lock_transient.png)
![model against transistors at tt](doc/img/model_vs_transistors.png)
![tuning curves at tt](doc/img/vco_tuning.png)

The three plots come from the tt runs of benches loop and vco in the clean-clone CI run below,
drawn by the same steps as `make plots`, which makes them again together with the layout
picture above.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI.
`signoff run signoff/frond_clock.toml` runs every bench at the typical, slow and fast corners,
with the fixed-seed mismatch runs and the planted faults, and holds each figure to the limits in
`signoff/frond_clock.limits.toml`. `signoff/frond_clock_cp.toml` does the same for the drawn
charge pump alone, with Magic's and KLayout's DRC, LVS in netgen and its extraction. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, with its reason. The CI run above ended SIGNOFF PASS on
`signoff/frond_clock_cp.toml` (DRC, LVS, extraction, pump_match at tt, ss and ff, and the
planted layout fault caught) and SIGNOFF OPEN on `signoff/frond_clock.toml`, where the jitter
budget and the logic's flow are not built yet.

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

The whole of `.ci/run` took 49 min 55 s on this 8-core machine, with 166 CPU-minutes of user
and system time (163.7 and 2.6), on a clean clone, so a 2-core machine needs at least 83 minutes
for it. A second clean-clone run, on the commit that added these results, gave every figure
again to the printed digit in 53 min 28 s with 177 CPU-minutes (174.0 and 2.6). `make signoff` keeps at most four simulations going (`signoff run -j 4`, and
FC_BENCH_JOBS=1 so that each bench runs one simulation at a time), because eight ngspice runs at
once took about a third more CPU time each than one alone on this machine. A first clean-clone
run of the same benches with eight at once and each bench's own pools of two or three took 254
CPU-minutes in 48 min 28 s. Bench loop took 18.5 CPU-minutes at tt in a `signoff sim` run,
most of it the 40-cycle closed run (12.0 minutes with the extracted pump against 9.6 with the
schematic one, two decks run side by side). Bench pfdcp took 1.9 and taucal 1.3 CPU-minutes at
tt in `signoff sim` runs beside other benches, and a mismatch sample costs a little less than
its bench at tt.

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
