# ============================================================================
# trim.test  Trim bench figures, model evaluation and skew case
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [file join [file dirname [info script]] .. build tests trim]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Trimmed and hot records
# ----------------------------------------------------------------------------

# IMD2 of 20 uV at 5 MHz and 10 uV at 35 MHz on a 35 mV tone, a fifth-order
# phasor of 15 uV at 5 MHz, a gain of 4 at both IFs and 25 mV of IF offset.
# The first tone comes out at 50 MHz with a gain of 4 at 27 C and of 2 at
# 125 C.
set fifth [synthetic::phasor 15e-6 60]
set sample [dict create gain {5e6 4.0 35e6 4.0} imd2 [dict create fifth $fifth]]

proc write_records {folder fifth_amplitude} {
    set rf {{0.035 2.450e9 0}}
    set imd2 [list {0.025 0 0} {20e-6 5e6 30} [list $fifth_amplitude 5e6 60] {10e-6 35e6 -45}]
    synthetic::write [file join $folder trimmed.txt] \
        [synthetic::record 20e-12 250e-9 [dict create vrf $rf vif [concat $imd2 {{0.14 50e6 0}}]]]
    synthetic::write [file join $folder hot.txt] \
        [synthetic::record 20e-12 250e-9 [dict create vrf $rf vif [concat $imd2 {{0.07 50e6 0}}]]]
}

proc figures_of {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

# post::print writes to stdout; the tests read its lines from a capture
proc capture {body} {
    rename ::puts ::puts_saved
    set ::captured {}
    proc ::puts {args} {
        if {[llength $args] == 1} { append ::captured [lindex $args 0] "\n" } else { ::puts_saved {*}$args }
    }
    set code [catch {uplevel 1 $body} message]
    rename ::puts {}
    rename ::puts_saved ::puts
    if {$code} { error $message }
    return [figures_of $::captured]
}

test trimmed-fifth-removed {the mid-code fifth-order phasor leaves the 5 MHz bin} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    list [synthetic::near [dict get $figures iip2_5mhz_dbm] [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 20e-6)}] 0.05] \
        [synthetic::near [dict get $figures iip2_35mhz_dbm] [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 10e-6)}] 0.05] \
        [synthetic::near [dict get $figures iip2_dbm] [dict get $figures iip2_5mhz_dbm] 1e-9]
} -cleanup {
    set post::folder {}
} -result {1 1 1}

test trimmed-fifth-moved {a fifth-order product that moved with the code shows in the figure} -setup {
    write_records $scratch 30e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    expr {[dict get $figures iip2_5mhz_dbm] < [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 20e-6)}] - 3.0}
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-offset {the IF offset is the mean of the window, in mV} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    synthetic::near [dict get $figures if_offset_mv] 25.0 1e-3
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-hot-own-gain {the hot figure scales the gain by its own tone and keeps the fifth} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    set bin [spectrum::magnitude [spectrum::add [synthetic::phasor 20e-6 30] [synthetic::phasor 15e-6 60]]]
    synthetic::near [dict get $figures iip2_hot_5mhz_dbm] [expr {-25.0 + 20.0 * log10(2.0 * 0.035 / $bin)}] 0.05
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-missing {a missing hot record fails} -setup {
    write_records $scratch 15e-6
    file delete [file join $scratch hot.txt]
    set post::folder $scratch
} -body {
    capture {trim::trimmed_figures $sample}
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*hot.txt*}

# ----------------------------------------------------------------------------
# Model in Tcl against the search in Icarus
# ----------------------------------------------------------------------------

proc coefficients_of {path} {
    set channel [open $path r]
    set values [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[llength $line] == 2} { dict set values {*}$line }
    }
    close $channel
    set result [dict create input_dbm [dict get $values input_dbm] input_v [dict get $values input_v]]
    foreach label {f5 f35} frequency {5e6 35e6} {
        set terms [dict create gain [dict get $values ${label}_gain]]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            dict set terms $name [list [dict get $values ${label}_${name}_re] [dict get $values ${label}_${name}_im]]
        }
        dict set result frequency $frequency $terms
    }
    return $result
}

test predicted-matches-search {the Tcl model gives the search's IIP2 at its code} -body {
    set path [file join $cases search_optimum.txt]
    set found [search::run $path 0 [file join $scratch model]]
    set predicted [trim::predicted [coefficients_of $path] [dict filter $found key g r cp cn]]
    list [synthetic::near [dict get $predicted 5e6] [dict get $found iip2_5mhz_dbm] 1e-3] \
        [synthetic::near [dict get $predicted 35e6] [dict get $found iip2_35mhz_dbm] 1e-3]
} -result {1 1}

test predicted-code-moves {another code predicts another IIP2} -body {
    set coefficients [coefficients_of [file join $cases search_optimum.txt]]
    set best [trim::predicted $coefficients {g 41 r 17 cp 3 cn 0}]
    set other [trim::predicted $coefficients {g 44 r 17 cp 3 cn 0}]
    expr {[dict get $other 35e6] < [dict get $best 35e6] - 3.0}
} -result 1

# ----------------------------------------------------------------------------
# AC records
# ----------------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test ac-single-point {an AC record of one point gives its values} -setup {
    write_text [file join $scratch tail.txt] " frequency z_re z_im g_tail\n 1.0e+07 5.46e+01 -3.1e-01 1.28e-03\n"
    set post::folder $scratch
} -body {
    trim::ac_value tail.txt 10e6 {z_re z_im g_tail}
} -cleanup {
    set post::folder {}
} -result {5.46e+01 -3.1e-01 1.28e-03}

test ac-other-point {the point asked for is taken, not the first} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n 3.5e7 1004 -389\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 35e6
} -cleanup {
    set post::folder {}
} -result {1004 -389}

test ac-missing-point {a frequency the record lacks fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 35e6
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*no point at 35e6 Hz*}

test ac-garbled {a short line fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 5e6
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*garbled line*}

# ----------------------------------------------------------------------------
# Skew case and netlist
# ----------------------------------------------------------------------------

test skew-case-read {the product's skew case gives its three values} -body {
    dict keys [trim::read_skew]
} -result {capacitance_f load_ohm load_change}

test skew-case-missing-value {a skew case without the load change fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    set channel [open $trim::skew_case w]
    puts $channel "capacitance_f 40e-15\nload_ohm 1740"
    close $channel
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*no load_change*}

test skew-case-garbled {a skew value with a unit suffix fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    set channel [open $trim::skew_case w]
    puts $channel "capacitance_f 40f\nload_ohm 1740\nload_change 0.005"
    close $channel
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*not a name and a number*}

test top-body-ammeters {the opened core feeds the quad through the ammeters, with wiring estimates} -body {
    set body [trim::top_body]
    list [regexp -line {^Xgm\s+rf_p rf_n ibias gm_p gm_n tail } $body] [regexp -line {^Vpairp gm_p d_p 0$} $body] \
        [regexp -line {^Xquad\s+d_p d_n } $body] [regexp -all -line {^Cwire_} $body] [regexp -line {^Xcore\s} $body]
} -result {1 1 1 5 0}

cleanupTests
