# Sequencer logic bench

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {failures unknowns}
}

# Pick the work folder
proc seq::given_dir {} {
    return [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
}

proc seq::work_dir {} {
    if {[seq::given_dir]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
            set base $::env(TMPDIR)
        }
        set dir [file join $base seq_[pid]_[clock milliseconds]]
    }
    file mkdir $dir
    return [file normalize $dir]
}

# Run a tool and return its output, failing on any non-zero exit
proc seq::execute {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            if {$status == 124 && [lindex $args 0] eq "timeout"} {
                error "$what timed out\n$output"
            }
            error "$what exited with status $status\n$output"
        }
        error "$what could not run: $output"
    }
    return $output
}

# Compile and simulate
proc seq::simulate {dir rtl {bench ""}} {
    variable root
    if {$bench eq ""} {
        set bench [file join $root benches seq_tb.sv]
    }
    foreach source [list $bench $rtl] {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }
    set image [file join $dir seq.vvp]
    file delete $image

    puts "seq: compiling [file tail $bench] and [file tail $rtl] into $dir"
    set log [seq::execute iverilog iverilog -g2012 -Wall -Wno-timescale -s seq_tb \
        -o $image $bench $rtl]
    if {$log ne ""} {
        puts $log
    }

    # Bound the wall time because a faulty RTL can loop without advancing time.
    set command [list vvp -n $image]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout 600 {*}$command]
    }
    puts "seq: running vvp"
    set output [seq::execute vvp {*}$command]

    set handle [open [file join $dir seq.log] w]
    puts $handle $output
    close $handle
    return $output
}

# Read the two figures, refusing a missing, repeated or garbled line
proc seq::parse {text} {
    variable figures
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(failures|unknowns)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp {^[0-9]+$} $value]} {
            error "garbled figure line: $line"
        }
        if {[dict exists $values $name]} {
            error "figure $name printed twice"
        }
        dict set values $name [scan $value %lld]
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "no $name line in the bench output"
        }
    }
    return $values
}

# Relay the bench, then give the figures
proc seq::run {dir rtl {bench ""}} {
    set output [seq::simulate $dir $rtl $bench]
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^\s*(failures|unknowns)\s*=} $line]} {
            puts $line
        }
    }
    variable figures
    set values [seq::parse $output]
    foreach name $figures {
        puts "$name = [dict get $values $name]"
    }
    return $values
}

proc seq::main {argv} {
    variable root
    set rtl [file join $root rtl bor_seq.sv]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/seq.tcl ?RTL?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set rtl [file normalize [lindex $argv 0]]
    }
    set dir [seq::work_dir]
    set status [catch {seq::run $dir $rtl} message]
    if {![seq::given_dir]} {
        file delete -force $dir
    }
    if {$status} {
        puts stderr "seq: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq::main $argv
}
