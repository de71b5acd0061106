# Bench decks on a stub top

namespace eval stub_deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

# Read a deck from the project
proc stub_deck::read_deck {deck} {
    variable root
    set file [open [file join $root $deck]]
    set text [read $file]
    close $file
    return $text
}

# Copy a deck with a stub top in place of the macro, a stub buffer and the corner's supply.
# Parameters are appended after the deck as signoff does, so the last .param wins.
proc stub_deck::copy {deck top params folder} {
    variable root
    variable cases
    set text [read_deck $deck]

    set lines {}
    set stubbed 0
    foreach line [split $text \n] {
        switch -regexp -- $line {
            {^\.include\s+spice/bor_top\.spice\s*$} {
                lappend lines ".include [file join $cases $top]"
                incr stubbed
            }
            {^\.include\s+benches/} {
                lappend lines ".include [file join $root [lindex $line 1]]"
            }
            {^\.end\s*$} {}
            default {
                lappend lines $line
            }
        }
    }
    if {$stubbed != 1} {
        error "$deck does not include spice/bor_top.spice exactly once"
    }
    if {![regexp -line {^set num_threads=1$} $text]} {
        error "$deck does not set num_threads=1"
    }

    lappend lines ".include [file join $cases hd_buf_4_stub.spice]"
    return [write $deck $lines $params $folder]
}

# Write a stubbed deck with the corner's supply and the parameters after it, as signoff does.
proc stub_deck::write {deck lines params folder} {
    lappend lines ".param vdd=1.8"
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    set path [file join $folder [file rootname [file tail $deck]]_stub.sp]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# Copy a block deck, which lists its cells by name, with the stub cells ahead of its first line.
proc stub_deck::copy_block {deck stub params folder} {
    variable cases
    set text [read_deck $deck]
    if {[regexp -line {^\.include\s+spice/bor_top\.spice\s*$} $text]} {
        error "$deck includes the top level, so it is no block deck"
    }
    if {![regexp -line {^set num_threads=1$} $text]} {
        error "$deck does not set num_threads=1"
    }

    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\.end\s*$} $line]} {
            lappend body $line
        }
    }
    set lines [list [lindex $lines 0] ".include [file join $cases $stub]" \
        ".include [file join $cases hd_buf_4_stub.spice]" {*}$body]
    return [write $deck $lines $params $folder]
}

# Names that the bench's entry in signoff/bor.toml lets fail
proc stub_deck::may_fail {bench} {
    variable root
    set file [open [file join $root signoff bor.toml]]
    set text [read $file]
    close $file
    set pattern [format {\[\[bench\]\]\s*\nname = "%s"\n(?:[^\[]*\n)*?may_fail = \[([^\]]*)\]} $bench]
    if {![regexp $pattern $text -> names]} {
        error "no may_fail list for bench $bench in signoff/bor.toml"
    }
    return [regsub -all {[",]} $names " "]
}

# Run the deck in a folder of its own and read what signoff would read
# A block deck (kind block) gets stub cells instead of a stub top.
proc stub_deck::run {deck top {params {}} {kind top}} {
    set name [file rootname [file tail $deck]]
    set folder [tcltest::makeDirectory ${name}_[file rootname $top]]
    if {$kind eq "block"} {
        set path [copy_block $deck $top $params $folder]
    } else {
        set path [copy $deck $top $params $folder]
    }
    puts "  ngspice $name on $top $params"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $here

    # the last value of every 'name = number' line
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> key value]} {
            dict set figures $key $value
        }
    }

    # measures that found nothing, and every error or warning, a few more than signoff refuses
    set failed {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp -nocase {error: measure\s+(\S+)} $line -> key]
                || [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!} $line -> key]} {
            if {$key ni $failed} {
                lappend failed $key
            }
        } elseif {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|^\s*Warning|Too (few|many) parameters|Could not find include file|no such vector|Can't evaluate} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create status $status figures $figures failed $failed errors $errors log $log]
}

# Empty when the run is one that signoff would accept for the bench
proc stub_deck::faults {result bench} {
    set faults {}
    if {[dict get $result status] != 0} {
        lappend faults "ngspice exit status"
    }
    foreach line [dict get $result errors] {
        lappend faults $line
    }
    set allowed [may_fail $bench]
    foreach key [dict get $result failed] {
        if {$key ni $allowed} {
            lappend faults "measure $key failed and is not in may_fail"
        }
    }
    return $faults
}

# The named figures, each rounded to the given number of decimals
proc stub_deck::figures {result spec} {
    set values {}
    foreach {key decimals} $spec {
        if {![dict exists $result figures $key]} {
            lappend values missing
            continue
        }
        set value [dict get $result figures $key]
        if {![string is double -strict $value]} {
            lappend values garbled
            continue
        }
        set rounded [format %.${decimals}f $value]
        if {$rounded == 0} {
            set rounded [format %.${decimals}f 0]
        }
        lappend values $rounded
    }
    return $values
}
