# ============================================================================
# figures.test  Gain, IIP3, IIP2, fifth-order split and bandwidth
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# ----------------------------------------------------------------------------
# Levels and gain
# ----------------------------------------------------------------------------

test emf-minus-30 {-30 dBm available from 50 ohm is a 20 mV peak EMF} -body {
    synthetic::near [figures::emf_peak -30] 0.02 1e-12
} -result 1

test emf-minus-25 {5 dB more power is 1.778 times the EMF} -body {
    synthetic::near [expr {[figures::emf_peak -25] / [figures::emf_peak -30]}] [expr {pow(10, 0.25)}] 1e-9
} -result 1

test gain-20db {ten times the amplitude is 20 dB} -body {
    synthetic::near [figures::gain_db 0.1 0.01] 20.0 1e-9
} -result 1

test gain-garbled {a gain with no RF amplitude is refused} -body {
    figures::gain_db 0.1 abc
} -returnCodes error -match glob -result {*RF amplitude 'abc' is not a number*}

# ----------------------------------------------------------------------------
# IIP3 phase pair
# ----------------------------------------------------------------------------

# Fundamentals 0.1 V and IM3 1 mV (40 dB down, so IIP3 = Pin + 20 dB), and
# second-order products of 3 mV on both IM3 bins. The second run has f1
# inverted, so f1, f2 - f1 and 2f2 - f1 turn over.
proc iip3_runs {low high} {
    set leak2 [synthetic::phasor 0.003 70]
    set harmonic [synthetic::phasor 0.003 -20]
    set first [dict create f1 [synthetic::phasor 0.1 10] f2 [synthetic::phasor 0.1 50] \
        low [spectrum::add [synthetic::phasor $low 25] $leak2] \
        high [spectrum::add [synthetic::phasor $high 80] $harmonic]]
    set second [dict create f1 [spectrum::scale [synthetic::phasor 0.1 10] -1] f2 [synthetic::phasor 0.1 50] \
        low [spectrum::add [synthetic::phasor $low 25] [spectrum::scale $leak2 -1]] \
        high [spectrum::add [spectrum::scale [synthetic::phasor $high 80] -1] $harmonic]]
    return [list $first $second]
}

test iip3-pair {the pair removes the second-order products from both bins} -body {
    lassign [iip3_runs 0.001 0.001] first second
    set result [figures::iip3_dbm -30 $first $second]
    list [synthetic::near [dict get $result low] -10.0 1e-9] [synthetic::near [dict get $result high] -10.0 1e-9]
} -result {1 1}

test iip3-worst-low {the worse product is taken when it is the low one} -body {
    lassign [iip3_runs 0.01 0.001] first second
    set result [figures::iip3_dbm -30 $first $second]
    synthetic::near [dict get $result iip3] -20.0 1e-9
} -result 1

test iip3-worst-high {the worse product is taken when it is the high one} -body {
    lassign [iip3_runs 0.001 0.01] first second
    set result [figures::iip3_dbm -30 $first $second]
    synthetic::near [dict get $result iip3] -20.0 1e-9
} -result 1

test iip3-not-inverted {a second run identical to the first is refused} -body {
    lassign [iip3_runs 0.001 0.001] first second
    figures::iip3_dbm -30 $first $first
} -returnCodes error -match glob -result {*high IM3 product is exactly zero*}

test iip3-missing {a run without its high product is refused} -body {
    lassign [iip3_runs 0.001 0.001] first second
    figures::iip3_dbm -30 [dict remove $first high] $second
} -returnCodes error -match glob -result {*lacks the high phasor*}

test iip3-garbled {a phasor that is not a pair is refused} -body {
    lassign [iip3_runs 0.001 0.001] first second
    dict set first f2 {0.1}
    figures::iip3_dbm -30 $first $second
} -returnCodes error -match glob -result {*not a complex pair*}

test iip3-from-records {IIP3 from two synthetic records of a cubic mixer output} -body {
    set columns1 {if {{0.2 10e6 0} {0.2 15e6 0} {0.002 5e6 0} {0.002 20e6 0} {0.01 5e6 90} {0.01 20e6 45}}}
    set columns2 {if {{0.2 10e6 180} {0.2 15e6 0} {0.002 5e6 0} {0.002 20e6 180} {0.01 5e6 270} {0.01 20e6 45}}}
    set runs {}
    foreach columns [list $columns1 $columns2] {
        set record [synthetic::record 50e-12 250e-9 $columns]
        lappend runs [dict create low [spectrum::tone $record if 5e6] f1 [spectrum::tone $record if 10e6] \
            f2 [spectrum::tone $record if 15e6] high [spectrum::tone $record if 20e6]]
    }
    synthetic::near [dict get [figures::iip3_dbm -30 {*}$runs] iip3] -10.0 1e-6
} -result 1

# ----------------------------------------------------------------------------
# IIP2
# ----------------------------------------------------------------------------

test iip2-known {gain 3, 35 mV in and 10 uV of IMD2 at -25 dBm} -body {
    synthetic::near [figures::iip2_dbm -25 3.0 0.035 10e-6] [expr {-25 + 20 * log10(3.0 * 0.035 / 10e-6)}] 1e-9
} -result 1

test iip2-gain-matters {twice the gain is 6 dB more IIP2} -body {
    set one [figures::iip2_dbm -25 3.0 0.035 10e-6]
    set two [figures::iip2_dbm -25 6.0 0.035 10e-6]
    synthetic::near [expr {$two - $one}] 6.0206 1e-3
} -result 1

test iip2-zero-imd2 {an IMD2 of zero is refused} -body {
    figures::iip2_dbm -25 3.0 0.035 0.0
} -returnCodes error -match glob -result {*positive*}

test worst-first {the worse IF is found when it comes first} -body {
    figures::worst {5e6 38.0 35e6 42.0}
} -result {5e6 38.0}

test worst-second {the worse IF is found when it comes second} -body {
    figures::worst {5e6 42.0 35e6 38.0}
} -result {35e6 38.0}

test worst-garbled {a figure that is not a number is refused} -body {
    figures::worst {5e6 42.0 35e6 nan?}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Phase pairs
# ----------------------------------------------------------------------------

test pair-split {half the difference turns, half the sum stays} -body {
    set imd2 [synthetic::phasor 10e-6 30]
    set stay [synthetic::phasor 4e-6 -60]
    set pair [figures::pair [dict create 5e6 [spectrum::add $stay $imd2]] \
        [dict create 5e6 [spectrum::add $stay [spectrum::scale $imd2 -1]]]]
    list [synthetic::near [spectrum::magnitude [dict get $pair imd2 5e6]] 10e-6 1e-15] \
         [synthetic::near [spectrum::phase_deg [dict get $pair imd2 5e6]] 30.0 1e-6] \
         [synthetic::near [spectrum::phase_deg [dict get $pair stay 5e6]] -60.0 1e-6]
} -result {1 1 1}

test pair-records {the pair from two records with the f1 tone turned} -body {
    set bins {}
    foreach turn {0 180} {
        set record [synthetic::record 50e-12 250e-9 [list if [list [list 10e-6 5e6 [expr {30 + $turn}]] {4e-6 5e6 -60}]]]
        lappend bins [dict create 5e6 [spectrum::tone $record if 5e6]]
    }
    set pair [figures::pair {*}$bins]
    list [synthetic::near [spectrum::magnitude [dict get $pair imd2 5e6]] 10e-6 1e-12] \
         [synthetic::near [spectrum::magnitude [dict get $pair stay 5e6]] 4e-6 1e-12]
} -result {1 1}

test pair-missing-if {a turned run without the 35 MHz bin is refused} -body {
    figures::pair {5e6 {1e-6 0} 35e6 {1e-6 0}} {5e6 {1e-6 0}}
} -returnCodes error -match glob -result {*no bin at 35e6 Hz*}

test pair-garbled {a bin that is not a pair is refused} -body {
    figures::pair {5e6 {1e-6}} {5e6 {1e-6 0}}
} -returnCodes error -match glob -result {*not a complex pair*}

# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

proc one_pole {pole frequencies} {
    set gains {}
    foreach frequency $frequencies {
        dict set gains $frequency [expr {3.0 / sqrt(1.0 + pow($frequency / $pole, 2))}]
    }
    return $gains
}

test bandwidth-extrapolated {an 85 MHz pole beyond the last tone is found} -body {
    synthetic::near [figures::bandwidth_hz [one_pole 85e6 {5e6 40e6 70e6}]] 85e6 1.0
} -result 1

test bandwidth-order {the tones may come in any order} -body {
    synthetic::near [figures::bandwidth_hz [one_pole 85e6 {70e6 5e6 40e6}]] 85e6 1.0
} -result 1

test bandwidth-inside {a 30 MHz pole between the tones is found} -body {
    set found [figures::bandwidth_hz [one_pole 30e6 {5e6 40e6 70e6}]]
    synthetic::near $found 30e6 1.0
} -result 1

test bandwidth-steep {a fall faster than one pole is refused} -body {
    figures::bandwidth_hz {5e6 3.0 40e6 0.1}
} -returnCodes error -match glob -result {*faster than one pole*}

test bandwidth-flat {no roll-off cannot give a bandwidth} -body {
    figures::bandwidth_hz {5e6 3.0 40e6 3.0 70e6 3.1}
} -returnCodes error -match glob -result {*no roll-off*}

test bandwidth-garbled {a gain that is not a number is refused} -body {
    figures::bandwidth_hz {5e6 3.0 40e6 x}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
