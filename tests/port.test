# ============================================================================
# port.test  Trim port benches, their output and the flow metrics
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl port_sim.tcl]
source [file join [file dirname [info script]] .. tcl port_flow.tcl]

set root $port_sim::root
set cases [file join $root tests cases]
set scratch [file join $root build tests port]
file mkdir $scratch

# The benches run here on their own, never inside a sign-off run's folder
unset -nocomplain ::env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A copy of what the port benches read, so that a patch never touches the
# sources
proc project_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy tests cases]
    foreach folder {rtl bench model tcl} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    foreach case {port_coefficients.txt skew_case.txt} {
        file copy [file join $::cases $case] [file join $copy tests cases $case]
    }
    return $copy
}

proc patched_copy {name patch} {
    set copy [project_copy $name]
    exec patch -p1 -s -d $copy -i $patch
    return $copy
}

# Runs a bench script of the tree and returns its exit status and output
proc bench_run {tree script} {
    set status [catch {exec [info nameofexecutable] [file join $tree tcl $script] 2>@1} output]
    return [list $status $output]
}

# The value of one "name = number" line, or {} when there is none
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return {}
}

proc near {value expected tolerance} {
    expr {$value ne {} && abs($value - $expected) <= $tolerance}
}

proc iip2 {gain imd2} {
    expr {-25.0 + 20.0 * log10($gain * 0.035 / $imd2)}
}

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

set output "fail: walking one at bit 3, loaded\nfigure skew_iip2_dbm 52.25\nfigure optimum_iip2_dbm 110.5\nchecks 120 failures 1\n"

test parse-known {a fail line, two figures and the closing line} -body {
    port_sim::parse port_bench $output
} -result {checks 120 failures 1 figures {skew_iip2_dbm 52.25 optimum_iip2_dbm 110.5} messages {{walking one at bit 3, loaded}}}

test parse-no-close {output cut before the closing line fails} -body {
    port_sim::parse port_bench [string map {"checks 120 failures 1\n" ""} $output]
} -returnCodes error -match glob -result {*no closing line*}

test parse-count {a failure count that disagrees with the fail lines fails} -body {
    port_sim::parse port_bench [string map {"failures 1" "failures 0"} $output]
} -returnCodes error -match glob -result {*0 failures counted against 1 fail lines*}

test parse-garbled {a line of anything else fails} -body {
    port_sim::parse port_bench "VCD info: dumpfile opened\n$output"
} -returnCodes error -match glob -result {*unparsed output line 'VCD info*}

test parse-no-checks {a bench that checked nothing fails} -body {
    port_sim::parse port_bench "checks 0 failures 0\n"
} -returnCodes error -match glob -result {*made no check*}

test parse-after-close {a line after the closing one fails} -body {
    port_sim::parse port_bench "${output}fail: late\n"
} -returnCodes error -match glob -result {*goes on after its closing line*}

test parse-nan {a figure that is not finite fails} -body {
    port_sim::parse port_bench [string map {52.25 nan} $output]
} -returnCodes error -match glob -result {*skew_iip2_dbm 'nan' is not a finite number*}

test parse-twice {a figure given twice fails} -body {
    port_sim::parse port_bench "figure skew_iip2_dbm 1.0\n$output"
} -returnCodes error -match glob -result {*skew_iip2_dbm is given twice*}

# ----------------------------------------------------------------------------
# Benches on the sources
# ----------------------------------------------------------------------------

# The declared optimum leaves 1.5e-8 - 1.0e-8j V at 5 MHz (gain 3.2) and
# -1.2e-8 + 0.8e-8j V at 35 MHz (gain 2.9), so 5 MHz is the worse IF there.
# The skew figures were computed outside the simulator from the same model
# equations and coefficients. With c held the worse IF is 35 MHz (53.05 dBm
# at 5 MHz), so the bench's worse-of-two is tried in both orders.
test bench-clean {the port and model pass, with the expected figures} -body {
    lassign [bench_run $root port_bench.tcl] status output
    list $status [printed $output failures] \
         [near [printed $output optimum_iip2_dbm] [iip2 3.2 [expr {hypot(1.5e-8, 1.0e-8)}]] 1e-3] \
         [near [printed $output skew_iip2_dbm] 52.245 2e-3] \
         [near [printed $output skew_no_c_iip2_dbm] 36.661 2e-3]
} -result {0 0 1 1 1}

test reset-clean {the port has no unknown output from reset on} -body {
    lassign [bench_run $root port_reset.tcl] status output
    list $status [printed $output unknown_outputs] [printed $output checks]
} -result {0 0 105}

# ----------------------------------------------------------------------------
# Deliberate bugs in copies
# ----------------------------------------------------------------------------

foreach {name patch} [list \
    bit_order          [file join $cases port_bit_order.patch] \
    swapped_banks      [file join $cases port_swapped_banks.patch] \
    missed_load        [file join $cases port_missed_load.patch] \
    transparent_shadow [file join $cases port_transparent_shadow.patch] \
    no_map             [file join $cases port_no_map.patch] \
    shadow_load        [file join $root tests faults port_shadow_load.patch]] {
    test bench-bug-$name "the bench fails on the $name bug" -body {
        lassign [bench_run [patched_copy $name $patch] port_bench.tcl] status output
        set failures [printed $output failures]
        list $status [expr {$failures ne {} && $failures > 0}]
    } -result {0 1}
}

test reset-bug-no-reset {the reset test fails on a shadow register with no reset} -body {
    lassign [bench_run [patched_copy no_reset [file join $cases port_no_reset.patch]] port_reset.tcl] status output
    set unknown [printed $output unknown_outputs]
    list $status [expr {$unknown ne {} && $unknown > 0}]
} -result {0 1}

# ----------------------------------------------------------------------------
# Benches that cannot run
# ----------------------------------------------------------------------------

test bench-no-compile {RTL that does not compile exits non-zero with no figure} -body {
    set copy [project_copy no_compile]
    set channel [open [file join $copy rtl trim_port.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [bench_run $copy port_bench.tcl] status output
    list $status [printed $output failures] [string match *iverilog\ failed* $output]
} -result {1 {} 1}

test bench-no-coefficients {a missing coefficient file exits non-zero with no figure} -body {
    set copy [project_copy no_coefficients]
    file delete [file join $copy tests cases port_coefficients.txt]
    lassign [bench_run $copy port_bench.tcl] status output
    list $status [printed $output failures] [string match *missing\ or\ unreadable* $output]
} -result {1 {} 1}

test bench-skew-garbled {a skew case without load_change exits non-zero} -body {
    set copy [project_copy skew_garbled]
    set channel [open [file join $copy tests cases skew_case.txt] w]
    puts $channel "capacitance_f  40e-15\nload_ohm       1740"
    close $channel
    lassign [bench_run $copy port_bench.tcl] status output
    list $status [printed $output failures] [string match *lacks\ one\ of* $output]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------

# The lines of the final report's log that read the two corners
set corners "read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib\nread_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib\nread_db 6_1_fill.odb"

# A work folder with the final report's log and the two metrics files of
# the flow, each metrics file given as name and value pairs, or as raw text
proc flow_work {name report route {log {}}} {
    if {$log eq {}} {
        set log $::corners
    }
    set logs [file join $::scratch $name logs sky130hd trim_port port]
    file delete -force [file join $::scratch $name]
    file mkdir $logs
    set channel [open [file join $logs 6_report.log] w]
    puts $channel $log
    close $channel
    foreach {file content} [list 6_report.json $report 5_2_route.json $route] {
        if {$content eq {}} continue
        if {[string index $content 0] ne "\{" && [llength $content] % 2 == 0} {
            set pairs {}
            dict for {key value} $content {
                lappend pairs "  \"$key\": $value"
            }
            set content "\{\n[join $pairs ",\n"]\n\}"
        }
        set channel [open [file join $logs $file] w]
        puts $channel $content
        close $channel
    }
    return [file join $::scratch $name]
}

set report {finish__timing__setup__tns -0.4 finish__timing__setup__ws -0.25 finish__timing__hold__ws 0.125 finish__design__instance__count 161}
set route {detailedroute__route__drc_errors 3 detailedroute__antenna__violating__nets 2 detailedroute__route__wirelength 1974}

test flow-known {slacks and the sum of DRC errors and antenna nets} -body {
    port_flow::figures [flow_work known $report $route]
} -result {setup_slack_ns -0.25 hold_slack_ns 0.125 route_violations 5}

test flow-one-corner {a final report that read only the slow corner fails} -body {
    port_flow::figures [flow_work one_corner $report $route [lindex [split $corners "\n"] 0]]
} -returnCodes error -match glob -result {*no Liberty read for the fast corner*}

test flow-no-report {a missing final report fails} -body {
    port_flow::figures [flow_work no_report {} $route]
} -returnCodes error -match glob -result {*6_report.json is missing*}

test flow-no-hold {a final report without the hold slack fails} -body {
    port_flow::figures [flow_work no_hold [dict remove $report finish__timing__hold__ws] $route]
} -returnCodes error -match glob -result {*has no finish__timing__hold__ws*}

test flow-garbled {a route metrics file cut short fails} -body {
    port_flow::figures [flow_work garbled $report "\{\n  \"detailedroute__route__drc_errors\": 0,\n"]
} -returnCodes error -match glob -result {*5_2_route.json is not a JSON object*}

test flow-text-slack {a slack given as text fails} -body {
    port_flow::figures [flow_work text_slack [dict replace $report finish__timing__setup__ws {"N/A"}] $route]
} -returnCodes error -match glob -result {*finish__timing__setup__ws * is 'N/A', not a finite number*}

test flow-fraction {a violation count that is not whole fails} -body {
    port_flow::figures [flow_work fraction $report [dict replace $route detailedroute__route__drc_errors 0.5]]
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors * is '0.5', not a count*}

cleanupTests
