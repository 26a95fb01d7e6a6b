# ============================================================================
# trim.tcl  Trim block runs and untrimmed IIP2 of one sample
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # IMD2 test tones and their IFs
    variable imd2_dbm   -25.0
    variable imd2_tones {2.450e9 2.455e9 2.485e9}
    variable imd2_ifs   {5e6 35e6}

    # small-signal gain tones
    variable gain_dbm   -35.0
    variable gain_tones {2.405e9 2.435e9}

    # one step of each trim for the block runs
    variable steps {gcode 40 rcode 40 cpcode 4}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# The body of dobber_quad at the top level, so that the load nodes can take
# the AC probe currents. Every deck of a sample has exactly this text, since
# the mismatch draw follows the device order.
proc trim::top_body {} {
    variable root
    set channel [open [file join $root circuit dobber_quad.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\n\.subckt\s+dobber_quad\s[^\n]*((?:\n\+[^\n]*)*)\n(.*?)\n\.ends} $text -> - body]} {
        error "trim: circuit/dobber_quad.spice has no subcircuit dobber_quad"
    }
    return $body
}

proc trim::deck {analyses} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "trim: $name is not set; run this through signoff"
        }
    }
    set bench [file join $root bench]
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @BENCH@ $bench @BODY@ [trim::top_body] @ANALYSES@ $analyses] {* dobber-quad trim block runs
.include @HEADER@
.include @NETLIST@
.include @BENCH@/lo_source.inc
.include @BENCH@/baseband_input.inc
.include @BENCH@/trim_code.inc
.include @BENCH@/rf_source.inc

* supply and bias reference
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ibias 0    ibias_src  50u
Rbias ibias_src ibias 50

* dobber_quad
@BODY@

* AC probe currents on the load, zero in transients
.param probe_p = 0
.param probe_n = 0
Iprobep 0 out_p dc 0 ac {probe_p}
Iproben 0 out_n dc 0 ac {probe_n}

Xloadp if_p vss baseband_input
Xloadn if_n vss baseband_input

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(out_p) v(out_n)
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
.end
}]
}

# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

proc trim::transient {file settings} {
    set lines {}
    foreach {name value} $settings {
        lappend lines "alterparam $name = $value"
    }
    lappend lines reset "tran 10p 250n 0 20p" "rusage trantime" "linearize v(rf_p) v(rf_n) v(if_p) v(if_n)" \
        "let vrf = v(rf_p) - v(rf_n)" "let vif = v(if_p) - v(if_n)" "wrdata $file vrf vif"
    return [join $lines "\n"]
}

# Output impedance of each load half at 5 and 35 MHz
proc trim::impedance {file settings} {
    set lines {}
    foreach {name value} $settings {
        lappend lines "alterparam $name = $value"
    }
    foreach side {p n} other {n p} {
        lappend lines "alterparam probe_$side = 1" "alterparam probe_$other = 0" reset \
            "ac lin 7 5e6 35e6" "let z_$side = mag(v(out_$side))" "wrdata ${file}_$side.txt z_$side"
    }
    return [join $lines "\n"]
}

proc trim::tones {frequencies dbm {phases {0 0 0}}} {
    set settings {}
    foreach name {a b c} frequency [concat $frequencies [lrepeat [expr {3 - [llength $frequencies]}] 1e9]] \
            phase $phases on [list 1 1 [expr {[llength $frequencies] > 2}]] {
        lappend settings tone_${name}_hz $frequency tone_${name}_on $on tone_${name}_deg $phase
    }
    return [concat $settings [list tone_dbm $dbm]]
}

proc trim::analyses {} {
    variable imd2_dbm
    variable imd2_tones
    variable gain_dbm
    variable gain_tones
    variable steps
    set mid {gcode 32 rcode 32 cpcode 0 cncode 0}

    set parts {}
    foreach {name settings} [list mid $mid rlow {rcode 0} rhigh {rcode 63} cp8 {rcode 32 cpcode 8} cn8 {cpcode 0 cncode 8}] {
        lappend parts [trim::impedance z_$name $settings]
    }
    lappend parts [trim::transient gain.txt [concat $mid [trim::tones $gain_tones $gain_dbm]]]
    lappend parts [trim::transient imd2_0.txt [concat $mid [trim::tones $imd2_tones $imd2_dbm {0 0 0}]]]
    lappend parts [trim::transient imd2_90.txt [concat $mid [trim::tones $imd2_tones $imd2_dbm {0 0 90}]]]
    foreach {name value} $steps {
        lappend parts [trim::transient imd2_$name.txt [concat $mid [list $name $value] [trim::tones $imd2_tones $imd2_dbm]]]
    }
    return [join $parts "\n\n"]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc trim::impedance_at {file frequency} {
    set record [spectrum::read_record [file join [post::folder] $file]]
    set index [lsearch -exact -real [dict get $record time] $frequency]
    if {$index < 0} {
        error "trim: $file has no point at $frequency Hz"
    }
    return [lindex [spectrum::column $record z_[string index $file end-4]] $index]
}

proc trim::figures {} {
    variable imd2_dbm
    variable imd2_tones
    variable gain_tones
    variable steps

    foreach name {mid rlow rhigh cp8 cn8} {
        foreach side {p n} {
            foreach frequency {5e6 35e6} {
                post::print z${side}_${name}_[expr {round($frequency / 1e6)}]mhz_ohm \
                    [trim::impedance_at z_${name}_$side.txt $frequency]
            }
        }
    }

    set gain_record [post::record gain.txt]
    set gain [dict create]
    foreach frequency {5e6 35e6} tone $gain_tones {
        dict set gain $frequency [post::gain $gain_record $frequency $tone]
        post::print gain_[expr {round($frequency / 1e6)}]mhz_db [figures::db [dict get $gain $frequency]]
    }

    set first [post::record imd2_0.txt]
    set second [post::record imd2_90.txt]
    set input [spectrum::magnitude [spectrum::tone $first vrf [lindex $imd2_tones 0]]]
    set split [figures::fifth_order_split [spectrum::tone $first vif 5e6] [spectrum::tone $second vif 5e6]]
    set imd2 [dict create 5e6 [spectrum::magnitude [dict get $split imd2]] \
        35e6 [expr {([spectrum::magnitude [spectrum::tone $first vif 35e6]] + [spectrum::magnitude [spectrum::tone $second vif 35e6]]) / 2.0}]]

    set iip2 [dict create]
    foreach frequency {5e6 35e6} {
        dict set iip2 $frequency [figures::iip2_dbm $imd2_dbm [dict get $gain $frequency] $input [dict get $imd2 $frequency]]
        set label [expr {round($frequency / 1e6)}]mhz
        post::print imd2_${label}_uv [expr {[dict get $imd2 $frequency] * 1e6}]
        post::print iip2_untrimmed_${label}_dbm [dict get $iip2 $frequency]
    }
    set fifth [dict get $split fifth]
    post::print fifth_5mhz_uv [expr {[spectrum::magnitude $fifth] * 1e6}]
    post::print fifth_5mhz_deg [spectrum::phase_deg $fifth]
    post::print imd2_5mhz_deg [spectrum::phase_deg [dict get $split imd2]]
    post::print iip2_untrimmed_dbm [lindex [figures::worst $iip2] 1]

    # one-step responses for the model fit, 5 MHz taken with the fifth order in
    foreach {name value} $steps {
        set record [post::record imd2_$name.txt]
        foreach frequency {5e6 35e6} {
            set change [spectrum::add [spectrum::tone $record vif $frequency] [spectrum::scale [spectrum::tone $first vif $frequency] -1]]
            post::print step_${name}_[expr {round($frequency / 1e6)}]mhz_uv [expr {[spectrum::magnitude $change] * 1e6}]
        }
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        set folder [file normalize [post::folder]]
        cd $folder
        set path [file join $folder trim.sp]
        set channel [open $path w]
        puts $channel [trim::deck [trim::analyses]]
        close $channel

        set log [file join $folder trim.log]
        if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
            error "trim: ngspice failed ($message); see $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted} $line]} {
                error "trim: ngspice reported '$line'; see $log"
            }
        }
        trim::figures
    }
}
