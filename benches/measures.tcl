# Figures printed by ngspice runs

# Read "name = value" lines. ngspice prints each pass's measure and the deck echoes the final
# value last, so the last line of a name counts. Every name must appear, always with a decimal
# number: nan, inf and hexadecimal, which Tcl would read as doubles, fail like any other text.
proc measures {text names} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![regexp $number $value]} {error "$name is not a number: $value"}
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {error "$name was not printed"}
    }
    return $found
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
