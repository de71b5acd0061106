# Trim step figures

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches trim_steps.tcl]
source $script

# Keep the runs' folders out of the project
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base trim_test_[pid]]
file mkdir $scratch
tcltest::configure -verbose {pass error} -tmpdir $scratch
catch {unset ::env(SIGNOFF_DIR)}

# Run the post script on one case as signoff does, returning its exit status and output
proc run_post {case} {
    global cases script
    set folder [tcltest::makeDirectory trim_run]
    file delete -force [file join $folder run.log]
    if {$case ne ""} {
        file copy -force [file join $cases $case] [file join $folder run.log]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

proc figures_of {case} {
    global cases
    return [trim_steps::figures [trim_steps::read_trips [file join $cases $case]]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# Known answer from the tt run
tcltest::test known-trips {every trip read from the tt log} -body {
    set trips [trim_steps::read_trips [file join $cases trim_known.log]]
    list [dict size $trips] [dict get $trips 0] [dict get $trips 4] [dict get $trips 7]
} -result {8 1.54322 1.6011 1.64745}

tcltest::test known-figures {steps of the tt log in mV} -body {
    set figures [figures_of trim_known.log]
    list [dict get $figures monotonic] \
        [near [dict get $figures step_min_mv] 14.07] \
        [near [dict get $figures step_max_mv] 15.74]
} -result {1 1 1}

tcltest::test known-output {post script prints exactly the three figures} -body {
    lassign [run_post trim_known.log] status output
    list $status [lrange [split $output \n] 1 end]
} -result {0 {{monotonic = 1} {step_min_mv = 14.070} {step_max_mv = 15.740}}}

# Smallest and largest step in either order
tcltest::test shrinking-steps {largest step first, smallest last} -body {
    set figures [figures_of trim_shrinking.log]
    list [dict get $figures monotonic] \
        [near [dict get $figures step_min_mv] 12.0] \
        [near [dict get $figures step_max_mv] 18.0]
} -result {1 1 1}

# Trips that do not rise
tcltest::test backstep {a falling step is negative and breaks monotonicity} -body {
    set figures [figures_of trim_backstep.log]
    list [dict get $figures monotonic] \
        [near [dict get $figures step_min_mv] -6.63] \
        [near [dict get $figures step_max_mv] 36.1]
} -result {0 1 1}

tcltest::test flat-step {two codes on one trip are not monotonic} -body {
    set figures [figures_of trim_flat.log]
    list [dict get $figures monotonic] [near [dict get $figures step_min_mv] 0.0]
} -result {0 1}

tcltest::test backstep-output {post script prints a negative step} -body {
    lassign [run_post trim_backstep.log] status output
    list $status [lrange [split $output \n] 1 end]
} -result {0 {{monotonic = 0} {step_min_mv = -6.630} {step_max_mv = 36.100}}}

# Logs that must fail
foreach {name case message} {
    missing-code trim_missing.log {trip_code5 missing*}
    duplicate-code trim_duplicate.log {trip_code2 given twice}
    garbled-value trim_garbled.log {garbled line: trip_code3 = 1.58a23}
    zero-trip trim_zero.log {trip_code6 is not a trip*}
} {
    tcltest::test $name-read "$case is refused" -body {
        trim_steps::read_trips [file join $cases $case]
    } -returnCodes error -match glob -result $message

    tcltest::test $name-output "$case gives no figure and a non-zero exit" -body {
        lassign [run_post $case] status output
        list $status [regexp -line {^\s*\w+\s*=} $output]
    } -result {1 0}
}

tcltest::test no-log {a folder without run.log fails} -body {
    lassign [run_post ""] status output
    list $status [regexp -line {^\s*\w+\s*=} $output]
} -result {1 0}

tcltest::test no-folder {SIGNOFF_DIR unset fails} -body {
    set status [catch {exec tclsh $script 2>@1} output]
    list $status [regexp -line {^\s*\w+\s*=} $output]
} -result {1 0}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
