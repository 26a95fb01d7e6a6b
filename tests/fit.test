# ============================================================================
# fit.test  IMD2 model fit, known skew and coefficient file
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl fit.tcl]
source [file join [file dirname [info script]] .. tcl search.tcl]

set cases [file join [file dirname [info script]] cases]
set folder [file join [file dirname [info script]] .. build model tests]
file mkdir $folder

# ----------------------------------------------------------------------------
# Forward model
# ----------------------------------------------------------------------------

# Known terms of one sample: a 2 kohm, 1.5 pF load, 9.3 fF capacitor units
# and a few uV of IMD2 that the fifth-order phasor matches in size. The r
# current differs from the c current, so a swap of the two shows.
set known {
    input_dbm -25.0
    input_v   0.035
    fifth     {3e-6 -4e-6}
    frequency {
        5e6 {
            gain 3.2
            y_p0 {5.0e-4 4.712e-5}   y_r1 {-2.0e-7 1.0e-9}  y_r2 {1.5e-10 -2.0e-12}
            y_up {1.0e-9 2.92e-7}    y_n0 {5.0297e-4 4.8e-5} y_un {1.2e-9 2.92e-7}
            i_cm {1.2e-6 0.7e-6}     v_0 {8.0e-6 -5.0e-6}    a_g {-1.1e-6 0.3e-6}
            i_r  {0.9e-6 0.4e-6}
        }
        35e6 {
            gain 2.9
            y_p0 {5.0e-4 3.299e-4}   y_r1 {-2.0e-7 7.0e-9}  y_r2 {1.5e-10 -1.4e-11}
            y_up {7.0e-9 2.045e-6}   y_n0 {5.0297e-4 3.36e-4} y_un {8.4e-9 2.045e-6}
            i_cm {1.2e-6 0.7e-6}     v_0 {-6.0e-6 9.0e-6}    a_g {-0.9e-6 0.5e-6}
            i_r  {0.8e-6 0.5e-6}
        }
    }
}

# what stays in place at 35 MHz; at 5 MHz it is the known fifth
set stay_35 {1.5e-6 2.5e-6}

set mid_runs {
    mid   {g 32 r 32 cp 0 cn 0}
    rlow  {g 32 r 0  cp 0 cn 0}
    rhigh {g 32 r 63 cp 0 cn 0}
    cp8   {g 32 r 32 cp 8 cn 0}
    cn8   {g 32 r 32 cp 0 cn 8}
}

# the bench's readings, by name
set bench_readings {
    mid   {g 32 r 32 cp 0  cn 0}
    g     {g 40 r 32 cp 0  cn 0}
    rlow  {g 32 r 0  cp 0  cn 0}
    rhigh {g 32 r 63 cp 0  cn 0}
    c     {g 32 r 32 cp 15 cn 0}
}

proc complex_multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc complex_inverse {a} {
    lassign $a re im
    set squared [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $squared}] [expr {-$im / $squared}]]
}

proc weighted {args} {
    set sum {0.0 0.0}
    foreach {phasor weight} $args {
        set sum [spectrum::add $sum [spectrum::scale $phasor $weight]]
    }
    return $sum
}

# g and r enter as signed DAC steps
proc model_y_p {terms codes} {
    set step [trim_map::signed_step [dict get $codes r]]
    weighted [dict get $terms y_p0] 1 [dict get $terms y_r1] $step \
        [dict get $terms y_r2] [expr {$step * $step}] [dict get $terms y_up] [dict get $codes cp]
}

proc model_y_n {terms codes} {
    weighted [dict get $terms y_n0] 1 [dict get $terms y_un] [dict get $codes cn]
}

# V_offset + i_r Z_p(r, 0) + i_cm (Z_p - Z_p(r, 0) - Z_n)
proc model_imd2 {terms codes} {
    set z_r [complex_inverse [model_y_p $terms [dict replace $codes cp 0]]]
    set z_c [weighted [complex_inverse [model_y_p $terms $codes]] 1 $z_r -1 \
        [complex_inverse [model_y_n $terms $codes]] -1]
    weighted [dict get $terms v_0] 1 [dict get $terms a_g] [trim_map::signed_step [dict get $codes g]] \
        [complex_multiply [dict get $terms i_r] $z_r] 1 [complex_multiply [dict get $terms i_cm] $z_c] 1
}

# The block runs and readings of a sample with the known terms. readings
# maps each name to its codes; the mid reading is at the mid run's codes.
proc sample_of {known {runs {}} {readings {}}} {
    if {$runs eq {}} { set runs $::mid_runs }
    if {$readings eq {}} { set readings $::bench_readings }
    set sample [dict create frequencies [dict keys [dict get $known frequency]] \
        input_dbm [dict get $known input_dbm] input_v [dict get $known input_v]]

    dict for {run codes} $runs {
        dict set sample admittance $run codes $codes
    }
    set values [dict create]
    dict for {frequency terms} [dict get $known frequency] {
        dict set sample gain $frequency [dict get $terms gain]
        dict set sample stay $frequency [expr {$frequency == 5e6 ? [dict get $known fifth] : $::stay_35}]
        dict for {run codes} $runs {
            dict set sample admittance $run p $frequency [model_y_p $terms $codes]
            dict set sample admittance $run n $frequency [model_y_n $terms $codes]
        }
        dict for {name codes} $readings {
            dict set values $name $frequency [model_imd2 $terms $codes]
        }
    }
    dict set sample readings [lmap {name codes} $readings {
        dict create name $name codes $codes imd2 [dict get $values $name]
    }]
    return $sample
}

# The IMD2 of a named reading at one IF, and a sample with it replaced
proc reading_of {sample name frequency} {
    foreach reading [dict get $sample readings] {
        if {[dict get $reading name] eq $name} {
            return [dict get $reading imd2 $frequency]
        }
    }
    error "no reading $name"
}

proc with_reading {sample name frequency value} {
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq $name} {
            dict set reading imd2 $frequency $value
        }
        set reading
    }]
    return $sample
}

# Names of the terms that miss the known value by more than a part in 1e9
proc misses {fitted known} {
    set missed {}
    dict for {frequency terms} [dict get $known frequency] {
        if {abs([dict get $fitted frequency $frequency gain] - [dict get $terms gain]) > 1e-12} {
            lappend missed $frequency/gain
        }
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            set known_value [dict get $terms $name]
            set error [spectrum::magnitude [fit::subtract [dict get $fitted frequency $frequency $name] $known_value]]
            if {$error > 1e-9 * [spectrum::magnitude $known_value]} {
                lappend missed $frequency/$name
            }
        }
    }
    foreach name {input_dbm input_v} {
        if {[dict get $fitted $name] != [dict get $known $name]} {
            lappend missed $name
        }
    }
    if {[dict get $fitted fifth] ne [dict get $known fifth]} {
        lappend missed fifth
    }
    return $missed
}

# Largest relative residual over the IFs
proc worst_residual {fitted} {
    set worst 0.0
    dict for {frequency terms} [dict get $fitted frequency] {
        set worst [expr {max($worst, [dict get $terms residual])}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

test fit-recovers {every term of a synthetic sample comes back from the bench's five readings} -body {
    misses [fit::coefficients [sample_of $known]] $known
} -result {}

test fit-residual-zero {readings that agree leave no residual} -body {
    set fitted [fit::coefficients [sample_of $known]]
    lmap frequency {5e6 35e6} {
        set terms [dict get $fitted frequency $frequency]
        list [expr {[dict get $terms residual] < 1e-9}] [expr {[dict get $terms residual_v] < 1e-15}] \
            [dict get $terms readings]
    }
} -result {{1 1 5} {1 1 5}}

test fit-result-keys {the result holds the terms, the residuals and the count} -body {
    set fitted [fit::coefficients [sample_of $known]]
    list [lsort [dict keys $fitted]] [lsort [dict keys [dict get $fitted frequency 35e6]]]
} -result {{fifth frequency input_dbm input_v} {a_g gain i_cm i_r readings residual residual_v v_0 y_n0 y_p0 y_r1 y_r2 y_un y_up}}

test fit-codes-given {runs and readings at other codes are fitted from their codes} -body {
    set runs {
        mid   {g 30 r 31 cp 1 cn 2}
        rlow  {g 30 r 4  cp 1 cn 2}
        rhigh {g 30 r 60 cp 1 cn 2}
        cp8   {g 30 r 31 cp 6 cn 2}
        cn8   {g 30 r 31 cp 1 cn 9}
    }
    set readings {
        mid  {g 30 r 31 cp 1 cn 2}
        g    {g 24 r 31 cp 1 cn 2}
        r    {g 30 r 20 cp 1 cn 2}
        c    {g 30 r 31 cp 1 cn 7}
        both {g 36 r 35 cp 3 cn 2}
    }
    set fitted [fit::coefficients [sample_of $known $runs $readings]]
    list [misses $fitted $known] [expr {[worst_residual $fitted] < 1e-9}]
} -result {{} 1}

# At r 0 the load DAC raises out_n, not out_p. The rlow run here keeps
# Y_p at its mid value and puts the whole change of Z_p - Z_n on Y_n, so
# the same terms must come back.
test fit-r-raises-n {an r run that moves out_n alone is read by its Z_p - Z_n} -body {
    set sample [sample_of $known]
    foreach frequency {5e6 35e6} {
        set y_mid [dict get $sample admittance mid p $frequency]
        set z_p [complex_inverse [dict get $sample admittance rlow p $frequency]]
        set z_n [complex_inverse [dict get $sample admittance rlow n $frequency]]
        dict set sample admittance rlow p $frequency $y_mid
        dict set sample admittance rlow n $frequency \
            [complex_inverse [weighted $z_n 1 [complex_inverse $y_mid] 1 $z_p -1]]
    }
    misses [fit::coefficients $sample] $known
} -result {}

test fit-step-sign {a g reading down at code 24 and an r reading up at 56 are fitted} -body {
    set readings {
        mid  {g 32 r 32 cp 0 cn 0}
        g    {g 24 r 32 cp 0 cn 0}
        rup  {g 32 r 56 cp 0 cn 0}
        rlow {g 32 r 0  cp 0 cn 0}
        c    {g 32 r 32 cp 0 cn 5}
    }
    set fitted [fit::coefficients [sample_of $known {} $readings]]
    list [misses $fitted $known] [expr {[worst_residual $fitted] < 1e-9}]
} -result {{} 1}

test fit-frequency-keys {a gain and a reading keyed 5000000.0 are found for 5e6} -body {
    set sample [sample_of $known]
    dict set sample gain {5000000.0 3.2 35e6 2.9}
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq "g"} {
            dict set reading imd2 [list 5000000.0 [dict get $reading imd2 5e6] 35e6 [dict get $reading imd2 35e6]]
        }
        set reading
    }]
    set fitted [fit::coefficients $sample]
    list [dict get $fitted frequency 5e6 gain] [misses $fitted $known]
} -result {3.2 {}}

# A sixth reading at the code the search found agrees with the rest, so
# every term stays and no residual appears.
test fit-trimmed-kept {a sixth consistent reading changes nothing} -body {
    set readings [concat $bench_readings {trimmed {g 37 r 56 cp 0 cn 1}}]
    set fitted [fit::coefficients [sample_of $known {} $readings]]
    list [misses $fitted $known] [expr {[worst_residual $fitted] < 1e-9}] \
        [dict get $fitted frequency 5e6 readings]
} -result {{} 1 6}

# The four codes mid, g, rlow and c fix the four terms alone, so the fit
# meets every code's mean reading. Two readings at the g code that differ
# by d each miss that mean by |d| / 2, and the rms misfit over the six
# readings is sqrt(2 (|d| / 2)^2 / 6) = |d| / sqrt(12).
test fit-residual-disagree {a sixth reading off by a known phasor leaves the expected residual} -body {
    set readings {
        mid     {g 32 r 32 cp 0  cn 0}
        g       {g 40 r 32 cp 0  cn 0}
        rlow    {g 32 r 0  cp 0  cn 0}
        c       {g 32 r 32 cp 15 cn 0}
        c_again {g 32 r 32 cp 15 cn 0}
        g_again {g 40 r 32 cp 0  cn 0}
    }
    set sample [sample_of $known {} $readings]
    set offset {2.0e-6 -1.5e-6}
    foreach frequency {5e6 35e6} {
        set sample [with_reading $sample g_again $frequency [spectrum::add [reading_of $sample g_again $frequency] $offset]]
    }
    set fitted [fit::coefficients $sample]
    set expected_v [expr {[spectrum::magnitude $offset] / sqrt(12.0)}]
    lmap frequency {5e6 35e6} {
        set change 0.0
        foreach name {g rlow c c_again g_again} {
            set step [fit::subtract [reading_of $sample $name $frequency] [reading_of $sample mid $frequency]]
            set change [expr {$change + [spectrum::magnitude $step] ** 2}]
        }
        set expected [expr {$expected_v / sqrt($change / 5.0)}]
        set terms [dict get $fitted frequency $frequency]
        list [synthetic::near [dict get $terms residual_v] $expected_v [expr {1e-6 * $expected_v}]] \
            [synthetic::near [dict get $terms residual] $expected [expr {1e-6 * $expected}]] \
            [expr {[dict get $terms residual] > 1e-3}]
    }
} -result {{1 1 1} {1 1 1}}

# Two readings at g 40 that differ by d, the second weighted w: the fit
# lands w^2 / (1 + w^2) of the way to the second, so the unweighted misfit
# is d sqrt(w^4 + 1) / (1 + w^2) over the six readings
proc weighted_sample {weight} {
    set readings {
        mid     {g 32 r 32 cp 0  cn 0}
        g       {g 40 r 32 cp 0  cn 0}
        rlow    {g 32 r 0  cp 0  cn 0}
        rhigh   {g 32 r 63 cp 0  cn 0}
        c       {g 32 r 32 cp 15 cn 0}
        g_again {g 40 r 32 cp 0  cn 0}
    }
    set sample [sample_of $::known {} $readings]
    foreach frequency {5e6 35e6} {
        set sample [with_reading $sample g_again $frequency [spectrum::add [reading_of $sample g_again $frequency] {2.0e-6 -1.5e-6}]]
    }
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq "g_again"} {
            dict set reading weight $weight
        }
        set reading
    }]
    return $sample
}

test fit-weighted {a weighted reading pulls the fit toward itself by its weight squared} -body {
    lmap weight {1 10} {
        set fitted [fit::coefficients [weighted_sample $weight]]
        set expected [expr {2.5e-6 * sqrt($weight ** 4 + 1.0) / (1.0 + $weight ** 2) / sqrt(6.0)}]
        synthetic::near [dict get $fitted frequency 35e6 residual_v] $expected [expr {1e-6 * $expected}]
    }
} -result {1 1}

test fit-weight-zero {a reading of weight zero fails} -body {
    fit::coefficients [weighted_sample 0]
} -returnCodes error -match glob -result {*reading g_again has a weight of 0*}

test fit-weight-garbled {a weight that is not a number fails} -body {
    fit::coefficients [weighted_sample 10x]
} -returnCodes error -match glob -result {*reading g_again weight*}

# Swapped currents change every reading off the r or c code, and each
# current comes back in its own place.
test fit-currents-in-place {i_r and i_cm swapped give other readings and come back swapped} -body {
    set swapped $known
    foreach frequency {5e6 35e6} {
        dict set swapped frequency $frequency i_r [dict get $known frequency $frequency i_cm]
        dict set swapped frequency $frequency i_cm [dict get $known frequency $frequency i_r]
    }
    set sample [sample_of $known]
    set other [sample_of $swapped]
    set moved [lmap name {mid rlow rhigh c} {
        set gap [fit::subtract [reading_of $sample $name 5e6] [reading_of $other $name 5e6]]
        expr {[spectrum::magnitude $gap] > 1e-5}
    }]
    list $moved [misses [fit::coefficients $sample] $known] [misses [fit::coefficients $other] $swapped]
} -result {{1 1 1 1} {} {}}

test fit-order {readings in another order give the same fit} -body {
    set readings [concat $bench_readings {trimmed {g 37 r 56 cp 0 cn 1}}]
    set sample [sample_of $known {} $readings]
    foreach frequency {5e6 35e6} {
        set sample [with_reading $sample trimmed $frequency [spectrum::add [reading_of $sample trimmed $frequency] {1e-6 1e-6}]]
    }
    set forward [fit::coefficients $sample]
    dict set sample readings [lreverse [dict get $sample readings]]
    set backward [fit::coefficients $sample]
    set differ {}
    foreach frequency {5e6 35e6} {
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            set value [dict get $forward frequency $frequency $name]
            set gap [fit::subtract [dict get $backward frequency $frequency $name] $value]
            if {[spectrum::magnitude $gap] > 1e-12 * [spectrum::magnitude $value]} {
                lappend differ $frequency/$name
            }
        }
        foreach name {residual residual_v} {
            set value [dict get $forward frequency $frequency $name]
            if {abs([dict get $backward frequency $frequency $name] - $value) > 1e-9 * $value} {
                lappend differ $frequency/$name
            }
        }
        if {[dict get $forward frequency $frequency residual] < 1e-3} {
            lappend differ $frequency/misfit
        }
    }
    set differ
} -result {}

# The c reading is the only one that moves cp, so a c change 1.5 times
# its load term moves i_cm alone and leaves no residual.
test fit-c-alone {a c reading 1.5 times its load change moves i_cm alone} -body {
    set sample [sample_of $known]
    foreach frequency {5e6 35e6} {
        set mid [reading_of $sample mid $frequency]
        set change [fit::subtract [reading_of $sample c $frequency] $mid]
        set sample [with_reading $sample c $frequency [weighted $mid 1 $change 1.5]]
    }
    set fitted [fit::coefficients $sample]
    lmap frequency {5e6 35e6} {
        set terms [dict get $known frequency $frequency]
        set got [dict get $fitted frequency $frequency]
        list [expr {[spectrum::magnitude [weighted [dict get $got i_cm] 1 [dict get $terms i_cm] -1.5]] < 1e-9 * [spectrum::magnitude [dict get $terms i_cm]]}] \
            [expr {[spectrum::magnitude [weighted [dict get $got i_r] 1 [dict get $terms i_r] -1]] < 1e-9 * [spectrum::magnitude [dict get $terms i_r]]}] \
            [expr {[dict get $got residual] < 1e-9}]
    }
} -result {{1 1 1} {1 1 1}}

# ----------------------------------------------------------------------------
# Refused samples
# ----------------------------------------------------------------------------

test fit-missing-run {a sample without the cn8 run fails} -body {
    set sample [sample_of $known]
    dict unset sample admittance cn8
    fit::coefficients $sample
} -returnCodes error -match glob -result {*admittance has no cn8*}

test fit-four-readings {four readings, as many as the terms, fail} -body {
    fit::coefficients [sample_of $known {} [dict remove $bench_readings rhigh]]
} -returnCodes error -match glob -result {*4 readings for the four terms at each IF; the fit needs five or more*}

test fit-no-mid {readings without one named mid fail} -body {
    set sample [sample_of $known]
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq "mid"} { dict set reading name centre }
        set reading
    }]
    fit::coefficients $sample
} -returnCodes error -match glob -result {*no reading is named mid*}

test fit-two-mid {two readings named mid fail} -body {
    set sample [sample_of $known]
    set readings [dict get $sample readings]
    dict set sample readings [linsert $readings end [dict replace [lindex $readings 1] name mid]]
    fit::coefficients $sample
} -returnCodes error -match glob -result {*two readings are named mid*}

test fit-mid-elsewhere {a mid reading away from the mid run's codes fails} -body {
    fit::coefficients [sample_of $known {} [dict replace $bench_readings mid {g 32 r 32 cp 1 cn 0}]]
} -returnCodes error -match glob -result {*reading mid at g 32 r 32 cp 1 cn 0 is not at the mid admittance run's codes g 32 r 32 cp 0 cn 0*}

test fit-missing-g-reading {readings that never move g fail} -body {
    fit::coefficients [sample_of $known {} [dict replace [dict remove $bench_readings g] cn {g 32 r 32 cp 0 cn 5}]]
} -returnCodes error -match glob -result {*no reading moves g*}

test fit-missing-r-reading {readings that never move r fail} -body {
    set readings [dict remove $bench_readings rlow rhigh]
    fit::coefficients [sample_of $known {} [dict replace $readings g_low {g 24 r 32 cp 0 cn 0} cn {g 32 r 32 cp 0 cn 5}]]
} -returnCodes error -match glob -result {*no reading moves r*}

test fit-missing-c-reading {readings that never move cp or cn fail} -body {
    fit::coefficients [sample_of $known {} [dict replace [dict remove $bench_readings c] g_low {g 24 r 32 cp 0 cn 0}]]
} -returnCodes error -match glob -result {*no reading moves cp or cn*}

# g and r move only together, in two readings at one code
test fit-not-separated {readings that move g and r only together fail} -body {
    set readings {
        mid      {g 32 r 32 cp 0  cn 0}
        gr       {g 40 r 0  cp 0  cn 0}
        gr_again {g 40 r 0  cp 0  cn 0}
        c        {g 32 r 32 cp 15 cn 0}
        cn       {g 32 r 32 cp 0  cn 5}
    }
    fit::coefficients [sample_of $known {} $readings]
} -returnCodes error -match glob -result {*rows do not separate the terms of the IMD2 readings at 5e6 Hz*}

test fit-missing-if {a reading without its 35 MHz value fails} -body {
    set sample [sample_of $known]
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq "c"} { dict set reading imd2 [dict remove [dict get $reading imd2] 35e6] }
        set reading
    }]
    fit::coefficients $sample
} -returnCodes error -match glob -result {*reading c imd2 has no value at 35e6 Hz*}

test fit-garbled-phasor {a garbled phasor part fails with its reading and IF} -body {
    fit::coefficients [with_reading [sample_of $known] rlow 35e6 {1.2e-6x 3e-7}]
} -returnCodes error -match glob -result {*reading rlow imd2 at 35e6 Hz '1.2e-6x' is not a number*}

test fit-short-phasor {a phasor of one part fails} -body {
    fit::coefficients [with_reading [sample_of $known] g 5e6 {1.2e-6}]
} -returnCodes error -match glob -result {*reading g imd2 at 5e6 Hz '1.2e-6' is not a complex pair*}

test fit-garbled-code {a run code that is not an integer fails} -body {
    set sample [sample_of $known]
    dict set sample admittance rhigh codes r 6x
    fit::coefficients $sample
} -returnCodes error -match glob -result {*rhigh codes r '6x' is not a code*}

test fit-garbled-reading-code {a reading code that is not an integer fails} -body {
    set sample [sample_of $known]
    dict set sample readings [lmap reading [dict get $sample readings] {
        if {[dict get $reading name] eq "g"} { dict set reading codes g 40.0 }
        set reading
    }]
    fit::coefficients $sample
} -returnCodes error -match glob -result {*reading g codes g '40.0' is not a code from 0 to 63*}

test fit-missing-stay {a stay without its 5 MHz value fails} -body {
    set sample [sample_of $known]
    dict set sample stay [list 35e6 $stay_35]
    fit::coefficients $sample
} -returnCodes error -match glob -result {*stay has no value at 5e6 Hz*}

test fit-garbled-stay {a garbled 35 MHz stay fails} -body {
    set sample [sample_of $known]
    dict set sample stay 35e6 {1e-6 nan}
    fit::coefficients $sample
} -returnCodes error -match glob -result {*stay at 35e6 Hz 'nan' is not a number*}

test fit-reading-moves-nothing {a reading at the mid code fails} -body {
    fit::coefficients [sample_of $known {} [concat $bench_readings {extra {g 32 r 32 cp 0 cn 0}}]]
} -returnCodes error -match glob -result {*reading extra at g 32 r 32 cp 0 cn 0 moves no trim*}

test fit-reading-31 {a g reading at code 31 sets the same step as the mid code 32} -body {
    fit::coefficients [sample_of $known {} [concat $bench_readings {g_31 {g 31 r 31 cp 0 cn 0}}]]
} -returnCodes error -match glob -result {*reading g_31 at g 31 r 31 cp 0 cn 0 moves no trim*}

test fit-no-change {readings that all equal the mid reading fail} -body {
    set sample [sample_of $known]
    foreach frequency {5e6 35e6} {
        set mid [reading_of $sample mid $frequency]
        foreach name {g rlow rhigh c} {
            set sample [with_reading $sample $name $frequency $mid]
        }
    }
    fit::coefficients $sample
} -returnCodes error -match glob -result {*no reading differs from the mid reading at 5e6 Hz*}

test fit-same-cn {a cn8 run at cn 0 leaves Y_n unfixed} -body {
    set sample [sample_of $known]
    dict set sample admittance cn8 codes cn 0
    fit::coefficients $sample
} -returnCodes error -match glob -result {*do not fix Y_n*}

test fit-same-r {an rhigh run at r 32 leaves Y_p unfixed} -body {
    set sample [sample_of $known]
    dict set sample admittance rhigh codes r 32
    fit::coefficients $sample
} -returnCodes error -match glob -result {*do not fix Y_p*}

test fit-same-r-step {an rhigh run at r 31 has the mid code's step and leaves Y_p unfixed} -body {
    set sample [sample_of $known]
    dict set sample admittance rhigh codes r 31
    fit::coefficients $sample
} -returnCodes error -match glob -result {*do not fix Y_p*}

test fit-zero-gain {a gain of zero fails} -body {
    set sample [sample_of $known]
    dict set sample gain 35e6 0.0
    fit::coefficients $sample
} -returnCodes error -match glob -result {*gain 0.0 at 35e6 Hz is not positive*}

# ----------------------------------------------------------------------------
# Known skew
# ----------------------------------------------------------------------------

test skew-added {40 fF and 1 uS add to y_p0 alone} -body {
    set skewed [fit::inject_skew $known 40e-15 1e-6]
    set changes {}
    foreach frequency {5e6 35e6} {
        set change [fit::subtract [dict get $skewed frequency $frequency y_p0] [dict get $known frequency $frequency y_p0]]
        lappend changes [synthetic::near [lindex $change 0] 1e-6 1e-15] \
            [synthetic::near [lindex $change 1] [expr {2 * acos(-1) * $frequency * 40e-15}] 1e-15]
    }
    lappend changes [expr {[dict remove [dict get $skewed frequency 35e6] y_p0] eq [dict remove [dict get $known frequency 35e6] y_p0]}]
} -result {1 1 1 1 1}

test skew-garbled {a capacitance that is not a number fails} -body {
    fit::inject_skew $known 40fF 1e-6
} -returnCodes error -match glob -result {*skew capacitance '40fF' is not a number*}

# ----------------------------------------------------------------------------
# Coefficient file
# ----------------------------------------------------------------------------

proc read_coefficients {path} {
    set channel [open $path r]
    set values [dict create]
    foreach line [split [string trim [read $channel]] "\n"] {
        dict set values {*}$line
    }
    close $channel
    return $values
}

# The names and values a coefficient dict must give in its file
proc expected_file {coefficients} {
    set values [dict create input_dbm [dict get $coefficients input_dbm] input_v [dict get $coefficients input_v]]
    lassign [dict get $coefficients fifth] re im
    dict set values f5_fifth_re $re
    dict set values f5_fifth_im $im
    dict for {frequency terms} [dict get $coefficients frequency] {
        set prefix f[expr {round($frequency / 1e6)}]
        dict set values ${prefix}_gain [dict get $terms gain]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            lassign [dict get $terms $name] re im
            dict set values ${prefix}_${name}_re $re
            dict set values ${prefix}_${name}_im $im
        }
    }
    return $values
}

# Names whose value differs from the expected one in any bit, or is missing
proc file_misses {values expected} {
    set missed {}
    foreach name [lsort -unique [concat [dict keys $values] [dict keys $expected]]] {
        if {![dict exists $values $name] || ![dict exists $expected $name]
                || [dict get $values $name] != [dict get $expected $name]} {
            lappend missed $name
        }
    }
    return $missed
}

test file-names {the file holds every term by name, to the last bit} -body {
    set path [file join $folder fit_names.txt]
    fit::write_coefficients $path $known
    set values [read_coefficients $path]
    list [dict size $values] [file_misses $values [expected_file $known]] \
        [expr {[dict get $values f35_i_r_im] == 0.5e-6}] [expr {[dict get $values f35_i_cm_im] == 0.7e-6}]
} -result {46 {} 1 1}

# The fifth in the file is the 5 MHz stay; the 35 MHz stay has no name
test file-fitted {a fitted sample's file holds its terms and the 5 MHz stay} -body {
    set path [file join $folder fit_fitted.txt]
    set sample [sample_of $known]
    dict set sample stay 5e6 {1.0000000000000002e-6 -2.9999999999999997e-6}
    set fitted [fit::coefficients $sample]
    fit::write_coefficients $path $fitted
    set values [read_coefficients $path]
    list [dict size $values] [file_misses $values [expected_file $fitted]] \
        [expr {[dict get $values f5_fifth_re] == 1.0000000000000002e-6}] \
        [expr {[dict get $values f5_fifth_im] == -2.9999999999999997e-6}]
} -result {46 {} 1 1}

test file-whole-mhz {an IF that is not a whole number of MHz has no name} -body {
    set odd $known
    dict set odd frequency 7.5e6 [dict get $known frequency 5e6]
    fit::write_coefficients [file join $folder fit_odd.txt] $odd
} -returnCodes error -match glob -result {*7.5e6 Hz is not a whole number of MHz*}

# ----------------------------------------------------------------------------
# Fit and search
# ----------------------------------------------------------------------------

# The sample made from the search's known-optimum case is fitted, written
# and searched, which must give that case's code.
test fit-then-search {a fitted sample gives the known optimum code} -body {
    set case [read_coefficients [file join $cases search_optimum.txt]]
    set terms [dict create input_dbm [dict get $case input_dbm] input_v [dict get $case input_v] \
        fifth [list [dict get $case f5_fifth_re] [dict get $case f5_fifth_im]]]
    foreach frequency {5e6 35e6} prefix {f5 f35} {
        dict set terms frequency $frequency gain [dict get $case ${prefix}_gain]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            dict set terms frequency $frequency $name \
                [list [dict get $case ${prefix}_${name}_re] [dict get $case ${prefix}_${name}_im]]
        }
    }
    set path [file join $folder fit_optimum.txt]
    fit::write_coefficients $path [fit::coefficients [sample_of $terms]]
    set result [search::run $path 0 $folder]
    lmap name {g r cp cn} {dict get $result $name}
} -result {41 16 3 0}

cleanupTests
