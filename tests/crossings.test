# ============================================================================
# crossings.test  Quad figures of the crossing runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. crossings switching_quad.tcl]

# The pair carries 100 uA at 2.42 GHz and the quad puts out 56 uA at 20 MHz;
# gates peak at 1.5 V on a 1.8 V supply; each Vds sits at 0.5 V with a
# 0.1 V swing at twice the LO.
proc quad_record {output {gate 1.5}} {
    set columns [dict create i_pair {{100e-6 2.42e9 0}} i_out [list [list $output 20e6 0]] \
        supply {{1.8 0 0}} vg_cm {{1.2 0 0}} out_cm {{1.1 0 0}}]
    foreach name {gate_1 gate_2 gate_3 gate_4} {
        dict set columns $name [list [list [expr {$gate - 0.3}] 0 0] {0.3 2.4e9 0}]
    }
    foreach name {vds_s1 vds_s2 vds_s3 vds_s4} {
        dict set columns $name [list {0.5 0 0} [list 0.1 4.8e9 [expr {-360.0 * 4.8e9 * 30e-12}]]]
    }
    return [synthetic::record 5e-12 100e-9 $columns]
}

test quad-factor {the switching factor is IF current over RF current} -body {
    synthetic::near [dict get [switching_quad::figures [quad_record 56e-6]] switching_factor] 0.56 1e-3
} -result 1

test quad-gate-margin {the gate margin is the supply plus 0.1 V less the highest gate} -body {
    set figures [switching_quad::figures [quad_record 56e-6 1.5]]
    list [synthetic::near [dict get $figures gate_peak_v] 1.5 2e-3] [synthetic::near [dict get $figures gate_margin_v] 0.4 2e-3]
} -result {1 1}

test quad-no-rf {a pair with no RF current fails} -body {
    set record [quad_record 56e-6]
    dict set record columns i_pair [lrepeat [llength [dict get $record time]] 0.0]
    switching_quad::figures $record
} -returnCodes error -match glob -result {*no RF current*}

test quad-missing-column {a record without a gate column fails} -body {
    set record [quad_record 56e-6]
    dict unset record columns gate_3
    switching_quad::figures $record
} -returnCodes error -match glob -result {*gate_3*}

cleanupTests
