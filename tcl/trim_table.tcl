# ============================================================================
# trim_table.tcl  IIP2 of each sample from a sign-off run
# ============================================================================

namespace eval trim_table {
    # Column, printed figure and format
    variable columns {
        "Untrimmed 5 MHz (dBm)"   iip2_untrimmed_5mhz_dbm  %.1f
        "Untrimmed 35 MHz (dBm)"  iip2_untrimmed_35mhz_dbm %.1f
        "g"                       code_g                   whole
        "r"                       code_r                   whole
        "cp"                      code_cp                  whole
        "cn"                      code_cn                  whole
        "Passes"                  trim_passes              whole
        "Model (dBm)"             model_iip2_dbm           %.1f
        "Trimmed 5 MHz (dBm)"     iip2_5mhz_dbm            %.1f
        "Trimmed 35 MHz (dBm)"    iip2_35mhz_dbm           %.1f
        "Model - pair (dB)"       model_error_db           %+.1f
        "125 C (dBm)"             iip2_hot_dbm             %.1f
        "IF offset (mV)"          if_offset_mv             %.1f
        "Mid half-sum 5 MHz (uV)" stay_5mhz_uv             %.1f
    }

    # IMD2 frequencies by the label of their figures
    variable ifs {5mhz "5 MHz" 35mhz "35 MHz"}

    variable floor_figures {
        floor_iip2_5mhz_dbm floor_iip2_35mhz_dbm floor_imd2_5mhz_uv floor_imd2_35mhz_uv floor_change_db
    }

    # Samples whose model and pair lie further apart at the worse IF are
    # listed below the table
    variable model_gap_db 3.0
}

# ----------------------------------------------------------------------------
# Command logs
# ----------------------------------------------------------------------------

# Every "name = value" line of a trim command log. Other lines are ngspice
# and Tcl chatter and are passed over.
proc trim_table::read_figures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "trim_table: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "trim_table: $path gives '$value' for $name, which is not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "trim_table: $path prints $name twice with different values ([dict get $figures $name], $value)"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of each sample by its number, in sample order
proc trim_table::samples {report_folder} {
    set folders [glob -nocomplain -types d -directory [file join $report_folder spec trim] *]
    if {![llength $folders]} {
        error "trim_table: no trim runs under $report_folder"
    }
    set numbered {}
    foreach folder $folders {
        if {![regexp {^\w+_sample_(\d+)$} [file tail $folder] -> sample]} {
            error "trim_table: trim run folder $folder is not named for a mismatch sample"
        }
        lappend numbered [list [scan $sample %d] $folder]
    }
    set samples [dict create]
    foreach entry [lsort -integer -index 0 $numbered] {
        lassign $entry sample folder
        dict set samples $sample [trim_table::read_figures [file join $folder command.log]]
    }
    return $samples
}

proc trim_table::value {figures name sample} {
    if {![dict exists $figures $name]} {
        error "trim_table: sample $sample prints no $name"
    }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# Floor check
# ----------------------------------------------------------------------------

# The floor figures with the sample that printed them. Exactly one sample
# must print all of them.
proc trim_table::floor {samples} {
    variable floor_figures
    set found {}
    dict for {sample figures} $samples {
        set printed [lmap name $floor_figures {
            if {![dict exists $figures $name]} continue
            set name
        }]
        if {![llength $printed]} continue
        foreach name $floor_figures {
            if {$name ni $printed} {
                error "trim_table: sample $sample prints the floor check without $name"
            }
        }
        lappend found $sample
    }
    if {![llength $found]} {
        error "trim_table: no sample prints the floor check ([join $floor_figures {, }])"
    }
    if {[llength $found] > 1} {
        error "trim_table: samples [join $found {, }] all print the floor check, where one was expected"
    }
    set sample [lindex $found 0]
    set floor [dict create sample $sample]
    foreach name $floor_figures {
        dict set floor $name [dict get $samples $sample $name]
    }
    return $floor
}

# A trimmed figure whose IMD2 is under twice the floor check's IMD2
# difference at that IF reads the floor, not the part
proc trim_table::floor_reading {figures sample floor label} {
    set imd2 [trim_table::value $figures imd2_trimmed_${label}_uv $sample]
    return [expr {$imd2 < 2.0 * [dict get $floor floor_imd2_${label}_uv]}]
}

proc trim_table::floor_sentence {floor} {
    return [format "The floor check of sample %s read its shipped code's pair again with the tones lowered, which moved the IIP2 by %+.1f dB and left %.2f uV of IMD2 at 5 MHz and %.2f uV at 35 MHz off the second-order law." \
        [dict get $floor sample] [dict get $floor floor_change_db] \
        [dict get $floor floor_imd2_5mhz_uv] [dict get $floor floor_imd2_35mhz_uv]]
}

# ----------------------------------------------------------------------------
# Model against the pair
# ----------------------------------------------------------------------------

# The label of the IF where the pair reads the lower IIP2, 5 MHz on a tie
proc trim_table::worse_if {figures sample} {
    set low [trim_table::value $figures iip2_5mhz_dbm $sample]
    set high [trim_table::value $figures iip2_35mhz_dbm $sample]
    return [expr {$high < $low ? "35mhz" : "5mhz"}]
}

proc trim_table::gap_sentence {samples floor} {
    variable model_gap_db
    variable ifs
    set listed {}
    dict for {sample figures} $samples {
        set label [trim_table::worse_if $figures $sample]
        if {[trim_table::floor_reading $figures $sample $floor $label]} continue
        set gap [trim_table::value $figures model_error_${label}_db $sample]
        if {abs($gap) <= $model_gap_db} continue
        lappend listed [format "sample %s at %s (model %.1f dBm, pair %.1f dBm, %+.1f dB)" $sample [dict get $ifs $label] \
            [trim_table::value $figures model_iip2_${label}_dbm $sample] \
            [trim_table::value $figures iip2_${label}_dbm $sample] $gap]
    }
    set limit [format %g $model_gap_db]
    if {![llength $listed]} {
        return "No sample above the floor has its model and pair more than $limit dB apart at the worse IF."
    }
    if {[llength $listed] > 1} {
        set listed [list [join [lrange $listed 0 end-1] ", "] [lindex $listed end]]
    }
    return "Above the floor, the model and the pair differ by more than $limit dB at the worse IF in [join $listed { and }]."
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc trim_table::cell {figures sample name format floor} {
    variable ifs
    set value [trim_table::value $figures $name $sample]
    if {$format eq "whole"} {
        if {![string is integer -strict $value]} {
            error "trim_table: sample $sample prints $name = $value, which is not a whole code"
        }
        return $value
    }
    set text [format $format $value]
    if {[regexp {^iip2_(\d+mhz)_dbm$} $name -> label] && [trim_table::floor_reading $figures $sample $floor $label]} {
        append text " (floor)"
    }
    return $text
}

# A markdown table, a row per sample, with the floor check and the samples
# whose model misses the pair below it
proc trim_table::table {report_folder} {
    variable columns
    set samples [trim_table::samples $report_folder]
    set floor [trim_table::floor $samples]
    set headers [lmap {header name format} $columns {set header}]
    set lines [list "| Sample | [join $headers { | }] |" "|---[string repeat {|---} [llength $headers]]|"]
    dict for {sample figures} $samples {
        set cells [lmap {header name format} $columns {trim_table::cell $figures $sample $name $format $floor}]
        lappend lines "| $sample | [join $cells { | }] |"
    }
    lappend lines "" [trim_table::floor_sentence $floor] [trim_table::gap_sentence $samples $floor]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {puts [trim_table::table [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
