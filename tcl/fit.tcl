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
            error "fit: the rows do not separate the terms of $what"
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
# Readings
# ----------------------------------------------------------------------------

# A code as text, g 32 r 32 cp 0 cn 0
proc fit::where {codes} {
    return [join [lmap name {g r cp cn} {list $name [dict get $codes $name]}] { }]
}

# The readings of a sample by name, each {codes imd2}, checked against the
# mid code. One is named mid, at the codes of the mid admittance run, and
# every other moves at least one trim from there.
proc fit::readings {readings mid_codes} {
    if {[catch {llength $readings}]} {
        error "fit: readings '$readings' is not a list"
    }
    set checked [dict create]
    set number 0
    foreach reading $readings {
        incr number
        if {[catch {dict size $reading}]} {
            error "fit: reading $number '$reading' is not a dict of name, codes and imd2"
        }
        set name [fit::field $reading "reading $number" name]
        if {[string trim $name] eq {}} {
            error "fit: reading $number has an empty name"
        }
        if {[dict exists $checked $name]} {
            error "fit: two readings are named $name"
        }
        set codes [fit::codes "reading $name codes" [fit::field $reading "reading $name" codes]]
        set weight 1.0
        if {[dict exists $reading weight]} {
            set weight [fit::number "reading $name weight" [dict get $reading weight]]
            if {$weight <= 0} {
                error "fit: reading $name has a weight of $weight, which is not positive"
            }
        }
        dict set checked $name [list $codes [fit::field $reading "reading $name" imd2] $weight]
    }

    # Mid reading
    if {![dict exists $checked mid]} {
        error "fit: no reading is named mid, so the readings have no reference code"
    }
    set mid [lindex [dict get $checked mid] 0]
    foreach name {g r cp cn} {
        if {[fit::setting $mid $name] != [fit::setting $mid_codes $name]} {
            error "fit: reading mid at [fit::where $mid] is not at the mid admittance run's codes [fit::where $mid_codes]"
        }
    }

    # Moved trims
    set moved {}
    dict for {name reading} $checked {
        if {$name eq "mid"} continue
        set codes [lindex $reading 0]
        set names [lmap trim {g r cp cn} {
            if {[fit::setting $codes $trim] == [fit::setting $mid $trim]} continue
            set trim
        }]
        if {![llength $names]} {
            error "fit: reading $name at [fit::where $codes] moves no trim from the mid code"
        }
        lappend moved {*}$names
    }
    if {[dict size $checked] < 5} {
        error "fit: [dict size $checked] readings for the four terms at each IF; the fit needs five or more, so that its residual can show a misfit"
    }
    if {"g" ni $moved} {
        error "fit: no reading moves g, so the offset slope a_g is not fixed"
    }
    if {"r" ni $moved} {
        error "fit: no reading moves r, so the r current i_r is not fixed"
    }
    if {"cp" ni $moved && "cn" ni $moved} {
        error "fit: no reading moves cp or cn, so the c current i_cm is not fixed"
    }
    return $checked
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# A sample is a dict of its block runs and IMD2 readings. Phasors are
# {re im}, and every by-IF dict is keyed by the frequencies in Hz.
#   frequencies  the IFs, {5e6 35e6}
#   input_dbm    tone power; input_v, peak tone amplitude at the pins in V
#   gain         small-signal conversion gain by IF
#   admittance   runs mid, rlow, rhigh, cp8 and cn8, each with its codes
#                {g r cp cn} and the load-node admittances p and n by IF
#   stay         what stays in place in a single run by IF, half the sum
#                of the mid pair; the 5 MHz value is the model's fifth
#   readings     a list of {name NAME codes {g r cp cn} imd2 {by IF}}, the
#                IMD2 alone at each code, and an optional weight of its
#                row (1 unless given). One is named mid, at the codes of
#                the mid admittance run.
#
# Each reading k gives one row, taken from the mid reading's code:
#   v_mid + a_g ds_g + i_r dZ_r + i_cm dZ_c = imd2_k
# solved by weighted least squares at each IF, so five readings or more
# leave a residual that shows a misfit. The residual is not weighted.
#
# The result holds input_dbm, input_v, fifth and, under frequency, a dict
# for each IF of gain, the phasors y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm v_0 a_g i_r,
# residual_v (rms of |model - reading| over the readings, V), residual
# (residual_v over the rms change of the other readings from mid) and
# readings (their count).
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

    # Stay and readings
    set stay [fit::field $sample sample stay]
    set fifth [fit::phasor_at $stay stay 5e6]
    foreach frequency $frequencies {
        fit::phasor_at $stay stay $frequency
    }
    set readings [fit::readings [fit::field $sample sample readings] [dict get $codes mid]]
    set mid [lindex [dict get $readings mid] 0]
    set count [dict size $readings]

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

        # Reading rows, each taken from the mid code so that the columns
        # are of a size: 1, the g step, the r part and the c part
        lassign [fit::load_parts $terms $mid] zr_mid zc_mid
        set rows {}
        set weighted {}
        dict for {name reading} $readings {
            lassign $reading reading_codes imd2 weight
            set value [fit::phasor_at $imd2 "reading $name imd2" $frequency]
            if {$name eq "mid"} {
                set value_mid $value
            }
            set moved_g [expr {double([fit::setting $reading_codes g] - [fit::setting $mid g])}]
            lassign [fit::load_parts $terms $reading_codes] z_r z_c
            set row [list {1.0 0.0} [list $moved_g 0.0] [fit::subtract $z_r $zr_mid] [fit::subtract $z_c $zc_mid] $value]
            lappend rows $row
            lappend weighted [lmap entry $row {spectrum::scale $entry $weight}]
        }
        set unknowns [fit::solve_complex $weighted "the IMD2 readings at $frequency Hz"]
        lassign $unknowns v_mid a_g i_r i_cm
        dict set terms a_g $a_g
        dict set terms i_r $i_r
        dict set terms i_cm $i_cm

        # Offset term at the g step 0, the mid value less its load term
        set v_0 [fit::subtract $v_mid [spectrum::scale $a_g [fit::setting $mid g]]]
        dict set terms v_0 [fit::subtract $v_0 [fit::load_term $terms $mid]]

        # Misfit of every reading, against the change of the readings
        # from mid
        set misfit 0.0
        set change 0.0
        foreach row $rows {
            set value [lindex $row end]
            set modelled {0.0 0.0}
            foreach coefficient [lrange $row 0 end-1] unknown $unknowns {
                set modelled [spectrum::add $modelled [fit::multiply $coefficient $unknown]]
            }
            set misfit [expr {$misfit + [spectrum::magnitude [fit::subtract $value $modelled]] ** 2}]
            set change [expr {$change + [spectrum::magnitude [fit::subtract $value $value_mid]] ** 2}]
        }
        if {$change == 0} {
            error "fit: no reading differs from the mid reading at $frequency Hz, so the residual has no scale"
        }
        set residual_v [expr {sqrt($misfit / $count)}]
        dict set terms residual_v $residual_v
        dict set terms residual [expr {$residual_v / sqrt($change / ($count - 1))}]
        dict set terms readings $count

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
