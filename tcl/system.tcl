# ============================================================================
# system.tcl  Word check at the core, then the system gain
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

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

# The DAC difference in steps of its own string. The deck saves the string
# taps next to the asked one and tap 32, which the fixed side copies, so a
# graded string and its corner need no formula.
proc system::steps {record code word} {
    foreach offset {-1 0 1} {
        set tap [expr {$word + $offset}]
        dict set taps $offset [system::level $record ${code}_tap$tap]
    }
    set reference [system::level $record ${code}_tap32]
    set step [expr {([dict get $taps 1] - [dict get $taps -1]) / 2.0}]
    if {$step <= 0} {
        error "system: the $code string carries no voltage about tap $word"
    }
    set difference [system::level $record v${code}_diff]
    return [expr {$word - 32 + ($difference - ([dict get $taps 0] - $reference)) / $step}]
}

# Faults between the word and what reached the core. The DAC differences are
# read in steps of their own strings, the bank bits as logic levels at the
# core and as the state of each bank switch, which holds its capacitor's
# plate still when on and lets it follow the output when off.
proc system::faults {record word high} {
    set faults {}
    foreach code {g r} {
        set difference v${code}_diff
        set steps [system::steps $record $code [dict get $word $code]]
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
