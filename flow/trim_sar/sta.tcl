# Worst setup and hold slack of the routed trim_sar at one Liberty corner
foreach name {TRIM_LIBERTY TRIM_NETLIST TRIM_SPEF TRIM_SAR_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "error: $name does not name a readable file"
        exit 1
    }
}

read_liberty $::env(TRIM_LIBERTY)
read_verilog $::env(TRIM_NETLIST)
link_design trim_sar
read_spef $::env(TRIM_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)

# constraints and annotation
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts stderr "error: check_setup found unconstrained or unclocked logic"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
puts [format "setup_slack_ns %.4f" [worst_slack -max]]
puts [format "hold_slack_ns %.4f" [worst_slack -min]]
