# ----------------------------------------------------------------------------
# corner_timing.tcl    routed search logic timed at one corner
# ----------------------------------------------------------------------------
# One corner in each session, as sign-off judges it. Each figure goes out on
# a line of its own, "figure NAME VALUE", and the last one is "figure end 1".

foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Completeness
# ----------------------------------------------------------------------------
# A design that lost its clock, a constraint or its parasitics would time as
# clean, so stop here instead. The design has two clocks, clk_ref and the
# prescaler's div.
if {[llength [all_clocks]] != 2 || [llength [all_registers]] == 0} {
    error "clock or registers missing after reading the SDC"
}
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

# The tree's dummy loads drive nothing, so a driver counts only with a net.
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+/\S+)\s*$} $line -> pin_name]} {
        set net [get_nets -quiet -of_objects [get_pins $pin_name]]
        if {$net ne "" && $net ne "NULL"} {
            incr unannotated
        }
    }
}

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
# The violation counts below need this report first; without it the fanout
# count crashed the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "figure unannotated_drivers $unannotated"
puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
puts "figure antenna_violations [check_antennas]"
puts "figure end 1"
