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

Every figure below comes from one clean-clone run of `.ci/run` on this version (`signoff run` on
each configuration under `signoff/`), from the bench named. The source is the transistor
schematic (with junction areas and estimated wire loads) or the model fitted from it. Nothing is
drawn yet. Mismatch rows give the range over 20 fixed-seed samples at tt.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency reached (GHz) | at most 3.90 | 3.645 | 3.458 | 3.851 | vco | schematic |
| highest frequency reached (GHz) | at least 4.10 | 4.342 | 4.152 | 4.544 | vco | schematic |
| band overlap (% of a step) | at least 30 | 128.5 | 96.8 | 149.4 | vco | schematic |
| Kvco at vmid, over the lock window (MHz/V) | | 143 (133-147) | 152 (102-160) | 130 (123-133) | vco | schematic |
| steep margin (MHz) | at least 0 | 26.4 | 4.2 | 22.0 | vco | schematic |
| vctrl holding 4.0 GHz at -40 / 110 °C (V) | 0.5-1.25 | 0.829 / 0.697 | 0.946 / 0.806 | 0.926 / 0.811 | vco | schematic |
| filter τ after trim (%) | ±8 | -1.08 | -0.70 | +0.45 | taucal | schematic |
| filter τ after trim, mismatch (%) | ±8 | -1.15 to +1.72 | | | taucal | schematic |
| sampler ahead of charge switch (ns) | at least 0.5 | 2.08 | 2.78 | 1.53 | taucal | schematic |
| static phase error before trim (ps) | ±30 | -8.4 | -13.8 | -5.5 | pfdcp | schematic |
| static phase error, mismatch (ps) | ±30 | -15.5 to +16.7 | | | pfdcp | schematic |
| pump up less down (%) | ±4 | -2.74 | -2.90 | -2.96 | pump | schematic (row open until drawn) |
| pump charge error a cycle (fC) | | 2.60 | 2.53 | 3.41 | pfdcp | schematic |
| divide ratio | 32 ±0.01 % | 32.00003 | 31.99993 | 32.00001 | div | schematic |
| vctrl against vmid, clamp on (mV) | at most 10 | 0.0002 | 0.0005 | 0.0001 | clamp | schematic |
| vctrl less vmid over the first band count (mV) | ±20 | -2.4 | -1.7 | -2.9 | clamp | schematic |
| vctrl droop, 1 µs with the PFD held (mV) | | +1.47 | +1.63 | +0.32 | clamp | schematic |
| bandwidth, worst over the lock window (MHz) | 1.4-2.6 | 2.25 (2.10-2.25) | 1.60 (1.60-2.31) | 2.19 (2.07-2.19) | model | model |
| phase margin (°) | at least 55 | 57.6 | 58.2 | 57.1 | model | model |
| lock from cold, to 20 ps (µs) | at most 15 | 11.48 | 11.52 | 10.86 | model | model and RTL |
| reference spur (dBc) | at most -40 | -96.7 | -93.0 | -100.5 | model | schematic pump (row open until drawn) |
| phase error, last 5 of 40 cycles (ps) | at most 20 | 8.24 | 1.89 | 14.77 | loop | schematic |
| model against transistors (% of the step) | at most 20 | 2.46 | 17.95 | 9.73 | loop | model and schematic |
| power (mW) | at most 35 (tt) | 17.97 | 15.73 | 20.67 | loop | schematic |
| logic bench failures, cases | 0, at least 6 | 0 of 19 | | | logic | RTL and model |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| random jitter, flow slack and routing | | not built | | | budget, flow | |

The band, trim code and lock voltage that bench loop used were band 6, code 28 and 0.767 V at
tt, band 2, code 7 and 0.805 V at ss, and band 11, code 58 and 0.644 V at ff. The four
crossings of process against temperature, supply and passives are recorded in
`doc/crossings.md` (runs outside CI, one miss there: vco_drift_hot at 0.498 V at slow_cold).

![lock transient at tt](doc/img/lock_transient.png)
![model against transistors at tt](doc/img/model_vs_transistors.png)
![tuning curves at tt](doc/img/vco_tuning.png)

The three plots come from the tt runs of benches loop and vco in the same CI run, and `make
plots` makes them again.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI.
`signoff run signoff/frond_clock.toml` runs every bench at the typical, slow and fast corners,
with the fixed-seed mismatch runs and the planted faults, and holds each figure to the limits in
`signoff/frond_clock.limits.toml`. `signoff/frond_clock_cp.toml` does the same for the drawn
charge pump alone, with Magic's and KLayout's DRC, LVS in netgen and its extraction. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its reason. The CI run
above ended SIGNOFF OPEN on both configurations: the jitter budget and the logic's flow are not
built, and the pump is not drawn.

## Documents

- doc/architecture.md: the design as built, its loop values, the logic and its registers, the
  model and the benches.
- doc/design_review.rst: the faults found in the plan and in the design as built, their fixes
  and the runs that cover them.
- doc/design_failures.md: each design failure met so far, with its cause and fix.
- doc/crossings.md: the block benches at the crossings of the corners.

## Running

Besides `signoff`, the project uses ngspice, Icarus Verilog, Yosys, Magic, netgen and KLayout
with its Python module, all on PATH on the design machines. On a fresh machine of this kind,
from the project's root:

```
bash .ci/run          # installs what the project uses, then runs make check
make check            # the test command: pytest, then signoff run on each configuration
```

The whole of `.ci/run` took 35 min 41 s on this 8-core machine, with 185 CPU-minutes of user
and system time (182.7 and 2.4), on a clean clone, so a 2-core machine needs at least 93 minutes
for it. Bench loop costs about 15 CPU-minutes a corner, most of it the 40-cycle closed run, and
a mismatch sample of pfdcp or taucal about 60 or 48 CPU-seconds (each measured alone).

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
| `make budget`, `datasheet` | not built yet (signoff/pending) |
