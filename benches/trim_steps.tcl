# Trim steps from the trim deck

namespace eval trim_steps {
    variable codes {0 1 2 3 4 5 6 7}
}

# Read every trip_codeN line of a log into a dict of code to volts
proc trim_steps::read_trips {log_file} {
    variable codes
    if {![file readable $log_file]} {
        error "no readable log at $log_file"
    }
    set handle [open $log_file]
    set text [read $handle]
    close $handle

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set trips [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*trip_code} $line]} {
            continue
        }
        if {![regexp {^\s*trip_code(\d+)\s*=\s*(\S+)\s*$} $line -> code value]
                || ![regexp $number $value]} {
            error "garbled line: [string trim $line]"
        }
        scan $value %g value
        if {$code ni $codes} {
            error "no such trim code: [string trim $line]"
        }
        if {[dict exists $trips $code]} {
            error "trip_code$code given twice"
        }
        if {$value <= 0.0} {
            error "trip_code$code is not a trip: $value"
        }
        dict set trips $code $value
    }

    foreach code $codes {
        if {![dict exists $trips $code]} {
            error "trip_code$code missing from $log_file"
        }
    }
    return $trips
}

# Work out monotonicity and the smallest and largest step in mV
proc trim_steps::figures {trips} {
    variable codes
    set steps {}
    foreach code [lrange $codes 1 end] {
        set below [dict get $trips [expr {$code - 1}]]
        lappend steps [expr {([dict get $trips $code] - $below)*1000.0}]
    }

    # The trips rise with every code exactly when the smallest step is positive.
    set sorted [lsort -real $steps]
    return [dict create monotonic [expr {[lindex $sorted 0] > 0.0}] \
        step_min_mv [lindex $sorted 0] step_max_mv [lindex $sorted end]]
}

proc trim_steps::main {} {
    # Read the trips
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "trim_steps: SIGNOFF_DIR is not set"
        exit 1
    }
    set log_file [file join $::env(SIGNOFF_DIR) run.log]
    puts "trim_steps: reading $log_file"
    if {[catch {trim_steps::read_trips $log_file} trips]} {
        puts stderr "trim_steps: $trips"
        exit 1
    }

    # Print the figures
    set figures [trim_steps::figures $trips]
    puts "monotonic = [dict get $figures monotonic]"
    puts [format "step_min_mv = %.3f" [dict get $figures step_min_mv]]
    puts [format "step_max_mv = %.3f" [dict get $figures step_max_mv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim_steps::main
}
