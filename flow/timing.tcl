read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_RESULTS)/6_final.v
link_design amebrx_seq
set sta_recovery_removal_checks_enabled 1
read_spef $::env(SEQ_RESULTS)/6_final.spef

# port budgets are measured from the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# the output loads that the constraints set are timed only after the parasitics are read again
read_spef $::env(SEQ_RESULTS)/6_final.spef

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
}

# The tree's dummy loads (clkload*) drive no net, so they have nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]} {
    error "no parasitic annotation report"
}
set missing 0
foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] > 1} {
        incr missing
    }
}
if {$missing != 0} {
    error "parasitics are missing on $missing driven nets"
}

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst of every group, recovery, removal and the synchroniser bound included
foreach {figure side} {setup_slack max hold_slack min} {
    set slack [sta::worst_slack_cmd $side]
    # in seconds; with no path at all it is infinite
    if {abs($slack) > 1.0} {
        error "no $side path was timed"
    }
    puts [format "%s = %.4f" $figure [sta::time_sta_ui $slack]]
}
