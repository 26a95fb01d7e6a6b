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
# and a few uV of IMD2 that the fifth-order phasor matches in size.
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
            i_r  {1.2e-6 0.7e-6}
        }
        35e6 {
            gain 2.9
            y_p0 {5.0e-4 3.299e-4}   y_r1 {-2.0e-7 7.0e-9}  y_r2 {1.5e-10 -1.4e-11}
            y_up {7.0e-9 2.045e-6}   y_n0 {5.0297e-4 3.36e-4} y_un {8.4e-9 2.045e-6}
            i_cm {1.2e-6 0.7e-6}     v_0 {-6.0e-6 9.0e-6}    a_g {-0.9e-6 0.5e-6}
            i_r  {1.2e-6 0.7e-6}
        }
    }
}

set mid_runs {
    mid   {g 32 r 32 cp 0 cn 0}
    rlow  {g 32 r 0  cp 0 cn 0}
    rhigh {g 32 r 63 cp 0 cn 0}
    cp8   {g 32 r 32 cp 8 cn 0}
    cn8   {g 32 r 32 cp 0 cn 8}
}
set mid_steps {
    {g 40 r 32 cp 0 cn 0}
    {g 32 r 0  cp 0 cn 0}
    {g 32 r 32 cp 4 cn 0}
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

# V_offset + V_load
proc model_imd2 {terms codes} {
    set z [weighted [complex_inverse [model_y_p $terms $codes]] 1 [complex_inverse [model_y_n $terms $codes]] -1]
    weighted [dict get $terms v_0] 1 [dict get $terms a_g] [trim_map::signed_step [dict get $codes g]] \
        [complex_multiply [dict get $terms i_cm] $z] 1
}

# The block runs of a sample with the known terms. The mid transients run
# at the mid admittance codes, and the fifth order adds to the 5 MHz bins
# of every phase-0 transient. scales multiplies the change of each step
# from the mid IMD2, else 1.
proc sample_of {known {runs {}} {steps {}} {scales {}}} {
    if {$runs eq {}} { set runs $::mid_runs }
    if {$steps eq {}} { set steps $::mid_steps }
    set fifth [dict get $known fifth]
    set sample [dict create frequencies [dict keys [dict get $known frequency]] \
        input_dbm [dict get $known input_dbm] input_v [dict get $known input_v]]

    dict for {run codes} $runs {
        dict set sample admittance $run codes $codes
    }
    set padded [lrange [concat $scales [lrepeat [llength $steps] 1.0]] 0 [llength $steps]-1]
    set step_bins [lrepeat [llength $steps] {}]
    dict for {frequency terms} [dict get $known frequency] {
        set bin_fifth [expr {$frequency == 5e6 ? $fifth : {0.0 0.0}}]
        dict set sample gain $frequency [dict get $terms gain]
        dict for {run codes} $runs {
            dict set sample admittance $run p $frequency [model_y_p $terms $codes]
            dict set sample admittance $run n $frequency [model_y_n $terms $codes]
        }
        set mid [model_imd2 $terms [dict get $runs mid]]
        dict set sample imd2 mid $frequency $mid
        dict set sample imd2 raw_mid $frequency [spectrum::add $mid $bin_fifth]
        set step_bins [lmap codes $steps scale $padded bins $step_bins {
            set change [weighted [model_imd2 $terms $codes] $scale $mid [expr {-$scale}]]
            dict set bins $frequency [weighted $mid 1 $change 1 $bin_fifth 1]
        }]
    }
    dict set sample imd2 fifth $fifth
    dict set sample steps [lmap codes $steps bins $step_bins {dict create codes $codes bins $bins}]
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

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

test fit-recovers {every term of a synthetic sample comes back} -body {
    misses [fit::coefficients [sample_of $known]] $known
} -result {}

test fit-residual-zero {steps that agree leave no residual} -body {
    set fitted [fit::coefficients [sample_of $known]]
    lmap frequency {5e6 35e6} {expr {[dict get $fitted frequency $frequency residual] < 1e-9}}
} -result {1 1}

test fit-codes-given {runs and steps at other codes are fitted from their codes} -body {
    set runs {
        mid   {g 30 r 31 cp 1 cn 2}
        rlow  {g 30 r 4  cp 1 cn 2}
        rhigh {g 30 r 60 cp 1 cn 2}
        cp8   {g 30 r 31 cp 6 cn 2}
        cn8   {g 30 r 31 cp 1 cn 9}
    }
    set steps {
        {g 24 r 31 cp 1 cn 2}
        {g 30 r 20 cp 1 cn 2}
        {g 30 r 31 cp 1 cn 7}
        {g 36 r 35 cp 3 cn 2}
    }
    misses [fit::coefficients [sample_of $known $runs $steps]] $known
} -result {}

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

test fit-step-sign {a g step down to code 24 and an r step up to 56 are fitted} -body {
    set steps {
        {g 24 r 32 cp 0 cn 0}
        {g 32 r 56 cp 0 cn 0}
        {g 32 r 32 cp 0 cn 5}
    }
    misses [fit::coefficients [sample_of $known {} $steps]] $known
} -result {}

test fit-frequency-keys {a gain keyed 5000000.0 is found for 5e6} -body {
    set sample [sample_of $known]
    dict set sample gain {5000000.0 3.2 35e6 2.9}
    dict get [fit::coefficients $sample] frequency 5e6 gain
} -result 3.2

# The c step changes the IMD2 by 1.5 times what the load term says. The c
# current then comes back 1.5 times larger, the r current as it was, and the
# model keeps both steps, so no residual is left.
test fit-steps-kept {a c step 1.5 times its load term moves i_cm alone} -body {
    set fitted [fit::coefficients [sample_of $known {} {} {1.0 1.0 1.5}]]
    lmap frequency {5e6 35e6} {
        set terms [dict get $known frequency $frequency]
        set got [dict get $fitted frequency $frequency]
        list [expr {[spectrum::magnitude [weighted [dict get $got i_cm] 1 [dict get $terms i_cm] -1.5]] < 1e-9 * [spectrum::magnitude [dict get $terms i_cm]]}] \
            [expr {[spectrum::magnitude [weighted [dict get $got i_r] 1 [dict get $terms i_r] -1]] < 1e-9 * [spectrum::magnitude [dict get $terms i_r]]}] \
            [expr {[dict get $got residual] < 1e-9}]
    }
} -result {{1 1 1} {1 1 1}}

# A fourth step that moves the c bank on the other side by 1.5 times its
# load term cannot agree with the c step, and leaves a residual.
test fit-residual-extra-step {an extra load step that disagrees leaves a residual} -body {
    set steps [concat $mid_steps [list {g 32 r 32 cp 0 cn 6}]]
    set fitted [fit::coefficients [sample_of $known {} $steps {1.0 1.0 1.0 1.5}]]
    lmap frequency {5e6 35e6} {expr {[dict get $fitted frequency $frequency residual] > 0.01}}
} -result {1 1}

# ----------------------------------------------------------------------------
# Refused samples
# ----------------------------------------------------------------------------

test fit-missing-run {a sample without the cn8 run fails} -body {
    set sample [sample_of $known]
    dict unset sample admittance cn8
    fit::coefficients $sample
} -returnCodes error -match glob -result {*admittance has no cn8*}

test fit-missing-g-step {a sample without the g step fails} -body {
    fit::coefficients [sample_of $known {} [lrange $mid_steps 1 end]]
} -returnCodes error -match glob -result {*no step moves g*}

test fit-missing-c-step {a sample without the c step fails} -body {
    fit::coefficients [sample_of $known {} [lrange $mid_steps 0 1]]
} -returnCodes error -match glob -result {*no step moves cp or cn*}

test fit-missing-bin {a step without its 35 MHz bin fails} -body {
    set sample [sample_of $known]
    set steps [dict get $sample steps]
    set step [lindex $steps 1]
    dict set step bins {5e6 {1e-6 0}}
    lset steps 1 $step
    dict set sample steps $steps
    fit::coefficients $sample
} -returnCodes error -match glob -result {*step 2 bins has no value at 35e6 Hz*}

test fit-garbled-number {a garbled phasor part fails} -body {
    set sample [sample_of $known]
    dict set sample imd2 raw_mid 35e6 {1.2e-6x 3e-7}
    fit::coefficients $sample
} -returnCodes error -match glob -result {*raw mid bins at 35e6 Hz '1.2e-6x' is not a number*}

test fit-garbled-code {a code that is not an integer fails} -body {
    set sample [sample_of $known]
    dict set sample admittance rhigh codes r 6x
    fit::coefficients $sample
} -returnCodes error -match glob -result {*rhigh codes r '6x' is not a code*}

test fit-step-moves-nothing {a step at the mid code fails} -body {
    fit::coefficients [sample_of $known {} [concat $mid_steps [list {g 32 r 32 cp 0 cn 0}]]]
} -returnCodes error -match glob -result {*step 4 moves no trim*}

test fit-step-31 {a g step to code 31 sets the same step as the mid code 32} -body {
    fit::coefficients [sample_of $known {} [concat $mid_steps [list {g 31 r 32 cp 0 cn 0}]]]
} -returnCodes error -match glob -result {*step 4 moves no trim*}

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

test file-names {the file holds every term by name, to the last bit} -body {
    set path [file join $folder fit_names.txt]
    fit::write_coefficients $path $known
    set values [read_coefficients $path]
    list [dict size $values] \
        [expr {[dict get $values f35_i_cm_im] == 0.7e-6}] \
        [expr {[dict get $values f5_y_r2_re] == 1.5e-10}] \
        [expr {[dict get $values f5_fifth_im] == -4e-6}] \
        [expr {[dict get $values f35_v_0_re] == -6.0e-6}] \
        [expr {[dict get $values input_v] == 0.035}]
} -result {46 1 1 1 1 1}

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
