# Model bench parameter extraction

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# measures
test measures-last {the deck's final echo wins over each pass's measure} -body {
    set values [measures [read_case model_core.log] {rise_v fall_v}]
    list [dict get $values rise_v] [dict get $values fall_v]
} -result {0.404004 0.395984}

test measures-missing {a name that was never printed fails} -body {
    measures [read_case model_core.log] {rise_v fall_v tau}
} -returnCodes error -match glob -result {tau was not printed}

test measures-garbled {a value that is not a number fails} -body {
    measures [read_case model_core_garbled.log] {rise_v fall_v}
} -returnCodes error -match glob -result {fall_v is not a number*}

test measures-not-decimal {nan, inf and hexadecimal values fail, though Tcl reads them as doubles} -body {
    set failed {}
    foreach value {nan -inf 0x10} {
        if {[catch {measures "tau = $value\n" {tau}} message]} {lappend failed $message}
    }
    set failed
} -result {{tau is not a number: nan} {tau is not a number: -inf} {tau is not a number: 0x10}}

test measures-decimal {signed, dotted and exponent forms are read} -body {
    dict get [measures "a = -6.095e-03\nb = .5\nc = 1000\n" {a b c}] a
} -result {-6.095e-03}

test measures-empty {an empty log fails} -body {
    measures "" {trip_fall}
} -returnCodes error -match glob -result {trip_fall was not printed}

# divider
test divider-known {k at code 4, step from codes 3 and 5} -body {
    set params [divider_params {ratio_code3 0.2499 ratio_code4 0.2475 ratio_code5 0.2453}]
    list [near [dict get $params k] 0.2475 1e-9] [near [dict get $params kstep] 0.0023 1e-9]
} -result {1 1}

test divider-order {ratios that rise with the code fail} -body {
    divider_params {ratio_code3 0.2453 ratio_code4 0.2475 ratio_code5 0.2499}
} -returnCodes error -match glob -result {divider ratios do not fall*}

# core
test core-known {offset from the mid-point and hysteresis from the span} -body {
    set params [core_params {rise_v 0.406 fall_v 0.398} 0.4]
    list [near [dict get $params vos] 0.002 1e-9] [near [dict get $params vhyst] 0.008 1e-9]
} -result {1 1}

test core-negative-offset {a mid-point below INN gives a negative offset} -body {
    set params [core_params {rise_v 0.401 fall_v 0.393} 0.4]
    near [dict get $params vos] -0.003 1e-9
} -result 1

test core-swapped {a rising trip below the falling one fails} -body {
    core_params {rise_v 0.396 fall_v 0.404} 0.4
} -returnCodes error -match glob -result {rising trip*}

test core-missing {a bench that found no trip fails} -body {
    core_params {rise_v 0 fall_v 0.396} 0.4
} -returnCodes error -match glob -result {*no trip*}

# delay
test delay-known {tau is the half-way delay over ln 2} -body {
    set params [delay_param {high_before 1 t_input 40e-6 t_output 42.0794415e-6}]
    near [dict get $params tau] 3e-6 1e-12
} -result 1

test delay-order {an output edge before the input step fails} -body {
    delay_param {high_before 1 t_input 40e-6 t_output 39e-6}
} -returnCodes error -match glob -result {no output edge*}

test delay-start {an output that was not high before the step fails} -body {
    delay_param {high_before 0.2 t_input 40e-6 t_output 42e-6}
} -returnCodes error -match glob -result {*not high*}

# monitor
test monitor-known {rising threshold and hysteresis from the two thresholds} -body {
    set params [monitor_params {por_rise_v 1.312 por_fall_v 1.268}]
    list [near [dict get $params vpor] 1.312 1e-9] [near [dict get $params vporhyst] 0.044 1e-9]
} -result {1 1}

test monitor-swapped {a falling threshold above the rising one fails} -body {
    monitor_params {por_rise_v 1.268 por_fall_v 1.312}
} -returnCodes error -match glob -result {*not above*}

test monitor-missing {a threshold that was not found fails} -body {
    monitor_params {por_rise_v 0 por_fall_v 1.268}
} -returnCodes error -match glob -result {*no threshold*}

# trip error
test error-sign {model less transistors, in mV} -body {
    list [format %.3f [trip_error 1.6003 1.6011]] [format %.3f [trip_error 1.6011 1.6003]]
} -result {-0.800 0.800}

test error-missing {a trip that was not found fails} -body {
    trip_error 0 1.6011
} -returnCodes error -match glob -result {*not found*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
