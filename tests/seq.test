# Sequencer bench runner tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches seq.tcl]

# Make a scratch folder outside the project
set base /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set base $env(TMPDIR)
}
set scratch [file join $base seq_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc scratch_dir {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    return $dir
}

# Run the runner as signoff does
proc run_runner {name args} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [scratch_dir $name]
    set status [catch {exec tclsh [file join $::root benches seq.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}

proc figure_lines {output} {
    return [regexp -all -inline -line {^(?:failures|unknowns) = .*$} $output]
}

test seq-1.1 {real RTL passes with both figures zero} -body {
    puts "seq.test: runner on rtl/bor_seq.sv"
    lassign [run_runner real] status output
    list $status [figure_lines $output]
} -result {0 {{failures = 0} {unknowns = 0}}}

test seq-1.2 {three-edge fault gives failures} -body {
    puts "seq.test: runner on the three-edge fault"
    set copy [scratch_dir three_edges]
    file mkdir [file join $copy rtl]
    file copy -force [file join $root rtl bor_seq.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy -i [file join $root tests faults seq_three_edges.patch]
    set figures [seq::run [scratch_dir three_edges_run] [file join $copy rtl bor_seq.sv]]
    list [expr {[dict get $figures failures] > 0}] [dict get $figures unknowns]
} -result {1 0}

test seq-1.3 {undriven RDY gives unknowns} -body {
    puts "seq.test: runner on an RTL that never drives RDY"
    set figures [seq::run [scratch_dir undriven] [file join $cases seq_undriven.sv]]
    expr {[dict get $figures unknowns] > 0}
} -result 1

test seq-2.1 {compile error exits non-zero without figures} -body {
    puts "seq.test: runner on an RTL that does not compile"
    lassign [run_runner broken [file join $cases seq_broken.sv]] status output
    list $status [figure_lines $output]
} -result {1 {}}

test seq-2.2 {garbled figure fails the run} -body {
    seq::run [scratch_dir garbled] [file join $root rtl bor_seq.sv] \
        [file join $cases seq_garbled_tb.sv]
} -returnCodes error -result {garbled figure line: failures = none}

test seq-2.3 {missing figures fail the run} -body {
    seq::run [scratch_dir silent] [file join $root rtl bor_seq.sv] \
        [file join $cases seq_silent_tb.sv]
} -returnCodes error -result {no failures line in the bench output}

test seq-2.4 {simulator error fails the run despite its figures} -body {
    seq::run [scratch_dir crash] [file join $root rtl bor_seq.sv] \
        [file join $cases seq_crash_tb.sv]
} -returnCodes error -match glob -result {vvp exited with status 1*}

# Check the parser alone
test seq-3.1 {parse reads both figures} -body {
    seq::parse "bench ran\nfailures = 3\nunknowns = 0\n"
} -result {failures 3 unknowns 0}

test seq-3.2 {parse refuses a missing line} -body {
    seq::parse "failures = 0\n"
} -returnCodes error -result {no unknowns line in the bench output}

test seq-3.3 {parse refuses empty output} -body {
    seq::parse ""
} -returnCodes error -result {no failures line in the bench output}

test seq-3.4 {parse refuses garbled values} -body {
    lmap value {"" x 1.5 -1 "0 0" 0x1} {
        catch {seq::parse "failures = $value\nunknowns = 0\n"}
    }
} -result {1 1 1 1 1 1}

test seq-3.5 {parse refuses a repeated line} -body {
    seq::parse "failures = 0\nunknowns = 0\nfailures = 0\n"
} -returnCodes error -result {figure failures printed twice}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
