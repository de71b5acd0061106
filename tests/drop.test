# Drop bench measurements

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_deck.tcl]

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base drop_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch

set deck benches/drop.sp
set shown {released_frac 2 delay_us 3 cmp_fall_us 2 floor_end_v 2}

# Run the deck on one stub and give its faults and figures
proc drop {top {params {}}} {
    global deck shown
    set result [stub_deck::run $deck $top $params]
    return [list [stub_deck::faults $result drop] {*}[stub_deck::figures $result $shown]]
}

# Known answers, the stub's trip at 1.60 V
tcltest::test known {fall to 1.2 V, reset 1.146 us after VDD passes 1.55 V} -body {
    drop drop_top_known.spice
} -result {{} 1.00 1.146 -0.05 1.20}

tcltest::test below-trip {fall held 60 mV below the trip, at 1.54 V, still past 1.555 V} -body {
    drop drop_top_known.spice {below_trip 0.06}
} -result {{} 1.00 1.146 -0.05 1.54}

tcltest::test above-threshold {fall held 40 mV below the trip, at 1.56 V, never reaches 1.555 V} -body {
    drop drop_top_known.spice {below_trip 0.04}
} -result {{} 1.00 1000.000 -0.05 1.56}

# The floor follows the slow dip's trip, not a later fall of CMP
tcltest::test late-trip {CMP falls again at 1.58 V on the drop, the floor stays at 1.56 V} -body {
    drop drop_top_late_trip.spice {below_trip 0.04}
} -result {{} 1.00 1000.000 -0.03 1.56}

# Missing events give the failing figure
tcltest::test no-trip {CMP never falls on the slow dip} -body {
    drop drop_top_no_trip.spice {below_trip 0.06}
} -result {{} 1.00 1000.000 1000.00 1.44}

tcltest::test no-release {reset not released before the drop} -body {
    drop drop_top_no_release.spice {below_trip 0.06}
} -result {{} 0.00 1000.000 1000.00 1.54}

# Inputs that must fail
foreach {name top message} {
    old-ports drop_top_old_ports.spice {*Too many parameters*}
    no-top drop_top_absent.spice {*Could not find include file*}
} {
    tcltest::test $name "$top voids the run" -body {
        lindex [drop $top] 0
    } -match glob -result $message
}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
