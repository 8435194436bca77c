# ----------------------------------------------------------------------------
# checks.tcl    Routed decoder slack, electrical, antenna and DRC checks
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set figures $::env(FLOW_FIGURES)
set corner  $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)
set sdc     $::env(FLOW_SDC)
set reports $::env(FLOW_REPORTS)

foreach file [list $results/6_final.odb $results/6_final.spef $liberty $sdc] {
    if {![file exists $file]} {
        error "$file is missing"
    }
}

# design at one corner
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $sdc
read_spef $results/6_final.spef

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set out [open $figures w]

# slack
# An infinite slack means that no path was timed, which must fail.
foreach check {max min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $check]]
    if {$slack > 1e6} {
        error "no $check path is timed at the $corner corner"
    }
    puts $out "${corner}_slack_${check}_ns $slack"
}

# electrical
# The kit's Liberty sets no fanout limit, and max_fanout_violation_count
# crashes this OpenROAD without one, so only slew and load are counted.
puts $out "${corner}_slew_violations [sta::max_slew_violation_count]"
puts $out "${corner}_capacitance_violations [sta::max_capacitance_violation_count]"

# layout checks, once
if {$corner eq "slow"} {
    check_placement
    puts $out "antenna_violations [check_antennas -report_file $reports/final_antennas.log]"
    drt::check_drc -output_file $reports/final_drc.rpt
}

close $out
