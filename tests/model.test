# ============================================================================
# model.test  Gain model fit, model figures and bench netlists
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [file join [file dirname [info script]] .. build tests model]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Known corners
# ----------------------------------------------------------------------------

proc read_corners {path} {
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] "\n"] {^\s*(#.*)?$}]
    close $channel
    set corners [lrange [lindex $lines 0] 1 end]
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        foreach corner $corners value [lrange $line 1 end] {
            dict set result $corner [lindex $line 0] $value
        }
    }
    return $result
}

set known [read_corners [file join $cases model_corners.txt]]

# ----------------------------------------------------------------------------
# Synthetic block records
# ----------------------------------------------------------------------------

# A transient record from 0 to stop at 40 ps points, each column a sum of
# tones {amplitude frequency phase_deg} and a constant. Before 25 ns every
# column also carries a step of 1, which the 30 ns settling must leave out.
proc write_transient {path stop columns} {
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel "time [join [dict keys $columns]]"
    set count [expr {round($stop / 40e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 40e-12}]
        set row [list $time]
        dict for {name terms} $columns {
            set value [expr {$time < 25e-9 ? 1.0 : 0.0}]
            foreach term $terms {
                if {[llength $term] == 1} {
                    set value [expr {$value + $term}]
                } else {
                    lassign $term amplitude frequency phase
                    set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
                }
            }
            lappend row $value
        }
        puts $channel $row
    }
    close $channel
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names]
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
}

# Node voltages of a load run for 1 A into out_p, out_n or both
proc load_row {terms frequency drive conductance_p capacitance_p conductance_n capacitance_n} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set z_p [model::divide {1.0 0.0} [list $conductance_p [expr {$omega * $capacitance_p}]]]
    set z_n [model::divide {1.0 0.0} [list $conductance_n [expr {$omega * $capacitance_n}]]]
    set v_p [expr {$drive eq "n" ? {0.0 0.0} : $z_p}]
    set v_n [expr {$drive eq "p" ? {0.0 0.0} : [spectrum::scale $z_n [expr {$drive eq "d" ? -1.0 : 1.0}]]}]
    set buffer [model::divide [list [dict get $terms buffer_gain] 0.0] [list 1.0 [expr {$frequency / [dict get $terms buffer_pole_hz]}]]]
    set output [model::subtract $v_p $v_n]
    set v_if [list [expr {[lindex $buffer 0] * [lindex $output 0] - [lindex $buffer 1] * [lindex $output 1]}] \
        [expr {[lindex $buffer 0] * [lindex $output 1] + [lindex $buffer 1] * [lindex $output 0]}]]
    return [concat $frequency $v_p $v_n $v_if]
}

# Every block record of one corner, made from its known terms
proc write_corner {folder terms} {
    file mkdir $folder
    dict with terms {}

    # bias run, gate magnitude taps above the base. The low code raises
    # vg_n by 31 steps.
    set names {index}
    set values {0}
    foreach tap {0 31} {
        lappend names gate_m$tap
        lappend values [expr {$gate_base_v + $gate_step_v * $tap}]
    }
    write_table [file join $folder bias.txt] $names [list $values]
    set low [expr {-31.0 * $gate_step_v}]

    # transconductor runs: pins, and the current into the quad with its
    # third-order products, I_3 = g_m V^3 / A^2
    set current [expr {$transconductance_s * $pin_v}]
    set product [expr {$current * $pin_v ** 2 / $pair_iip3_v ** 2}]
    write_transient [file join $folder transconductor_two.txt] 230e-9 [dict create \
        vrf [list [list $pin_v 2.410e9 10] [list $pin_v 2.415e9 40]] \
        irf [list -2e-4 {3e-5 2.4e9 0} [list $current 2.410e9 70] [list $current 2.415e9 -20] \
            [list $product 2.405e9 5] [list [expr {0.6 * $product}] 2.420e9 15]]]
    write_transient [file join $folder transconductor_mid.txt] 130e-9 [dict create \
        vrf [list [list $pin_v 2.410e9 10]] irf [list -2e-4 {3e-5 2.4e9 0} [list $current 2.410e9 70]]]
    write_transient [file join $folder transconductor_low.txt] 130e-9 [dict create \
        vrf [list [list $pin_v 2.410e9 10]] \
        irf [list -2e-4 [list [expr {$current * (1.0 + $transconductance_slope_per_v * abs($low))}] 2.410e9 75]]]

    # quad runs: the IF current and, for the two-tone run, the IF outputs
    # with the 2 f1 - f2 product at 5 MHz, V_3 = V_1 I^2 / A^2
    set output [expr {3.1 * $quad_input_a * 1e3}]
    write_transient [file join $folder quad_two.txt] 230e-9 [dict create \
        irf [list -2e-4 [list $quad_input_a 2.410e9 0] [list $quad_input_a 2.425e9 30]] \
        iif [list [list [expr {$switching_factor * $quad_input_a}] 10e6 0]] \
        vif [list [list $output 10e6 20] [list $output 25e6 0] [list [expr {$output * ($quad_input_a / $quad_iip3_a) ** 2}] 5e6 -40] \
            [list [expr {0.1 * $output}] 15e6 0]]]
    write_transient [file join $folder quad_mid.txt] 130e-9 [dict create \
        irf [list -2e-4 [list $quad_input_a 2.410e9 0]] \
        iif [list [list [expr {$switching_factor * $quad_input_a}] 10e6 50]] vif {0.0}]
    write_transient [file join $folder quad_low.txt] 130e-9 [dict create \
        irf [list -2e-4 [list $quad_input_a 2.410e9 0]] \
        iif [list [list [expr {$switching_factor * (1.0 - $switching_curvature_per_v2 * $low ** 2) * $quad_input_a}] 10e6 50]] \
        vif {0.0}]

    # load runs
    set names {frequency v_p_re v_p_im v_n_re v_n_im v_if_re v_if_im}
    set runs [dict create \
        mid_p [list p $load_conductance_p_s $load_capacitance_p_f] \
        mid_n [list n $load_conductance_p_s $load_capacitance_p_f] \
        mid_d [list d $load_conductance_p_s $load_capacitance_p_f] \
        r48_p [list p [expr {$load_conductance_p_s + 16 * $r_conductance_slope_s + 256 * $r_conductance_bend_s}] $load_capacitance_p_f] \
        r63_p [list p [expr {$load_conductance_p_s + 31 * $r_conductance_slope_s + 961 * $r_conductance_bend_s}] $load_capacitance_p_f] \
        cp_p  [list p $load_conductance_p_s [expr {$load_capacitance_p_f + 15 * $bank_unit_p_f}]] \
        cn_n  [list n $load_conductance_p_s $load_capacitance_p_f]]
    dict for {run setting} $runs {
        lassign $setting drive conductance capacitance
        set capacitance_n [expr {$run eq "cn_n" ? $load_capacitance_n_f + 15 * $bank_unit_n_f : $load_capacitance_n_f}]
        set rows {}
        foreach frequency $::model::load_hz {
            lappend rows [load_row $terms $frequency $drive $conductance $capacitance $load_conductance_n_s $capacitance_n]
        }
        write_table [file join $folder load_$run.txt] $names $rows
    }
    write_table [file join $folder buffer_high.txt] $names [list [load_row $terms $::model::buffer_hz d \
        $load_conductance_p_s $load_capacitance_p_f $load_conductance_n_s $load_capacitance_n_f]]
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

dict for {corner terms} $known {
    write_corner [file join $scratch $corner] $terms
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# Terms read straight off the records must come back to 1e-6; the r terms
# through their three runs to 1e-4 of the mid conductance.
dict for {corner terms} $known {
    test fit-$corner "the fit recovers the known terms of $corner" -body {
        set fitted [model::fit [file join $scratch $corner]]
        set misses {}
        foreach name {transconductance_s transconductance_slope_per_v switching_factor switching_curvature_per_v2
                gate_step_v load_conductance_p_s load_conductance_n_s load_capacitance_p_f load_capacitance_n_f
                bank_unit_p_f bank_unit_n_f buffer_gain buffer_pole_hz pair_iip3_v quad_iip3_a} {
            if {[relative [dict get $fitted $name] [dict get $terms $name]] > 1e-4} {
                lappend misses "$name [dict get $fitted $name] against [dict get $terms $name]"
            }
        }
        foreach {name scale} {r_conductance_slope_s 31 r_conductance_bend_s 961} {
            if {abs([dict get $fitted $name] - [dict get $terms $name]) * $scale > 1e-4 * [dict get $terms load_conductance_p_s]} {
                lappend misses "$name [dict get $fitted $name] against [dict get $terms $name]"
            }
        }
        if {[relative [dict get $fitted tone_pin_v] [dict get $terms pin_v]] > 1e-6} {
            lappend misses "tone_pin_v [dict get $fitted tone_pin_v]"
        }
        set misses
    } -result {}
}

test fit-pair-worse-product {the pair's IIP3 takes the larger product, whichever side it is on} -setup {
    set folder [file join $scratch high_product]
    write_corner $folder [dict get $known tt]
    set terms [dict get $known tt]
    set current [expr {[dict get $terms transconductance_s] * [dict get $terms pin_v]}]
    set product [expr {$current * [dict get $terms pin_v] ** 2 / [dict get $terms pair_iip3_v] ** 2}]
    write_transient [file join $folder transconductor_two.txt] 230e-9 [dict create \
        vrf [list [list [dict get $terms pin_v] 2.410e9 10] [list [dict get $terms pin_v] 2.415e9 40]] \
        irf [list [list $current 2.410e9 70] [list $current 2.415e9 -20] \
            [list [expr {0.6 * $product}] 2.405e9 5] [list $product 2.420e9 15]]]
} -body {
    expr {[relative [model::pair_iip3 [file join $folder transconductor_two.txt]] [dict get $terms pair_iip3_v]] < 1e-6}
} -result 1

test fit-quad-reads-outputs {the quad's IIP3 comes from the IF outputs, not the IF current} -setup {
    set folder [file join $scratch quad_outputs]
    write_corner $folder [dict get $known tt]
    set terms [dict get $known tt]
    set input [dict get $terms quad_input_a]
    write_transient [file join $folder quad_two.txt] 230e-9 [dict create \
        irf [list [list $input 2.410e9 0] [list $input 2.425e9 30]] \
        iif [list [list 3e-5 10e6 0] [list 3e-7 5e6 0]] \
        vif [list [list 0.05 10e6 0] [list [expr {0.05 * ($input / 2e-3) ** 2}] 5e6 0]]]
} -body {
    expr {[relative [model::quad_iip3 [file join $folder quad_two.txt]] 2e-3] < 1e-6}
} -result 1

test fit-mean-current {the quad's mean current is the window's mean, tones and settling left out} -setup {
    set path [file join $scratch mean_current.txt]
    write_transient $path 130e-9 [dict create icm {-1.9e-4 {4e-5 4.8e9 0} {2e-6 10e6 30}} vd {0.59 {0.02 4.8e9 0}}]
} -body {
    list [expr {abs([model::mean_current $path] + 1.9e-4) < 1e-12}] [expr {abs([model::mean $path vd] - 0.59) < 1e-12}]
} -result {1 1}

test fit-mean-current-sign {a quad that feeds current into the pair fails} -setup {
    set path [file join $scratch mean_current_sign.txt]
    write_transient $path 130e-9 [dict create icm {1.9e-4}]
} -body {
    model::mean_current $path
} -returnCodes error -match glob -result {*mean current of*}

# ----------------------------------------------------------------------------
# Missing and garbled block runs
# ----------------------------------------------------------------------------

proc damaged {name file {replacement {}}} {
    global scratch known
    set folder [file join $scratch $name]
    file delete -force $folder
    write_corner $folder [dict get $known tt]
    if {$replacement eq {}} {
        file delete [file join $folder $file]
    } else {
        file copy -force $replacement [file join $folder $file]
    }
    return $folder
}

test fit-missing-quad {a missing quad run fails} -body {
    model::fit [damaged missing_quad quad_low.txt]
} -returnCodes error -match glob -result {*quad_low.txt*missing*}

test fit-missing-load {a missing load run fails} -body {
    model::fit [damaged missing_load load_r63_p.txt]
} -returnCodes error -match glob -result {*load_r63_p.txt*missing*}

test fit-missing-bias {a missing bias record fails} -body {
    model::fit [damaged missing_bias bias.txt]
} -returnCodes error -match glob -result {*bias.txt*missing*}

test fit-garbled-load {a load run with a word in place of a number fails} -body {
    model::fit [damaged garbled_load load_mid_p.txt [file join $cases model_load_garbled.txt]]
} -returnCodes error -match glob -result {*load_mid_p.txt line 3*}

test fit-short-load {a load run with a field missing fails} -body {
    model::fit [damaged short_load load_cp_p.txt [file join $cases model_load_short.txt]]
} -returnCodes error -match glob -result {*load_cp_p.txt line 4 has 6 fields*}

test fit-nan-bias {a bias record that gives NaN fails} -body {
    model::fit [damaged nan_bias bias.txt [file join $cases model_bias_nan.txt]]
} -returnCodes error -match glob -result {*bias.txt*nan*}

test fit-garbled-transient {a transconductor run cut off mid-line fails} -setup {
    set folder [damaged cut_transient transconductor_mid.txt]
    set channel [open [file join $scratch tt transconductor_mid.txt] r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    set channel [open [file join $folder transconductor_mid.txt] w]
    puts $channel [join [lrange $lines 0 1500] "\n"]
    puts $channel [lrange [lindex $lines 1501] 0 1]
    close $channel
} -body {
    model::fit $folder
} -returnCodes error -match glob -result {*transconductor_mid.txt line*}

test fit-short-transient {a quad run that ends before its window fails} -setup {
    set folder [damaged short_quad quad_two.txt]
    write_transient [file join $folder quad_two.txt] 130e-9 [dict create irf {{1e-4 2.410e9 0}} iif {{1e-4 10e6 0}} vif {{1e-4 10e6 0}}]
} -body {
    model::fit $folder
} -returnCodes error -match glob -result {*not on the grid*}

test fit-no-tone {a quad run with no IF tone fails} -setup {
    set folder [damaged silent_quad quad_mid.txt]
    write_transient [file join $folder quad_mid.txt] 130e-9 [dict create irf {{1e-4 2.410e9 0}} iif {0.0} vif {0.0}]
} -body {
    model::fit $folder
} -returnCodes error -match glob -result {*IF current has no tone*}

test fit-gate-taps-fall {a gate DAC whose taps fall with the magnitude fails} -setup {
    set folder [damaged falling_taps bias.txt]
    write_table [file join $folder bias.txt] {index gate_m0 gate_m31} {{0 1.25 1.17}}
} -body {
    model::fit $folder
} -returnCodes error -match glob -result {*fall with the magnitude*}

test fit-gate-no-tap {a bias record without the top gate tap fails} -setup {
    set folder [damaged no_tap bias.txt]
    write_table [file join $folder bias.txt] {index gate_m0 gate_m30} {{0 1.17 1.21}}
} -body {
    model::fit $folder
} -returnCodes error -match glob -result {*bias.txt has no column gate_m31*}

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

# G = g_m S |Z_p + Z_n| |A / (1 + j f / f_b)| from the file's terms. Codes
# from 32 up raise the p side by code - 32 steps, codes below 32 the n side
# by 31 - code.
proc equation_gain_db {terms frequency g r c} {
    dict with terms {}
    set difference [expr {$gate_step_v * ($g >= 32 ? $g - 32 : $g - 31)}]
    set gm [expr {$transconductance_s * (1.0 + $transconductance_slope_per_v * abs($difference))}]
    set switching [expr {$switching_factor * (1.0 - $switching_curvature_per_v2 * $difference ** 2)}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set step [expr {$r >= 32 ? $r - 32 : 31 - $r}]
    set raised [expr {$r_conductance_slope_s * $step + $r_conductance_bend_s * $step ** 2}]
    set conductance_p [expr {$load_conductance_p_s + ($r >= 32 ? $raised : 0.0)}]
    set conductance_n [expr {$load_conductance_n_s + ($r >= 32 ? 0.0 : $raised)}]
    set capacitance_p [expr {$load_capacitance_p_f + $bank_unit_p_f * max($c, 0)}]
    set capacitance_n [expr {$load_capacitance_n_f + $bank_unit_n_f * max(-$c, 0)}]
    set z [spectrum::add [model::divide {1.0 0.0} [list $conductance_p [expr {$omega * $capacitance_p}]]] \
        [model::divide {1.0 0.0} [list $conductance_n [expr {$omega * $capacitance_n}]]]]
    set buffer [expr {$buffer_gain / sqrt(1.0 + ($frequency / $buffer_pole_hz) ** 2)}]
    return [expr {20.0 * log10($gm * $switching * [spectrum::magnitude $z] * $buffer)}]
}

proc coefficient_file {corner} {
    global known scratch
    set terms [dict filter [dict get $known $corner] script {name value} {expr {$name ni {pin_v gate_base_v quad_input_a}}}]
    dict set terms tone_dbm -30.0
    dict set terms tone_pin_v [dict get $known $corner pin_v]
    set path [file join $scratch coefficients_$corner.txt]
    model::write_coefficients $path $terms
    return [list $path $terms]
}

test model-gain-equation {the model's gain is its equation at the mid code, 10 MHz} -body {
    lassign [coefficient_file ss_hot] path terms
    set figures [model::predict $scratch $path {g 32 r 32 c 0} 10e6]
    expr {abs([dict get $figures gain_db] - [equation_gain_db $terms 10e6 32 32 0]) < 1e-4}
} -result 1

test model-gain-codes {the model's gain follows g, r and c as its equation does} -body {
    lassign [coefficient_file ff_hot] path terms
    set figures [model::predict $scratch $path {g 3 r 60 c -11} 35e6]
    list [expr {abs([dict get $figures gain_db] - [equation_gain_db $terms 35e6 3 60 -11]) < 1e-4}] \
        [expr {abs([dict get $figures gain_db] - [equation_gain_db $terms 35e6 32 32 0]) > 0.01}]
} -result {1 1}

# Raising either side's conductance lowers the gain, so r 2 and r 61 (29
# steps each way) move it the same way from the mid code
test model-gain-low-codes {codes below 32 raise the n side of both DACs} -body {
    lassign [coefficient_file ss_hot] path terms
    set low [dict get [model::predict $scratch $path {g 50 r 2 c 7} 10e6] gain_db]
    set high [dict get [model::predict $scratch $path {g 50 r 61 c 7} 10e6] gain_db]
    set mid [equation_gain_db $terms 10e6 50 32 7]
    list [expr {abs($low - [equation_gain_db $terms 10e6 50 2 7]) < 1e-4}] \
        [expr {$low < $mid - 0.01 && $high < $mid - 0.01}]
} -result {1 1}

test model-gain-middle {codes 31 and 32 give the same gain} -body {
    lassign [coefficient_file tt] path terms
    set first [dict get [model::predict $scratch $path {g 31 r 31 c 0} 10e6] gain_db]
    set second [dict get [model::predict $scratch $path {g 32 r 32 c 0} 10e6] gain_db]
    expr {$first == $second}
} -result 1

test model-gate-change {the gate gain change spans g = 0, 32 and 63} -body {
    lassign [coefficient_file ss_cold] path terms
    set figures [model::predict $scratch $path {g 32 r 32 c 0} 10e6]
    set gains [lmap g {0 32 63} {equation_gain_db $terms 10e6 $g 32 0}]
    expr {abs([dict get $figures gate_gain_change_db] - ([tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains])) < 1e-4}
} -result 1

test model-if-pole {the IF pole is G / 2 pi C of the lower side} -body {
    lassign [coefficient_file tt] path terms
    set figures [model::predict $scratch $path {g 32 r 32 c 15} 10e6]
    set pole [expr {[dict get $terms load_conductance_p_s] / (2.0 * acos(-1) * ([dict get $terms load_capacitance_p_f] \
        + 15 * [dict get $terms bank_unit_p_f])) / 1e6}]
    expr {abs([dict get $figures if_pole_mhz] - $pole) < 1e-4 * $pole}
} -result 1

test model-bandwidth {the bandwidth is where the gain is 3 dB under its value at DC} -body {
    lassign [coefficient_file ff_cold] path terms
    set figures [model::predict $scratch $path {g 32 r 32 c 0} 10e6]
    set frequency [expr {[dict get $figures bandwidth_mhz] * 1e6}]
    expr {abs([equation_gain_db $terms 0.0 32 32 0] - [equation_gain_db $terms $frequency 32 32 0] - 10.0 * log10(2.0)) < 1e-3}
} -result 1

test model-iip3 {IIP3 adds the pair and the quad at the pins} -body {
    lassign [coefficient_file tt] path terms
    set figures [model::predict $scratch $path {g 32 r 32 c 0} 10e6]
    set quad [expr {[dict get $terms quad_iip3_a] / [dict get $terms transconductance_s]}]
    set amplitude [expr {1.0 / sqrt(1.0 / [dict get $terms pair_iip3_v] ** 2 + 1.0 / $quad ** 2)}]
    expr {abs([dict get $figures iip3_dbm] - (-30.0 + 20.0 * log10($amplitude / [dict get $terms tone_pin_v]))) < 1e-4}
} -result 1

test model-missing-coefficient {a coefficient file without a term fails} -setup {
    lassign [coefficient_file tt] path terms
    set short [file join $scratch coefficients_short.txt]
    model::write_coefficients $short [dict remove $terms buffer_pole_hz]
} -body {
    model::predict $scratch $short {g 32 r 32 c 0} 10e6
} -returnCodes error -match glob -result {*no coefficient buffer_pole_hz*}

test model-parse-garbled {an unknown line in the model's output fails} -body {
    model::parse "model.gain_db = 12.0\nmodel.gate_gain_change_db = 0.1\nmodel.if_pole_mhz = 80\nmodel.bandwidth_mhz = 78\nmodel.iip3_dbm = -8\nwarning: x"
} -returnCodes error -match glob -result {*unparsed*warning*}

test model-parse-missing {a model output without IIP3 fails} -body {
    model::parse "model.gain_db = 12.0\nmodel.gate_gain_change_db = 0.1\nmodel.if_pole_mhz = 80\nmodel.bandwidth_mhz = 78"
} -returnCodes error -match glob -result {*no model.iip3_dbm*}

test model-parse-nan {a model figure of NaN fails} -body {
    model::parse "model.gain_db = nan\nmodel.gate_gain_change_db = 0.1\nmodel.if_pole_mhz = 80\nmodel.bandwidth_mhz = 78\nmodel.iip3_dbm = -8"
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# Bench netlists
# ----------------------------------------------------------------------------

test blocks-core-mapped {the core's blocks take dobber_quad's node names} -body {
    set blocks [model::blocks]
    list [dict get $blocks Xgm nodes] [dict get $blocks Xquad cell] [dict get $blocks Xbuf cell]
} -result {{rf_p rf_n ibias d_p d_n tail vgq vbp vdd vss} switching_quad if_buffer}

test blocks-dac-parameters {the load DAC keeps the parameters of its instance} -body {
    dict get [model::blocks] Xdac_r parameters
} -result {lseg=6.3 grade=0.014 wtree=16 wsrc=240 lsrc=1}

test blocks-extras {the rest of dobber_quad holds the gate DAC's base resistor and no block} -body {
    set extras [model::top_extras]
    list [llength [lsearch -all -regexp $extras {^[Xx]\S*\s+(vgb\s+vgq|vgq\s+vgb)\s}]] \
        [llength [lsearch -all -regexp -nocase $extras {^x(core|dac_g|dac_r|buf)\s}]]
} -result {1 0}

test blocks-extras-nodes {the back end takes only the extras on its own nodes} -body {
    set outside {}
    foreach line [model::top_extras {out_p out_n if_p if_n}] {
        foreach node [lrange $line 1 2] {
            if {$node ni {out_p out_n if_p if_n vdd vss}} {
                lappend outside $line
            }
        }
    }
    set outside
} -result {}

test blocks-bits {g and r reach the bit sources as DAC pins} -body {
    set levels {}
    foreach line [model::bit_lines {g 0 r 63 cp 5 cn 0}] {
        if {[regexp {^V([a-z]+)(\d) \S+ 0 dc \{vdd\*(\d)\}$} $line -> name bit level]} {
            dict incr levels $name [expr {$level << $bit}]
        }
    }
    set levels
} -result {g 31 r 63 cp 5 cn 0}

test dac-taps {the bias run reads the taps that the runs need} -body {
    list [model::dac_taps gate] [model::dac_taps load]
} -result {{0 31} {0 16 31}}

# The raised side takes its magnitude tap, the other its mid-code level
set bias_levels {gate_m31 1.2 load_m16 0.9 load_m31 1.1 level_vg_p 1.16 level_vg_n 1.161 level_vr_p 0.7 level_vr_n 0.701}

test dac-levels {DAC output levels at the ends and the middle} -body {
    list [model::dac_levels $bias_levels gate 0] [model::dac_levels $bias_levels gate 31] \
        [model::dac_levels $bias_levels gate 32] [model::dac_levels $bias_levels gate 63] \
        [model::dac_levels $bias_levels load 48] [model::dac_levels $bias_levels load 0]
} -result {{1.16 1.2} {1.16 1.161} {1.16 1.161} {1.2 1.161} {0.9 0.701} {0.7 1.1}}

test dac-levels-missing {a code whose tap the bias run did not read fails} -body {
    model::dac_levels $bias_levels load 40
} -returnCodes error -match glob -result {*key "load_m8" not known*}

test blocks-wiring {the wiring estimates are the drawn core's} -body {
    model::wiring_lines {d_p tail out_n}
} -result {{Cwire_d_p d_p vss 0.032p} {Cwire_tail tail vss 0.059p} {Cwire_out_n out_n vss 0.114p}}

test blocks-instance-continued {an instance continued on a + line is read whole} -setup {
    set path [file join $scratch continued.spice]
    set channel [open $path w]
    puts $channel ".subckt top a b c\nXone a b\n+ c cell w=2 \$ note\nXtwo c a cell\n.ends top"
    close $channel
} -body {
    model::line [model::instance [model::subckt $path top] Xone] {b renamed}
} -result {Xone a renamed c cell w=2}

test bench-needs-signoff {the bench refuses to run outside signoff} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
} -body {
    model::environment
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
