# ============================================================================
# post.test  Quad headroom and the system word check
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl system.tcl]

# ----------------------------------------------------------------------------
# Quad headroom
# ----------------------------------------------------------------------------

# Each Vds swings at twice the LO about its mean and peaks at each LO
# crossing (30 ps plus whole half periods), so its crossing value is
# mean + swing and its least value mean - swing.
proc headroom_record {means swings} {
    set columns [dict create]
    foreach name {vds_s1 vds_s2 vds_s3 vds_s4} mean $means swing $swings {
        set phase [expr {-360.0 * 4.8e9 * 30e-12}]
        dict set columns $name [list [list $mean 0 0] [list $swing 4.8e9 $phase]]
    }
    return [synthetic::record 10e-12 250e-9 $columns]
}

test headroom-values {peak and crossing Vds of a known swing} -body {
    set result [post::quad_headroom [headroom_record {0.5 0.5 0.5 0.5} {0.1 0.1 0.1 0.1}]]
    list [synthetic::near [dict get $result peak] 0.4 1e-3] [synthetic::near [dict get $result cross] 0.6 1e-3]
} -result {1 1}

test headroom-worst-first {the worst switch is found when it is the first} -body {
    set result [post::quad_headroom [headroom_record {0.3 0.5 0.5 0.5} {0.1 0.1 0.1 0.2}]]
    list [synthetic::near [dict get $result peak] 0.2 1e-3] [synthetic::near [dict get $result cross] 0.4 1e-3]
} -result {1 1}

test headroom-worst-last {the worst switch is found when it is the last} -body {
    set result [post::quad_headroom [headroom_record {0.5 0.5 0.5 0.3} {0.2 0.1 0.1 0.1}]]
    list [synthetic::near [dict get $result peak] 0.2 1e-3] [synthetic::near [dict get $result cross] 0.4 1e-3]
} -result {1 1}

test headroom-missing {a record without a switch is refused} -body {
    set record [headroom_record {0.5 0.5 0.5 0.5} {0.1 0.1 0.1 0.1}]
    dict unset record columns vds_s3
    post::quad_headroom $record
} -returnCodes error -match glob -result {*no vector vds_s3*}

# ----------------------------------------------------------------------------
# System word check
# ----------------------------------------------------------------------------

# A record of what the core holds: DAC differences in steps of 1 mV for g
# and 4 mV for r, the string taps about the word's own, bit levels, and bank
# plates that follow a 10 MHz output of 20 mV when their switch is off.
proc core_record {g r cp cn {plates {}}} {
    set columns [dict create vg_diff [list [list [expr {($g - 32) * 1e-3}] 0 0]] \
        vr_diff [list [list [expr {($r - 32) * 4e-3}] 0 0]] \
        out_p {{1.1 0 0} {0.02 10e6 0}} out_n {{1.1 0 0} {0.02 10e6 180}}]
    foreach tap {49 50 51 32} {
        dict set columns g_tap$tap [list [list [expr {1.2 + $tap * 1e-3}] 0 0]]
    }
    foreach tap {19 20 21 32} {
        dict set columns r_tap$tap [list [list [expr {1.0 + $tap * 4e-3}] 0 0]]
    }
    foreach side {p n} bank {cp cn} value [list $cp $cn] {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set on [expr {($value >> $bit) & 1}]
            dict set columns v($bank$bit) [list [list [expr {1.8 * $on}] 0 0]]
            if {[dict exists $plates $side$bit]} {
                set on [dict get $plates $side$bit]
            }
            dict set columns v(xdut.xcore.xload_bot$side$bit) \
                [expr {$on ? {{0 0 0}} : [list [list 0.02 10e6 [expr {$side eq "p" ? 0 : 180}]]]}]
        }
    }
    return [synthetic::record 0.5e-9 500e-9 $columns]
}

set word {g 50 r 20 cp 5 cn 3}

test word-matches {the word that reached the core gives no fault} -body {
    system::faults [core_record 50 20 5 3] $word 0.9
} -result {}

test word-g-reversed {g wired in reverse order is found} -body {
    set faults [system::faults [core_record 19 20 5 3] $word 0.9]
    list [llength $faults] [string match "vg_diff is -13.00 steps*" [lindex $faults 0]]
} -result {1 1}

test word-r-off-by-one {r one step off is found} -body {
    set faults [system::faults [core_record 50 21 5 3] $word 0.9]
    string match "vr_diff is -11.00 steps, the word asks for -12" [lindex $faults 0]
} -result 1

test word-banks-swapped {cp and cn swapped are found} -body {
    llength [system::faults [core_record 50 20 3 5] $word 0.9]
} -result 8

test word-never-loaded {a port that never loads leaves the mid code} -body {
    llength [system::faults [core_record 32 32 0 0] $word 0.9]
} -result 10

test word-switch-stuck {a bank switch that does not obey its bit is found} -body {
    set faults [system::faults [core_record 50 20 5 3 {p2 0}] $word 0.9]
    list [llength $faults] [string match "bank unit 2 of out_p follows the output by 1.00*" [lindex $faults 0]]
} -result {1 1}

# A graded r string: 5 mV a step about tap 20 and tap 32 at 66 mV above
# tap 20, as a string whose steps grow towards the top would place it
proc graded_record {r} {
    set record [core_record 50 32 5 3]
    set count [llength [dict get $record time]]
    foreach tap {19 20 21} {
        dict set record columns r_tap$tap [lrepeat $count [expr {1.0 + ($tap - 20) * 5e-3}]]
    }
    dict set record columns r_tap32 [lrepeat $count 1.066]
    set level [expr {$r <= 21 ? 1.0 + ($r - 20) * 5e-3 : 1.066}]
    dict set record columns vr_diff [lrepeat $count [expr {$level - 1.066}]]
    return $record
}

test word-graded-matches {a graded string at the asked tap gives no fault} -body {
    system::faults [graded_record 20] $word 0.9
} -result {}

test word-graded-off-by-one {a graded string one tap off is found, either way} -body {
    list [string match "vr_diff is -11.00 steps*" [lindex [system::faults [graded_record 21] $word 0.9] 0]] \
        [string match "vr_diff is -13.00 steps*" [lindex [system::faults [graded_record 19] $word 0.9] 0]]
} -result {1 1}

test word-missing-tap {a record without the word's own tap is refused} -body {
    set record [core_record 50 20 5 3]
    dict unset record columns r_tap20
    system::faults $record $word 0.9
} -returnCodes error -match glob -result {*no vector r_tap20*}

test system-gain {a 10 MHz IF tone four times the RF tone is 12 dB} -body {
    set record [synthetic::record 20e-12 500e-9 [dict create vrf {{0.01 2.410e9 0}} vif {{0.04 10e6 0}}]]
    synthetic::near [system::gain_db $record] 12.04 0.01
} -result 1

test system-gain-silent {an IF with no tone at all reads -240 dB, below any limit} -body {
    set record [synthetic::record 20e-12 500e-9 [dict create vrf {{0.01 2.410e9 0}} vif {{0 10e6 0}}]]
    system::gain_db $record
} -result -240.0

test word-garbled {a record without the bank plates is refused} -body {
    set record [core_record 50 20 5 3]
    dict unset record columns v(xdut.xcore.xload_botn0)
    system::faults $record $word 0.9
} -returnCodes error -match glob -result {*no vector v(xdut.xcore.xload_botn0)*}

cleanupTests
