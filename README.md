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
pi model outside the drawn block, since the PDK has no inductor model.

## Results

RESULTS_TABLE

Each figure is simulated on the schematics (transistors, with junction areas and estimated wire
loads). Nothing is drawn yet, and the model, the logic and the jitter budget are not built, so
their rows stand in `signoff/pending` with their reasons.

The closed-loop run (bench loop) measures its own trim code with the calibrator's SAR, searches
the band with vctrl clamped to vmid, finds the lock voltage to 0.1 MHz in open-loop runs of the
whole PLL, and measures the static offset of the PFD and pump at that voltage. It then presets
Cz to the lock voltage and places the first reference edge 50 ps after the predicted feedback
edge, and runs 40 reference cycles of the whole transistor PLL. lock_err_ps is the largest
phase error over the last five cycles, less the static offset.

![lock transient at tt](doc/img/lock_transient.png)
![tuning curves at tt](doc/img/vco_tuning.png)

The two plots are made by `make plots` (tools/plot_lock.py and bench vco) from the tt runs.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI.
`signoff run signoff/frond_clock.toml` runs every bench at the typical, slow and fast corners,
with the fixed-seed mismatch runs, and holds each figure to the limits in
`signoff/frond_clock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its reason.

## Documents

- doc/architecture.md: the design as built, its loop values and the reasons they moved.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_failures.md: each design failure met so far, with its cause and fix.

## Running

On a fresh machine of this kind, from the project's root:

```
bash .ci/run          # installs what the project uses, then runs make check
make check            # the test command: measurement tests, then signoff run
```

| target | what it runs |
|---|---|
| `make check` | pytest on the measurement code, then `signoff run` on every configuration |
| `make loop CORNER=tt` | the closed loop on transistors at one corner |
| `make corners` | the closed loop at tt, ss and ff |
| `make tau-cal CORNER=tt` | the calibrator's SAR on transistors, then the filter's R·Cz |
| `make vco`, `make pfdcp`, `make div` | one block bench at CORNER |
| `make plots` | the PNGs under doc/img from the tt runs |
