# Droop bench measurements

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_deck.tcl]

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base droop_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch

set deck benches/droop.sp
set shown {released_frac 2 rst_min 2 por_min 2 hold_min 2}

# Run the deck on one stub and give its faults and figures
proc droop {top {params {}}} {
    global deck shown
    set result [stub_deck::run $deck $top $params]
    return [list [stub_deck::faults $result droop] {*}[stub_deck::figures $result $shown]]
}

# Known answers
tcltest::test known {droop to 1.66 V from the corner supply, a dip before the droop is ignored} -body {
    droop droop_top_known.spice
} -result {{} 1.00 0.95 0.90 0.90}

tcltest::test floor {a floor of 1.72 V lifts POR_N's lowest ratio} -body {
    droop droop_top_known.spice {floor_v 1.72}
} -result {{} 1.00 0.95 0.96 0.95}

# Lower of the two outputs in either order
tcltest::test rst-lower {RST_N lower than POR_N, late in the window} -body {
    droop droop_top_rst_lower.spice
} -result {{} 1.00 0.50 0.80 0.50}

tcltest::test por-lower {POR_N lower than RST_N, late in the window} -body {
    droop droop_top_por_lower.spice
} -result {{} 1.00 0.80 0.50 0.50}

# Starting level
tcltest::test start-high {a start at 1.98 V releases the stub that needs 1.9 V} -body {
    droop droop_top_high_only.spice {start_v 1.98}
} -result {{} 1.00 0.50 1.00 0.50}

tcltest::test start-high-shallow {a droop from 1.98 to 1.95 V stays above the stub's 1.9 V} -body {
    droop droop_top_high_only.spice {start_v 1.98 floor_v 1.95}
} -result {{} 1.00 1.00 1.00 1.00}

# Missing release gives the failing figure
tcltest::test no-release {reset not released before the droop} -body {
    droop droop_top_high_only.spice
} -result {{} 0.50 0.50 1.00 0.00}

# Inputs that must fail
foreach {name top message} {
    old-ports droop_top_old_ports.spice {*Too many parameters*}
    no-top droop_top_absent.spice {*Could not find include file*}
} {
    tcltest::test $name "$top voids the run" -body {
        lindex [droop $top] 0
    } -match glob -result $message
}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
