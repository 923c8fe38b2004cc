# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

# The tree builder takes the divider flop's own output as the logic clock's root.
create_generated_clock -name logic_clk -source [get_ports ref_clk] -divide_by 2 \
  [get_pins {clk$_DFF_PN0_/Q}]

create_clock -name fb -period 8.0 [get_ports fb]
create_clock -name tap250 -period 4.0 [get_ports tap250]
create_clock -name spi_sclk -period 100.0 [get_ports spi_sclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Only ref_clk and the logic clock divided from it share a timebase. Every other pair crosses
# through synchronisers:
#   tap250 to logic_clk     Gray counts into two-flop synchronisers
#   ref_clk to fb           a two-bit Gray count of reference edges, sampled on fb's falling edge
#   fb and logic_clk        holdover, its release and the watch's primed state through two-flop
#                           synchronisers, and div_rst clearing the watch asynchronously
#   spi_sclk and logic_clk  request and acknowledge, each through two flops, while the frame
#                           and the read word stand still
set_clock_groups -asynchronous -name crossings \
  -group {ref_clk logic_clk} -group fb -group tap250 -group spi_sclk

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# RESET
# rst_n is released at any time. The logic clock's registers take it through u_reset, and
# elsewhere it clears the divider flop, the free-running counts, synchronisers and the idle
# SPI shifter, none of which needs a timed release.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ANALOG PORTS
# cmp settles within half a logic cycle of the latch pulse, and moves no sooner than 0.5 ns
# after an edge, because that pulse leaves on one. The controls reach the analog blocks within
# half a cycle, and pfd_en and the status pins are also gated by holdover on fb.
set logic_ports [at_mean_arrival logic_clk]
set_input_delay {*}$logic_ports -max 8.0 [get_ports cmp]
set_input_delay {*}$logic_ports -min 0.5 [get_ports cmp]
set analog_outputs [get_ports {band[*] code[*] clamp pfd_en div_rst cal_en charge discharge
  sample latch pd lock lol ref_lost}]
set_output_delay {*}$logic_ports -max 8.0 $analog_outputs
set_output_delay {*}$logic_ports -min 0.0 $analog_outputs

set fb_ports [at_mean_arrival fb]
set_output_delay {*}$fb_ports -max 4.0 -add_delay [get_ports {pfd_en lock lol ref_lost}]
set_output_delay {*}$fb_ports -min 0.0 -add_delay [get_ports {pfd_en lock lol ref_lost}]

# SPI PORTS
# Mode 0. The host drives csb and mosi within 20 ns of the falling edge and holds them 1 ns,
# and samples miso on the rising edge with 20 ns of setup.
set spi_ports [at_mean_arrival spi_sclk]
set_input_delay {*}$spi_ports -clock_fall -max 20.0 [get_ports {spi_csb spi_mosi}]
set_input_delay {*}$spi_ports -clock_fall -min 1.0 [get_ports {spi_csb spi_mosi}]
set_output_delay {*}$spi_ports -max 20.0 [get_ports spi_miso]
set_output_delay {*}$spi_ports -min 0.0 [get_ports spi_miso]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
