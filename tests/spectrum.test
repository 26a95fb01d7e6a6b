# ============================================================================
# spectrum.test  Record reading and DFT tones
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

test tone-amplitude-phase {a 10 MHz cosine reads back its amplitude and phase} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.3 10e6 40}}}]
    set phasor [spectrum::tone $record out 10e6]
    list [synthetic::near [spectrum::magnitude $phasor] 0.3 1e-9] \
         [synthetic::near [spectrum::phase_deg $phasor] 40.0 1e-6]
} -result {1 1}

test tone-sine-sign {a sine is a cosine 90 degrees late} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.1 35e6 -90}}}]
    expr {round([spectrum::phase_deg [spectrum::tone $record out 35e6]])}
} -result -90

test tone-no-leakage {neighbouring grid tones do not leak into each other} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.2 10e6 0} {0.001 15e6 30} {0.05 20e6 0}}}]
    list [synthetic::near [spectrum::magnitude [spectrum::tone $record out 15e6]] 0.001 1e-9] \
         [synthetic::near [spectrum::magnitude [spectrum::tone $record out 5e6]] 0.0 1e-9]
} -result {1 1}

test tone-rf-bin {a 2.41 GHz tone at 10 ps steps reads exactly} -body {
    set record [synthetic::record 10e-12 250e-9 {rf {{0.01 2.41e9 0} {0.01 2.415e9 0}}}]
    synthetic::near [spectrum::magnitude [spectrum::tone $record rf 2.41e9]] 0.01 1e-9
} -result 1

test tone-window-after-settling {what happens before 50 ns is outside the window} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.02 5e6 0}}} 1.0]
    synthetic::near [spectrum::magnitude [spectrum::tone $record out 5e6]] 0.02 1e-9
} -result 1

test tone-dc {the DC bin is the mean, not twice it} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.5 0 0}}}]
    synthetic::near [lindex [spectrum::tone $record out 0] 0] 0.5 1e-12
} -result 1

test tone-off-grid {a tone off the 5 MHz grid is refused} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.3 10e6 0}}}]
    spectrum::tone $record out 12.5e6
} -returnCodes error -match glob -result {*not on the grid*}

test tone-outside {a window past the end of the record is refused} -body {
    set record [synthetic::record 50e-12 200e-9 {out {{0.3 10e6 0}}}]
    spectrum::tone $record out 10e6
} -returnCodes error -match glob -result {*outside the record*}

test tone-uneven {an unevenly sampled record is refused} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.3 10e6 0}}}]
    set time [dict get $record time]
    lset time 2500 [expr {[lindex $time 2500] + 20e-12}]
    dict set record time $time
    spectrum::tone $record out 10e6
} -returnCodes error -match glob -result {*not uniformly sampled*}

test tone-unknown-vector {a vector the record lacks is refused} -body {
    set record [synthetic::record 50e-12 250e-9 {out {{0.3 10e6 0}}}]
    spectrum::tone $record if 10e6
} -returnCodes error -match glob -result {*no vector if*}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test read-round-trip {a written record reads back with its names} -body {
    set path [makeFile {} round_trip.txt]
    synthetic::write $path [synthetic::record 1e-9 250e-9 {rf {{0.01 10e6 0}} if {{0.2 10e6 30}}}]
    set record [spectrum::read_record $path]
    list [dict get $record names] [llength [dict get $record time]] \
         [synthetic::near [spectrum::magnitude [spectrum::tone $record if 10e6]] 0.2 1e-6]
} -result {{rf if} 251 1}

test read-missing {a missing record fails clearly} -body {
    spectrum::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*missing or unreadable*}

test read-garbled {a garbled number fails with its line} -body {
    spectrum::read_record [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {*line 4 holds '0.0x3'*}

test read-short-line {a row with a field missing fails} -body {
    spectrum::read_record [file join $cases record_short_line.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test read-no-header {a record without vector names fails} -body {
    spectrum::read_record [file join $cases record_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test read-empty {an empty record fails} -body {
    spectrum::read_record [file join $cases record_empty.txt]
} -returnCodes error -match glob -result {*too few*}

cleanupTests
