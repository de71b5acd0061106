# Sequencer flow bench

namespace eval seq_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a report
proc seq_flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check a number
proc seq_flow::number {text what} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text] || abs($text) >= 1e20} {
        error "unparsed $what: '$text'"
    }
    return [expr {double($text)}]
}

# Read one metric from a flow metrics file
proc seq_flow::metric {text key} {
    set lines [regexp -all -inline -line "^\\s*\"$key\"\\s*:.*$" $text]
    if {[llength $lines] != 1} {
        error "metric $key found [llength $lines] times"
    }
    if {![regexp {:\s*([^\s,]+)\s*,?\s*$} [lindex $lines 0] -> value]} {
        error "unparsed line: [lindex $lines 0]"
    }
    return [number $value "metric $key"]
}

# Count violations in a detailed-route DRC report
# The router writes three lines for each violation and an empty file when there are none.
proc seq_flow::drc_count {text} {
    set count 0
    set field 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        switch $field {
            0 { set ok [regexp {^\s*violation type: \S} $line] }
            1 { set ok [regexp {^\s*srcs:} $line] }
            2 { set ok [regexp {^\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S} $line] }
        }
        if {!$ok} {
            error "unparsed line in the DRC report: $line"
        }
        set field [expr {($field + 1) % 3}]
        if {$field == 0} {
            incr count
        }
    }
    if {$field != 0} {
        error "DRC report ends inside a violation"
    }
    return $count
}

# Take the route violations
# The metric is the router's own count and the report lists what is left, so the larger one
# stands if they ever differ.
proc seq_flow::route_violations {metrics report} {
    set counted [metric $metrics detailedroute__route__drc_errors]
    if {$counted != round($counted) || $counted < 0} {
        error "violation count is not a count: $counted"
    }
    return [expr {max(int($counted), [drc_count $report])}]
}

# Read a worst slack from an OpenSTA log
proc seq_flow::worst_slack {text kind} {
    set lines [regexp -all -inline -line "^worst slack $kind\\M.*$" $text]
    if {[llength $lines] != 1} {
        error "'worst slack $kind' found [llength $lines] times"
    }
    if {![regexp "^worst slack $kind (\\S+)\\s*$" [lindex $lines 0] -> value]} {
        error "unparsed line: [lindex $lines 0]"
    }
    return [number $value "worst slack $kind"]
}

# Take the worst slacks
# The flow's metrics cover both corners in one session, and each corner's log comes from a
# session of its own. The lowest of all of them is taken.
proc seq_flow::slacks {metrics logs} {
    if {[llength $logs] == 0} {
        error "no corner logs"
    }
    set setup [list [metric $metrics finish__timing__setup__ws]]
    set hold [list [metric $metrics finish__timing__hold__ws]]
    foreach log $logs {
        lappend setup [worst_slack $log max]
        lappend hold [worst_slack $log min]
    }
    return [dict create setup [tcl::mathfunc::min {*}$setup] hold [tcl::mathfunc::min {*}$hold]]
}

# Write one corner's timing script
proc seq_flow::sta_script {libs odb spef sdc} {
    set lines {}
    foreach lib $libs {
        lappend lines [list read_liberty $lib]
    }
    lappend lines [list read_db $odb]
    lappend lines [list read_sdc $sdc]
    lappend lines {set_propagated_clock [all_clocks]}
    lappend lines [list read_spef $spef]
    lappend lines {report_checks -path_delay min_max -format end -group_path_count 10}
    lappend lines {report_worst_slack -max -digits 4}
    lappend lines {report_worst_slack -min -digits 4}
    return [join $lines \n]\n
}

# Ask the flow for one of its variables
proc seq_flow::flow_var {make name} {
    set output [exec {*}$make print-$name]
    if {![regexp -line "^$name: (.*)$" $output -> value] || [string trim $value] eq ""} {
        error "the flow does not set $name"
    }
    return [string trim $value]
}

# Run the flow and read its reports
proc seq_flow::main {} {
    variable root

    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set work [file join [file normalize $temp] seq_flow.[pid]]
    }
    file delete -force $work
    file mkdir $work
    cd $work
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow bor_seq config.mk] WORK_HOME=$work]

    # Run the stock flow
    puts "seq_flow: running the stock flow in $work"
    flush stdout
    set start [clock seconds]
    if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
        puts stderr [exec tail -n 30 [file join $work flow.log]]
        error "the flow failed, see [file join $work flow.log]"
    }
    puts "seq_flow: flow done in [expr {[clock seconds] - $start}] s"

    set results [flow_var $make RESULTS_DIR]
    set reports [flow_var $make REPORTS_DIR]
    set logs [flow_var $make LOG_DIR]
    foreach name {6_final.odb 6_final.gds 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }

    # Time each corner alone
    set corner_logs {}
    foreach corner [flow_var $make CORNERS] {
        set libs [flow_var $make [string toupper $corner]_LIB_FILES]
        set script [file join $work sta_$corner.tcl]
        set log [file join $work sta_$corner.log]
        set channel [open $script w]
        puts -nonewline $channel [sta_script $libs [file join $results 6_final.odb] \
            [file join $results 6_final.spef] [file join $root flow bor_seq constraint.sdc]]
        close $channel
        if {[catch {exec openroad -no_init -exit -threads 1 $script >& $log}]} {
            puts stderr [exec tail -n 20 $log]
            error "OpenSTA failed at the $corner corner, see $log"
        }
        set text [read_report $log]
        puts [format "seq_flow: %s corner, worst setup %.4f ns, worst hold %.4f ns" $corner \
            [worst_slack $text max] [worst_slack $text min]]
        lappend corner_logs $text
    }

    # Read the figures
    set violations [route_violations [read_report [file join $logs 5_2_route.json]] \
        [read_report [file join $reports 5_route_drc.rpt]]]
    set slack [slacks [read_report [file join $logs 6_report.json]] $corner_logs]
    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.4f" [dict get $slack setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $slack hold]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seq_flow::main} message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
