# Supply monitor bench measurements

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_deck.tcl]

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base por_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch

set deck benches/por.sp
set shown {por_rise_v 3 por_fall_v 3 por_hyst_mv 0 idd_na 0}

# Run the deck on one stub monitor and give its faults and figures
proc por {stub {params {}}} {
    global deck shown
    set result [stub_deck::run $deck $stub $params block]
    return [list [stub_deck::faults $result por] {*}[stub_deck::figures $result $shown]]
}

# Known answers
tcltest::test known {thresholds on both ramps and the monitor's own current} -body {
    por por_block_known.spice
} -result {{} 1.300 1.250 50 30}

tcltest::test supply {the ramp down is read from the level that the deck reached} -body {
    por por_block_known.spice {vdd 1.71}
} -result {{} 1.300 1.070 230 30}

# Last rise up, first fall down
tcltest::test bounce {a chatter below the threshold and a second fall are not taken} -body {
    por por_block_bounce.spice
} -result {{} 1.300 1.250 50 60}

# Missing events
tcltest::test no-rise {a monitor that never releases fails every figure} -body {
    por por_block_no_rise.spice
} -result {{} 0.000 0.000 0 1000}

tcltest::test no-fall {a monitor that never asserts on the way down gives no fall} -body {
    por por_block_no_fall.spice
} -result {{} 1.300 0.000 0 30}

# Missing or garbled input
tcltest::test no-monitor {a stub file without the monitor fails} -body {
    set faults [lindex [por por_block_no_monitor.spice] 0]
    expr {[llength $faults] > 0}
} -result 1

tcltest::test missing-stub {a stub file that does not exist fails} -body {
    set faults [lindex [por por_block_absent.spice] 0]
    expr {[llength $faults] > 0}
} -result 1

tcltest::test top-deck {a deck that includes the top level is refused} -body {
    stub_deck::copy_block benches/collapse.sp por_block_known.spice {} [tcltest::temporaryDirectory]
} -returnCodes error -match glob -result {*no block deck*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
