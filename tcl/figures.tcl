# ============================================================================
# figures.tcl  Gain, IIP3, IIP2, phase pairs and bandwidth
# ============================================================================

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval figures {
    variable source_ohm 50.0
}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

# Peak EMF across both legs of a differential source for an available power
# in dBm; the two legs together present the source resistance.
proc figures::emf_peak {dbm} {
    variable source_ohm
    figures::number dbm $dbm
    return [expr {2.0 * sqrt(2.0 * $source_ohm * pow(10.0, ($dbm - 30.0) / 10.0))}]
}

proc figures::db {ratio} {
    figures::number ratio $ratio
    if {$ratio <= 0} {
        error "figures: a ratio of $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc figures::number {what value} {
    if {![string is double -strict $value]} {
        error "figures: $what '$value' is not a number"
    }
}

proc figures::gain_db {if_amplitude rf_amplitude} {
    figures::number "IF amplitude" $if_amplitude
    figures::number "RF amplitude" $rf_amplitude
    if {$rf_amplitude <= 0} {
        error "figures: RF amplitude $rf_amplitude, so there is no gain"
    }
    return [figures::db [expr {double($if_amplitude) / $rf_amplitude}]]
}

# ----------------------------------------------------------------------------
# IIP3 from the phase pair
# ----------------------------------------------------------------------------

# first and second are dicts of IF phasors keyed low, f1, f2, high: the
# products 2f1 - f2 and 2f2 - f1 and the two fundamentals. The second run has
# the f1 tone inverted, which keeps 2f1 - f2 and the 2f1 harmonic and turns
# 2f2 - f1 and f2 - f1 over. The mean of the low bins is 2f1 - f2 alone and
# half the difference of the high bins is 2f2 - f1 alone.
proc figures::iip3_dbm {input_dbm first second} {
    figures::number "input power" $input_dbm
    foreach run [list $first $second] {
        foreach key {low f1 f2 high} {
            if {![dict exists $run $key]} {
                error "figures: IIP3 run lacks the $key phasor"
            }
            if {[llength [dict get $run $key]] != 2} {
                error "figures: IIP3 $key phasor '[dict get $run $key]' is not a complex pair"
            }
        }
    }
    set low [spectrum::magnitude [spectrum::mean [dict get $first low] [dict get $second low]]]
    set high [spectrum::magnitude [spectrum::half_difference [dict get $first high] [dict get $second high]]]
    set f1 [expr {([spectrum::magnitude [dict get $first f1]] + [spectrum::magnitude [dict get $second f1]]) / 2.0}]
    set f2 [expr {([spectrum::magnitude [dict get $first f2]] + [spectrum::magnitude [dict get $second f2]]) / 2.0}]
    foreach {name product} [list low $low high $high] {
        if {$product <= 0} {
            error "figures: the $name IM3 product is exactly zero, so the records are not a mixer's"
        }
    }
    set low_dbm [expr {$input_dbm + [figures::db [expr {$f1 / $low}]] / 2.0}]
    set high_dbm [expr {$input_dbm + [figures::db [expr {$f2 / $high}]] / 2.0}]
    return [dict create iip3 [expr {min($low_dbm, $high_dbm)}] low $low_dbm high $high_dbm \
                im3_low $low im3_high $high]
}

# ----------------------------------------------------------------------------
# IIP2 and phase pairs
# ----------------------------------------------------------------------------

# IIP2 at one IF from the small-signal gain there, the tone amplitude at the
# pins and the IMD2 amplitude at the output.
proc figures::iip2_dbm {input_dbm gain input_amplitude imd2_amplitude} {
    figures::number "input power" $input_dbm
    figures::number "gain" $gain
    figures::number "input amplitude" $input_amplitude
    figures::number "IMD2 amplitude" $imd2_amplitude
    if {$imd2_amplitude <= 0 || $gain <= 0 || $input_amplitude <= 0} {
        error "figures: IIP2 needs positive gain, input and IMD2 (got $gain, $input_amplitude, $imd2_amplitude)"
    }
    return [expr {$input_dbm + [figures::db [expr {$gain * $input_amplitude / $imd2_amplitude}]]}]
}

# The worse of several IIP2 figures, keyed by IF, with the IF that set it
proc figures::worst {values} {
    if {[dict size $values] == 0} {
        error "figures: no figure to take the worst of"
    }
    set worst {}
    dict for {key value} $values {
        figures::number "figure at $key" $value
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list $key $value]
        }
    }
    return $worst
}

# A pair of runs whose second turns the 2.450 GHz tone by 180 degrees.
# IMD2 at 5 and 35 MHz turns with it, while settling drift, DC and the
# fifth-order product 3f2 - 2f3 stay. Bins are given by IF for each run.
proc figures::pair {upright turned} {
    set result [dict create imd2 {} stay {}]
    dict for {frequency first} $upright {
        if {![dict exists $turned $frequency]} {
            error "figures: the turned run of the pair has no bin at $frequency Hz"
        }
        set second [dict get $turned $frequency]
        foreach phasor [list $first $second] {
            if {[llength $phasor] != 2} {
                error "figures: bin '$phasor' at $frequency Hz is not a complex pair"
            }
            foreach part $phasor { figures::number "bin at $frequency Hz" $part }
        }
        dict set result imd2 $frequency [spectrum::half_difference $first $second]
        dict set result stay $frequency [spectrum::mean $first $second]
    }
    if {[dict size $upright] != [dict size $turned]} {
        error "figures: the runs of the pair hold different IFs"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

# -3 dB frequency from gains at a few IFs, against the lowest. One pole is
# fitted to the first tone that lies 3 dB down, or to the last tone where
# none does, because a log interpolation across the knee reads 30% low.
proc figures::bandwidth_hz {gains} {
    if {[dict size $gains] < 2} {
        error "figures: bandwidth needs gains at two IFs at least"
    }
    dict for {frequency gain} $gains {
        figures::number "frequency" $frequency
        figures::number "gain at $frequency Hz" $gain
        if {$frequency <= 0 || $gain <= 0} {
            error "figures: bandwidth point $frequency Hz, gain $gain is not usable"
        }
    }
    set points [lsort -real -index 0 [lmap {frequency gain} $gains {list $frequency $gain}]]
    lassign [lindex $points 0] reference_hz reference

    set fitted [lindex $points end]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 1] / $reference <= sqrt(0.5)} {
            set fitted $point
            break
        }
    }
    lassign $fitted frequency gain
    set ratio [expr {$gain / $reference}]
    if {$ratio >= 1.0} {
        error "figures: no roll-off up to $frequency Hz, so no pole can be fitted"
    }
    set squared [expr {$ratio * $ratio}]
    set numerator [expr {$reference_hz * $reference_hz - $squared * $frequency * $frequency}]
    if {$numerator >= 0} {
        error "figures: the gain at $frequency Hz falls faster than one pole allows"
    }
    return [expr {sqrt($numerator / ($squared - 1.0))}]
}

package provide dobber::figures 1.0
