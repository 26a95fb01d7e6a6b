# ============================================================================
# system.tcl  Word check at the core, then the system gain
# ============================================================================

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] trim_map.tcl]

namespace eval system {
    variable start  300e-9
    variable length 200e-9
    variable word_file [file join [file dirname [info script]] .. bench system_word.inc]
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

# Level of a DAC's magnitude tap, tap 0 being its base
proc system::tap {record code tap} {
    if {$tap == 0} {
        return [system::level $record ${code}_base]
    }
    return [system::level $record ${code}_tap$tap]
}

# Each DAC output's distance from where the word puts it, in steps of its
# own string about the word's magnitude tap: the raised side at that tap,
# the other at the base. The deck saves the word's tap, its neighbours and
# the base, so a graded string and its corner need no formula.
proc system::offsets {record code word} {
    set magnitude [trim_map::magnitude $word]
    set below [expr {max($magnitude - 1, 0)}]
    set above [expr {min($magnitude + 1, 31)}]
    set step [expr {([system::tap $record $code $above] - [system::tap $record $code $below]) / double($above - $below)}]
    if {$step <= 0} {
        error "system: the $code string carries no voltage about magnitude tap $magnitude"
    }
    set raised [expr {[trim_map::side $word] ? "p" : "n"}]
    set offsets [dict create]
    foreach side {p n} {
        set tap [expr {$side eq $raised ? $magnitude : 0}]
        dict set offsets $side [expr {([system::level $record v${code}_$side] - [system::tap $record $code $tap]) / $step}]
    }
    return $offsets
}

# The DAC difference p - n in steps of its own string
proc system::steps {record code word} {
    set offsets [system::offsets $record $code $word]
    return [expr {[trim_map::signed_step $word] + [dict get $offsets p] - [dict get $offsets n]}]
}

# Faults between the word and what reached the core. The DAC outputs are
# read in steps of their own strings, the bank bits as logic levels at the
# core and as the state of each bank switch, which holds its capacitor's
# plate still when on and lets it follow the output when off.
proc system::faults {record word high} {
    set faults {}
    foreach code {g r} {
        set value [dict get $word $code]
        set magnitude [trim_map::magnitude $value]
        set raised [expr {[trim_map::side $value] ? "p" : "n"}]
        dict for {side offset} [system::offsets $record $code $value] {
            if {abs($offset) > 0.3} {
                set place [expr {$side eq $raised && $magnitude > 0 ? "magnitude tap $magnitude" : "the base"}]
                lappend faults "v${code}_$side is [format %.2f $offset] steps from $place, where $code $value puts it"
            }
        }
    }
    foreach side {p n} bank {cp cn} {
        set value [dict get $word $bank]
        set output [system::amplitude $record out_$side]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set wanted [expr {($value >> $bit) & 1}]
            set logic [expr {[system::level $record v($bank$bit)] > $high}]
            set ratio [expr {[system::amplitude $record v(xdut.xcore.xload_bot$side$bit)] / $output}]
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

# Gain at 10 MHz in dB. An IF that carries no tone at all is reported at
# the records' resolution, 1e-12 of the input (-240 dB), because the decibel
# of zero is no number and the row must still see a figure to fail.
proc system::gain_db {record} {
    variable start
    variable length
    set gain [post::gain $record 10e6 2.410e9 $start $length]
    return [figures::db [expr {max($gain, 1e-12)}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        global env
        if {![info exists env(SIGNOFF_VDD)]} {
            error "system: SIGNOFF_VDD is not set, so the bit levels cannot be read"
        }
        set record [post::record system.txt]
        set word [system::word]
        foreach code {g r} {
            post::print ${code}_steps [system::steps $record $code [dict get $word $code]]
        }
        set faults [system::faults $record $word [expr {$env(SIGNOFF_VDD) / 2.0}]]
        post::print word_faults [llength $faults]
        if {[llength $faults]} {
            puts "system: no gain, because the word did not reach the core: [join $faults {; }]"
            exit 0
        }
        post::print gain_db [system::gain_db $record]
    }
}
