# ============================================================================
# core_probes.tcl  Tail and quad-source probes of the core schematic
# ============================================================================

source [file join [file dirname [info script]] trim.tcl]

namespace eval probes {
    # wiring of the drawn core as its extraction gives it, pF
    variable wiring {d_p 0.032 d_n 0.032 tail 0.059 out_p 0.114 out_n 0.114}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# dobber_quad at the top level with mixer_core's schematic opened in place,
# so that the tail takes an AC probe and ammeters read the current from the
# pair into the quad. The schematic has no wiring, so the estimates above
# are placed on its nodes.
proc probes::top_body {} {
    variable wiring
    set core [trim::body mixer_core.spice mixer_core]
    set count [regsub -line {^(Xgm\s+\S+\s+\S+\s+\S+\s+)d_p\s+d_n\s} $core {\1gm_p gm_n } core]
    if {$count != 1} {
        error "probes: the transconductor of mixer_core does not drive d_p and d_n"
    }
    set top [trim::body dobber_quad.spice dobber_quad]
    set replacement [string map {\\ \\\\ & \\&} "* mixer_core, schematic\n$core"]
    set count [regsub -line {^Xcore\s[^\n]*(\n\+[^\n]*)*} $top $replacement top]
    if {$count != 1} {
        error "probes: dobber_quad has no mixer_core instance Xcore"
    }
    set lines [list $top "" "* pair to quad ammeters" "Vpairp gm_p d_p 0" "Vpairn gm_n d_n 0" "" "* wiring estimates"]
    dict for {node picofarad} $wiring {
        lappend lines "Cwire_$node $node vss ${picofarad}p"
    }
    return [join $lines "\n"]
}

proc probes::deck {analyses} {
    return [trim::deck_text "dobber-quad core probes, core schematic" {} "core schematic" [probes::top_body] \
        tail {v(rf_p) v(rf_n) v(if_p) v(if_n) v(tail) i(vpairp) i(vpairn)} $analyses \
        {transconductor.spice switching_quad.spice load.spice}]
}

# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

# Tail node at 10 MHz, and the tail device's own output resistance
proc probes::tail {file} {
    set lines [trim::settings $trim::mid]
    lappend lines "alterparam probe_tail = 1" reset "ac lin 1 10e6 10e6" \
        "let z_re = real(v(tail))" "let z_im = imag(v(tail))" \
        "let g_tail = @m.xgm.xmtail.msky130_fd_pr__nfet_01v8\[gds\]" \
        "wrdata $file z_re z_im g_tail" "alterparam probe_tail = 0"
    return [join $lines "\n"]
}

# As the trim bench's transient, with the pair's common-mode current
proc probes::transient {file settings} {
    set lines [concat [trim::settings $settings] reset]
    lappend lines "tran 10p 250n 0 20p" "rusage trantime" \
        "linearize v(rf_p) v(rf_n) v(if_p) v(if_n) i(vpairp) i(vpairn)" \
        "let vrf = v(rf_p) - v(rf_n)" "let vif = v(if_p) - v(if_n)" "let icm = i(vpairp) + i(vpairn)" \
        "wrdata $file vrf vif icm"
    return [join $lines "\n"]
}

# The mid-code pair, the 2.450 GHz tone turned by 180 deg in the second run
proc probes::analyses {} {
    set parts [list [probes::tail tail.txt]]
    foreach phase {0 180} {
        lappend parts [probes::transient mid_$phase.txt \
            [concat $trim::mid [trim::tones $trim::imd2_tones $trim::imd2_dbm [list $phase 0 0]]]]
    }
    return [join $parts "\n\n"]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Common-mode current bins of one record by IF
proc probes::icm_bins {record} {
    set result [dict create]
    foreach frequency $trim::imd2_ifs {
        dict set result $frequency [spectrum::tone $record icm $frequency]
    }
    return $result
}

# Tail figures and the common-mode IMD2 current from the run folder's
# records. trim::pair refuses a pair whose second run does not carry the
# tone turned.
proc probes::figures {} {
    lassign [trim::ac_value tail.txt 10e6 {z_re z_im g_tail}] tail_re tail_im g_tail
    post::print tail_node_10mhz_ohm [spectrum::magnitude [list $tail_re $tail_im]]
    if {$g_tail <= 0} {
        error "probes: tail output conductance $g_tail is not positive"
    }
    post::print tail_rout_ohm [expr {1.0 / $g_tail}]

    trim::pair mid
    set icm [figures::pair [probes::icm_bins [post::record mid_0.txt]] [probes::icm_bins [post::record mid_180.txt]]]
    dict for {frequency bin} [dict get $icm imd2] {
        post::print icm_imd2_[trim::label $frequency]_ua [expr {[spectrum::magnitude $bin] * 1e6}]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        set folder [file normalize [post::folder]]
        cd $folder
        trim::run_deck probes [probes::deck [probes::analyses]]
        probes::figures
    }
}
