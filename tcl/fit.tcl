# ============================================================================
# fit.tcl  IMD2 model fit to the block runs of one sample
# ============================================================================

source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] trim_map.tcl]

namespace eval fit {
    variable code_last {g 63 r 63 cp 15 cn 15}
    variable pi [expr {acos(-1)}]
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc fit::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {[in]} $value]} {
        error "fit: $what '$value' is not a number"
    }
    return $value
}

proc fit::field {dictionary what args} {
    if {![dict exists $dictionary {*}$args]} {
        error "fit: $what has no [join $args { }]"
    }
    return [dict get $dictionary {*}$args]
}

proc fit::phasor {what value} {
    if {[llength $value] != 2} {
        error "fit: $what '$value' is not a complex pair"
    }
    foreach part $value { fit::number $what $part }
    return $value
}

# The value at one IF, keyed by any spelling of the same frequency
proc fit::at {dictionary what frequency} {
    if {[catch {dict size $dictionary}]} {
        error "fit: $what '$dictionary' is not a list of frequencies and values"
    }
    dict for {key value} $dictionary {
        if {[string is double -strict $key] && $key == $frequency} {
            return $value
        }
    }
    error "fit: $what has no value at $frequency Hz"
}

proc fit::phasor_at {dictionary what frequency} {
    return [fit::phasor "$what at $frequency Hz" [fit::at $dictionary $what $frequency]]
}

proc fit::codes {what dictionary} {
    variable code_last
    set codes {}
    dict for {name last} $code_last {
        set value [fit::field $dictionary $what $name]
        if {![string is integer -strict $value] || $value < 0 || $value > $last} {
            error "fit: $what $name '$value' is not a code from 0 to $last"
        }
        lappend codes $name [expr {int($value)}]
    }
    return $codes
}

# What a code sets: the signed DAC step for g and r, the bank count for cp
# and cn. Codes 31 and 32 of g or r set the same step.
proc fit::setting {codes name} {
    set code [dict get $codes $name]
    return [expr {$name in {g r} ? [trim_map::signed_step $code] : $code}]
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc fit::subtract {a b} {
    return [spectrum::add $a [spectrum::scale $b -1.0]]
}

proc fit::multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc fit::conjugate {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc fit::reciprocal {a what} {
    lassign $a re im
    set squared [expr {double($re) * $re + double($im) * $im}]
    if {$squared == 0} {
        error "fit: $what is zero, so it has no inverse"
    }
    return [list [expr {$re / $squared}] [expr {-$im / $squared}]]
}

# ----------------------------------------------------------------------------
# Linear solution
# ----------------------------------------------------------------------------

# Solves a real square matrix against complex right-hand sides by Gaussian
# elimination with partial pivoting. Returns {} when the matrix is singular.
proc fit::solve {matrix phasors} {
    set size [llength $matrix]
    set rows {}
    set largest 0.0
    foreach row $matrix phasor $phasors {
        foreach value $row { set largest [expr {max($largest, abs($value))}] }
        lappend rows [concat $row $phasor]
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set index [expr {$column + 1}]} {$index < $size} {incr index} {
            if {abs([lindex $rows $index $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $index
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-9 * $largest} {
            return {}
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap

        set head [lindex $rows $column]
        for {set index 0} {$index < $size} {incr index} {
            if {$index == $column} continue
            set row [lindex $rows $index]
            set factor [expr {[lindex $row $column] / [lindex $head $column]}]
            lset rows $index [lmap value $row top $head {expr {$value - $factor * $top}}]
        }
    }
    set solution {}
    for {set index 0} {$index < $size} {incr index} {
        set row [lindex $rows $index]
        lappend solution [spectrum::scale [lrange $row end-1 end] [expr {1.0 / [lindex $row $index]}]]
    }
    return $solution
}

# ----------------------------------------------------------------------------
# Model terms
# ----------------------------------------------------------------------------

# Z_p - Z_n at a code, from the admittance terms at one IF
proc fit::load_impedance {terms codes} {
    set y_p [fit::admittance_p $terms $codes]
    set y_n [spectrum::add [dict get $terms y_n0] [spectrum::scale [dict get $terms y_un] [dict get $codes cn]]]
    set where "at g [dict get $codes g] r [dict get $codes r] cp [dict get $codes cp] cn [dict get $codes cn]"
    return [fit::subtract [fit::reciprocal $y_p "Y_p $where"] [fit::reciprocal $y_n "Y_n $where"]]
}

# The load impedance split in two: the r part Z_p(r, cp = 0), and the c part
# Z_p(r, cp) - Z_p(r, 0) - Z_n(cn), each scaled by a current of its own
proc fit::load_parts {terms codes} {
    set bare [dict replace $codes cp 0 cn 0]
    set z_r [fit::load_impedance_p $terms $bare]
    set z_c [fit::subtract [fit::load_impedance $terms $codes] $z_r]
    return [list $z_r $z_c]
}

proc fit::load_impedance_p {terms codes} {
    return [fit::reciprocal [fit::admittance_p $terms $codes] "Y_p at r [dict get $codes r] cp [dict get $codes cp]"]
}

# Y_p = Y_p0 + y_r1 s_r + y_r2 s_r^2 + cp y_up, s_r the signed r step
proc fit::admittance_p {terms codes} {
    set step [fit::setting $codes r]
    set y_p [dict get $terms y_p0]
    foreach {name factor} [list y_r1 $step y_r2 [expr {$step * $step}] y_up [dict get $codes cp]] {
        set y_p [spectrum::add $y_p [spectrum::scale [dict get $terms $name] $factor]]
    }
    return $y_p
}

# V_load = i_r Z_r + i_cm Z_c at a code
proc fit::load_term {terms codes} {
    lassign [fit::load_parts $terms $codes] z_r z_c
    return [spectrum::add [fit::multiply [dict get $terms i_r] $z_r] [fit::multiply [dict get $terms i_cm] $z_c]]
}

# The load DAC raises out_n's trim gate at r codes below 32, so an r run
# there moves Y_n and leaves Y_p. Each p run is therefore read as the Y_p
# that gives its measured Z_p - Z_n against the fitted Y_n at its cn code,
# since the load term uses only that difference.
proc fit::equivalent_p {terms y_p y_n cn what} {
    set z_n [fit::reciprocal [spectrum::add [dict get $terms y_n0] [spectrum::scale [dict get $terms y_un] $cn]] "fitted Y_n of $what"]
    set z [fit::subtract [fit::reciprocal $y_p "Y_p of $what"] [fit::reciprocal $y_n "Y_n of $what"]]
    return [fit::reciprocal [spectrum::add $z $z_n] "Z_p - Z_n + Z_n of $what"]
}

# Least squares of complex unknowns: rows of {coefficients... value}, solved
# through the normal equations by elimination with partial pivoting
proc fit::solve_complex {rows what} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    set normal {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum {0.0 0.0}
            foreach row $rows {
                set sum [spectrum::add $sum [fit::multiply [fit::conjugate [lindex $row $i]] [lindex $row $j]]]
            }
            lappend line $sum
        }
        lappend normal $line
    }
    set scale 0.0
    foreach line $normal { set scale [expr {max($scale, [spectrum::magnitude [lindex $line 0]])}] }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {[spectrum::magnitude [lindex $normal $i $column]] > [spectrum::magnitude [lindex $normal $pivot $column]]} {
                set pivot $i
            }
        }
        set largest 0.0
        foreach line $normal { set largest [expr {max($largest, [spectrum::magnitude [lindex $line $column]])}] }
        if {[spectrum::magnitude [lindex $normal $pivot $column]] <= 1e-12 * $largest || $largest == 0} {
            error "fit: the steps do not separate the terms of $what"
        }
        set swap [lindex $normal $pivot]
        lset normal $pivot [lindex $normal $column]
        lset normal $column $swap
        set inverse [fit::reciprocal [lindex $normal $column $column] "pivot of $what"]
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} continue
            set factor [fit::multiply [lindex $normal $i $column] $inverse]
            for {set j $column} {$j <= $count} {incr j} {
                lset normal $i $j [fit::subtract [lindex $normal $i $j] [fit::multiply $factor [lindex $normal $column $j]]]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [fit::multiply [lindex $normal $i $count] [fit::reciprocal [lindex $normal $i $i] "pivot of $what"]]
    }
    return $solution
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# A sample is a dict of its block runs. Phasors are {re im}, and every
# by-IF dict is keyed by the frequencies in Hz.
#   frequencies  the IFs, {5e6 35e6}
#   input_dbm    tone power; input_v, peak tone amplitude at the pins in V
#   gain         small-signal conversion gain by IF
#   admittance   runs mid, rlow, rhigh, cp8 and cn8, each with its codes
#                {g r cp cn} and the load-node admittances p and n by IF
#   imd2         mid (IMD2 alone at the mid code, by IF), fifth (the 5 MHz
#                fifth-order phasor) and raw_mid (phase-0 mid bins by IF)
#   steps        a list of {codes {g r cp cn} bins {by IF}}, phase 0
# The mid transients run at the codes of the mid admittance run.
#
# The result holds input_dbm, input_v, fifth and, under frequency, a dict
# for each IF of gain, the phasors y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r
# and the relative residual of the step fit.
proc fit::coefficients {sample} {
    set frequencies [fit::field $sample sample frequencies]
    if {[llength $frequencies] == 0} {
        error "fit: sample lists no frequency"
    }
    foreach frequency $frequencies {
        if {[fit::number frequency $frequency] <= 0} {
            error "fit: frequency $frequency Hz is not positive"
        }
    }
    set input_dbm [fit::number "input power" [fit::field $sample sample input_dbm]]
    set input_v [fit::number "input amplitude" [fit::field $sample sample input_v]]
    if {$input_v <= 0} {
        error "fit: input amplitude $input_v V is not positive"
    }

    # Run codes
    set runs [fit::field $sample sample admittance]
    set codes [dict create]
    foreach run {mid rlow rhigh cp8 cn8} {
        dict set codes $run [fit::codes "admittance run $run codes" [fit::field $runs admittance $run codes]]
    }
    set mid [dict get $codes mid]

    set imd2 [fit::field $sample sample imd2]
    set fifth [fit::phasor "fifth-order phasor" [fit::field $imd2 imd2 fifth]]

    set steps {}
    set moved {}
    set number 0
    foreach step [fit::field $sample sample steps] {
        incr number
        set step_codes [fit::codes "step $number codes" [fit::field $step "step $number" codes]]
        set names [lmap name {g r cp cn} {
            if {[fit::setting $step_codes $name] == [fit::setting $mid $name]} continue
            set name
        }]
        if {![llength $names]} {
            error "fit: step $number moves no trim from the mid code"
        }
        lappend moved {*}$names
        lappend steps [list $number $step_codes [fit::field $step "step $number" bins] \
            [expr {[llength [lsearch -all -not -exact $names g]] > 0}]]
    }
    if {"g" ni $moved} {
        error "fit: no step moves g, so the offset slope a_g is not fixed"
    }
    if {"r" ni $moved} {
        error "fit: no step moves r, so the load term has no r step"
    }
    if {"cp" ni $moved && "cn" ni $moved} {
        error "fit: no step moves cp or cn, so the load term has no c step"
    }

    set result [dict create input_dbm $input_dbm input_v $input_v fifth $fifth frequency {}]
    foreach frequency $frequencies {
        set gain [fit::number "gain at $frequency Hz" [fit::at [fit::field $sample sample gain] gain $frequency]]
        if {$gain <= 0} {
            error "fit: gain $gain at $frequency Hz is not positive"
        }
        set terms [dict create gain $gain]

        # Admittance terms, Y_n first
        set matrix {}
        set phasors {}
        foreach run {mid cn8} {
            lappend matrix [list 1.0 [dict get $codes $run cn]]
            lappend phasors [fit::phasor_at [fit::field $runs admittance $run n] "admittance run $run n" $frequency]
        }
        set solution [fit::solve $matrix $phasors]
        if {$solution eq {}} {
            error "fit: runs mid and cn8 have the same cn code, so they do not fix Y_n"
        }
        foreach name {y_n0 y_un} value $solution {
            dict set terms $name $value
        }

        set matrix {}
        set phasors {}
        foreach run {mid rlow rhigh cp8} {
            set step [fit::setting [dict get $codes $run] r]
            lappend matrix [list 1.0 $step [expr {$step * $step}] [dict get $codes $run cp]]
            lappend phasors [fit::equivalent_p $terms \
                [fit::phasor_at [fit::field $runs admittance $run p] "admittance run $run p" $frequency] \
                [fit::phasor_at [fit::field $runs admittance $run n] "admittance run $run n" $frequency] \
                [dict get $codes $run cn] "run $run at $frequency Hz"]
        }
        set solution [fit::solve $matrix $phasors]
        if {$solution eq {}} {
            error "fit: runs mid, rlow, rhigh and cp8 do not fix Y_p, since their r and cp codes are [lmap run {mid rlow rhigh cp8} {list [dict get $codes $run r] [dict get $codes $run cp]}]"
        }
        foreach name {y_p0 y_r1 y_r2 y_up} value $solution {
            dict set terms $name $value
        }

        # Step rows, each taken against the phase-0 mid transient so that
        # the fifth order cancels
        set raw_mid [fit::phasor_at [fit::field $imd2 imd2 raw_mid] "raw mid bins" $frequency]
        lassign [fit::load_parts $terms $mid] zr_mid zc_mid
        set rows {}
        foreach step $steps {
            lassign $step number step_codes bins moves_load
            set change [fit::subtract [fit::phasor_at $bins "step $number bins" $frequency] $raw_mid]
            set moved_g [expr {[fit::setting $step_codes g] - [fit::setting $mid g]}]
            lassign [fit::load_parts $terms $step_codes] z_r z_c
            lappend rows [list $change $moved_g [fit::subtract $z_r $zr_mid] [fit::subtract $z_c $zc_mid] $moves_load]
        }

        # The offset slope, the r current and the c current, one each per
        # IF, so that the model gives back every step it was fitted to. The
        # trim nfet's own distortion moves with r, so the r step is not one
        # common-mode current times its impedance change, as the c step is.
        set equations [lmap row $rows {
            lassign $row change moved_g moved_r moved_c
            list [list $moved_g 0.0] $moved_r $moved_c $change
        }]
        lassign [fit::solve_complex $equations "the IMD2 steps at $frequency Hz"] a_g i_r i_cm
        dict set terms a_g $a_g
        dict set terms i_r $i_r
        dict set terms i_cm $i_cm

        # Residual of the load steps against their measured load change
        set misfit 0.0
        set measured 0.0
        foreach row $rows {
            lassign $row change moved_g moved_r moved_c moves_load
            if {!$moves_load} continue
            set load [fit::subtract $change [spectrum::scale $a_g $moved_g]]
            set modelled [spectrum::add [fit::multiply $i_r $moved_r] [fit::multiply $i_cm $moved_c]]
            set measured [expr {$measured + [spectrum::magnitude $load] ** 2}]
            set misfit [expr {$misfit + [spectrum::magnitude [fit::subtract $load $modelled]] ** 2}]
        }
        if {$measured == 0} {
            error "fit: the r, cp and cn steps change no bin at $frequency Hz"
        }
        dict set terms residual [expr {sqrt($misfit / $measured)}]

        # Offset term at the g step 0, the mid IMD2 less its load term
        set v_mid [fit::phasor_at [fit::field $imd2 imd2 mid] "mid IMD2" $frequency]
        set v_0 [fit::subtract $v_mid [spectrum::scale $a_g [fit::setting $mid g]]]
        dict set terms v_0 [fit::subtract $v_0 [fit::load_term $terms $mid]]

        dict set result frequency $frequency $terms
    }
    return $result
}

# ----------------------------------------------------------------------------
# Known skew
# ----------------------------------------------------------------------------

# Adds a capacitance and a conductance to out_p at every IF
proc fit::inject_skew {coefficients capacitance conductance} {
    variable pi
    fit::number "skew capacitance" $capacitance
    fit::number "skew conductance" $conductance
    dict for {frequency terms} [fit::field $coefficients coefficients frequency] {
        set y_p0 [fit::phasor "y_p0 at $frequency Hz" [fit::field $terms "terms at $frequency Hz" y_p0]]
        set skew [list $conductance [expr {2.0 * $pi * $frequency * $capacitance}]]
        dict set coefficients frequency $frequency y_p0 [spectrum::add $y_p0 $skew]
    }
    return $coefficients
}

# ----------------------------------------------------------------------------
# Coefficient file
# ----------------------------------------------------------------------------

# One "name value" line each, as the model's coefficient reader takes them.
# Names start with f and the IF in whole MHz (f5_i_cm_re).
proc fit::write_coefficients {path coefficients} {
    set lines {}
    foreach name {input_dbm input_v} {
        lappend lines [list $name [fit::number $name [fit::field $coefficients coefficients $name]]]
    }
    lassign [fit::phasor "fifth-order phasor" [fit::field $coefficients coefficients fifth]] re im
    lappend lines [list f5_fifth_re $re] [list f5_fifth_im $im]

    dict for {frequency terms} [fit::field $coefficients coefficients frequency] {
        set megahertz [expr {[fit::number frequency $frequency] / 1e6}]
        if {$megahertz != round($megahertz)} {
            error "fit: $frequency Hz is not a whole number of MHz, so it has no coefficient name"
        }
        set prefix f[expr {round($megahertz)}]
        lappend lines [list ${prefix}_gain [fit::number "gain at $frequency Hz" [fit::field $terms "terms at $frequency Hz" gain]]]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r} {
            lassign [fit::phasor "$name at $frequency Hz" [fit::field $terms "terms at $frequency Hz" $name]] re im
            lappend lines [list ${prefix}_${name}_re $re] [list ${prefix}_${name}_im $im]
        }
    }

    set channel [open $path w]
    foreach line $lines {
        lassign $line name value
        puts $channel [format "%-16s %.17g" $name $value]
    }
    close $channel
}

package provide dobber::fit 1.0
