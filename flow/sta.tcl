# corner timing of the routed decimator

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)]} {
    puts stderr "error: $name is not set"
    exit 1
  }
}

# load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design decimator

# Read the SDC ahead of the SPEF, because a load set after the parasitics is
# timed wrongly until they are read again.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# check constraints and parasitics
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation -report_unannotated

# report worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
