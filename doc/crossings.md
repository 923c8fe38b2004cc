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

One row misses at a crossing. At slow_cold the band picked at -40 °C needs 0.498 V to hold
4.0 GHz once heated to 110 °C, 2 mV under the pump's 0.5 V window. The band was picked with the
clamp's vmid at 0.725 V, and the tuning moves 0.13 V over the 150 °C. The pump still matches
within 4 % down to 0.30 V at this crossing (pfdcp.match_window_low_v), so the loop holds lock
there, but the row is missed and stands in signoff/pending.

The tank swing at fast_hot_low is 2.78 V differential, well above the 0.8 V at which bench div
drives the divider at that crossing, so the divider's lost sensitivity below 0.6 V does not
reach the loop. The divider is still listed until bench div drives it with the oscillator's own
swing.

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
At the other crossings it divides down to 150-300 mV. The oscillator's tank swing at
fast_hot_low must be checked against this before the crossing is closed.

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

