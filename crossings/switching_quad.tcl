# ============================================================================
# switching_quad.tcl  Quad figures from the crossing transient
# ============================================================================

source [file join [file dirname [info script]] .. tcl post.tcl]

namespace eval switching_quad {
    variable start  50e-9
    variable length 50e-9
    variable if_hz  20e6
    variable rf_hz  2.420e9
}

# Highest sample of one column inside the window
proc switching_quad::peak {record name} {
    variable start
    variable length
    lassign [spectrum::window $record $start $length] first samples
    set values [lrange [spectrum::column $record $name] $first [expr {$first + $samples - 1}]]
    return [tcl::mathfunc::max {*}$values]
}

proc switching_quad::mean {record name} {
    variable start
    variable length
    return [lindex [spectrum::tone $record $name 0 $start $length] 0]
}

# Figures of one crossing record, as a dict
proc switching_quad::figures {record} {
    variable start
    variable length
    variable if_hz
    variable rf_hz

    # IF current out of the quad per RF current of the pair
    set output [spectrum::magnitude [spectrum::tone $record i_out $if_hz $start $length]]
    set input [spectrum::magnitude [spectrum::tone $record i_pair $rf_hz $start $length]]
    if {$input <= 0} {
        error "switching_quad: the pair carries no RF current"
    }
    set figures [dict create switching_factor [expr {$output / $input}]]
    set headroom [post::quad_headroom $record $start $length]
    dict set figures vds_peak_v [dict get $headroom peak]
    dict set figures vds_cross_v [dict get $headroom cross]

    # gate peak against the supply
    set gates {}
    foreach name {gate_1 gate_2 gate_3 gate_4} {
        lappend gates [switching_quad::peak $record $name]
    }
    set supply [switching_quad::mean $record supply]
    dict set figures gate_peak_v [tcl::mathfunc::max {*}$gates]
    dict set figures gate_margin_v [expr {$supply + 0.1 - [tcl::mathfunc::max {*}$gates]}]
    dict set figures vg_v [switching_quad::mean $record vg_cm]
    dict set figures out_cm_v [switching_quad::mean $record out_cm]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        dict for {name value} [switching_quad::figures [post::record switching_quad.txt]] {
            post::print $name $value
        }
    }
}
