# Timing or power of the routed sear_ctrl with one library set loaded, or the constraint check of its
# synthesized netlist, run by scripts/flow.tcl in openroad. FLOW_ODB, FLOW_SDC, FLOW_LIBS, FLOW_RCX, FLOW_MODE
# (check, timing or power) and, for power, FLOW_ACTIVITY and FLOW_CNT_PS come from the environment.

foreach name {FLOW_ODB FLOW_SDC FLOW_LIBS FLOW_RCX FLOW_MODE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
if {$::env(FLOW_MODE) ni {check timing power}} {
    error "FLOW_MODE is '$::env(FLOW_MODE)', not check, timing or power"
}

# A register without a clock or an endpoint without a constraint is missing from the slack. The markers
# let scripts/flow.tcl read every line that check_setup prints.
proc check_constraints {} {
    puts "check_setup begin"
    check_setup -unconstrained_endpoints -no_clock
    puts "check_setup done"
}

foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# The synthesized netlist has no clock tree and no wires
if {$::env(FLOW_MODE) eq "check"} {
    check_constraints
    exit
}
set_propagated_clock [all_clocks]

# wires from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)

switch -- $::env(FLOW_MODE) {
    timing {
        report_design_area
        check_constraints
        report_worst_slack -max -digits 2
        report_worst_slack -min -digits 2
        report_tns -digits 2
        report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 1
        report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 1
    }
    power {
        # clk_cnt runs at a quarter of the DCO in lock, not at the searches' highest frequency
        create_clock -name clk_cnt -period $::env(FLOW_CNT_PS) [get_ports clk_cnt]
        set_propagated_clock [all_clocks]
        set_power_activity -input -activity $::env(FLOW_ACTIVITY) -clock clk_ref
        report_power -digits 6
    }
}
