# ============================================================================
# model_fit.tcl  Gain, IF pole and IIP3 terms from block runs
# ============================================================================

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] trim_map.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # block-run tones, each at the pins from a 50 ohm source. The quad's
    # second tone lies 15 MHz above its first, so that no second-order
    # product of an unbalanced quad lands on 2 f1 - f2 (5 MHz).
    variable tone_dbm   -30.0
    variable tones      {2.410e9 2.415e9}
    variable quad_tones {2.410e9 2.425e9}
    variable lo_hz      2.4e9

    # IF of the gain figure, AC points of the load runs, upper buffer point
    variable if_hz     10e6
    variable load_hz   {5e6 10e6 15e6 20e6 25e6 30e6 35e6}
    variable buffer_hz 400e6

    # codes of the block runs. The r runs raise vr_p by two magnitudes.
    variable mid       {g 32 r 32 cp 0 cn 0}
    variable gate_low  0
    variable r_codes   {48 63}
    variable bank_code 15

    # load runs: the node that the probe drives (d for both in opposite
    # phase) and the codes that differ from mid
    variable load_runs {
        mid_p  {drive p  codes {}}
        mid_n  {drive n  codes {}}
        mid_d  {drive d  codes {}}
        r48_p  {drive p  codes {r 48}}
        r63_p  {drive p  codes {r 63}}
        cp_p   {drive p  codes {cp 15}}
        cn_n   {drive n  codes {cn 15}}
    }
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of an operating-point or AC record written by wrdata, each a dict of
# the named columns. Every line must carry a finite number in each column.
proc model::table {path columns} {
    if {![file readable $path]} {
        error "model: record $path is missing or unreadable"
    }
    set lines [lsearch -all -inline -not -regexp [split [model::read_text $path] "\n"] {^\s*$}]
    if {[llength $lines] < 2} {
        error "model: record $path holds no row under its header"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $header 0]]} {
        error "model: record $path has no header line of vector names"
    }
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "model: record $path has no column $column"
        }
        lappend indices $index
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "model: record $path line $number has [llength $words] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach column $columns index $indices {
            set word [lindex $words $index]
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "model: record $path line $number gives '$word' for $column"
            }
            dict set row $column $word
        }
        lappend rows $row
    }
    return $rows
}

# The one row of an operating-point record
proc model::point {path columns} {
    set rows [model::table $path $columns]
    if {[llength $rows] != 1} {
        error "model: operating-point record $path has [llength $rows] rows"
    }
    return [lindex $rows 0]
}

# The row of an AC record at one frequency
proc model::at {path frequency columns} {
    foreach row [model::table $path [concat frequency $columns]] {
        if {abs([dict get $row frequency] - $frequency) <= 1e-6 * $frequency} {
            return $row
        }
    }
    error "model: AC record $path has no point at $frequency Hz"
}

proc model::transient {path} {
    return [spectrum::read_record $path]
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc model::divide {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set squared [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$squared == 0.0} {
        error "model: division by a phasor of zero"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $squared}] [expr {($a_im * $b_re - $a_re * $b_im) / $squared}]]
}

proc model::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# ----------------------------------------------------------------------------
# Trim DAC levels
# ----------------------------------------------------------------------------

# Magnitude taps that the bias run reads on each DAC, tap 0 being the base
proc model::dac_taps {dac} {
    variable gate_low
    variable r_codes
    set codes [expr {$dac eq "gate" ? [list $gate_low] : $r_codes}]
    return [lsort -integer -unique [concat 0 31 [lmap code $codes {trim_map::magnitude $code}]]]
}

# Levels of the two outputs of a DAC (gate or load) at a code, from the bias
# run at the mid code: the raised side at its magnitude tap, the other
# where it sat at the mid code
proc model::dac_levels {bias dac code} {
    set output [dict get {gate vg load vr} $dac]
    set magnitude [trim_map::magnitude $code]
    set levels {}
    foreach side {p n} raised [expr {[trim_map::side $code] ? {1 0} : {0 1}}] {
        if {$raised && $magnitude > 0} {
            lappend levels [dict get $bias ${dac}_m$magnitude]
        } else {
            lappend levels [dict get $bias level_${output}_$side]
        }
    }
    return $levels
}

# Gate DAC taps: mean step, and the difference vg_p - vg_n at the low code
proc model::gate_dac {folder} {
    variable gate_low
    set magnitude [trim_map::magnitude $gate_low]
    set bias [model::point [file join $folder bias.txt] [list gate_m0 gate_m31 gate_m$magnitude]]
    set step [expr {([dict get $bias gate_m31] - [dict get $bias gate_m0]) / 31.0}]
    set low [expr {([dict get $bias gate_m$magnitude] - [dict get $bias gate_m0]) * ([trim_map::side $gate_low] ? 1 : -1)}]
    if {!($step > 0.0)} {
        error "model: gate DAC taps fall with the magnitude (step $step V)"
    }
    if {abs($low) < 4.0 * $step} {
        error "model: the gate DAC's low code moves vg_p - vg_n by only $low V"
    }
    return [dict create step $step low $low]
}

# ----------------------------------------------------------------------------
# Block terms
# ----------------------------------------------------------------------------

# Magnitude of one tone of a record, which must be there, read from 30 ns
# to the record's end. The block runs start from their own operating point
# and settle to 0.05% in that time.
proc model::tone {record name frequency what} {
    set start 30e-9
    set length [expr {round(([lindex [dict get $record time] end] - $start) * 1e9) * 1e-9}]
    if {$length < 100e-9} {
        error "model: the record of $what ends at [lindex [dict get $record time] end] s, before its window"
    }
    set value [spectrum::magnitude [spectrum::tone $record $name $frequency $start $length]]
    if {!($value > 0.0)} {
        error "model: $what has no tone at $frequency Hz"
    }
    return $value
}

# Two-tone IIP3 amplitude of a stage in its input units, A^2 = a_1 a_2 b / p,
# from the input tones a_1 and a_2, the output fundamental b next to the
# third-order product p
proc model::iip3_amplitude {input_1 input_2 output product} {
    foreach value [list $input_1 $input_2 $output $product] {
        figures::number "two-tone amplitude" $value
        if {!($value > 0.0)} {
            error "model: a two-tone amplitude of $value has no IIP3"
        }
    }
    return [expr {sqrt($input_1 * $input_2 * $output / $product)}]
}

# Transconductor run with one tone: pins to the current into the
# switching quad
proc model::transconductor {path} {
    variable tones
    set record [model::transient $path]
    set first [lindex $tones 0]
    set input [model::tone $record vrf $first "the RF pins"]
    set output [model::tone $record irf $first "the quad's input current"]
    return [dict create pin_v $input transconductance [expr {$output / $input}]]
}

# Gain of the block schematics in one chain, pins to IF outputs, from the
# transconductor run, which carries the quad, load and buffer as its load
proc model::chain_gain {path} {
    variable tones
    variable lo_hz
    set record [model::transient $path]
    set first [lindex $tones 0]
    return [expr {[model::tone $record vif [expr {$first - $lo_hz}] "the IF outputs"] / [model::tone $record vrf $first "the RF pins"]}]
}

# Mean of a column over the window of a transient record
proc model::mean {path column} {
    set record [model::transient $path]
    set start 30e-9
    set length [expr {round(([lindex [dict get $record time] end] - $start) * 1e9) * 1e-9}]
    lassign [spectrum::window $record $start $length] first count
    set values [lrange [spectrum::column $record $column] $first [expr {$first + $count - 1}]]
    return [expr {[tcl::mathop::+ {*}$values] / double($count)}]
}

# Mean current of a side into the quad in a transconductor run, negative
# as the pair draws it
proc model::mean_current {path} {
    set mean [model::mean $path icm]
    if {!($mean < 0.0)} {
        error "model: the quad draws a mean current of $mean A from the transconductor"
    }
    return $mean
}

# The pair's IIP3 at the pins from the two-tone run, the worse product
proc model::pair_iip3 {path} {
    variable tones
    set record [model::transient $path]
    lassign $tones first second
    set input_1 [model::tone $record vrf $first "the RF pins"]
    set input_2 [model::tone $record vrf $second "the RF pins"]
    set output_1 [model::tone $record irf $first "the quad's input current"]
    set output_2 [model::tone $record irf $second "the quad's input current"]
    set low [model::tone $record irf [expr {2 * $first - $second}] "the quad's input current"]
    set high [model::tone $record irf [expr {2 * $second - $first}] "the quad's input current"]
    return [expr {min([model::iip3_amplitude $input_1 $input_2 $output_1 $low], \
        [model::iip3_amplitude $input_1 $input_2 $output_2 $high])}]
}

# Quad run with one tone: IF current into the load over RF current into
# the sources
proc model::quad {path} {
    variable quad_tones
    variable lo_hz
    set record [model::transient $path]
    set first [lindex $quad_tones 0]
    set input [model::tone $record irf $first "the quad's input current"]
    set output [model::tone $record iif [expr {$first - $lo_hz}] "the quad's IF current"]
    return [expr {$output / $input}]
}

# IIP3 of the quad, load and buffer in the quad's input current, from the
# two-tone run, read at the IF outputs from 2 f1 - f2
proc model::quad_iip3 {path} {
    variable quad_tones
    variable lo_hz
    set record [model::transient $path]
    lassign $quad_tones first second
    set if_1 [expr {$first - $lo_hz}]
    set if_2 [expr {$second - $lo_hz}]
    set input_1 [model::tone $record irf $first "the quad's input current"]
    set input_2 [model::tone $record irf $second "the quad's input current"]
    set output [model::tone $record vif $if_1 "the IF outputs"]
    set product [model::tone $record vif [expr {abs(2 * $if_1 - $if_2)}] "the IF outputs"]
    return [model::iip3_amplitude $input_1 $input_2 $output $product]
}

# One side's conductance and capacitance from a load run with 1 A into
# that side, Y = 1 / Z = G + j 2 pi f C
proc model::side {folder run side frequency} {
    set row [model::at [file join $folder load_$run.txt] $frequency [list v_${side}_re v_${side}_im]]
    set impedance [list [dict get $row v_${side}_re] [dict get $row v_${side}_im]]
    lassign [model::divide {1.0 0.0} $impedance] conductance susceptance
    set capacitance [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]
    if {!($conductance > 0.0) || !($capacitance > 0.0)} {
        error "model: load run $run gives G = $conductance S and C = $capacitance F on out_$side"
    }
    return [list $conductance $capacitance]
}

# Buffer gain |V_if / V_out| of a differential load run
proc model::buffer_gain {path frequency} {
    set row [model::at $path $frequency {v_p_re v_p_im v_n_re v_n_im v_if_re v_if_im}]
    set output [model::subtract [list [dict get $row v_p_re] [dict get $row v_p_im]] [list [dict get $row v_n_re] [dict get $row v_n_im]]]
    return [spectrum::magnitude [model::divide [list [dict get $row v_if_re] [dict get $row v_if_im]] $output]]
}

# Load and buffer: sides at the mid code, r slope and bend, bank units and
# the buffer's gain and pole
proc model::load {folder} {
    variable if_hz
    variable buffer_hz
    variable r_codes
    variable bank_code

    lassign [model::side $folder mid_p p $if_hz] conductance_p capacitance_p
    lassign [model::side $folder mid_n n $if_hz] conductance_n capacitance_n

    # G_p(m) = G_p + g_r1 m + g_r2 m^2 through the mid run and two r runs
    # that raise vr_p by the magnitudes m
    lassign $r_codes low high
    foreach code $r_codes {
        if {![trim_map::side $code]} {
            error "model: r code $code raises vr_n, but the r runs read out_p"
        }
    }
    set x_low [expr {double([trim_map::magnitude $low])}]
    set x_high [expr {double([trim_map::magnitude $high])}]
    set change_low [expr {[lindex [model::side $folder r${low}_p p $if_hz] 0] - $conductance_p}]
    set change_high [expr {[lindex [model::side $folder r${high}_p p $if_hz] 0] - $conductance_p}]
    set determinant [expr {$x_low * $x_high * $x_high - $x_high * $x_low * $x_low}]
    set slope [expr {($change_low * $x_high * $x_high - $change_high * $x_low * $x_low) / $determinant}]
    set bend [expr {($x_low * $change_high - $x_high * $change_low) / $determinant}]

    set unit_p [expr {([lindex [model::side $folder cp_p p $if_hz] 1] - $capacitance_p) / $bank_code}]
    set unit_n [expr {([lindex [model::side $folder cn_n n $if_hz] 1] - $capacitance_n) / $bank_code}]
    if {!($unit_p > 0.0) || !($unit_n > 0.0)} {
        error "model: capacitor banks add $unit_p and $unit_n F a code"
    }

    # |H|^2 (1 + (f / f_b)^2) is the same at both points
    set low_gain [model::buffer_gain [file join $folder load_mid_d.txt] $if_hz]
    set high_gain [model::buffer_gain [file join $folder buffer_high.txt] $buffer_hz]
    if {!($high_gain < $low_gain)} {
        error "model: buffer gain does not fall from $if_hz to $buffer_hz Hz ($low_gain, $high_gain)"
    }
    set pole [expr {sqrt(($high_gain ** 2 * $buffer_hz ** 2 - $low_gain ** 2 * $if_hz ** 2) / ($low_gain ** 2 - $high_gain ** 2))}]
    set gain [expr {$low_gain * sqrt(1.0 + ($if_hz / $pole) ** 2)}]

    return [dict create conductance_p $conductance_p conductance_n $conductance_n \
        capacitance_p $capacitance_p capacitance_n $capacitance_n slope $slope bend $bend \
        unit_p $unit_p unit_n $unit_n buffer_gain $gain buffer_pole $pole]
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# Coefficients of the gain, IF pole and IIP3 terms from the block records
# of one corner, keyed by their names in the coefficient file
proc model::fit {folder} {
    variable tone_dbm
    set gate [model::gate_dac $folder]
    set front [model::transconductor [file join $folder transconductor_mid.txt]]
    set front_low [model::transconductor [file join $folder transconductor_low.txt]]
    set switching [model::quad [file join $folder quad_mid.txt]]
    set switching_low [model::quad [file join $folder quad_low.txt]]
    set load [model::load $folder]

    # g_m(dv) = g_m0 (1 + a |dv|) and S(dv) = S_0 (1 - k dv^2), through the
    # mid-code and low-code runs, all with one tone as the reference has
    set difference [dict get $gate low]
    set slope [expr {([dict get $front_low transconductance] / [dict get $front transconductance] - 1.0) / abs($difference)}]
    set curvature [expr {(1.0 - $switching_low / $switching) / $difference ** 2}]

    return [dict create \
        tone_dbm                      $tone_dbm \
        tone_pin_v                    [dict get $front pin_v] \
        transconductance_s            [dict get $front transconductance] \
        transconductance_slope_per_v  $slope \
        switching_factor              $switching \
        switching_curvature_per_v2    $curvature \
        gate_step_v                   [dict get $gate step] \
        load_conductance_p_s          [dict get $load conductance_p] \
        load_conductance_n_s          [dict get $load conductance_n] \
        load_capacitance_p_f          [dict get $load capacitance_p] \
        load_capacitance_n_f          [dict get $load capacitance_n] \
        r_conductance_slope_s         [dict get $load slope] \
        r_conductance_bend_s          [dict get $load bend] \
        bank_unit_p_f                 [dict get $load unit_p] \
        bank_unit_n_f                 [dict get $load unit_n] \
        buffer_gain                   [dict get $load buffer_gain] \
        buffer_pole_hz                [dict get $load buffer_pole] \
        pair_iip3_v                   [model::pair_iip3 [file join $folder transconductor_two.txt]] \
        quad_iip3_a                   [model::quad_iip3 [file join $folder quad_two.txt]]]
}

proc model::write_coefficients {path coefficients} {
    set channel [open $path w]
    dict for {name value} $coefficients {
        figures::number $name $value
        puts $channel [format "%-28s %.12g" $name $value]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

# Compiles the model and its gain program into the run folder and evaluates
# them at one code and IF. Returns a dict of the printed figures.
proc model::predict {folder path code frequency} {
    variable root
    set sources [list [file join $root rtl trim_map.sv] [file join $root model dobber_quad_model.sv] \
        [file join $root model model_gain.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "model: model source $source is missing"
        }
    }
    set image [file join $folder model_gain.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set options [list +coefficients=[file normalize $path] +if_hz=$frequency]
    foreach name {g r c} {
        if {![dict exists $code $name] || ![string is integer -strict [dict get $code $name]]} {
            error "model: code has no integer $name"
        }
        lappend options +$name=[dict get $code $name]
    }
    if {[catch {exec vvp -n $image {*}$options 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    return [model::parse $output]
}

# Every line must be one of the model figures, each exactly once
proc model::parse {output} {
    set names {gain_db gate_gain_change_db if_pole_mhz bandwidth_mhz iip3_dbm}
    set found [dict create]
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {![regexp {^model\.(\w+) = (\S+)$} $line -> name value] || $name ni $names} {
            error "model: unparsed model output line '$line'"
        }
        if {[dict exists $found $name]} {
            error "model: model output gives model.$name twice"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: model.$name '$value' is not a finite number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "model: model output has no model.$name line"
        }
    }
    return $found
}

package provide dobber::model_fit 1.0
