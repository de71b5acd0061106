# Mismatch summary of the trip bench

source [file join [file dirname [info script]] .. benches measures.tcl]

namespace eval mismatch {
    # figure, unit scale for printing, lower and upper window (empty for none)
    variable figures {
        vtrip_fall V  1.55 1.65
        vtrip_rise V  {}   1.70
        hyst_mv    mV 20   50
    }
}

# Read the last value of each figure from one sample's log
proc mismatch::read_sample {log_file} {
    variable figures
    if {![file readable $log_file]} {
        error "no readable log at $log_file"
    }
    set names {}
    foreach {name unit low high} $figures {
        lappend names $name
    }
    if {[catch {measures [read_text $log_file] $names} values]} {
        error "$log_file: $values"
    }
    return [dict map {name value} $values {expr {double($value)}}]
}

# Read every sample folder of a run, in the order of their sample numbers
proc mismatch::read_run {folder} {
    set logs [glob -nocomplain -directory $folder -- *_sample_*/run.log]
    if {[llength $logs] == 0} {
        error "no sample logs under $folder"
    }
    set numbered {}
    foreach log $logs {
        if {![regexp {_sample_(\d+)$} [file tail [file dirname $log]] -> index]} {
            error "unexpected sample folder [file dirname $log]"
        }
        lappend numbered [list $index $log]
    }
    set samples {}
    foreach pair [lsort -integer -index 0 $numbered] {
        lappend samples [mismatch::read_sample [lindex $pair 1]]
    }
    return $samples
}

# Mean, sample sigma, extremes and counts below and above the window of one figure
proc mismatch::statistics {values low high} {
    set count [llength $values]
    if {$count < 2} {
        error "at least two samples are needed, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    set below 0
    set above 0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
        if {$low ne "" && $value < $low} {incr below}
        if {$high ne "" && $value > $high} {incr above}
    }
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [lindex $sorted 0] max [lindex $sorted end] below $below above $above]
}

# Table of every figure of a run
proc mismatch::summary {samples} {
    variable figures
    set lines [list "| figure | samples | mean | sigma | least | greatest | window | below | above |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach {name unit low high} $figures {
        set values {}
        foreach sample $samples {
            lappend values [dict get $sample $name]
        }
        set stats [mismatch::statistics $values $low $high]
        set scale [expr {$unit eq "V" ? 1000.0 : 1.0}]
        set value [expr {$unit eq "V" ? "%.4f V" : "%.2f mV"}]
        set window [expr {$low eq "" ? "at most $high $unit" : "$low to $high $unit"}]
        lappend lines [format "| %s | %d | $value | %.2f mV | $value | $value | %s | %d | %d |" \
            $name [dict get $stats count] [dict get $stats mean] \
            [expr {[dict get $stats sigma] * $scale}] [dict get $stats min] \
            [dict get $stats max] $window [dict get $stats below] [dict get $stats above]]
    }
    return [join $lines \n]
}

proc mismatch::main {folder} {
    puts stderr "mismatch: reading the samples under $folder"
    if {[catch {mismatch::read_run $folder} samples]} {
        puts stderr "mismatch: $samples"
        exit 1
    }
    puts stderr "mismatch: [llength $samples] samples"
    puts [mismatch::summary $samples]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/mismatch.tcl RUN_FOLDER"
        exit 2
    }
    mismatch::main [lindex $argv 0]
}
