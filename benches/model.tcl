# Model bench

source [file join [file dirname [info script]] measures.tcl]

# Take k at code 4 and the ratio's fall per code from codes 3 and 5.
proc divider_params {values} {
    dict with values {
        if {!($ratio_code3 > $ratio_code4 && $ratio_code4 > $ratio_code5 && $ratio_code5 > 0)} {
            error "divider ratios do not fall with the code: $ratio_code3 $ratio_code4 $ratio_code5"
        }
        return [dict create k $ratio_code4 kstep [expr {($ratio_code3 - $ratio_code5) / 2.0}]]
    }
}

# Refer the core's static trips to its input: offset from INN and hysteresis.
proc core_params {values vinn} {
    dict with values {
        if {$rise_v <= 0 || $fall_v <= 0} {error "the core bench found no trip"}
        if {$rise_v <= $fall_v} {error "rising trip $rise_v V is not above falling trip $fall_v V"}
        return [dict create vos [expr {($rise_v + $fall_v) / 2.0 - $vinn}] vhyst [expr {$rise_v - $fall_v}]]
    }
}

# A saturated decision crosses half way after tau ln 2.
proc delay_param {values} {
    dict with values {
        if {$high_before < 0.9} {error "the core's output was not high before the step"}
        if {$t_input <= 0 || $t_output <= $t_input} {error "no output edge after the input step"}
        return [dict create tau [expr {($t_output - $t_input) / log(2.0)}]]
    }
}

# Take the monitor's rising threshold and its hysteresis from its own ramp.
proc monitor_params {values} {
    dict with values {
        if {$por_rise_v <= 0 || $por_fall_v <= 0} {error "the monitor bench found no threshold"}
        if {$por_rise_v <= $por_fall_v} {
            error "monitor's rising threshold $por_rise_v V is not above its falling one $por_fall_v V"
        }
        return [dict create vpor $por_rise_v vporhyst [expr {$por_rise_v - $por_fall_v}]]
    }
}

# Model's falling trip less the transistors', in mV.
proc trip_error {model transistors} {
    if {$model <= 0 || $transistors <= 0} {error "a falling trip was not found"}
    return [expr {($model - $transistors) * 1000.0}]
}

proc write_text {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# Write a deck from a template: its title, the given lines, then the rest.
proc write_deck {template path lines} {
    set text [split [read_text $template] \n]
    write_text $path [join [list [lindex $text 0] {*}$lines {*}[lrange $text 1 end]] \n]
}

proc run_deck {dir deck} {
    puts "ngspice $deck"
    set code [catch {exec sh -c "cd '$dir' && ngspice -b '$deck'" 2>@1} output]
    set log [file rootname [file join $dir $deck]].log
    write_text $log $output
    if {$code || [regexp -line {^Error|^ERROR|simulation\(s\) aborted|doAnalyses: } $output]} {
        error "ngspice failed on $deck (see $log)"
    }
    return $output
}

# Copy the corner's header with the supply set to vdd.
proc header_at {source path vdd} {
    set text [read_text $source]
    if {![regsub -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]} {
        error "no .param vdd line in $source"
    }
    write_text $path $text
}

proc main {} {
    global env
    set root [pwd]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {error "$name is not set"}
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join [pwd] build model]
    }
    file mkdir $dir
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vinn 0.4

    # compile the model and set ngspice up as signoff runs it
    puts "openvaf model/bor.va"
    if {[catch {exec openvaf [file join $root model bor.va] -o [file join $dir bor.osdi] 2>@1} output]} {
        error "openvaf failed: $output"
    }
    write_text [file join $dir .spiceinit] [join [list "set num_threads=1" "set ng_nomodcheck" \
        "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" "osdi [file join $dir bor.osdi]"] \n]

    # divider near the trip
    write_deck [file join $root benches model divider.sp] [file join $dir divider.sp] \
        [list ".include $header" ".include $netlist"]
    set divider [divider_params [measures [run_deck $dir divider.sp] {ratio_code3 ratio_code4 ratio_code5}]]
    set vblock [format %.4f [expr {$vinn / [dict get $divider k]}]]

    # core at the supply where the macro trips
    header_at $header [file join $dir header_block.spice] $vblock
    write_deck [file join $root benches core.sp] [file join $dir core.sp] \
        [list ".include [file join $dir header_block.spice]" ".include $netlist"]
    set core [core_params [measures [run_deck $dir core.sp] {rise_v fall_v}] $vinn]
    set vfall [expr {$vinn + [dict get $core vos] - [dict get $core vhyst] / 2.0}]
    write_deck [file join $root benches model delay.sp] [file join $dir delay.sp] \
        [list ".include [file join $dir header_block.spice]" ".include $netlist" ".param vfall=$vfall"]
    set delay [delay_param [measures [run_deck $dir delay.sp] {high_before t_input t_output}]]

    # monitor on its own ramp at the corner
    write_deck [file join $root benches por.sp] [file join $dir por.sp] \
        [list ".include $header" ".include $netlist"]
    set monitor [monitor_params [measures [run_deck $dir por.sp] {por_rise_v por_fall_v}]]

    # model and transistors through the same trip deck
    set params [dict merge $divider $core $delay $monitor]
    set card "bormodel bor"
    dict for {name value} $params {append card " $name=$value"}
    write_deck [file join $root benches model trip.sp] [file join $dir trip_model.sp] \
        [list ".include $header" ".model $card" "nmodel vdd 0 en trim2 trim1 trim0 vref cmp ok pg por_n bormodel"]
    set model [measures [run_deck $dir trip_model.sp] {trip_fall trip_rise}]
    write_deck [file join $root benches model trip.sp] [file join $dir trip_macro.sp] \
        [list ".include $header" ".include $netlist" ".include [file join $root spice bor_top.spice]" \
            "xtop vdd 0 en trim2 trim1 trim0 vref 0 rst_n por_n bor_top" "bcmp cmp 0 v = v(xtop.cmp)"]
    set macro [measures [run_deck $dir trip_macro.sp] {trip_fall}]

    # figures
    dict with params {
        puts [format "k = %.6f" $k]
        puts [format "kstep = %.6f" $kstep]
        puts [format "vos_mv = %.3f" [expr {$vos * 1000}]]
        puts [format "vhyst_mv = %.3f" [expr {$vhyst * 1000}]]
        puts [format "tau_us = %.4f" [expr {$tau * 1e6}]]
        puts [format "vpor_v = %.4f" $vpor]
        puts [format "vporhyst_mv = %.2f" [expr {$vporhyst * 1000}]]
    }
    set model_fall [dict get $model trip_fall]
    puts [format "model_trip_v = %.5f" $model_fall]
    puts [format "model_hyst_mv = %.3f" [expr {([dict get $model trip_rise] - $model_fall) * 1000}]]
    puts [format "macro_trip_v = %.5f" [dict get $macro trip_fall]]
    puts [format "trip_error_mv = %.3f" [trip_error $model_fall [dict get $macro trip_fall]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
