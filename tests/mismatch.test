# Mismatch summary of the trip bench

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts mismatch.tcl]
source $script
tcltest::configure -verbose {pass error}

proc summary_of {case} {
    global cases
    return [mismatch::summary [mismatch::read_run [file join $cases $case]]]
}

proc stats_of {case figure low high} {
    global cases
    set values {}
    foreach sample [mismatch::read_run [file join $cases $case]] {
        lappend values [dict get $sample $figure]
    }
    set stats [mismatch::statistics $values $low $high]
    return [list [format %.6f [dict get $stats mean]] [format %.6f [dict get $stats sigma]] \
        [dict get $stats min] [dict get $stats max] [dict get $stats below] [dict get $stats above]]
}

# Known answer
tcltest::test known-fall {falling trip of three samples, sample sigma} -body {
    stats_of mismatch_known vtrip_fall 1.55 1.65
} -result {1.600000 0.020000 1.58 1.62 0 0}

tcltest::test known-hysteresis {hysteresis of three samples} -body {
    stats_of mismatch_known hyst_mv 20 50
} -result {40.000000 10.000000 30.0 50.0 0 0}

tcltest::test known-table {summary rows in mV and V} -body {
    lrange [split [summary_of mismatch_known] \n] 2 end
} -result {{| vtrip_fall | 3 | 1.6000 V | 20.00 mV | 1.5800 V | 1.6200 V | 1.55 to 1.65 V | 0 | 0 |} {| vtrip_rise | 3 | 1.6400 V | 20.00 mV | 1.6200 V | 1.6600 V | at most 1.70 V | 0 | 0 |} {| hyst_mv | 3 | 40.00 mV | 10.00 mV | 30.00 mV | 50.00 mV | 20 to 50 mV | 0 | 0 |}}

tcltest::test only-last-value {the pass lines and the meas line are not the figure} -body {
    dict get [lindex [mismatch::read_run [file join $cases mismatch_known]] 0] vtrip_fall
} -result 1.6

# Counts on each side of the window
tcltest::test outliers-fall {one sample below and one above the falling window} -body {
    stats_of mismatch_outliers vtrip_fall 1.55 1.65
} -result {1.600000 0.060000 1.54 1.66 1 1}

tcltest::test outliers-rise {the rising trip has an upper limit only} -body {
    lrange [stats_of mismatch_outliers vtrip_rise {} 1.70] 4 5
} -result {0 1}

tcltest::test outliers-hysteresis {hysteresis on both sides} -body {
    lrange [stats_of mismatch_outliers hyst_mv 20 50] 2 5
} -result {19.5 50.5 1 1}

# Extremes whatever the order of the samples
tcltest::test reversed-order {same table with the samples numbered the other way} -body {
    expr {[summary_of mismatch_outliers] eq [summary_of mismatch_reversed]}
} -result 1

tcltest::test reversed-extremes {least and greatest of the reversed run} -body {
    lrange [stats_of mismatch_reversed vtrip_fall 1.55 1.65] 2 5
} -result {1.54 1.66 1 1}

# Bad input
tcltest::test missing-figure {a sample without its hysteresis fails} -body {
    summary_of mismatch_missing
} -returnCodes error -match glob -result {*/mismatch_missing/tt_sample_2/run.log: hyst_mv was not printed}

tcltest::test garbled-figure {a garbled value fails} -body {
    summary_of mismatch_garbled
} -returnCodes error -match glob -result {*/mismatch_garbled/tt_sample_2/run.log: vtrip_rise is not a number: 1.6x4}

tcltest::test no-samples {a run with no sample folders fails} -body {
    summary_of mismatch_empty
} -returnCodes error -match glob -result {no sample logs under *}

tcltest::test no-folder {a missing run folder fails} -body {
    summary_of mismatch_nowhere
} -returnCodes error -match glob -result {no sample logs under *}

tcltest::test one-sample {a sigma needs two samples} -body {
    mismatch::statistics {1.6} 1.55 1.65
} -returnCodes error -result {at least two samples are needed, got 1}

tcltest::test command-fails {the command exits non-zero on a bad run} -body {
    catch {exec tclsh $script [file join $cases mismatch_garbled] 2>@1} output
} -result 1

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
