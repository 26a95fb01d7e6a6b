# ============================================================================
# trim.test  Trim readings, pairs, shipped figures and skew case
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [file join [file dirname [info script]] .. build tests trim]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

# Every IMD2 run holds a 2.450 GHz tone of 35 mV at the pins, a first tone
# of 140 mV at 50 MHz, 25 mV of IF offset, a settling drift of 40 uV that
# decays with 60 ns, and the fifth-order product 3f2 - 2f3 of 15 uV at
# 5 MHz. Drift, offset and the fifth order stay when the 2.450 GHz tone
# turns by 180 deg, and the IMD2 at 5 and 35 MHz turns with it. A 40 ps
# step keeps the records small and lies well inside the Nyquist limit of
# every tone.
proc imd2_record {phase imd2 {level 1.0} {first 0.14}} {
    set turn [expr {$phase == 180 ? 180.0 : 0.0}]
    set vif [list {0.025 0 0} [list $first 50e6 $turn] {15e-6 5e6 60}]
    dict for {frequency phasor} $imd2 {
        lassign $phasor amplitude angle
        lappend vif [list [expr {$amplitude * $level}] $frequency [expr {$angle + $turn}]]
    }
    set record [synthetic::record 40e-12 250e-9 [dict create \
        vrf [list [list [expr {0.035 * sqrt($level)}] 2.450e9 $turn]] vif $vif]]
    set drifted [lmap time [dict get $record time] value [dict get $record columns vif] {
        expr {$value + 40e-6 * exp(-$time / 60e-9)}
    }]
    dict set record columns vif $drifted
    return $record
}

proc write_pair {folder name imd2 {level 1.0} {first 0.14}} {
    foreach phase {0 180} {
        synthetic::write [file join $folder ${name}_$phase.txt] [imd2_record $phase $imd2 $level $first]
    }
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

proc in_folder {folder body} {
    set post::folder $folder
    try {
        return [uplevel 1 $body]
    } finally {
        set post::folder {}
    }
}

proc iip2_of {gain amplitude} {
    return [expr {-25.0 + 20.0 * log10($gain * 0.035 / $amplitude)}]
}

# Phasors within 1 nV of each other
proc same_phasor {a b} {
    return [expr {[spectrum::magnitude [fit::subtract $a $b]] < 1e-9}]
}

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

set pair_folder [file join $scratch pair]
file mkdir $pair_folder

test pair-recovers {a pair gives the IMD2 and what stays, drift and fifth order included} -setup {
    write_pair $pair_folder mid {5e6 {20e-6 30} 35e6 {10e-6 -45}}
} -body {
    set pair [in_folder $pair_folder {trim::pair mid}]
    set upright [trim::bins [in_folder $pair_folder {post::record mid_0.txt}]]
    set stay_5 [fit::subtract [dict get $upright 5e6] [synthetic::phasor 20e-6 30]]
    set stay_35 [fit::subtract [dict get $upright 35e6] [synthetic::phasor 10e-6 -45]]
    list [same_phasor [dict get $pair imd2 5e6] [synthetic::phasor 20e-6 30]] \
        [same_phasor [dict get $pair imd2 35e6] [synthetic::phasor 10e-6 -45]] \
        [same_phasor [dict get $pair stay 5e6] $stay_5] [same_phasor [dict get $pair stay 35e6] $stay_35] \
        [expr {[spectrum::magnitude [fit::subtract $stay_5 [synthetic::phasor 15e-6 60]]] > 1e-6}] \
        [synthetic::near [dict get $pair input] 0.035 1e-9] [synthetic::near [dict get $pair mean] 0.025 1e-5]
} -result {1 1 1 1 1 1 1}

# The larger IMD2 at the other IF, so that an IF mix-up shows
test pair-recovers-35mhz-larger {the same with the larger product at 35 MHz} -setup {
    write_pair $pair_folder mid {5e6 {6e-6 -120} 35e6 {30e-6 75}}
} -body {
    set pair [in_folder $pair_folder {trim::pair mid}]
    list [same_phasor [dict get $pair imd2 5e6] [synthetic::phasor 6e-6 -120]] \
        [same_phasor [dict get $pair imd2 35e6] [synthetic::phasor 30e-6 75]]
} -result {1 1}

# Records written in the other order read as the IMD2 turned by 180 deg,
# with what stays unchanged
test pair-other-order {the turned run read as upright gives the IMD2 turned} -setup {
    write_pair $pair_folder mid {5e6 {20e-6 30} 35e6 {10e-6 -45}}
    set upright [file join $pair_folder mid_0.txt]
    set turned [file join $pair_folder mid_180.txt]
    file rename -force $upright $pair_folder/swap.txt
    file rename -force $turned $upright
    file rename -force $pair_folder/swap.txt $turned
} -body {
    set pair [in_folder $pair_folder {trim::pair mid}]
    list [same_phasor [dict get $pair imd2 5e6] [synthetic::phasor 20e-6 210]] \
        [same_phasor [dict get $pair imd2 35e6] [synthetic::phasor 10e-6 135]] \
        [same_phasor [dict get $pair stay 5e6] [spectrum::tone [imd2_record 0 {}] vif 5e6]]
} -result {1 1 1}

test pair-not-turned {two upright runs are no pair} -setup {
    synthetic::write [file join $pair_folder mid_0.txt] [imd2_record 0 {5e6 {20e-6 30} 35e6 {10e-6 -45}}]
    synthetic::write [file join $pair_folder mid_180.txt] [imd2_record 0 {5e6 {20e-6 30} 35e6 {10e-6 -45}}]
} -body {
    in_folder $pair_folder {trim::pair mid}
} -returnCodes error -match glob -result {*pair mid do not carry the 2.450 GHz tone turned*}

test pair-missing {a pair without its turned run fails} -setup {
    write_pair $pair_folder mid {5e6 {20e-6 30} 35e6 {10e-6 -45}}
    file delete [file join $pair_folder mid_180.txt]
} -body {
    in_folder $pair_folder {trim::pair mid}
} -returnCodes error -match glob -result {*mid_180.txt is missing*}

test pair-garbled {a garbled line in a pair's record fails} -setup {
    write_pair $pair_folder mid {5e6 {20e-6 30} 35e6 {10e-6 -45}}
    set path [file join $pair_folder mid_0.txt]
    write_text $path [regsub {\n(\S+) (\S+)} [trim::read_text $path] "\n\\1 \\2x"]
} -body {
    in_folder $pair_folder {trim::pair mid}
} -returnCodes error -match glob -result {*mid_0.txt line 2 holds *x', not a number}

# ----------------------------------------------------------------------------
# Block readings
# ----------------------------------------------------------------------------

# Known readings of one sample. At the mid code the IMD2 is 20 uV at 30 deg
# at 5 MHz and 10 uV (or the amplitude given) at -45 deg at 35 MHz. Each
# step run is one upright run that adds a change of its own to both bins.
# The gain tones are 10 mV at 2.405 GHz and 4 mV at 2.435 GHz, with gains
# of 4 at 5 MHz and 2.5 at 35 MHz.
set step_changes {
    g     {5e6 {4e-6 10}  35e6 {5e-6 20}}
    rlow  {5e6 {6e-6 -50} 35e6 {7e-6 70}}
    rhigh {5e6 {3e-6 130} 35e6 {2e-6 -110}}
    c     {5e6 {8e-6 100} 35e6 {9e-6 -160}}
}

# Load-node impedances of the mismatch-free core at 5 and 35 MHz. Code 0
# lowers out_n by 14 ohm and code 63 out_p by 14 ohm at 5 MHz, 1% of
# out_p's 1400 ohm.
set impedances {
    mid   {p {1400 -100 1300 -400} n {1400 -100 1300 -400}}
    rlow  {p {1400 -100 1300 -400} n {1386 -99  1287 -396}}
    rhigh {p {1386 -99  1287 -396} n {1400 -100 1300 -400}}
    cp8   {p {1399 -110 1290 -460} n {1400 -100 1300 -400}}
    cn8   {p {1400 -100 1300 -400} n {1399 -110 1290 -460}}
}

proc write_block_runs {folder {imd2_35 10e-6}} {
    file delete -force $folder
    file mkdir $folder

    dict for {run sides} $::impedances {
        dict for {side values} $sides {
            lassign $values re_5 im_5 re_35 im_35
            write_text [file join $folder z_${run}_$side.txt] \
                " frequency z_re z_im\n 5e6 $re_5 $im_5\n 2e7 1 0\n 3.5e7 $re_35 $im_35\n"
        }
    }

    set tones [dict create vrf {{0.010 2.405e9 0} {0.004 2.435e9 0}} vif {{0.040 5e6 15} {0.010 35e6 -25}}]
    synthetic::write [file join $folder gain.txt] [synthetic::record 40e-12 250e-9 $tones 0.1]

    set mid [dict create 5e6 {20e-6 30} 35e6 [list $imd2_35 -45]]
    write_pair $folder mid $mid
    dict for {name change} $::step_changes {
        set reading [dict create]
        dict for {frequency phasor} $mid {
            set sum [spectrum::add [synthetic::phasor {*}$phasor] [synthetic::phasor {*}[dict get $change $frequency]]]
            dict set reading $frequency [list [spectrum::magnitude $sum] [spectrum::phase_deg $sum]]
        }
        synthetic::write [file join $folder step_$name.txt] [imd2_record 0 $reading]
    }
}

# The known folders are read once and kept, to save reading their records
# again in every test.
proc block_figures_of {folder {keep 0}} {
    if {$keep && [info exists ::kept($folder)]} {
        lassign $::kept($folder) figures ::returned
        return $figures
    }
    set figures [in_folder $folder {capture {trim::block_figures}}]
    if {$keep} {
        set ::kept($folder) [list $figures $::returned]
    }
    return $figures
}

set block_5 [file join $scratch block_5]
set block_35 [file join $scratch block_35]
write_block_runs $block_5
write_block_runs $block_35 30e-6

test block-figures-known {known block readings give back their figures} -body {
    set figures [block_figures_of $block_5 1]
    set stay [spectrum::magnitude [spectrum::tone [imd2_record 0 {}] vif 5e6]]
    set expected [dict create \
        gain_5mhz_db [figures::db 4.0] gain_35mhz_db [figures::db 2.5] \
        imd2_5mhz_uv 20.0 imd2_35mhz_uv 10.0 stay_5mhz_uv [expr {$stay * 1e6}] \
        iip2_untrimmed_5mhz_dbm [iip2_of 4.0 20e-6] iip2_untrimmed_35mhz_dbm [iip2_of 2.5 10e-6] \
        step_g_5mhz_uv 4.0 step_g_35mhz_uv 5.0 step_rlow_5mhz_uv 6.0 step_rlow_35mhz_uv 7.0 \
        step_rhigh_5mhz_uv 3.0 step_rhigh_35mhz_uv 2.0 step_c_5mhz_uv 8.0 step_c_35mhz_uv 9.0 \
        r_range_code0_pct 1.0 r_range_code63_pct -1.0]
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $figures $name] || ![synthetic::near [dict get $figures $name] $value [expr {1e-4 * max(1.0, abs($value))}]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test block-worst-5mhz {the untrimmed figure is the 5 MHz one when that is worse} -body {
    set figures [block_figures_of $block_5 1]
    synthetic::near [dict get $figures iip2_untrimmed_dbm] [iip2_of 4.0 20e-6] 1e-4
} -result 1

test block-worst-35mhz {the untrimmed figure is the 35 MHz one when that is worse} -body {
    set figures [block_figures_of $block_35 1]
    list [synthetic::near [dict get $figures iip2_untrimmed_35mhz_dbm] [iip2_of 2.5 30e-6] 1e-4] \
        [synthetic::near [dict get $figures iip2_untrimmed_dbm] [iip2_of 2.5 30e-6] 1e-4]
} -result {1 1}

# A step is one run less the mid pair's half-sum, so drift and the fifth
# order leave it and the IMD2 at its code remains
test block-step-readings {each step reading is its IMD2 alone, with its codes} -body {
    block_figures_of $block_5 1
    set readings [dict get $::returned readings]
    set rlow [lindex $readings 2]
    set expected [spectrum::add [synthetic::phasor 10e-6 -45] [synthetic::phasor 7e-6 70]]
    list [lmap reading $readings {dict get $reading name}] [lmap reading $readings {dict get $reading codes}] \
        [same_phasor [dict get $rlow imd2 35e6] $expected] \
        [same_phasor [dict get [lindex $readings 0] imd2 5e6] [synthetic::phasor 20e-6 30]]
} -result {{mid g rlow rhigh c} {{g 32 r 32 cp 0 cn 0} {g 40 r 32 cp 0 cn 0} {g 32 r 0 cp 0 cn 0} {g 32 r 63 cp 0 cn 0} {g 32 r 32 cp 15 cn 0}} 1 1}

test block-sample {the sample holds the gains, the input and what stays} -body {
    block_figures_of $block_5 1
    set sample $::returned
    list [synthetic::near [dict get $sample gain 5e6] 4.0 1e-6] [synthetic::near [dict get $sample gain 35e6] 2.5 1e-6] \
        [synthetic::near [dict get $sample input_v] 0.035 1e-9] [dict keys [dict get $sample stay]]
} -result {1 1 1 {5e6 35e6}}

test block-fit-runs {the readings fit with a residual at each IF} -body {
    block_figures_of $block_5 1
    set coefficients [fit::coefficients $::returned]
    lmap frequency {5e6 35e6} {
        set terms [dict get $coefficients frequency $frequency]
        list [dict get $terms readings] [expr {[dict get $terms residual] > 0 && [dict get $terms residual] < 1}]
    }
} -result {{5 1} {5 1}}

test block-missing-record {a missing turned mid record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    file delete [file join $folder mid_180.txt]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*mid_180.txt is missing*}

test block-garbled-record {a garbled step record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    set path [file join $folder step_rhigh.txt]
    write_text $path [regsub {\n(\S+) (\S+)} [trim::read_text $path] "\n\\1 \\2x"]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*step_rhigh.txt line 2 holds *x', not a number}

test block-missing-impedance {a missing AC record fails} -setup {
    set folder [file join $scratch block_broken]
    file delete -force $folder
    file copy $block_5 $folder
    file delete [file join $folder z_rlow_n.txt]
} -body {
    block_figures_of $folder
} -returnCodes error -match glob -result {*z_rlow_n.txt is missing}

# ----------------------------------------------------------------------------
# Shipped code
# ----------------------------------------------------------------------------

# The shipped pair reads 5 uV at 5 MHz and 2 uV at 35 MHz, the model
# 70 and 75 dBm there. The hot pair reads 40 and 25 uV and carries the
# first tone at 50 MHz at half its 27 C gain. The floor pair, 6 dB lower in each tone, reads the IMD2
# 12 dB lower plus 0.3 uV at 5 MHz.
set shipped_sample [dict create gain {5e6 4.0 35e6 2.5}]
set found [dict create code {g 36 r 50 cp 0 cn 2} model {5e6 70.0 35e6 75.0} found {beyond_gain_db 0.4} run trimmed]
set floor_level [expr {10.0 ** -0.6}]

proc write_shipped {folder {floor_extra 0.3e-6}} {
    file delete -force $folder
    file mkdir $folder
    set imd2 {5e6 {5e-6 20} 35e6 {2e-6 -70}}
    write_pair $folder trimmed $imd2
    write_pair $folder hot {5e6 {40e-6 -100} 35e6 {25e-6 10}} 1.0 0.07

    # imd2_record scales the IMD2 by the level itself
    set low [spectrum::add [synthetic::phasor 5e-6 20] [list [expr {$floor_extra / $::floor_level}] 0.0]]
    write_pair $folder floor [dict create 5e6 [list [spectrum::magnitude $low] [spectrum::phase_deg $low]] \
        35e6 {2e-6 -70}] $::floor_level
}

proc shipped_of {folder floor} {
    in_folder $folder {
        set pair [trim::pair trimmed]
        capture {trim::shipped_figures $::shipped_sample $::found $pair 1 $floor}
    }
}

set shipped_folder [file join $scratch shipped]
write_shipped $shipped_folder

test shipped-pair {the shipped figures come from the pair, the model beside them} -body {
    set figures [shipped_of $shipped_folder 0]
    list [synthetic::near [dict get $figures iip2_5mhz_dbm] [iip2_of 4.0 5e-6] 1e-4] \
        [synthetic::near [dict get $figures iip2_35mhz_dbm] [iip2_of 2.5 2e-6] 1e-4] \
        [synthetic::near [dict get $figures iip2_dbm] [iip2_of 4.0 5e-6] 1e-4] \
        [synthetic::near [dict get $figures model_error_5mhz_db] [expr {70.0 - [iip2_of 4.0 5e-6]}] 1e-4] \
        [synthetic::near [dict get $figures model_error_db] [expr {70.0 - [iip2_of 4.0 5e-6]}] 1e-4] \
        [synthetic::near [dict get $figures imd2_trimmed_35mhz_uv] 2.0 1e-4] \
        [dict get $figures code_cn] [dict get $figures code_r_from_end] [dict exists $figures floor_change_db]
} -result {1 1 1 1 1 1 2 13 0}

test shipped-offset {the IF offset is the mean of the pair's windows, in mV} -body {
    set figures [shipped_of $shipped_folder 0]
    synthetic::near [dict get $figures if_offset_mv] 25.0 0.01
} -result 1

test shipped-hot {the hot figure is the hot pair's, at the gain scaled by its own first tone} -body {
    set figures [shipped_of $shipped_folder 0]
    list [synthetic::near [dict get $figures iip2_hot_5mhz_dbm] [iip2_of 2.0 40e-6] 1e-3] \
        [synthetic::near [dict get $figures iip2_hot_35mhz_dbm] [iip2_of 1.25 25e-6] 1e-3] \
        [synthetic::near [dict get $figures iip2_hot_dbm] [iip2_of 2.0 40e-6] 1e-3] \
        [synthetic::near [dict get $figures hot_gain_change_db] [figures::db 0.5] 1e-3]
} -result {1 1 1 1}

test shipped-floor {the floor pair gives the departure from the second-order law} -body {
    set figures [shipped_of $shipped_folder 1]
    list [synthetic::near [dict get $figures floor_imd2_5mhz_uv] 0.3 1e-3] \
        [synthetic::near [dict get $figures floor_imd2_35mhz_uv] 0.0 1e-3] \
        [synthetic::near [dict get $figures floor_iip2_35mhz_dbm] [iip2_of 2.5 2e-6] 1e-3] \
        [expr {[dict get $figures floor_change_db] < -0.5}]
} -result {1 1 1 1}

test shipped-floor-missing {a floor check without its pair fails} -setup {
    file delete [file join $shipped_folder floor_180.txt]
} -body {
    shipped_of $shipped_folder 1
} -cleanup {
    write_shipped $shipped_folder
} -returnCodes error -match glob -result {*floor_180.txt is missing*}

test shipped-hot-missing {a hot pair without its turned run fails} -setup {
    file delete [file join $shipped_folder hot_180.txt]
} -body {
    shipped_of $shipped_folder 0
} -cleanup {
    write_shipped $shipped_folder
} -returnCodes error -match glob -result {*hot_180.txt is missing*}

test at-mid {codes that set what the mid code sets} -body {
    list [trim::at_mid {g 31 r 32 cp 0 cn 0}] [trim::at_mid {g 32 r 31 cp 0 cn 0}] \
        [trim::at_mid {g 33 r 32 cp 0 cn 0}] [trim::at_mid {g 32 r 32 cp 0 cn 1}]
} -result {1 1 0 0}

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
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 1.0e+07 5.46e+01 -3.1e-01\n"
} -body {
    in_folder $scratch {trim::ac_value z.txt 10e6}
} -result {5.46e+01 -3.1e-01}

test ac-other-point {the point asked for is taken, not the first} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n 3.5e7 1004 -389\n"
} -body {
    in_folder $scratch {trim::ac_value z.txt 35e6}
} -result {1004 -389}

test ac-missing-point {a frequency the record lacks fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180 -76\n"
} -body {
    in_folder $scratch {trim::ac_value z.txt 35e6}
} -returnCodes error -match glob -result {*no point at 35e6 Hz*}

test ac-garbled {a short line fails} -setup {
    write_text [file join $scratch z.txt] " frequency z_re z_im\n 5e6 1180\n"
} -body {
    in_folder $scratch {trim::ac_value z.txt 5e6}
} -returnCodes error -match glob -result {*garbled line*}

# ----------------------------------------------------------------------------
# Skew case, netlist and header
# ----------------------------------------------------------------------------

test skew-case-read {the product's skew case gives its three values} -body {
    dict keys [trim::read_skew]
} -result {capacitance_f load_ohm load_change}

test skew-case-missing-value {a skew case without the load change fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    write_text $trim::skew_case "capacitance_f 40e-15\nload_ohm 1740\n"
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*no load_change*}

test skew-case-garbled {a skew value with a unit suffix fails} -setup {
    set saved $trim::skew_case
    set trim::skew_case [file join $scratch skew.txt]
    write_text $trim::skew_case "capacitance_f 40f\nload_ohm 1740\nload_change 0.005\n"
} -body {
    trim::read_skew
} -cleanup {
    set trim::skew_case $saved
} -returnCodes error -match glob -result {*not a name and a number*}

test top-body-core {dobber_quad opens at the top with the core as a cell and no hand wiring} -body {
    set body [trim::top_body]
    list [regexp -line {^Xcore\s+rf_p rf_n lo_p lo_n ibias } $body] [regexp -line {^Xdac_g\s} $body] \
        [regexp -all -line {^Cwire_} $body] [regexp -line {^Xgm\s} $body]
} -result {1 1 0 0}

test top-body-extra {the skew case is added at the top level} -setup {
    set trim::extra [file join $cases skew_case.spice]
} -body {
    regexp -line {^XCskew out_p vss } [trim::top_body]
} -cleanup {
    set trim::extra {}
} -result 1

test header-mismatch-off {the mismatch switch of a sample's header is turned off} -setup {
    write_text [file join $scratch header.spice] "* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=1\n"
} -body {
    set text [trim::nominal_header [file join $scratch header.spice]]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $text] [regexp -line {MC_MM_SWITCH=1} $text] [regexp -line {^\.param MC_PR_SWITCH=0$} $text]
} -result {1 0 1}

test header-already-off {a header without mismatch stays as it is} -setup {
    write_text [file join $scratch header.spice] "* tt\n.param MC_MM_SWITCH=0\n"
} -body {
    trim::nominal_header [file join $scratch header.spice]
} -result "* tt\n.param MC_MM_SWITCH=0\n"

test header-no-switch {a header without the switch fails} -setup {
    write_text [file join $scratch header.spice] "* nokit\n.param vdd=1.8\n"
} -body {
    trim::nominal_header [file join $scratch header.spice]
} -returnCodes error -match glob -result {*sets no MC_MM_SWITCH*}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl core_probes.tcl]

proc with_signoff_env {body} {
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    try {
        return [uplevel 1 $body]
    } finally {
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    }
}

test deck-trim {the trim deck takes the extracted core from the netlist and probes both outputs} -body {
    set deck [with_signoff_env {trim::deck "tran 10p 250n" /run/header_nominal.spice}]
    list [regexp -line {^\.include /run/header_nominal\.spice$} $deck] [regexp -line {^\.include /run/cells\.spice$} $deck] \
        [regexp -line {^Iprobe_out_p 0 out_p dc 0 ac \{probe_out_p\}$} $deck] [regexp -line {^Iprobe_out_n 0 out_n } $deck] \
        [regexp -line {^Xcore\s} $deck] [regexp {transconductor\.spice} $deck] [regexp -line {^tran 10p 250n$} $deck]
} -result {1 1 1 1 1 0 1}

test deck-probes {the probe deck opens the core schematic with ammeters and a tail probe} -body {
    set deck [with_signoff_env {probes::deck "op"}]
    list [regexp -line {^\.include /run/header\.spice$} $deck] [regexp -line {^\.include \S+/circuit/transconductor\.spice$} $deck] \
        [regexp -line {^Iprobe_tail 0 tail dc 0 ac \{probe_tail\}$} $deck] [regexp -line {^Vpairp gm_p d_p 0$} $deck] \
        [regexp -line {^Xcore\s} $deck] [regexp -all -line {^Cwire_} $deck]
} -result {1 1 1 1 0 5}

# ----------------------------------------------------------------------------
# Schematic probes
# ----------------------------------------------------------------------------

# The pair's common-mode IMD2 current is 2 uA at 5 MHz and 3 uA at 35 MHz
# and turns with the 2.450 GHz tone, while 1 uA of settling stays in both
# runs at 5 MHz
proc write_probe_runs {folder} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder tail.txt] " frequency z_re z_im g_tail\n 1.0e+07 5.46e+01 -3.1e-01 1.28e-03\n"
    foreach phase {0 180} {
        set vrf [list [list 0.035 2.450e9 $phase]]
        set icm [list [list 2e-6 5e6 [expr {20 + $phase}]] [list 3e-6 35e6 [expr {-70 + $phase}]] {1e-6 5e6 45}]
        synthetic::write [file join $folder mid_$phase.txt] \
            [synthetic::record 40e-12 250e-9 [dict create vrf $vrf vif {{0.01 5e6 0}} icm $icm]]
    }
}

set probe_folder [file join $scratch probes]

test probes-figures {the probes give the tail and the pair's common-mode IMD2 current} -setup {
    write_probe_runs $probe_folder
} -body {
    set figures [in_folder $probe_folder {capture {probes::figures}}]
    list [synthetic::near [dict get $figures tail_node_10mhz_ohm] [expr {hypot(54.6, 0.31)}] 1e-3] \
        [synthetic::near [dict get $figures tail_rout_ohm] [expr {1.0 / 1.28e-3}] 1e-3] \
        [synthetic::near [dict get $figures icm_imd2_5mhz_ua] 2.0 1e-6] [synthetic::near [dict get $figures icm_imd2_35mhz_ua] 3.0 1e-6]
} -result {1 1 1 1}

test probes-missing {a probe pair without its turned run fails} -setup {
    write_probe_runs $probe_folder
    file delete [file join $probe_folder mid_180.txt]
} -body {
    in_folder $probe_folder {capture {probes::figures}}
} -returnCodes error -match glob -result {*mid_180.txt is missing*}

cleanupTests
