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

# A record of what the core holds, from the DAC pins that reached it (side
# on bit 5, magnitude below): the raised output at its magnitude tap and the
# other at the base, with taps 1 mV apart on the g string and 4 mV on the r
# string. The taps about the word's own are saved, with the bit levels and
# bank plates that follow a 10 MHz output of 20 mV when their switch is off.
proc core_record {g_pins r_pins cp cn {plates {}}} {
    set columns [dict create out_p {{1.1 0 0} {0.02 10e6 0}} out_n {{1.1 0 0} {0.02 10e6 180}}]
    foreach code {g r} pins [list $g_pins $r_pins] base {1.2 1.0} step {1e-3 4e-3} taps {{17 18 19} {10 11 12}} {
        dict set columns ${code}_base [list [list $base 0 0]]
        foreach tap $taps {
            dict set columns ${code}_tap$tap [list [list [expr {$base + $tap * $step}] 0 0]]
        }
        set raised [expr {$base + ($pins & 31) * $step}]
        dict set columns v${code}_p [list [list [expr {$pins >= 32 ? $raised : $base}] 0 0]]
        dict set columns v${code}_n [list [list [expr {$pins >= 32 ? $base : $raised}] 0 0]]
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

# g 50 raises vg_p by magnitude 18 (pins 50), and r 20 raises vr_n by
# magnitude 11 (pins 11)
set word {g 50 r 20 cp 5 cn 3}

test word-matches {the word that reached the core gives no fault} -body {
    system::faults [core_record 50 11 5 3] $word 0.9
} -result {}

test word-steps {the DAC differences read back as the word's signed steps} -body {
    set record [core_record 50 11 5 3]
    list [synthetic::near [system::steps $record g 50] 18.0 1e-6] [synthetic::near [system::steps $record r 20] -11.0 1e-6]
} -result {1 1}

test word-g-reversed {g pins wired in reverse order are found on both outputs} -body {
    set faults [system::faults [core_record 19 11 5 3] $word 0.9]
    list [llength $faults] [string match "vg_p is -18.00 steps from magnitude tap 18*" [lindex $faults 0]] \
        [string match "vg_n is 19.00 steps from the base*" [lindex $faults 1]]
} -result {2 1 1}

test word-r-off-by-one {an r magnitude one step off is found} -body {
    set faults [system::faults [core_record 50 12 5 3] $word 0.9]
    list [llength $faults] [lindex $faults 0]
} -result {1 {vr_n is 1.00 steps from magnitude tap 11, where r 20 puts it}}

test word-r-side {an r side bit turned over raises the wrong output} -body {
    set faults [system::faults [core_record 50 43 5 3] $word 0.9]
    list [llength $faults] [string match "vr_p is 11.00 steps from the base*" [lindex $faults 0]] \
        [string match "vr_n is -11.00 steps from magnitude tap 11*" [lindex $faults 1]]
} -result {2 1 1}

test word-banks-swapped {cp and cn swapped are found} -body {
    llength [system::faults [core_record 50 11 3 5] $word 0.9]
} -result 8

test word-never-loaded {a port that never loads leaves the mid code} -body {
    llength [system::faults [core_record 32 32 0 0] $word 0.9]
} -result 10

test word-switch-stuck {a bank switch that does not obey its bit is found} -body {
    set faults [system::faults [core_record 50 11 5 3 {p2 0}] $word 0.9]
    list [llength $faults] [string match "bank unit 2 of out_p follows the output by 1.00*" [lindex $faults 0]]
} -result {1 1}

# A graded r string: 5 mV a step about magnitude tap 11, which stands 66 mV
# above the base, as a string whose steps grow towards the bottom would
# place it
proc graded_record {magnitude} {
    set record [core_record 50 11 5 3]
    set count [llength [dict get $record time]]
    foreach tap {10 11 12} {
        dict set record columns r_tap$tap [lrepeat $count [expr {1.066 + ($tap - 11) * 5e-3}]]
    }
    dict set record columns r_base [lrepeat $count 1.0]
    dict set record columns vr_p [lrepeat $count 1.0]
    dict set record columns vr_n [lrepeat $count [expr {1.066 + ($magnitude - 11) * 5e-3}]]
    return $record
}

test word-graded-matches {a graded string at the asked tap gives no fault} -body {
    system::faults [graded_record 11] $word 0.9
} -result {}

test word-graded-off-by-one {a graded string one tap off is found, either way} -body {
    list [lindex [system::faults [graded_record 12] $word 0.9] 0] [lindex [system::faults [graded_record 10] $word 0.9] 0]
} -result {{vr_n is 1.00 steps from magnitude tap 11, where r 20 puts it} {vr_n is -1.00 steps from magnitude tap 11, where r 20 puts it}}

test word-missing-tap {a record without the word's own tap is refused} -body {
    set record [core_record 50 11 5 3]
    dict unset record columns r_tap11
    system::faults $record $word 0.9
} -returnCodes error -match glob -result {*no vector r_tap11*}

test system-gain {a 10 MHz IF tone four times the RF tone is 12 dB} -body {
    set record [synthetic::record 20e-12 500e-9 [dict create vrf {{0.01 2.410e9 0}} vif {{0.04 10e6 0}}]]
    synthetic::near [system::gain_db $record] 12.04 0.01
} -result 1

test system-gain-silent {an IF with no tone at all reads -240 dB, below any limit} -body {
    set record [synthetic::record 20e-12 500e-9 [dict create vrf {{0.01 2.410e9 0}} vif {{0 10e6 0}}]]
    system::gain_db $record
} -result -240.0

test word-garbled {a record without the bank plates is refused} -body {
    set record [core_record 50 11 5 3]
    dict unset record columns v(xdut.xcore.xload_botn0)
    system::faults $record $word 0.9
} -returnCodes error -match glob -result {*no vector v(xdut.xcore.xload_botn0)*}

cleanupTests
