# Sequencer flow bench parsing

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches seq_flow.tcl]

# Read a case
proc case {name} {
    seq_flow::read_report [file join $::here cases $name]
}

# Compare to a known figure
proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# Route violations
test route-clean {no violations left after the last iteration} -body {
    seq_flow::route_violations [case seq_flow_route_clean.json] [case seq_flow_drc_clean.rpt]
} -result 0

test route-dirty {final count, not the first iteration's} -body {
    seq_flow::route_violations [case seq_flow_route_dirty.json] [case seq_flow_drc_dirty.rpt]
} -result 2

test route-report-larger {the report's count stands when it is larger} -body {
    seq_flow::route_violations [case seq_flow_route_dirty.json] [case seq_flow_drc_three.rpt]
} -result 3

test route-cut {metrics without the final count fail} -body {
    seq_flow::route_violations [case seq_flow_route_cut.json] [case seq_flow_drc_clean.rpt]
} -returnCodes error -match glob -result "*drc_errors found 0 times*"

test route-garbled {a DRC report line that does not parse fails} -body {
    seq_flow::route_violations [case seq_flow_route_dirty.json] [case seq_flow_drc_garbled.rpt]
} -returnCodes error -match glob -result "*unparsed line*"

# Corner logs
test sta-known {slow corner figures as printed} -body {
    set log [case seq_flow_sta_slow.log]
    list [near [seq_flow::worst_slack $log max] 7.9316] [near [seq_flow::worst_slack $log min] 0.4213]
} -result {1 1}

test sta-negative {a hold violation keeps its sign} -body {
    near [seq_flow::worst_slack [case seq_flow_sta_fast_skewed.log] min] -0.1375
} -result 1

test sta-garbled {a slack that is not a number fails} -body {
    seq_flow::worst_slack [case seq_flow_sta_garbled.log] max
} -returnCodes error -match glob -result "*unparsed*"

test sta-cut {a log without the hold line fails} -body {
    seq_flow::worst_slack [case seq_flow_sta_cut.log] min
} -returnCodes error -match glob -result "*found 0 times*"

test sta-twice {two sessions in one log fail} -body {
    seq_flow::worst_slack [case seq_flow_sta_twice.log] max
} -returnCodes error -match glob -result "*found 2 times*"

# Worst over corners
test worst-known {the flow's own figure when it is the lowest} -body {
    set slack [seq_flow::slacks [case seq_flow_finish.json] \
        [list [case seq_flow_sta_slow.log] [case seq_flow_sta_fast.log]]]
    list [near [dict get $slack setup] 7.93158] [near [dict get $slack hold] 0.421296]
} -result {1 1}

test worst-slow {slow corner worse, in either order} -body {
    set metrics [case seq_flow_finish_loose.json]
    set slow [case seq_flow_sta_slow.log]
    set fast [case seq_flow_sta_fast.log]
    set result {}
    foreach logs [list [list $slow $fast] [list $fast $slow]] {
        set slack [seq_flow::slacks $metrics $logs]
        lappend result [near [dict get $slack setup] 7.9316] [near [dict get $slack hold] 0.4213]
    }
    set result
} -result {1 1 1 1}

test worst-fast {fast corner worse, in either order} -body {
    set metrics [case seq_flow_finish_loose.json]
    set slow [case seq_flow_sta_slow_cool.log]
    set fast [case seq_flow_sta_fast_skewed.log]
    set result {}
    foreach logs [list [list $slow $fast] [list $fast $slow]] {
        set slack [seq_flow::slacks $metrics $logs]
        lappend result [near [dict get $slack setup] 3.0625] [near [dict get $slack hold] -0.1375]
    }
    set result
} -result {1 1 1 1}

test worst-garbled {a metric that is not a number fails} -body {
    seq_flow::slacks [case seq_flow_finish_garbled.json] [list [case seq_flow_sta_slow.log]]
} -returnCodes error -match glob -result "*unparsed metric finish__timing__hold__ws*"

test worst-no-corner {no corner logs fail} -body {
    seq_flow::slacks [case seq_flow_finish.json] {}
} -returnCodes error -result "no corner logs"

# Missing reports
test missing-report {a report that is not there fails} -body {
    case seq_flow_absent.json
} -returnCodes error -match glob -result "missing report *seq_flow_absent.json"

test sta-script {each corner reads its own Liberty and the project SDC} -body {
    set script [seq_flow::sta_script {/lib/slow.lib} /run/6_final.odb /run/6_final.spef /flow/constraint.sdc]
    list [string first "read_liberty /lib/slow.lib" $script] [regexp -all {read_liberty} $script] \
        [regexp {read_sdc /flow/constraint.sdc} $script] [regexp {report_worst_slack -min} $script]
} -result {0 1 1 1}

set failed $tcltest::numTests(Failed); tcltest::cleanupTests; exit [expr {$failed > 0}]
