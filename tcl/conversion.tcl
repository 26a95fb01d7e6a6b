# ============================================================================
# conversion.tcl  Gain, IIP3 and string source from the conversion bench
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

namespace eval conversion {}

# One "name = value" line that the deck printed to a file
proc conversion::printed {file name} {
    set path [file join [post::folder] $file]
    if {![file readable $path]} {
        error "conversion: $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp "^$name = (\\S+)\$" $text - value] || ![string is double -strict $value]
            || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
        error "conversion: $path holds '$text', not $name = a number"
    }
    return $value
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        set input_dbm -30.0
        set runs {}
        foreach phase {0 180} {
            set record [post::record conversion_$phase.txt]
            lappend runs [dict create low [spectrum::tone $record vif 5e6] f1 [spectrum::tone $record vif 10e6] \
                f2 [spectrum::tone $record vif 15e6] high [spectrum::tone $record vif 20e6]]
            if {$phase == 0} {
                set gain [post::gain $record 10e6 2.410e9]
                set headroom [post::quad_headroom $record]
            }
        }
        set iip3 [figures::iip3_dbm $input_dbm {*}$runs]

        post::print gain_db [figures::db $gain]
        post::print iip3_dbm [dict get $iip3 iip3]
        post::print iip3_low_dbm [dict get $iip3 low]
        post::print iip3_high_dbm [dict get $iip3 high]
        post::print quad_vds_peak_v [dict get $headroom peak]
        post::print quad_vds_cross_v [dict get $headroom cross]
        post::print string_source_v [conversion::printed conversion_op.txt string_source_v]
    }
}
