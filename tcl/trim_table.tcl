# ============================================================================
# trim_table.tcl  IIP2 of each sample from a sign-off run
# ============================================================================

namespace eval trim_table {
    variable columns {
        iip2_untrimmed_5mhz_dbm  "Untrimmed 5 MHz (dBm)"
        iip2_untrimmed_35mhz_dbm "Untrimmed 35 MHz (dBm)"
        code_g                   "g"
        code_r                   "r"
        code_cp                  "cp"
        code_cn                  "cn"
        model_iip2_dbm           "Model (dBm)"
        iip2_5mhz_dbm            "Trimmed 5 MHz (dBm)"
        iip2_35mhz_dbm           "Trimmed 35 MHz (dBm)"
        iip2_hot_dbm             "125 C estimate (dBm)"
        if_offset_mv             "IF offset (mV)"
        fifth_5mhz_uv            "3f2 - 2f3 (uV)"
    }
    variable whole {code_g code_r code_cp code_cn}
}

# One markdown table, a row per sample, from the trim command logs
proc trim_table::rows {report_folder} {
    variable columns
    variable whole
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $report_folder spec trim] */command.log]]
    if {[llength $logs] == 0} {
        error "trim_table: no trim runs under $report_folder"
    }
    set lines [list "| Sample | [join [dict values $columns] { | }] |" "|---[string repeat {|---} [dict size $columns]]|"]
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set cells {}
        foreach name [dict keys $columns] {
            if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
                error "trim_table: $log has no $name"
            }
            lappend cells [expr {$name in $whole ? $value : [format %.1f $value]}]
        }
        regexp {sample_(\d+)} $log -> sample
        lappend lines "| $sample | [join $cells { | }] |"
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {puts [trim_table::rows [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
