# Derated slack of the routed logic at one corner (sta -no_init -exit flow/sta.tcl)

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

# design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design lortherm_logic
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5 % on every cell and wire, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check_setup only warns, and the bench fails on any warning, so an untimed endpoint stops it.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "sta.tcl: no timed path at $corner ($value)"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
