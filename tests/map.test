# ============================================================================
# map.test  Trim code map in the logic, in Tcl and on the bench pins
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim_code.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests map]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every function of the package in Icarus, one line a code and one a step
proc logic_map {} {
    set program [file join $::scratch map_print.sv]
    write_file $program {module map_print;
    initial begin
        for (int code = 0; code < 64; code++)
            $display("code %0d side %0d magnitude %0d pins %0d step %0d", code, trim_map::side(6'(code)),
                     trim_map::magnitude(6'(code)), trim_map::pins(6'(code)), trim_map::signed_step(6'(code)));
        for (int step = -31; step <= 31; step++)
            $display("step %0d code %0d", step, trim_map::code(step));
        $finish(0);
    end
endmodule
}
    set image [file join $::scratch map_print.vvp]
    exec iverilog -g2012 -s map_print -o $image [file join $::root rtl trim_map.sv] $program 2>@1
    return [string trim [exec vvp -n $image]]
}

proc tcl_map {} {
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines "code $code side [trim_map::side $code] magnitude [trim_map::magnitude $code]\
            pins [trim_map::pins $code] step [trim_map::signed_step $code]"
    }
    for {set step -31} {$step <= 31} {incr step} {
        lappend lines "step $step code [trim_map::code $step]"
    }
    return [join $lines "\n"]
}

# The pins of gcode and rcode, each through a 100 kohm load, from one op
# run a code. Returns the g and r pins read as numbers at half the supply.
# Any error in the log fails, since ngspice goes on after a deck it
# refused and writes the last circuit's levels again.
proc bench_pins {codes} {
    set deck [file join $::scratch pins.sp]
    set lines [list "trim code pins" ".include [file join $::root bench trim_code.inc]" ".param vdd = 1.8"]
    set pins {g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0}
    foreach pin $pins {
        lappend lines "Rload_$pin $pin 0 100k"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    foreach code $codes {
        lappend lines "alterparam gcode = $code" "alterparam rcode = $code" reset op \
            "wrdata [file join $::scratch pins_$code.txt] [lmap pin $pins {string cat v( $pin )}]"
    }
    lappend lines ".endc" ".end"
    write_file $deck "[join $lines "\n"]\n"
    foreach code $codes {
        file delete -force [file join $::scratch pins_$code.txt]
    }
    set log [file join $::scratch pins.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "map.test: ngspice failed ($message)"
    }
    foreach line [split [read_file $log] "\n"] {
        if {[regexp -nocase {error} $line]} {
            error "map.test: ngspice reported '[string trim $line]'"
        }
    }

    set result {}
    foreach code $codes {
        lassign [split [string trim [read_file [file join $::scratch pins_$code.txt]]] "\n"] header values
        if {[llength $values] != [llength $header]} {
            error "map.test: pins_$code.txt has [llength $values] values under [llength $header] names"
        }
        set numbers {}
        foreach name {g r} {
            set number 0
            for {set bit 5} {$bit >= 0} {incr bit -1} {
                set index [lsearch -exact $header v($name$bit)]
                if {$index < 0} {
                    error "map.test: pins_$code.txt has no v($name$bit)"
                }
                set volts [lindex $values $index]
                if {$volts > 0.9 * 1.8} {
                    set number [expr {2 * $number + 1}]
                } elseif {$volts < 0.1 * 1.8} {
                    set number [expr {2 * $number}]
                } else {
                    error "map.test: a pin of code $code sits at $volts V"
                }
            }
            lappend numbers $number
        }
        lappend result $code $numbers
    }
    return $result
}

# ----------------------------------------------------------------------------
# One map
# ----------------------------------------------------------------------------

test map-equal {the logic and Tcl maps agree on every code and step} -body {
    set logic [logic_map]
    set tcl [tcl_map]
    list [llength [split $logic "\n"]] [expr {$logic eq $tcl}]
} -result {127 1}

# Codes 0, 31, 32 and 63 by known answer in both
test map-known-tcl {pins and steps of the ends and the middle in Tcl} -body {
    lmap code {0 31 32 63} {list [trim_map::pins $code] [trim_map::signed_step $code]}
} -result {{31 -31} {0 0} {32 0} {63 31}}

test map-known-logic {pins and steps of the ends and the middle in the logic} -body {
    set found {}
    foreach line [split [logic_map] "\n"] {
        if {[regexp {^code (0|31|32|63) .* pins (\d+) step (-?\d+)$} $line -> code pins step]} {
            lappend found [list $pins $step]
        }
    }
    set found
} -result {{31 -31} {0 0} {32 0} {63 31}}

test map-mid-code {the step 0 gives the mid code 32} -body {
    trim_map::code 0
} -result 32

# ----------------------------------------------------------------------------
# Garbled codes
# ----------------------------------------------------------------------------

foreach {name code} {above 64 below -1 fraction 5.5 word x5 empty {}} {
    test map-garbled-$name "a code of '$code' fails" -body {
        trim_map::pins $code
    } -returnCodes error -match glob -result {*is not a 6-bit code*}
}

test map-garbled-step {a step past 31 fails} -body {
    trim_map::code 32
} -returnCodes error -match glob -result {*not a step from -31 to 31*}

# ----------------------------------------------------------------------------
# Bench include
# ----------------------------------------------------------------------------

test code-generated {the committed trim_code.inc is its generator's output} -body {
    expr {[read_file [file join $root bench trim_code.inc]] eq [trim_code::text]}
} -result 1

test map-generated {the committed trim_map.inc is its generator's output} -body {
    expr {[read_file [file join $root bench trim_map.inc]] eq [trim_code::map_text]}
} -result 1

test code-pins {the include drives the pins of codes 0, 31, 32 and 63} -body {
    bench_pins {0 31 32 63}
} -result {0 {31 31} 31 {0 0} 32 {32 32} 63 {63 63}}

test code-garbled {a code off the map makes ngspice refuse the deck} -body {
    bench_pins {64}
} -returnCodes error -match glob -result {map.test: ngspice *}

cleanupTests
