# Collapse bench measurements

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_deck.tcl]

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base collapse_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch

set deck benches/collapse.sp
set shown {released_frac 2 assert_v 2 asserted 0 return_frac 3 release_edges 0 por_low_v 2}

# Run the deck on one stub and give its faults and figures
proc collapse {top {params {}}} {
    global deck shown
    set result [stub_deck::run $deck $top $params]
    return [list [stub_deck::faults $result collapse] {*}[stub_deck::figures $result $shown]]
}

# Known answers
tcltest::test known {dip to 0 V, 1 us rest, every event present} -body {
    collapse collapse_top_known.spice
} -result {{} 1.00 1.20 1 0.300 4 1.30}

tcltest::test shallow {dip to 0.9 V with a 20 us rest, window from the bottom} -body {
    collapse collapse_top_shallow.spice {floor_v 0.9 rest 20u}
} -result {{} 1.00 1.50 1 0.350 4 1.25}

tcltest::test fast {dip to 0 V on 0.3 us edges, the bottom and the window follow the edge time} -body {
    collapse collapse_top_fast.spice {fall 300n}
} -result {{} 1.00 1.20 1 0.250 4 0.90}

tcltest::test wave {the datasheet's waveform has time and four signals} -body {
    collapse collapse_top_known.spice
    set file [open [file join [tcltest::temporaryDirectory] collapse_collapse_top_known collapse_wave.txt]]
    gets $file line
    close $file
    llength $line
} -result 8

# Highest return bump in either order, ignoring bumps below 0.8 V and after the reference
tcltest::test bumps-first {larger bump first} -body {
    collapse collapse_top_bumps_first.spice
} -result {{} 1.00 1.20 1 0.400 4 1.30}

tcltest::test bumps-last {larger bump last} -body {
    collapse collapse_top_bumps_last.spice
} -result {{} 1.00 1.20 1 0.400 4 1.30}

# Release reference, the last of CMP, OK and POR_N
tcltest::test por-late {POR_N rising after CMP moves the reference to POR_N} -body {
    collapse collapse_top_por_late.spice
} -result {{} 1.00 1.20 1 0.350 3 1.30}

tcltest::test pg-late {an edge before PG rises reaches no flop and is not counted} -body {
    collapse collapse_top_pg_late.spice
} -result {{} 1.00 1.20 1 0.300 3 1.30}

tcltest::test ok-late {OK rising after CMP and POR_N moves the reference to OK} -body {
    collapse collapse_top_ok_late.spice
} -result {{} 1.00 1.20 1 0.350 3 1.30}

tcltest::test cmp-steady {CMP that never falls leaves the last POR_N rise as the reference} -body {
    collapse collapse_top_cmp_steady.spice
} -result {{} 1.00 1.20 1 0.150 4 1.30}

tcltest::test cmp-bounce {the last of two CMP rises is the reference} -body {
    collapse collapse_top_cmp_bounce.spice
} -result {{} 1.00 1.20 1 0.300 4 0.00}

# Assertion seen anywhere from the fall on
tcltest::test brief {RST_N low only on the way down is asserted} -body {
    collapse collapse_top_brief.spice
} -result {{} 1.00 1.20 1 1.000 0 0.00}

tcltest::test blip {a short dip to 1.5 V that nothing notices runs cleanly} -body {
    collapse collapse_top_blip.spice {floor_v 1.5 rest 0.3u}
} -result {{} 1.00 0.00 0 1.000 0 0.00}

# Missing events give the failing figures
tcltest::test no-release {neither CMP nor POR_N rises again} -body {
    collapse collapse_top_no_release.spice
} -result {{} 1.00 1.20 1 1.000 0 1.30}

tcltest::test held {reset never released before the fall} -body {
    collapse collapse_top_held.spice
} -result {{} 0.00 0.00 0 1.000 0 1.30}

tcltest::test no-assert {RST_N following VDD down to 0 V is no assertion} -body {
    collapse collapse_top_no_assert.spice
} -result {{} 1.00 0.00 1 1.000 4 1.30}

tcltest::test stuck {RST_N that stays low after the return counts no edges} -body {
    collapse collapse_top_stuck.spice
} -result {{} 1.00 1.20 1 0.000 0 1.30}

# Inputs that must fail
foreach {name top message} {
    old-ports collapse_top_old_ports.spice {*Too many parameters*}
    no-cmp collapse_top_no_cmp.spice {*xdut.cmp*}
    no-top collapse_top_absent.spice {*Could not find include file*}
} {
    tcltest::test $name "$top voids the run" -body {
        lindex [collapse $top] 0
    } -match glob -result $message
}

tcltest::test no-stub-line {a deck without the top's include is refused} -body {
    set folder [tcltest::makeDirectory plain]
    set path [file join $folder plain.sp]
    set file [open $path w]
    puts $file "plain\n.control\nset num_threads=1\n.endc\n.end"
    close $file
    stub_deck::copy $path collapse_top_known.spice {} $folder
} -returnCodes error -match glob -result {*does not include spice/bor_top.spice*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
