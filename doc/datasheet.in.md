# frond-clock datasheet

frond-clock is a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130, made as the
sampling clock of a high-speed data converter. A 125 MHz reference and a fixed divide ratio of
32 give 4.0 GHz. At start-up the control logic picks one of 16 oscillator bands by counting,
and a time-domain RC calibrator trims the loop filter's resistor against the reference. The
same trim code sets the pump current, so bandwidth and phase margin hold over process. The IP
has two parts: the analog top level fc_pll (transistor schematics on the PDK, with the charge
pump drawn) and the control logic fc_ctrl (synthesisable SystemVerilog), which runs on the
reference.

```
 ref 125 MHz ──► RX ──► PFD ──up/dn──► CP ──► LPF (R trimmed) ──vctrl──► VCO ══► outbuf ══► outp, outn 4.0 GHz
                         ▲ en                                              ▲  ║ band[3:0]
                   RX ───┘ fb 125 MHz                                      │  ▼
                    ▲                                                      │
             TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄══════════════════╝
                                    1 GHz       2 GHz
 code[5:0] ──► LPF, replica, pump reference
 comparator ◄── sampler ◄── replica C·R ◄── ref/16 charge window
```

## Operating conditions

| quantity | value |
|---|---|
| supply (vdd) | 1.8 V ±5 % |
| temperature | -40 to 110 °C |
| reference (ref) | 125 MHz, vss to the IP's own vdd, 20-80 % edges of 50 ps to 1 ns |
| output (outp, outn) | 4.0 GHz, complementary CMOS |
| divide ratio | 32, fixed |
| logic clock | ref/2 (62.5 MHz), made inside fc_ctrl |

## Reference input

The ref pin drives a receiver (fc_refbuf) with a resistive threshold, whose delay is matched
by a second receiver on the divider's fb, so the PFD sees the same edge from both. The
threshold is a fixed share of the IP's vdd, so the reference must be driven from the same
supply. The figures below come from bench pfdcp at each corner in the clean-clone CI run named
in the README.

| quantity | tt | ss | ff |
|---|---|---|---|
| levels | vss to vdd | | |
| 20-80 % edge | 50 ps to 1 ns | | |
| input capacitance (fF) | 18.9 | 19.7 | 18.5 |
| delay to the PFD, 50 ps / 1 ns edge (ps) | 213.7 / 205.3 | 258.5 / 261.6 | 174.7 / 156.3 |
| delay range over 50, 100, 200, 500 and 1000 ps edges (ps) | 14.2 | 11.0 | 21.6 |
| current of the two receivers at 125 MHz (mA) | 1.67 | 1.64 | 1.75 |
| power-down current of the two receivers (nA) | 3.4 | 32.2 | 1.2 |

The static phase error rows hold at the edges of the receiver's shortest and longest delay
(1000 and 200 ps at tt and ff, 50 and 500 ps at ss). They are read at the reset code 32, before
the τ trim. At the code the trim leaves, the pump current follows the trimmed resistor, and the
error in lock moves with it. At ss it then falls outside ±30 ps for some mismatch samples. A
copy of bench pfdcp run at the code the trim leaves at ss (6) on 3f8a94a, outside CI, put 13 of
20 samples outside, from -42.6 ps on the 500 ps edge at the top of the lock window to +38.9 ps
on the 50 ps edge at its bottom, and the nominal part at -33.0 ps on the 500 ps edge. The 1 ns
edge was not run at that code.

A reference driven from a supply of its own shifts the static phase error, because its
mid-level moves while the trip stays a share of the IP's vdd. With the reference's high level
at the other end of 1.8 V ±5 % from the IP's vdd, on a 1 ns edge at mid vctrl, bench pfdcp
reads:

| IP's vdd (corner) | reference high level | static phase error | shift from a reference on the IP's vdd |
|---|---|---|---|
| 1.80 V (tt) | 1.71 V | -39.5 ps | -43.6 ps |
| 1.80 V (tt) | 1.89 V | +40.6 ps | +36.5 ps |
| 1.71 V (ss) | 1.89 V | +72.4 ps | +78.0 ps |
| 1.89 V (ff) | 1.71 V | -73.6 ps | -83.5 ps |

The static phase error rows therefore hold only for a reference that swings from vss to the
IP's own vdd. On a 50 ps edge the same level error moves the trip by under 3 ps (scratch decks
of the receiver alone at tt, review of 3664b61). In-band noise on vdd moves the trip in the
same way, by about 0.06 ps/mV with the reference on the same supply.

## Output clock

outp and outn are complementary CMOS clocks at the oscillator's frequency, each specified into
the converter's clock input (20 fF) and its own wire. Rows outbuf_duty and outbuf_edge give
the duty cycle and the 20-80 % edges at each corner's own supply and temperature, and the
outclk rows give them, with the swing and any missed edge, at every crossing of 1.71, 1.8 and
1.89 V with -40, 25 and 110 °C, and after a supply ramp and after pd at 1.71 V and -40 °C. The
figures below come from bench outclk at each corner in the clean-clone CI run named in the
README.

| quantity | tt | ss | ff |
|---|---|---|---|
| output buffer current at 4.0 GHz over supply and temperature (mA) | 2.74-3.68 | 2.40-3.35 | 3.14-4.05 |
| output buffer current with pd high, 1.71 V, -40 °C (nA) | 0.04 | 0.03 | 0.71 |
| first full output cycle after a 20 ns supply ramp with pd low, 1.71 V, -40 °C (ns) | 94.6 | 112.7 | 76.5 |
| first full output cycle after pd falls, 1.71 V, -40 °C (ns) | 97.2 | 110.9 | 78.6 |

With pd high at 110 °C the buffer draws 0.39-0.51 µA at tt and 2.8-4.0 µA at ff over
1.71-1.89 V, mostly leakage (`make outclk-starts` on e30f34e, outside CI). The start times are
those of the simulation, where the bias comes up about 100 ns after the supply or pd and the
oscillator then starts from the solver's own asymmetry. A part's noise starts the oscillator
sooner. The logic waits 2 µs after pd falls before it counts the band, so either start is
well inside the sequence.

## Corners

The sign-off runs hold every row at the corners below. Mismatch rows run fixed-seed samples at
the typical corner, and row static_phase_error_mismatch_slow at the slow corner.

{{corners}}

## Performance

Each configuration's table gives every row of its sign-off run, in the run's order, with the
status word for word as the run printed it. A corner column holds the figure that the run
recorded at that corner, and a mismatch row gives the range over its samples and the sample
with the worst figure. Figures are printed as the run wrote them and are never recomputed.

The source column says where a figure comes from:

- model: the real-number model, fitted at the corner from block simulations on transistors.
- schematic: the transistor schematics with junction areas and estimated wire loads.
- schematic, pump extracted: a bench that holds the charge pump, which simulates its
  capacitance-only extraction while every other block stays a schematic.
- extracted layout: the drawn charge pump's extraction alone.
- RTL simulation (Icarus), routed netlist (OpenROAD) and estimate from device noise for the
  logic, its flow and the random-jitter budget.

{{performance}}

The closed-loop rows of bench loop judge the transistor loop about its own rest point, the
phase offset at which its net charge a cycle on the filter is zero, and not about zero phase.
lock_transistors is the largest phase error over the last 5 of 40 reference cycles less that
offset (settled_offset_ps), and model_agreement compares that response with the model's about
the model's own settled value. The run holds lock high, so the PFD's dn limiter is armed as in
a locked part.

## Pins

The analog top level is the subcircuit fc_pll in ip/fc_pll.spice.

{{check ports fc_pll ip/fc_pll.spice}}
| pin | direction | meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V supply and ground |
| `ref` | in | 125 MHz reference, CMOS levels with 20-80 % edges of 50 ps to 1 ns, also the logic's ref_clk |
| `outp`, `outn` | out | 4.0 GHz complementary output |
| `pd` | in | power-down of the bias, the reference receivers and the output buffer, high = down |
| `band[3:0]` | in | oscillator bank code, a higher code adds capacitance and lowers the frequency |
| `code[5:0]` | in | trim code to the filter resistor, the replica and the pump reference, a higher code gives more resistance |
| `clamp` | in | holds vctrl at vmid (about 0.43·vdd at 25 °C, higher when cold) |
| `pfd_en` | in | PFD enable, low holds the PFD in reset |
| `lock` | in | arms the PFD's limit on dn without a reference edge, from the logic's lock |
| `div_rst` | in | holds the divide-by-8 in reset while the oscillator is powered down |
| `cal_en`, `charge`, `discharge`, `sample`, `latch` | in | calibrator controls |
| `cmp` | out | calibrator comparator, high when the replica's τ is long |
| `fb` | out | 125 MHz divider output |
| `tap250` | out | 250 MHz divider tap (oscillator/16) |

The control logic is the module fc_ctrl in rtl/fc_ctrl.sv. Its pins of the same name as
fc_pll's connect to them, and ref_clk connects to ref.

{{check ports fc_ctrl rtl/fc_ctrl.sv}}
| pin | direction | meaning |
|---|---|---|
| `ref_clk` | in | 125 MHz reference |
| `fb` | in | 125 MHz divider output, clocks the reference watchdog |
| `tap250` | in | 250 MHz divider tap, counted on both edges |
| `rst_n` | in | asynchronous reset, active low |
| `spi_csb`, `spi_sclk`, `spi_mosi` | in | SPI, mode 0 |
| `spi_miso` | out | SPI data out, launched on the falling edge of spi_sclk |
| `band[3:0]` | out | oscillator bank code |
| `code[5:0]` | out | trim code |
| `clamp`, `pfd_en`, `div_rst` | out | filter clamp, PFD enable and divider reset |
| `cal_en`, `charge`, `discharge`, `sample`, `latch` | out | calibrator controls, one trial every 128 ns |
| `cmp` | in | calibrator comparator |
| `pd` | out | power-down, high during reset and while CTRL.pd is set |
| `lock` | out | loop locked, also arms the PFD's dn limit |
| `lol` | out | loss of lock |
| `ref_lost` | out | reference missing or not yet confirmed, the PFD is held in reset |

## Registers

The registers are reached over SPI in mode 0 with 16-bit frames, MSB first, while spi_csb is
low. Bit 15 is set for a read, bits 14-11 hold the address and bits 10-0 the write data. A read
returns {address, 0, data} in the next frame, so spi_csb must stay high for more than 64 ns
between frames. An address above 6 returns data 0.

{{check registers rtl/fc_spi_regs.sv}}
| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] cal_skip, [1] band_force, [2] code_force, [3] restart (reads 0), [4] pd | 0 |
| 1 | BAND_SET | rw | [3:0] band used while band_force is set | 8 |
| 2 | CODE_SET | rw | [5:0] code used while code_force is set | 32 |
| 3 | STATUS | r | [0] lock, [1] lol, [2] ref_lost, [3] cal_fail, [4] band_fail, [5] done, [10:8] sequencer state | |
| 4 | BAND | r | [3:0] band in use | |
| 5 | CODE | r | [5:0] code in use | |
| 6 | COUNT | r | [10:0] last frequency count (512 at 4.0 GHz) | |

cal_fail and band_fail are sticky and clear on a restart or a reset. STATUS[0] and STATUS[1]
are the lock detector's own flags, while the lock and lol pins also follow ref_lost. STATUS[2]
is the watchdog's holdover as the logic clock sees it.

| state | value | clamp | pfd_en |
|---|---|---|---|
| OFF | 0 | 1 | 0 |
| WAIT | 1 | 1 | 0 |
| SEARCH | 2 | 1 | 0 |
| CHECK | 3 | 1 | 0 |
| CAL | 4 | 1 | 0 |
| RELEASE | 5 | 0 | 0 |
| CLOSED | 6 | 0 | 1 |
| HOLD | 7 | 0 | 0 |

## Status pins

lock, lol and ref_lost stay valid with the reference lost, in every state.

| condition | ref_lost | lol | lock |
|---|---|---|---|
| rst_n low, or CTRL.pd set | 1 | 0 | 0 |
| after reset or power-down, until 16 logic cycles of reference with fb running | 1 | 0 | 0 |
| reference lost with pd low, from three fb cycles after the first missing edge | 1 | 1 | 0 |
| reference present and confirmed | 0 | lock detector | lock detector |

ref_lost is set without any clock by the reset, so with no reference at reset it is high from
the fall of rst_n, and it falls about 0.35 µs after the reference returns. While pd is high it
reads high whether or not the reference is there, since nothing watches the reference then.
The divider runs with pd low, so fb clocks the reference watchdog through the wait, the
search and the closed loop. A reference lost before the loop closes starts the sequence again
from the beginning of the wait once ref_lost falls.

## Start-up sequence

1. Reset. While rst_n is low, pd is high, the clamp holds vctrl at vmid, the PFD is held in
   reset and the divider is held. Once rst_n is released, pd falls, the divider is released and
   the logic waits 128 logic cycles (2 µs) for the bias, the oscillator and the clamp to
   settle.
2. Band search. Four binary steps pick the band. Each step settles for 16 reference cycles
   and counts tap250 on both edges over 128 reference cycles (512 counts
   at 4.0 GHz, 7.8 MHz a count), and keeps its bit while the count is above the target. A check
   then compares the final band with its neighbour across the target and keeps the nearer. A
   search that ends on band 0 or 15 on the wrong side of the target sets band_fail.
3. τ trim. The SAR starts with the search and tries one bit of the code every 128 ns, keeping
   it when cmp is low. A code of 0 or 63 at the end sets cal_fail. Either failure still lets the
   loop close.
4. Loop release. Once the search and the SAR are both done, the clamp opens, and two logic cycles later
   pfd_en rises.
5. Lock. The frequency count runs on in back-to-back windows of 128 reference cycles. lock rises
   after four windows whose running sum stays within ±1, or after 32 once lol has risen since the
   last restart. Once lock has been held, lol rises when the sum reaches ±2, and it also rises
   when a loop has not locked eight windows after it closed.

band_force skips the search, and cal_skip or code_force skips the SAR. A restart, or clearing
CTRL.pd, starts the sequence again from the wait. A reference lost before the loop closes also
restarts it once the reference returns. A reference lost while the loop is closed holds the PFD
in reset and raises ref_lost and lol, and the loop closes again 16 logic cycles after the
reference returns. Once lock has been declared, the PFD ends the dn pulse that the first missing
reference edge leaves after about 0.4-0.9 ns, well before the reset 16 ns later, with the
reference stopped low or high. vctrl then holds within the row holdover_step_mv of the table
above, about 1 MHz at 150 MHz/V.

## Limitations

The registers are clocked by the reference. With the reference lost only the lock, lol and
ref_lost pins stay valid, an SPI write waits until the reference returns, and a read returns
the last word read.

The filter's time constant is trimmed at start-up, at the temperature of the moment. A part at
ss process trimmed at -40 °C and then heated to 110 °C reads about 8 % long, worked from the
codes that bench taucal finds at the two temperatures (12 and 6). Bandwidth does not move,
because the pump current follows the trimmed resistor, and the phase margin falls by under 1°.
A restart trims it again.

The static phase error is held with the reference on the IP's own supply (Reference input). Its
rows are read at the reset code 32, before the τ trim. At the code the trim leaves at ss, the
nominal part at the top of the lock window and some mismatch samples fall outside ±30 ps
(Reference input). The mismatch samples run at tt and at ss, at the edges of the receiver's
shortest and longest delay. At the crossing of ss devices with -40 °C and 1.71 V the nominal part reads -35.59 ps on
the 500 ps edge at the top of the lock window (doc/crossings.md), outside its ±30 ps.

The sign-off runs list these items as open, each with its reason (signoff/pending):

{{pending}}

## Plots

{{plots}}

## Tools

The figures above come from these tools, all on PATH on the design machines:

- signoff, which runs every bench at the corners and holds the figures to the limits
- ngspice, for every transistor simulation and the block runs that fit the model
- Icarus Verilog (`iverilog -g2012`), for the logic bench and the model
- Yosys with read_slang, for the logic's synthesis check
- Magic, for the charge pump's layout, its DRC and its extraction
- Netgen, for LVS
- KLayout with its Python module, for DRC and the layout picture
- the stock OpenROAD flow, for the logic's place and route
