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

The figures below come from one `signoff run signoff/frond_clock.toml` (the CI run of this
version), each from the bench named, on the schematics. Mismatch rows give the range over 20
fixed-seed samples at tt.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency reached | at most 3.90 GHz | 3.674 | 3.490 | 3.878 | vco |
| highest frequency reached | at least 4.10 GHz | 4.365 | 4.173 | 4.568 | vco |
| band overlap | at least 30 % of a step | 85.2 | 42.7 | 110.8 | vco |
| Kvco, mid band (MHz/V) | | 125.8 | 104.8 | 140.2 | vco |
| vctrl holding 4.0 GHz at -40 / 110 °C (V) | 0.5-1.25 | 0.798 / 0.678 | 0.893 / 0.768 | 0.909 / 0.829 | vco |
| filter τ after trim | ±8 % | -1.08 | -0.70 | +0.45 | taucal |
| filter τ after trim, mismatch | ±8 % | -1.15 to +1.72 | | | taucal |
| sampler ahead of charge switch | at least 0.5 ns | 2.08 | 2.77 | 1.53 | taucal |
| static phase error before trim | ±30 ps | -9.1 | -14.5 | -5.8 | pfdcp |
| static phase error, mismatch | ±30 ps | -16.3 to +12.8 | | | pfdcp |
| pump charge error a cycle (fC) | | 2.46 | 2.56 | 3.66 | pfdcp |
| divide ratio | 32 ±0.01 % | 32.00003 | 31.99993 | 32.00001 | div |
| vctrl against vmid, clamp on (mV) | at most 10 | 0.0002 | 0.0004 | 0.0001 | clamp |
| phase error, last 5 of 40 cycles | at most 20 ps | 1.92 | 4.72 | 9.73 | loop |
| power | at most 35 mW (tt) | 18.1 | 15.9 | 20.7 | loop |
| bandwidth, phase margin, lock time, spur, jitter, model agreement | | pending | | | model, budget |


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

The whole of `.ci/run` took 65 minutes on this 8-core machine (64 min 38 s, 286 CPU-minutes),
with other simulations sharing the machine for most of it, against an aim of 30 minutes. The
longest path is bench loop at each corner (about 35 minutes), of which the 420 ns closed-loop run
and the open-loop runs of the whole PLL take most.

| target | what it runs |
|---|---|
| `make check` | pytest on the measurement code, then `signoff run` on every configuration |
| `make loop CORNER=tt` | the closed loop on transistors at one corner |
| `make corners` | the closed loop at tt, ss and ff |
| `make tau-cal CORNER=tt` | the calibrator's SAR on transistors, then the filter's R·Cz |
| `make vco`, `make pfdcp`, `make div` | one block bench at CORNER |
| `make plots` | the PNGs under doc/img from the tt runs |
