# ============================================================================
# spectrum.tcl  Records and exact DFT tones on the 5 MHz grid
# ============================================================================

namespace eval spectrum {
    variable grid_hz  5e6
    variable window_s 200e-9
    variable settle_s 50e-9
}

# ----------------------------------------------------------------------------
# Record reading
# ----------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames. The result
# is a dict: names (column names after time), time (list), and one list per
# column name under columns.
proc spectrum::read_record {path} {
    if {![file readable $path]} {
        error "spectrum: record $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [lsearch -all -inline -not -regexp [split $text "\n"] {^\s*$}]
    if {[llength $lines] < 3} {
        error "spectrum: record $path has [llength $lines] lines, too few to be a waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $header 0]]} {
        error "spectrum: record $path has no header line of vector names"
    }
    set names [lrange $header 1 end]
    if {[llength $names] == 0} {
        error "spectrum: record $path names no vector after its scale"
    }
    set width [llength $header]

    set time {}
    foreach name $names { set column($name) {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "spectrum: record $path line $number has [llength $words] fields, expected $width"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "spectrum: record $path line $number holds '$word', not a number"
            }
        }
        if {[llength $time] && [lindex $words 0] <= [lindex $time end]} {
            error "spectrum: record $path line $number goes back in time"
        }
        lappend time [lindex $words 0]
        foreach name $names word [lrange $words 1 end] {
            lappend column($name) $word
        }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name $column($name) }
    return [dict create names $names time $time columns $columns]
}

proc spectrum::column {record name} {
    if {![dict exists $record columns $name]} {
        error "spectrum: record has no vector $name (it has [join [dict get $record names] {, }])"
    }
    return [dict get $record columns $name]
}

# ----------------------------------------------------------------------------
# Window selection
# ----------------------------------------------------------------------------

# Indices of the samples in [start, start + length) of a uniformly sampled
# record. The window must lie inside the record and hold a whole number of
# steps, so that a tone on the grid has an exact bin.
proc spectrum::window {record start length} {
    set time [dict get $record time]
    set count [llength $time]
    set step [expr {([lindex $time end] - [lindex $time 0]) / ($count - 1)}]
    foreach index [list 1 [expr {$count / 2}] [expr {$count - 1}]] {
        set here [expr {[lindex $time $index] - [lindex $time [expr {$index - 1}]]}]
        if {abs($here - $step) > 1e-3 * $step} {
            error "spectrum: record is not uniformly sampled (step $here s near sample $index, mean $step s); linearize it first"
        }
    }
    set first [expr {round(([set start] - [lindex $time 0]) / $step)}]
    set samples [expr {round($length / $step)}]
    if {abs($samples * $step - $length) > 1e-3 * $step} {
        error "spectrum: a $length s window is not a whole number of $step s steps"
    }
    if {$first < 0 || $first + $samples > $count} {
        error "spectrum: window from $start s for $length s lies outside the record ([lindex $time 0] to [lindex $time end] s)"
    }
    return [list $first $samples $step]
}

# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

# The phasor {re im} of one tone, as the peak amplitude and the phase of a
# cosine against absolute time, so records on one time base compare in phase.
proc spectrum::tone {record name frequency {start {}} {length {}}} {
    variable window_s
    variable settle_s
    if {$start eq {}} { set start $settle_s }
    if {$length eq {}} { set length $window_s }
    if {![string is double -strict $frequency] || $frequency < 0} {
        error "spectrum: '$frequency' is not a frequency"
    }
    set cycles [expr {$frequency * $length}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "spectrum: $frequency Hz is not on the grid of a $length s window"
    }
    lassign [window $record $start $length] first samples step
    set values [lrange [column $record $name] $first [expr {$first + $samples - 1}]]
    set times [lrange [dict get $record time] $first [expr {$first + $samples - 1}]]

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach value $values time $times {
        set angle [expr {$omega * $time}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    set scale [expr {$frequency == 0 ? 1.0 / $samples : 2.0 / $samples}]
    return [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
}

proc spectrum::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc spectrum::phase_deg {phasor} {
    lassign $phasor real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

proc spectrum::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc spectrum::scale {phasor factor} {
    return [list [expr {[lindex $phasor 0] * $factor}] [expr {[lindex $phasor 1] * $factor}]]
}

# Mean and half difference of a phasor pair
proc spectrum::mean {a b} {
    return [scale [add $a $b] 0.5]
}

proc spectrum::half_difference {a b} {
    return [scale [add $a [scale $b -1.0]] 0.5]
}

package provide dobber::spectrum 1.0
