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

post::run {
    set record [post::record switching_quad.txt]
    set start $switching_quad::start
    set length $switching_quad::length

    # IF current out of the quad per RF current of the pair
    set output [spectrum::magnitude [spectrum::tone $record i_out $switching_quad::if_hz $start $length]]
    set input [spectrum::magnitude [spectrum::tone $record i_pair $switching_quad::rf_hz $start $length]]
    if {$input <= 0} {
        error "switching_quad: the pair carries no RF current"
    }
    post::print switching_factor [expr {$output / $input}]

    set headroom [post::quad_headroom $record $start $length]
    post::print vds_peak_v [dict get $headroom peak]
    post::print vds_cross_v [dict get $headroom cross]

    # gate peak against the supply
    set gates {}
    foreach name {gate_1 gate_2 gate_3 gate_4} {
        lappend gates [switching_quad::peak $record $name]
    }
    set supply [switching_quad::mean $record supply]
    post::print gate_peak_v [tcl::mathfunc::max {*}$gates]
    post::print gate_margin_v [expr {$supply + 0.1 - [tcl::mathfunc::max {*}$gates]}]
    post::print vg_v [switching_quad::mean $record vg_cm]
    post::print out_cm_v [switching_quad::mean $record out_cm]
}
