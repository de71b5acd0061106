# Power-up bench measurements

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_deck.tcl]

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base powerup_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch

set deck benches/powerup.sp
set shown {vtrip_fall 2 rst_frac 3 por_rise_v 2 por_fall_v 2 por_hyst_mv 0 por_frac 3 release_edges 0}

# Run the deck on one stub and give its faults and figures
proc powerup {top {params {}}} {
    global deck shown
    set result [stub_deck::run $deck $top $params]
    return [list [stub_deck::faults $result powerup] {*}[stub_deck::figures $result $shown]]
}

# Known answers
tcltest::test known {1 V/ms ramp, every event present} -body {
    powerup powerup_top_known.spice
} -result {{} 1.60 0.250 1.30 1.25 50 0.200 4}

tcltest::test enable-low {EN low silences CMP and RST_N but not POR_N} -body {
    powerup powerup_top_known.spice {en_high 0}
} -result {{} 0.00 1.000 1.30 1.25 50 0.200 0}

tcltest::test fast {10 V/ms ramp and a release two edges after CMP} -body {
    powerup powerup_top_fast.spice {rate 10k}
} -result {{} 1.60 0.100 1.40 1.36 40 0.300 2}

# Highest bump in either order, ignoring bumps below 0.8 V and above each window's end
tcltest::test bumps-first {larger bumps first} -body {
    powerup powerup_top_bumps_first.spice
} -result {{} 1.60 0.400 1.30 1.25 50 0.350 4}

tcltest::test bumps-last {larger bumps last} -body {
    powerup powerup_top_bumps_last.spice
} -result {{} 1.60 0.400 1.30 1.25 50 0.350 4}

tcltest::test swapped {POR_N falling above its rise gives a negative hysteresis} -body {
    powerup powerup_top_swapped.spice
} -result {{} 1.60 0.250 1.25 1.30 -50 0.000 4}

tcltest::test por-bounce {the last of two POR_N rises counts, and the early one is seen} -body {
    powerup powerup_top_por_bounce.spice
} -result {{} 1.60 0.250 1.30 1.25 50 1.000 4}

# Release reference: the last of the CMP, OK and POR_N rises, or PG's rise where later
tcltest::test cmp-early {CMP up below 0.8 V leaves OK as the reference} -body {
    powerup powerup_top_cmp_early.spice
} -result {{} 1.60 0.000 1.30 1.25 50 0.000 4}

tcltest::test ok-early {OK up ahead of CMP leaves CMP as the reference} -body {
    powerup powerup_top_ok_early.spice
} -result {{} 1.60 0.000 1.30 1.25 50 0.000 4}

tcltest::test ok-late {OK up after CMP is the reference} -body {
    powerup powerup_top_ok_late.spice
} -result {{} 1.60 0.000 1.30 1.25 50 0.000 4}

tcltest::test pg-late {PG up after an edge starts the count} -body {
    powerup powerup_top_pg_late.spice
} -result {{} 1.60 0.000 1.30 1.25 50 0.000 3}

# Missing events give the failing figures
tcltest::test no-trip {CMP that never falls} -body {
    powerup powerup_top_no_trip.spice
} -result {{} 0.00 1.000 1.30 1.25 50 0.000 4}

tcltest::test no-por {POR_N that never rises} -body {
    powerup powerup_top_no_por.spice
} -result {{} 1.60 0.250 0.00 0.00 0 1.000 4}

tcltest::test no-por-fall {POR_N that never falls} -body {
    powerup powerup_top_no_por_fall.spice
} -result {{} 1.60 0.250 1.30 0.00 0 0.000 4}

tcltest::test no-release {RST_N that never rises} -body {
    powerup powerup_top_no_release.spice
} -result {{} 1.60 0.250 1.30 1.25 50 0.000 0}

# Inputs that must fail
foreach {name top message} {
    old-ports powerup_top_old_ports.spice {*Too many parameters*}
    no-cmp powerup_top_no_cmp.spice {*xdut.cmp*}
    no-top powerup_top_absent.spice {*Could not find include file*}
} {
    tcltest::test $name "$top voids the run" -body {
        lindex [powerup $top] 0
    } -match glob -result $message
}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
