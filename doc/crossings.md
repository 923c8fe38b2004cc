# Corner crossings

The specification's corners move process, supply, temperature and passives together: slow
devices with low supply, heat and high R and C, fast devices with high supply, cold and low R
and C. A block can pass both because two of those skews cancel. Before the corners count as
closed we run the shortest bench of each block once more at four crossings, outside CI.

| crossing | process | vdd (V) | temp (°C) | res and cap |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot_low | ff | 1.71 | 110 | low |
| ss_passives_low | ss | 1.8 | 25 | low |
| ff_passives_high | ff | 1.8 | 25 | high |

The first two keep the resistor and capacitor skew of the specification corner whose devices
they share, so that only temperature and supply are crossed. The last two cross the passives
against the transistors at nominal supply and temperature.

The configuration is crossings/frond_clock_crossings.toml. It lists the same cells and block
benches as the project's configurations and holds the block rows with the specification's
limits. It sits outside signoff/ because CI runs every configuration there. `make crossings`
runs it whole. The figures below come from one `signoff sim` of each bench at each crossing,
on the schematics, without mismatch.

## Runs

- Benches pfdcp and clamp load vctrl with an fc_vco instance. Every crossing run used the
  oscillator with the varactor's n-well on vtune and its source and drain at vss, and the
  filter with a 0.42 pF C2.
- Bench div ran its three simulations two at a time instead of three, which changes only its
  run time.
- Bench vco ran once at each crossing after the other benches, on the same oscillator and
  filter (one `signoff sim crossings/frond_clock_crossings.toml vco` a crossing).

## Rows

| row | limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| divide_ratio | 31.997 to 32.003 | 32.00009 | 32.00002 | 31.99999 | 32.00008 |
| static_phase_error (ps) | ±30 | -27.11 | -15.17 | -9.39 | -9.04 |
| clamp_hold (mV) | at most 10 | 0.0002 | 0.0004 | 0.0003 | 0.0002 |
| clamp_first_count (mV) | ±20 | -9.82 | not run | not run | not run |
| tau_trim (%) | ±8 | +0.88 | +0.87 | +0.88 | -1.26 |
| cal_holdoff (ns) | at least 0.5 | 2.69 | 2.13 | 2.38 | 1.84 |
| pump_match (%) | ±4 | -3.74 | -3.82 | -2.93 | -2.82 |

Every block row in the table above is met at every crossing. Three of them are close to their limit:

- The static phase error at slow_cold is -27.1 ps at vctrl 1.25 V, against -7.7 ps at
  1.0625 V, so it rises steeply at the top of the window. The pump match is at its worst at the
  same point.
- The pump's up current is 3.74 % below its down current at slow_cold and 3.82 % at
  fast_hot_low, both at vctrl 1.25 V. The specification corners give -2.90 % (ss) and -2.96 %
  (ff), so each of these crossings takes about 0.8 % more of the 4 % allowed.
- The trim codes reach 8 (ff_passives_high) and 57 (ss_passives_low) of 0 to 63, which leaves
  6 to 8 codes of trim range at the crossings.

## Reference receiver

Benches pfdcp and clamp were run again at the four crossings once the reference receiver and
its twin on fb were in place (one `signoff sim` of each, without mismatch, on c8ae5d9, each
from its own clone). The static phase error is now read from the ref pin with 50 ps and 1 ns
(20-80 %) reference edges.

| figure | limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| static_phase_error, 50 ps edge (ps) | ±30 | -19.64 | -14.11 | +9.16 | -7.50 |
| static_phase_error, 1 ns edge (ps) | ±30 | **-38.81** | +12.52 | +13.67 | +9.66 |
| receiver delay, 50 ps / 1 ns edge (ps) | | 297.2 / 314.9 | 182.4 / 173.6 | 211.1 / 204.0 | 213.0 / 202.1 |
| receiver delay range over five edges (ps) | | 20.7 | 14.8 | 13.1 | 15.7 |
| receiver current at 125 MHz (uA) | | 518 | 1321 | 1137 | 664 |
| receiver power-down current (nA) | | 0.14 | 727 | 0.25 | 25.4 |
| clamp_hold (mV) | at most 10 | 0.0003 | 0.0006 | 0.0004 | 0.0003 |
| clamp_first_count (mV) | ±20 | -5.09 | -1.40 | -3.23 | -2.38 |
| holdover step (mV), not a row here | (±10 at the specification's corners) | -6.44 | -6.62 | -10.06 | -3.89 |

The static phase error at slow_cold misses on the 1 ns edge, at vctrl 1.25 V (-22.6 ps at
1.0625 V). There the receiver's bias, which fc_bias makes from high-resistance poly, falls to
518 uA and its load resistors rise, so its stages lag a slow edge 18 ps more than a fast one,
which the threshold's fixed 6 % offset does not take back, on top of the pump's own -19.6 ps at
that point. The holdover step at ss_passives_low lies 0.06 mV beyond the ±10 mV that the
project's row holds at the specification's corners. Neither is a row of the crossing
configuration, and neither has been worked on yet.

Benches pfdcp and clamp were run at the four crossings again on 3f8a94a (one `signoff sim` of
the two, without mismatch, outside CI), with the PFD's reset pulse in its window, the dn
limiter's faster hold, the dummy on fbi and the reset NAND behind its inverters, and with the
static phase error read at the edges of the receiver's shortest and longest delay.

| figure | limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| edges of shortest / longest delay (ps) | | 50 / 500 | 1000 / 200 | 1000 / 200 | 1000 / 200 |
| static_phase_error at those edges, worst over the lock window (ps) | ±30 | -13.90 / **-35.59** | +13.57 / -18.10 | +17.39 / -9.88 | +12.33 / -9.07 |
| receiver delay range over five edges (ps) | | 20.9 | 15.2 | 13.4 | 15.9 |
| shift with the reference's high level at 1.71 / 1.89 V, 1 ns edge (ps) | | vdd itself / +78.9 | vdd itself / +76.2 | -43.3 / +37.7 | -43.5 / +37.5 |
| qerr_fc (fC) | | 3.13 | 3.12 | 3.15 | 2.99 |
| clamp_hold (mV) | at most 10 | 0.0002 | 0.0004 | 0.0003 | 0.0002 |
| clamp_first_count (mV) | ±20 | -5.09 | -1.40 | -3.23 | -2.38 |
| holdover_step_mv (mV) | ±10 | -5.39 | -5.60 | -8.38 | -3.25 |

The holdover step holds at every crossing (-10.06 mV at ss_passives_low before the limiter
cut dn sooner after a lost reference). The static phase error at slow_cold misses by 5.59 ps
on the 500 ps edge at 1.25 V. It read -32.65 ps on e7ca3a4, before the PFD's gain came down to
the pump's DC current, and -41.1 ps on ff17387, before the centring. The
receiver's first tail has no headroom there and its lag on a slow edge grows by about 21 ps
over the range. The receiver candidates that cut that range to about 15 ps widened the mismatch
spread at the specification's corners and were not kept (doc/design_failures.md, Reference
receiver). The row stands in signoff/pending.

## Oscillator

| row | limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| vco_reach_low (GHz) | at most 3.90 | 3.444 | 3.870 | 3.840 | 3.464 |
| vco_reach_high (GHz) | at least 4.10 | 4.141 | 4.580 | 4.527 | 4.170 |
| vco_band_overlap (%) | at least 30 | 116.7 | 152.8 | 171.7 | 94.3 |
| vco_start_cold, vco_start_hot | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| vco_drift_cold (V) | 0.5 to 1.25 | 0.629 | 0.806 | 0.762 | 0.811 |
| vco_drift_hot (V) | 0.5 to 1.25 | **0.498** | 0.726 | 0.682 | 0.646 |
| vco_steep_margin (MHz) | at least 0 | 6.5 | 18.1 | 32.8 | 18.2 |

| figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vmid_v | 0.725 | 0.726 | 0.762 | 0.766 |
| kvco_mhz_v at vmid (min, max over the lock window) | 152.4 (125.5, 153.1) | 151.4 (122.4, 155.7) | 148.1 (139.1, 148.3) | 139.8 (119.6, 140.8) |
| swing_min_v (tank, differential peak to peak) | 2.62 | 2.78 | 3.05 | 2.90 |
| power_mw | 7.07 | 9.91 | 9.16 | 8.86 |
| CPU time (s) | 477 | 366 | 424 | 449 |

At first one row missed at a crossing. At slow_cold the band picked at -40 °C needed 0.498 V to
hold 4.0 GHz once heated to 110 °C, 2 mV under the pump's 0.5 V window, because vmid was flat
over temperature while the tank runs about 0.14 MHz/°C faster as it heats. fc_lpf's vmid ladder
now has a weak-inversion NMOS diode at its foot, so vmid rises about 0.1 V from 110 to -40 °C
and slow_cold picks band 2 in place of band 1. One `signoff sim` of bench vco at slow_cold and
at tt, ss and ff of the specification, and of bench clamp at slow_cold and tt, on the new
ladder gave:

| run | vmid (V) | drift_cold (V) | drift_hot (V) | steep margin (MHz) | reach low / high (GHz) | overlap (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| crossing slow_cold | 0.8129 (was 0.7249) | 0.9492 | 0.8065 (was 0.4977) | 19.77 (was 6.5) | 3.4444 / 4.1412 | 115.8 | 405 |
| tt | 0.7811 | 0.8289 | 0.6966 | 24.61 | 3.6445 / 4.3419 | 128.3 | 416 |
| ss | 0.7154 | 0.9451 | 0.8058 | 5.93 | 3.458 / 4.1523 | 96.8 | 436 |
| ff | 0.835 | 0.9257 | 0.8092 | 26.06 | 3.8511 / 4.5439 | 149.0 | 465 |

clamp_first_count at slow_cold moved from -9.82 to -5.09 mV, and bench clamp at tt gave
clamp_hold 0.00024 mV and first_count -2.79 mV. The other three crossings and benches pfdcp,
taucal, div and pump at the crossings were not run again on the new ladder. The tables above
this section keep the flat ladder's figures.

## Divider driven by the oscillator

Bench div drives the divider from a source and finds that the second CML stage miscounts below
0.6 V of peak differential input at fast_hot_low. Bench chain (benches/chain.py, in the crossing
configuration only) drives the whole chain from the oscillator itself: fc_vco with its coil,
bias and output buffer in the band nearest 4.0 GHz at vmid, into both CML stages, the CML to CMOS
converter and the TSPC divider, and counts tank cycles in each of 22 fb cycles after the reset.

| crossing | band, vctrl | tank (GHz) | ratio | tank cycles a fb cycle | tank swing (V p-p diff.) | first stage gates (V p-p) | second stage input (V p-p) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 12, 0.7257 V | 4.0006 | 31.99997 | 32 every cycle | 2.931 | 2.616 | 1.466 | 158 |
| slow_cold | 1, 0.7249 V | 4.0146 | 31.99999 | 32 every cycle | 3.105 | 2.896 | 0.917 | 156 |

The tank gives 2.93 V peak to peak differential (1.47 V peak) at fast_hot_low, against the 0.6 V
peak drive at which bench div's second stage miscounts, and the chain counts 32 in every cycle.
Both runs used the flat vmid ladder.

## Output clock

Bench outclk's rows cross tt, ss and ff with 1.71, 1.8 and 1.89 V and -40, 25 and 110 °C in CI,
from the operating point, and start the part from a supply ramp and from pd at 1.71 V and
-40 °C alone (doc/architecture.md, Output clock). `make outclk-starts` runs both starts at all
27 crossings. It was run once on e30f34e, outside CI, in 52 CPU-minutes:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| duty cycle, worse of outp and outn, from a supply ramp / from pd (%) | 45-55 | 49.70-52.31 / 49.70-52.29 | 50.31-53.80 / 50.30-53.80 | 48.05-51.42 / 48.05-51.41 |
| slowest 20-80 % edge, either start (ps) | at most 40 | 26.13 | 32.50 | 25.02 |
| at | | 1.71 V, 110 °C | 1.71 V, -40 °C | 1.71 V, 110 °C |
| weaker pin's swing (% of vdd) | at least 90 | 106.5 or more | 107.0 or more | 105.7 or more |
| tank cycles missed over the count | 0 | 0 | 0 | 0 |
| first full output cycle after the ramp / after pd (ns) | | 64.6-94.6 / 58.9-97.2 | 74.6-112.7 / 69.3-110.9 | 53.7-76.5 / 49.6-78.6 |
| buffer current with pd high at -40 / 25 / 110 °C (nA) | | 0.04-0.05 / 3.7-5.8 / 387-508 | 0.03-0.04 / 0.18-0.26 / 50-64 | 0.71-1.26 / 65-102 / 2812-4040 |

Each start gives the same duty and edge as the run from the operating point at that crossing
within 0.07 points and 0.17 ps. The crossings of passives against process (ss_passives_low and
ff_passives_high) were not run for the output clock.

## Loop gain

The specification's corners pair ff with -40 °C and ss with 110 °C. Bench model was run once
at all 27 crossings of tt, ss and ff with 1.71, 1.8 and 1.89 V and -40, 25 and 110 °C on
3f8a94a (three `signoff sim signoff/frond_clock.toml model --corner X --at
vdd=1.71,1.8,1.89 --at temp=-40,25,110`, outside CI), with each process's own resistor and
capacitor skew. CI runs the rows at 110 °C with ff at 1.71 and 1.89 V and with tt at 1.8 V.

| process, temperature | bandwidth at 1.71 V (MHz) | at 1.8 V | at 1.89 V | margin, lowest (°) | fitted gain over the DC current | reset pulse (ps) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 1.918-2.043 | 1.887-2.030 | 1.856-2.010 | 57.92 | 0.85-0.96 | 183.3-212.5 |
| tt, 25 °C | 1.893-2.078 | 1.928-2.079 | 1.956-2.075 | 57.92 | 0.88-0.96 | 186.5-212.5 |
| tt, 110 °C | 1.695-2.220 | 1.787-2.209 | 1.858-2.213 | 57.77 | 0.93-0.98 | 192.1-214.6 |
| ss, -40 °C | 1.734-1.907 | 1.742-1.941 | 1.711-1.926 | 58.35 | 0.77-0.91 | 214.7-253.7 |
| ss, 25 °C | 2.016-2.237 | 1.866-2.021 | 1.904-2.043 | 57.80 | 0.82-1.00 | 217.1-247.4 |
| ss, 110 °C | 1.626-2.287 | 1.735-2.260 | 1.743-2.141 | 57.94 | 0.86-1.00 | 222.3-248.4 |
| ff, -40 °C | 2.017-2.087 | 2.000-2.084 | 1.981-2.079 | 57.54 | 0.94-1.00 | 153.1-175.1 |
| ff, 25 °C | 2.019-2.181 | 2.040-2.174 | 2.054-2.161 | 57.25 | 0.95-1.02 | 158.0-178.0 |
| ff, 110 °C | 2.019-2.398 | 2.057-2.373 | 2.064-2.322 | 56.62 | 0.98-1.08 | 166.2-184.0 |

The bandwidth ranges are over the lock window. Every crossing holds 1.4-2.6 MHz and 55°, and
lock from cold reads 10.56-11.54 µs and the reference spur -85.55 dBc at most. On 25a03a4,
before the PFD's reset NAND moved behind its inverters, the same bench read 2.818 MHz and
54.78° at ff, 1.71 V, 110 °C, 2.750 MHz at ff, 1.89 V, 110 °C and 2.526 MHz at tt, 1.8 V,
110 °C, with the fitted gain up to 1.39 times the DC current (doc/design_failures.md, Loop
gain at 110 °C). The reset pulse reads 153.1-253.7 ps, above its 150-250 ps window only at
ss, 1.71 V, -40 °C.

## Other figures

| figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| div.min_swing_mv | 148.4 | 790.9 | 295.4 | 147.9 |
| div.power_mw | 2.12 | 5.30 | 4.85 | 2.88 |
| pfdcp.icp_up_ua / icp_dn_ua | 211.6 / 217.5 | 262.4 / 266.4 | 291.6 / 296.6 | 220.4 / 223.9 |
| pfdcp.qerr_fc | 4.49 | 2.79 | 2.63 | 2.93 |
| pfdcp.match_window_low_v / high_v | 0.300 / 1.275 | 0.363 / 1.250 | 0.325 / 1.325 | 0.300 / 1.400 |
| clamp.droop_mv | -0.17 | +2.50 | +1.19 | +2.23 |
| clamp.vmid_v | 0.725 | 0.726 | 0.762 | 0.766 |
| taucal.code (late / early sample) | 12 / 11 | 51 / 50 | 57 / 56 | 9 / 8 |
| taucal.tau_err_untrimmed_pct | +29.5 | -16.2 | -20.7 | +34.1 |

The divider's sensitivity collapses at fast_hot_low. It divides at the bench's 0.8 V tank
swing (so divide_ratio holds), but at 0.6 V the first stage still halves the clock while the
second stage runs at 3.0 and 2.4 times its expected output frequency (3.6 and 4.4 GHz input).
At the other crossings it divides down to 150-300 mV. Driven by the oscillator itself at
fast_hot_low, the chain counts right (bench chain, above).

The droop figure is the change of vctrl over the 1 µs after pfd_en falls with the loop near
lock. Most of it is the last reference cycle's ripple on C2 settling into Cz within about
100 ns. Leakage over the rest of the microsecond is below 0.01 mV at tt.

## Run times

CPU time (user and system) of each run, in seconds.

| bench | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| div | 169 | 202 | 160 | 169 |
| pfdcp | 121 | 99 | 101 | 97 |
| clamp | 95 | 99 | 87 | 103 |
| taucal | 66 | 55 | 56 | 59 |
| pump | 17 | 10 | 20 | 25 |

Row clamp_first_count came with the longer wait before the first band count (DR-24), after the
runs above. It was run at slow_cold alone, the case it was made for, with bench clamp's third
run (one `signoff sim crossings/frond_clock_crossings.toml clamp --corner slow_cold`).

