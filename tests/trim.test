# ============================================================================
# trim.test  Trim bench figures, model evaluation and skew case
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [file join [file dirname [info script]] .. build tests trim]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Trimmed and hot records
# ----------------------------------------------------------------------------

# IMD2 of 20 uV at 5 MHz and 10 uV at 35 MHz on a 35 mV tone, a fifth-order
# phasor of 15 uV at 5 MHz, a gain of 4 at both IFs and 25 mV of IF offset.
# The first tone comes out at 50 MHz with a gain of 4 at 27 C and of 2 at
# 125 C.
set fifth [synthetic::phasor 15e-6 60]
set sample [dict create gain {5e6 4.0 35e6 4.0} imd2 [dict create fifth $fifth]]

proc write_records {folder fifth_amplitude {imd2_35 10e-6}} {
    set rf {{0.035 2.450e9 0}}
    set imd2 [list {0.025 0 0} {20e-6 5e6 30} [list $fifth_amplitude 5e6 60] [list $imd2_35 35e6 -45]]
    synthetic::write [file join $folder trimmed.txt] \
        [synthetic::record 20e-12 250e-9 [dict create vrf $rf vif [concat $imd2 {{0.14 50e6 0}}]]]
    synthetic::write [file join $folder hot.txt] \
        [synthetic::record 20e-12 250e-9 [dict create vrf $rf vif [concat $imd2 {{0.07 50e6 0}}]]]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figures_of {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

# post::print writes to stdout; the tests read its lines from a capture.
# The body's own result is kept in ::returned.
proc capture {body} {
    rename ::puts ::puts_saved
    set ::captured {}
    proc ::puts {args} {
        if {[llength $args] == 1} { append ::captured [lindex $args 0] "\n" } else { ::puts_saved {*}$args }
    }
    set code [catch {uplevel 1 $body} message]
    rename ::puts {}
    rename ::puts_saved ::puts
    if {$code} { error $message }
    set ::returned $message
    return [figures_of $::captured]
}

test trimmed-fifth-removed {the mid-code fifth-order phasor leaves the 5 MHz bin} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    list [synthetic::near [dict get $figures iip2_5mhz_dbm] [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 20e-6)}] 0.05] \
        [synthetic::near [dict get $figures iip2_35mhz_dbm] [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 10e-6)}] 0.05] \
        [synthetic::near [dict get $figures iip2_dbm] [dict get $figures iip2_5mhz_dbm] 1e-9]
} -cleanup {
    set post::folder {}
} -result {1 1 1}

test trimmed-worst-35mhz {the trimmed figure is the 35 MHz one when that is worse} -setup {
    write_records $scratch 15e-6 40e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    list [synthetic::near [dict get $figures iip2_dbm] [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 40e-6)}] 0.05] \
        [synthetic::near [dict get $figures iip2_hot_dbm] [dict get $figures iip2_hot_35mhz_dbm] 1e-9]
} -cleanup {
    set post::folder {}
} -result {1 1}

test trimmed-fifth-moved {a fifth-order product that moved with the code shows in the figure} -setup {
    write_records $scratch 30e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    expr {[dict get $figures iip2_5mhz_dbm] < [expr {-25.0 + 20.0 * log10(4.0 * 0.035 / 20e-6)}] - 3.0}
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-offset {the IF offset is the mean of the window, in mV} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    synthetic::near [dict get $figures if_offset_mv] 25.0 1e-3
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-hot-own-gain {the hot figure scales the gain by its own tone and keeps the fifth} -setup {
    write_records $scratch 15e-6
    set post::folder $scratch
} -body {
    set figures [capture {trim::trimmed_figures $sample}]
    set bin [spectrum::magnitude [spectrum::add [synthetic::phasor 20e-6 30] [synthetic::phasor 15e-6 60]]]
    synthetic::near [dict get $figures iip2_hot_5mhz_dbm] [expr {-25.0 + 20.0 * log10(2.0 * 0.035 / $bin)}] 0.05
} -cleanup {
    set post::folder {}
} -result 1

test trimmed-missing {a missing hot record fails} -setup {
    write_records $scratch 15e-6
    file delete [file join $scratch hot.txt]
    set post::folder $scratch
} -body {
    capture {trim::trimmed_figures $sample}
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*hot.txt*}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

# Known block runs of one sample. The 2.450 GHz tone is 35 mV at the pins.
# At the mid code the IMD2 is 20 uV at 30 deg at 5 MHz and 10 uV (or the
# amplitude given) at -45 deg at 35 MHz, and the fifth-order product adds
# 15 uV at 60 deg to the 5 MHz bin. The 90 deg run turns the fifth order by
# 180 deg and the 35 MHz product by 90 deg. A drift given at 35 MHz stays
# in place in both runs. The gain tones are 10 mV at 2.405 GHz and 4 mV at
# 2.435 GHz, with gains of 4 at 5 MHz and 2.5 at 35 MHz. Each step run adds
# a change of its own to both bins. A 40 ps step keeps the records small
# and still lies well inside the Nyquist limit of every tone.
set step_changes {
    g {{4e-6 5e6 10}  {5e-6 35e6 20}}
    r {{6e-6 5e6 -50} {7e-6 35e6 70}}
    c {{8e-6 5e6 100} {9e-6 35e6 -160}}
}

# Load-node impedances at 5 and 35 MHz. Code 0 lowers out_n by 14 ohm and
# code 63 out_p by 14 ohm at 5 MHz, 1% of out_p's 1400 ohm.
set impedances {
    mid   {p {1400 -100 1300 -400} n {1410 -101 1310 -404}}
    rlow  {p {1400 -100 1300 -400} n {1396 -100 1297 -402}}
    rhigh {p {1386 -99  1287 -396} n {1410 -101 1310 -404}}
    cp8   {p {1399 -110 1290 -460} n {1410 -101 1310 -404}}
    cn8   {p {1400 -100 1300 -400} n {1409 -111 1300 -465}}
}

proc write_block_runs {folder {imd2_35 10e-6} {drift_35 0.0}} {
    file delete -force $folder
    file mkdir $folder

    dict for {run sides} $::impedances {
        dict for {side values} $sides {
            lassign $values re_5 im_5 re_35 im_35
            write_text [file join $folder z_${run}_$side.txt] \
                " frequency z_re z_im\n 5e6 $re_5 $im_5\n 2e7 1 0\n 3.5e7 $re_35 $im_35\n"
        }
    }
    write_text [file join $folder tail.txt] " frequency z_re z_im g_tail\n 1.0e+07 5.46e+01 -3.1e-01 1.28e-03\n"

    set tones [dict create vrf {{0.010 2.405e9 0} {0.004 2.435e9 0}} vif {{0.040 5e6 15} {0.010 35e6 -25}}]
    synthetic::write [file join $folder gain.txt] [synthetic::record 40e-12 250e-9 $tones 0.1]

    set rf {{0.035 2.450e9 0}}
    set icm {{2e-6 5e6 0} {3e-6 35e6 0}}
    set common [list {0.025 0 0} {0.14 50e6 0} {20e-6 5e6 30} [list $drift_35 35e6 0]]
    set zero [concat $common [list {15e-6 5e6 60} [list $imd2_35 35e6 -45]]]
    set turned [concat $common [list {15e-6 5e6 240} [list $imd2_35 35e6 45]]]
    foreach name {imd2_0 imd2_90} vif [list $zero $turned] {
        synthetic::write [file join $folder $name.txt] \
            [synthetic::record 40e-12 250e-9 [dict create vrf $rf vif $vif icm $icm] 0.1]
    }
    dict for {name change} $::step_changes {
        synthetic::write [file join $folder imd2_$name.txt] \
            [synthetic::record 40e-12 250e-9 [dict create vrf $rf vif [concat $zero $change] icm $icm] 0.1]
    }
}

# The known folders are read once and kept, to save reading their records
# again in every test.
proc block_figures_of {folder {keep 0}} {
    if {$keep && [info exists ::kept($folder)]} {
        lassign $::kept($folder) figures ::returned
        return $figures
    }
    set post::folder $folder
    try {
        set figures [capture {trim::block_figures}]
    } finally {
        set post::folder {}
    }
    if {$keep} {
        set ::kept($folder) [list $figures $::returned]
    }
    return $figures
}

proc iip2_of {gain amplitude} {
    return [expr {-25.0 + 20.0 * log10($gain * 0.035 / $amplitude)}]
}

# Phasors within 1 nV of each other
proc same_phasor {a b} {
    return [expr {[spectrum::magnitude [fit::subtract $a $b]] < 1e-9}]
}

set block_5 [file join $scratch block_5]
set block_35 [file join $scratch block_35]
write_block_runs $block_5
write_block_runs $block_35 30e-6

test block-figures-known {known block runs give back their figures} -body {
    set figures [block_figures_of $block_5 1]
    set expected [dict create \
        gain_5mhz_db [figures::db 4.0] gain_35mhz_db [figures::db 2.5] \
        imd2_5mhz_uv 20.0 imd2_35mhz_uv 10.0 imd2_5mhz_deg 30.0 \
        fifth_5mhz_uv 15.0 fifth_5mhz_deg 60.0 imd2_35mhz_pair_gap_uv 0.0 \
        iip2_untrimmed_5mhz_dbm [iip2_of 4.0 20e-6] iip2_untrimmed_35mhz_dbm [iip2_of 2.5 10e-6] \
        icm_imd2_5mhz_ua 2.0 icm_imd2_35mhz_ua 3.0 \
        step_g_5mhz_uv 4.0 step_g_35mhz_uv 5.0 step_r_5mhz_uv 6.0 step_r_35mhz_uv 7.0 \
        step_c_5mhz_uv 8.0 step_c_35mhz_uv 9.0 \
        r_range_code0_pct 1.0 r_range_code63_pct -1.0 \
        tail_node_10mhz_ohm [expr {hypot(54.6, 0.31)}] tail_rout_ohm [expr {1.0 / 1.28e-3}]]
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $figures $name] || ![synthetic::near [dict get $figures $name] $value [expr {1e-4 * max(1.0, abs($value))}]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# The 35 MHz product turns with the 2.485 GHz tone, so a mean of the pair
# would read 7.1 uV at 0 deg here.
test block-35mhz-turned {the 35 MHz bin is the 0 deg run's, not the pair's mean} -body {
    block_figures_of $block_5 1
    list [same_phasor [dict get $::returned imd2 mid 35e6] [synthetic::phasor 10e-6 -45]] \
        [same_phasor [dict get $::returned imd2 raw_mid 35e6] [synthetic::phasor 10e-6 -45]]
} -result {1 1}

test block-35mhz-drift {a 35 MHz drift that stays in place shows as the pair's gap} -setup {
    set folder [file join $scratch block_drift]
    write_block_runs $folder 10e-6 3e-6
} -body {
    set figures [block_figures_of $folder]
    list [synthetic::near [dict get $figures imd2_35mhz_pair_gap_uv] [expr {3.0 * sqrt(2.0)}] 1e-4] \
        [same_phasor [dict get $::returned imd2 mid 35e6] [spectrum::add [synthetic::phasor 10e-6 -45] {3e-6 0.0}]]
} -result {1 1}

test block-fifth-sign {the fifth-order phasor comes from the 0 deg run less the 90 deg run} -body {
    block_figures_of $block_5 1
    list [same_phasor [dict get $::returned imd2 fifth] [synthetic::phasor 15e-6 60]] \
        [same_phasor [dict get $::returned imd2 mid 5e6] [synthetic::phasor 20e-6 30]] \
        [same_phasor [dict get $::returned imd2 raw_mid 5e6] [spectrum::add [synthetic::phasor 20e-6 30] [synthetic::phasor 15e-6 60]]]
} -result {1 1 1}

test block-worst-5mhz {the untrimmed figure is the 5 MHz one when that is worse} -body {
    set figures [block_figures_of $block_5 1]
    synthetic::near [dict get $figures iip2_untrimmed_dbm] [iip2_of 4.0 20e-6] 1e-4
} -result 1

test block-worst-35mhz {the untrimmed figure is the 35 MHz one when that is worse} -body {
    set figures [block_figures_of $block_35 1]
    list [synthetic::near [dict get $figures iip2_untrimmed_35mhz_dbm] [iip2_of 2.5 30e-6] 1e-4] \
        [synthetic::near [dict get $figures iip2_untrimmed_dbm] [iip2_of 2.5 30e-6] 1e-4]
} -result {1 1}

test block-sample {the sample holds the gains, the input and each step's codes and bins} -body {
    block_figures_of $block_5 1
    set sample $::returned
    set steps [dict get $sample steps]
    list [synthetic::near [dict get $sample gain 5e6] 4.0 1e-6] [synthetic::near [dict get $sample gain 35e6] 2.5 1e-6] \
        [synthetic::near [dict get $sample input_v] 0.035 1e-9] \
        [lmap step $steps {dict get $step codes}] \
        [same_phasor [dict get [lindex $steps 1] bins 35e6] \
            [spectrum::add [synthetic::phasor 10e-6 -45] [synthetic::phasor 7e-6 70]]]
} -result {1 1 1 {{g 40 r 32 cp 0 cn 0} {g 32 r 0 cp 0 cn 0} {g 32 r 32 cp 15 cn 0}} 1}

# The fit anchors its offset term on the mid IMD2, so the model at the mid
# code must give back the untrimmed figures.
test block-fit-anchor {the fitted model at the mid code gives the untrimmed IIP2} -body {
    block_figures_of $block_35 1
    set predicted [trim::predicted [fit::coefficients $::returned] {g 32 r 32 cp 0 cn 0}]
    list [synthetic::near [dict get $predicted 5e6] [iip2_of 4.0 20e-6] 1e-6] \
        [synthetic::near [dict get $predicted 35e6] [iip2_of 2.5 30e-6] 1e-6]
} -result {1 1}

test block-missing-record {a missing 90 deg record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    file delete [file join $folder imd2_90.txt]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*imd2_90.txt is missing*}

test block-garbled-record {a garbled step record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    set path [file join $folder imd2_r.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_text $path [regsub {\n(\S+) (\S+)} $text "\n\\1 \\2x"]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*imd2_r.txt line 2 holds *x', not a number}

test block-missing-impedance {a missing AC record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    file delete [file join $folder z_rlow_n.txt]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*z_rlow_n.txt is missing}

# ----------------------------------------------------------------------------
# Gain tones
# ----------------------------------------------------------------------------

# The two gain tones differ in size, so a tone read at the other IF's
# frequency gives another ratio
proc gain_record {gain_5 gain_35} {
    synthetic::record 40e-12 250e-9 [dict create \
        vrf {{0.010 2.405e9 0} {0.004 2.435e9 40}} \
        vif [list [list [expr {$gain_5 * 0.010}] 5e6 15] [list [expr {$gain_35 * 0.004}] 35e6 -25]]]
}

test gains-5mhz-higher {2.405 GHz gives the 5 MHz gain and 2.435 GHz the 35 MHz gain} -body {
    set gains [trim::gains [gain_record 4.0 2.5]]
    list [dict keys $gains] [synthetic::near [dict get $gains 5e6] 4.0 1e-6] [synthetic::near [dict get $gains 35e6] 2.5 1e-6]
} -result {{5e6 35e6} 1 1}

test gains-35mhz-higher {the same with the higher gain at 35 MHz} -body {
    set gains [trim::gains [gain_record 1.5 3.0]]
    list [synthetic::near [dict get $gains 5e6] 1.5 1e-6] [synthetic::near [dict get $gains 35e6] 3.0 1e-6]
} -result {1 1}

test gains-no-if {a gain record without the IF fails} -body {
    trim::gains [synthetic::record 40e-12 250e-9 [dict create vrf {{0.010 2.405e9 0} {0.004 2.435e9 0}}]]
} -returnCodes error -match glob -result {*record has no vector vif*}

# ----------------------------------------------------------------------------
# Model in Tcl against the search in Icarus
# ----------------------------------------------------------------------------

proc coefficients_of {path} {
    set channel [open $path r]
    set values [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[llength $line] == 2} { dict set values {*}$line }
    }
    close $channel
    set result [dict create input_dbm [dict get $values input_dbm] input_v [dict get $values input_v]]
    foreach label {f5 f35} frequency {5e6 35e6} {
        set terms [dict create gain [dict get $values ${label}_gain]]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            dict set terms $name [list [dict get $values ${label}_${name}_re] [dict get $values ${label}_${name}_im]]
        }
        dict set result frequency $frequency $terms
    }
    return $result
}

test predicted-matches-search {the Tcl model gives the search's IIP2 at its code} -body {
    set path [file join $cases search_optimum.txt]
    set found [search::run $path 0 [file join $scratch model]]
    set predicted [trim::predicted [coefficients_of $path] [dict filter $found key g r cp cn]]
    list [synthetic::near [dict get $predicted 5e6] [dict get $found iip2_5mhz_dbm] 1e-3] \
        [synthetic::near [dict get $predicted 35e6] [dict get $found iip2_35mhz_dbm] 1e-3]
} -result {1 1}

test predicted-code-moves {another code predicts another IIP2} -body {
    set coefficients [coefficients_of [file join $cases search_optimum.txt]]
    set best [trim::predicted $coefficients {g 41 r 16 cp 3 cn 0}]
    set other [trim::predicted $coefficients {g 44 r 16 cp 3 cn 0}]
    expr {[dict get $other 35e6] < [dict get $best 35e6] - 3.0}
} -result 1

test predicted-mid-codes {codes 31 and 32 of g and r predict the same IIP2} -body {
    set coefficients [coefficients_of [file join $cases search_optimum.txt]]
    expr {[trim::predicted $coefficients {g 31 r 31 cp 0 cn 0}] eq [trim::predicted $coefficients {g 32 r 32 cp 0 cn 0}]}
} -result 1

# ----------------------------------------------------------------------------
# AC records
# ----------------------------------------------------------------------------

test ac-single-point {an AC record of one point gives its values} -setup {
    write_text [file join $scratch tail.txt] " frequency z_re z_im g_tail\n 1.0e+07 5.46e+01 -3.1e-01 1.28e-03\n"
    set post::folder $scratch
} -body {
    trim::ac_value tail.txt 10e6 {z_re z_im g_tail}
} -cleanup {
    set post::folder {}
} -result {5.46e+01 -3.1e-01 1.28e-03}

test ac-other-point {the point asked for is taken, not the first} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n 3.5e7 1004 -389\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 35e6
} -cleanup {
    set post::folder {}
} -result {1004 -389}

test ac-missing-point {a frequency the record lacks fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 35e6
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*no point at 35e6 Hz*}

test ac-garbled {a short line fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180\n"
    set post::folder $scratch
} -body {
    trim::ac_value z.txt 5e6
} -cleanup {
    set post::folder {}
} -returnCodes error -match glob -result {*garbled line*}

# ----------------------------------------------------------------------------
# Skew case and netlist
# ----------------------------------------------------------------------------

test skew-case-read {the product's skew case gives its three values} -body {
    dict keys [trim::read_skew]
} -result {capacitance_f load_ohm load_change}

test skew-case-missing-value {a skew case without the load change fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    set channel [open $trim::skew_case w]
    puts $channel "capacitance_f 40e-15\nload_ohm 1740"
    close $channel
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*no load_change*}

test skew-case-garbled {a skew value with a unit suffix fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    set channel [open $trim::skew_case w]
    puts $channel "capacitance_f 40f\nload_ohm 1740\nload_change 0.005"
    close $channel
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*not a name and a number*}

test top-body-ammeters {the opened core feeds the quad through the ammeters, with wiring estimates} -body {
    set body [trim::top_body]
    list [regexp -line {^Xgm\s+rf_p rf_n ibias gm_p gm_n tail } $body] [regexp -line {^Vpairp gm_p d_p 0$} $body] \
        [regexp -line {^Xquad\s+d_p d_n } $body] [regexp -all -line {^Cwire_} $body] [regexp -line {^Xcore\s} $body]
} -result {1 1 1 5 0}

cleanupTests
