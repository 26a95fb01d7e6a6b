# ============================================================================
# system.tcl  Word check at the core, then the system gain
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

namespace eval system {
    variable start  300e-9
    variable length 200e-9
    variable word_file [file join [file dirname [info script]] .. bench system_word.inc]
    variable top_file  [file join [file dirname [info script]] .. circuit dobber_quad.spice]
}

proc system::word {} {
    variable word_file
    set channel [open $word_file r]
    set text [read $channel]
    close $channel
    set word [dict create]
    foreach name {g r cp cn} {
        if {![regexp -line "^\\.param word_$name\\s*=\\s*(\\d+)\\s*$" $text -> value]} {
            error "system: $word_file does not give word_$name"
        }
        dict set word $name $value
    }
    return $word
}

proc system::level {record name} {
    variable start
    variable length
    return [lindex [spectrum::tone $record $name 0 $start $length] 0]
}

proc system::amplitude {record name} {
    variable start
    variable length
    return [spectrum::magnitude [spectrum::tone $record $name 10e6 $start $length]]
}

# Segment grade of each DAC string, from its instance in dobber_quad
proc system::grades {} {
    variable top_file
    set channel [open $top_file r]
    set text [read $channel]
    close $channel
    set grades [dict create]
    foreach {code instance} {g Xdac_g r Xdac_r} {
        if {![regexp -line -nocase "^$instance\\s.*\\strim_dac\\y(.*)$" $text -> parameters]} {
            error "system: $top_file has no trim_dac instance $instance"
        }
        set grade 0.0
        regexp -nocase {\ygrade\s*=\s*([0-9.eE+-]+)} $parameters -> grade
        dict set grades $code $grade
    }
    return $grades
}

# Share of the string's span below a tap. Segment j has the length
# 1/((1 - a(j - 31))(1 - a(j - 32))), whose sum telescopes.
proc system::tap_share {tap grade} {
    if {$grade == 0} {
        return [expr {$tap / 64.0}]
    }
    set below [expr {1.0 / (1.0 - $grade * ($tap - 32)) - 1.0 / (1.0 + 32.0 * $grade)}]
    set whole [expr {1.0 / (1.0 - $grade * 32) - 1.0 / (1.0 + 32.0 * $grade)}]
    return [expr {$below / $whole}]
}

# The DAC difference from the tap-32 side, as the tap it reaches less 32
proc system::steps {record difference span {grade 0.0}} {
    set volts [system::level $record $span]
    if {$volts <= 0} {
        error "system: DAC string $span carries no voltage"
    }
    set share [expr {[system::tap_share 32 $grade] + [system::level $record $difference] / $volts}]
    if {$grade == 0} {
        return [expr {64.0 * $share - 32.0}]
    }
    set whole [expr {1.0 / (1.0 - $grade * 32) - 1.0 / (1.0 + 32.0 * $grade)}]
    set inverse [expr {$share * $whole + 1.0 / (1.0 + 32.0 * $grade)}]
    return [expr {(1.0 - 1.0 / $inverse) / $grade}]
}

# Faults between the word and what reached the core. The DAC differences are
# read in steps of their own strings, the bank bits as logic levels at the
# core and as the state of each bank switch, which holds its capacitor's
# plate still when on and lets it follow the output when off.
proc system::faults {record word high {grades {g 0.0 r 0.0}}} {
    set faults {}
    foreach {code difference span} {g vg_diff g_span r vr_diff r_span} {
        set steps [system::steps $record $difference $span [dict get $grades $code]]
        set expected [expr {[dict get $word $code] - 32}]
        if {abs($steps - $expected) > 0.3} {
            lappend faults "$difference is [format %.2f $steps] steps, the word asks for $expected"
        }
    }
    foreach side {p n} bank {cp cn} {
        set value [dict get $word $bank]
        set output [system::amplitude $record out_$side]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set wanted [expr {($value >> $bit) & 1}]
            set logic [expr {[system::level $record v($bank$bit)] > $high}]
            set ratio [expr {[system::amplitude $record v(xdut.xcore.xload.bot$side$bit)] / $output}]
            set switched [expr {$ratio < 0.3 ? 1 : $ratio > 0.5 ? 0 : -1}]
            if {$logic != $wanted} {
                lappend faults "$bank$bit is $logic at the core, the word asks for $wanted"
            }
            if {$switched != $wanted} {
                lappend faults "bank unit $bit of out_$side follows the output by [format %.2f $ratio], so its switch does not obey $bank$bit = $wanted"
            }
        }
    }
    return $faults
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        global env
        if {![info exists env(SIGNOFF_VDD)]} {
            error "system: SIGNOFF_VDD is not set, so the bit levels cannot be read"
        }
        set record [post::record system.txt]
        set word [system::word]
        set grades [system::grades]
        foreach {code difference span} {g vg_diff g_span r vr_diff r_span} {
            post::print ${code}_steps [system::steps $record $difference $span [dict get $grades $code]]
        }
        set faults [system::faults $record $word [expr {$env(SIGNOFF_VDD) / 2.0}] $grades]
        post::print word_faults [llength $faults]
        if {[llength $faults]} {
            puts "system: no gain, because the word did not reach the core: [join $faults {; }]"
            exit 0
        }
        set gain [post::gain $record 10e6 2.410e9 $system::start $system::length]
        post::print gain_db [figures::db $gain]
    }
}
