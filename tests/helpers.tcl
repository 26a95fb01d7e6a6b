# ============================================================================
# helpers.tcl  Synthetic records for the measurement tests
# ============================================================================

source [file join [file dirname [info script]] .. tcl figures.tcl]

namespace eval synthetic {}

# A uniformly sampled record from 0 to stop with one column per name. Each
# column is a list of tones {amplitude frequency phase_deg} added together,
# plus an optional disturbance held before 50 ns.
proc synthetic::record {step stop columns {early 0.0}} {
    set pi [expr {acos(-1)}]
    set count [expr {round($stop / $step) + 1}]
    set time {}
    for {set index 0} {$index < $count} {incr index} {
        lappend time [expr {$index * $step}]
    }
    set data [dict create]
    dict for {name tones} $columns {
        set values {}
        foreach t $time {
            set value [expr {$t < 50e-9 ? $early : 0.0}]
            foreach tone $tones {
                lassign $tone amplitude frequency phase
                set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase * $pi / 180.0)}]
            }
            lappend values $value
        }
        dict set data $name $values
    }
    return [dict create names [dict keys $columns] time $time columns $data]
}

proc synthetic::write {path record} {
    set channel [open $path w]
    puts $channel "time [join [dict get $record names] { }]"
    set columns [lmap name [dict get $record names] {dict get $record columns $name}]
    set index 0
    foreach t [dict get $record time] {
        set row [list $t]
        foreach column $columns { lappend row [lindex $column $index] }
        puts $channel $row
        incr index
    }
    close $channel
}

proc synthetic::phasor {amplitude phase_deg} {
    set angle [expr {$phase_deg * acos(-1) / 180.0}]
    return [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
}

proc synthetic::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}
