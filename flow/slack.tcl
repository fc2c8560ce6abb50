# Worst slack of each check type on the final database, one Liberty corner
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts "slack: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

foreach file [list $results/6_final.odb $results/6_final.spef $::env(FLOW_LIBERTY) $::env(FLOW_SDC)] {
    if {![file readable $file]} {
        puts "slack: cannot read $file"
        exit 1
    }
}

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Worst path end of every endpoint, by check; port checks count with the register checks
array set check {setup setup {output setup} setup hold hold {output hold} hold
                 recovery recovery removal removal}
array set worst {}
array set count {}
foreach min_max {max min} {
    foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 100000 \
                          -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set role [$path_end check_role]
        if {[info exists check($role)]} {
            set name $check($role)
        } else {
            set name [string map {" " _} $role]
        }
        set slack [$path_end slack]
        if {![info exists count($name)]} {
            set count($name) 0
            set worst($name) $slack
        }
        incr count($name)
        if {$slack < $worst($name)} {
            set worst($name) $slack
        }
    }
}

set out [open $::env(FLOW_REPORT) w]
puts $out "# Written by flow/slack.tcl from $results/6_final.odb and 6_final.spef\
    at the $corner corner ([file tail $::env(FLOW_LIBERTY)])"
foreach name [lsort [array names count]] {
    puts $out [format "%s_slack_ns = %.4f" $name [sta::format_time $worst($name) 4]]
    puts $out [format "%s_endpoints = %d" $name $count($name)]
}
close $out
