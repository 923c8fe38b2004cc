read_liberty $::env(FC_LIBERTY)
read_db $::env(FC_ODB)
read_spef $::env(FC_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FC_SDC)

# The SDC sets port loads, which count only once the parasitics are read again.
read_spef $::env(FC_SPEF)

puts "FC_REPORT corner $::env(FC_CORNER)"
puts "FC_REPORT liberty [file tail $::env(FC_LIBERTY)]"

# PATHS
puts "FC_SECTION setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "FC_SECTION hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "FC_SECTION worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# CONSTRAINTS
puts "FC_SECTION setup_check"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "FC_SECTION design"
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![regexp {__(fill|tapvpwrvgnd|decap)_} [[$inst getMaster] getName]]} {
    incr cells
  }
}
puts "FC_REPORT cells $cells"
report_design_area
puts "FC_SECTION end"
