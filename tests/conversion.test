# ============================================================================
# conversion.test  String source figure of the conversion bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl conversion.tcl]

proc op_file {text} {
    set folder [makeDirectory conversion_op]
    set channel [open [file join $folder conversion_op.txt] w]
    puts -nonewline $channel $text
    close $channel
    set post::folder $folder
    return $folder
}

test printed-value {the value that ngspice printed} -body {
    op_file "string_source_v = 9.451270e-02\n"
    conversion::printed conversion_op.txt string_source_v
} -result 9.451270e-02

test printed-negative {a source in triode reads negative} -body {
    op_file "string_source_v = -4.2e-02\n"
    expr {[conversion::printed conversion_op.txt string_source_v] < 0}
} -result 1

test printed-missing {a missing file fails} -body {
    set folder [op_file ""]
    file delete [file join $folder conversion_op.txt]
    conversion::printed conversion_op.txt string_source_v
} -returnCodes error -match glob -result {*missing or unreadable}

test printed-garbled {a garbled value fails} -body {
    op_file "string_source_v = 0.09x\n"
    conversion::printed conversion_op.txt string_source_v
} -returnCodes error -match glob -result {*not string_source_v = a number}

test printed-not-finite {a value that is not finite fails} -body {
    op_file "string_source_v = nan\n"
    conversion::printed conversion_op.txt string_source_v
} -returnCodes error -match glob -result {*not string_source_v = a number}

test printed-other-name {another figure's line fails} -body {
    op_file "gate_source_v = 0.1\n"
    conversion::printed conversion_op.txt string_source_v
} -returnCodes error -match glob -result {*not string_source_v = a number}

test printed-empty {an empty file fails} -body {
    op_file ""
    conversion::printed conversion_op.txt string_source_v
} -returnCodes error -match glob -result {*not string_source_v = a number}

cleanupTests
