# ============================================================================
# trim.tcl  Trim readings, model fit, search and trimmed IIP2
# ============================================================================

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] trim_map.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] search.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # IMD2 test tones and their IFs
    variable imd2_dbm   -25.0
    variable imd2_tones {2.450e9 2.455e9 2.485e9}
    variable imd2_ifs   {5e6 35e6}

    # small-signal gain tones
    variable gain_dbm   -35.0
    variable gain_tones {2.405e9 2.435e9}

    # codes of the load runs and of the steps; r steps to both ends
    variable mid         {gcode 32 rcode 32 cpcode 0 cncode 0}
    variable admittances {mid {} rlow {rcode 0} rhigh {rcode 63} cp8 {cpcode 8} cn8 {cncode 8}}
    variable steps       {g {gcode 40} rlow {rcode 0} rhigh {rcode 63} c {cpcode 15}}

    # A trimmed pair this far below the model joins the fit for a second
    # pass, with this weight against the other readings' 1
    variable second_pass_db     3.0
    variable second_pass_weight 10.0

    # The floor check reads one sample's trimmed pair again this much lower
    variable floor_sample 1
    variable floor_drop_db 6.0

    # the stretch row reads the 27 C code at this temperature
    variable hot_temp 125

    # known-skew case
    variable skew_case [file join $root tests cases skew_case.txt]

    # netlist lines added at the top level, none in the product's runs
    variable extra {}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc trim::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc trim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc trim::body {file name} {
    variable root
    set text [trim::read_text [file join $root circuit $file]]
    if {![regexp -nocase "\\n\\.subckt\\s+$name\\s\[^\\n\]*((?:\\n\\+\[^\\n\]*)*)\\n(.*?)\\n\\.ends" $text -> - body]} {
        error "trim: circuit/$file has no subcircuit $name"
    }
    return $body
}

# dobber_quad opened at the top level, so that the load nodes take the AC
# probes and the skew case. mixer_core comes from the sign-off's netlist,
# extracted from its layout. Every deck of a sample has exactly this text,
# since the mismatch draw follows the device order.
proc trim::top_body {} {
    variable extra
    set top [trim::body dobber_quad.spice dobber_quad]
    if {![regexp -line {^Xcore\s} $top]} {
        error "trim: dobber_quad has no mixer_core instance Xcore"
    }
    set lines [list $top]
    if {$extra ne {}} {
        lappend lines "" [trim::read_text $extra]
    }
    return [join $lines "\n"]
}

# The sign-off's model header with the kit's mismatch switched off, for the
# load runs that stand for the corner's block runs
proc trim::nominal_header {path} {
    set text [trim::read_text $path]
    set count [regsub -all -nocase -line {^(\s*\.param\s+mc_mm_switch\s*=\s*)1\s*$} $text {\10} text]
    if {$count == 0 && ![regexp -nocase -line {^\s*\.param\s+mc_mm_switch\s*=\s*0\s*$} $text]} {
        error "trim: the model header $path sets no MC_MM_SWITCH, so mismatch cannot be switched off"
    }
    return $text
}

proc trim::deck {analyses {header {}}} {
    return [trim::deck_text "dobber-quad trim runs" $header "extracted core" [trim::top_body] \
        {out_p out_n} {v(rf_p) v(rf_n) v(if_p) v(if_n) v(out_p) v(out_n)} $analyses]
}

# A deck around dobber_quad's body: the sign-off's header and netlist, the
# bench sources, an AC probe current on each probed node, and the analyses.
# circuits names schematics of circuit/ that the body needs beside the
# netlist.
proc trim::deck_text {title header view body probed saved analyses {circuits {}}} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "trim: $name is not set; run this through signoff"
        }
    }
    if {$header eq {}} {
        set header $env(SIGNOFF_HEADER)
    }
    set lines [list "* $title" ".include $header" ".include $env(SIGNOFF_NETLIST)"]
    foreach circuit $circuits {
        lappend lines ".include [file join $root circuit $circuit]"
    }
    foreach include {lo_source.inc baseband_input.inc trim_code.inc rf_source.inc} {
        lappend lines ".include [file join $root bench $include]"
    }
    lappend lines "" "* supply and bias reference" "Vdd   vdd  0  {vdd}" "Vss   vss  0  0" \
        "Ibias 0    ibias_src  50u" "Rbias ibias_src ibias 50" "" "* dobber_quad, $view" $body "" \
        "* AC probe currents, zero in transients"
    foreach node $probed {
        lappend lines ".param probe_$node = 0" "Iprobe_$node 0 $node dc 0 ac {probe_$node}"
    }
    lappend lines "" "Xloadp if_p vss baseband_input" "Xloadn if_n vss baseband_input" "" \
        .control "save $saved" "set wr_singlescale" "set wr_vecnames" $analyses .endc .end
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

proc trim::settings {settings} {
    return [lmap {name value} $settings {string cat "alterparam $name = $value"}]
}

# A temperature set after the reset holds for the next analysis only. The
# IMD2 bins need a 20 ps step limit. The hot pair takes 25 ps and the
# gain tones 30 ps, as the conversion bench does, to keep the sign-off
# inside its CPU budget.
proc trim::transient {file settings {temperature {}} {step 20p}} {
    set lines [concat [trim::settings $settings] reset]
    if {$temperature ne {}} {
        lappend lines "option temp = $temperature"
    }
    lappend lines "tran 10p 250n 0 $step" "rusage trantime" \
        "linearize v(rf_p) v(rf_n) v(if_p) v(if_n)" \
        "let vrf = v(rf_p) - v(rf_n)" "let vif = v(if_p) - v(if_n)" \
        "wrdata $file vrf vif"
    return [join $lines "\n"]
}

# Load-node impedance of each half at 5 and 35 MHz, real and imaginary
proc trim::impedance {file settings} {
    set lines [trim::settings $settings]
    foreach side {p n} other {n p} {
        lappend lines "alterparam probe_out_$side = 1" "alterparam probe_out_$other = 0" reset \
            "ac lin 7 5e6 35e6" "let z_re = real(v(out_$side))" "let z_im = imag(v(out_$side))" \
            "wrdata ${file}_$side.txt z_re z_im"
    }
    return [join $lines "\n"]
}

# Tones a, b and c of the RF source; a third tone is off when not given
proc trim::tones {frequencies dbm {phases {0 0 0}}} {
    set settings {}
    foreach name {a b c} frequency [concat $frequencies [lrepeat [expr {3 - [llength $frequencies]}] 1e9]] \
            phase $phases on [list 1 1 [expr {[llength $frequencies] > 2}]] {
        lappend settings tone_${name}_hz $frequency tone_${name}_on $on tone_${name}_deg $phase
    }
    return [concat $settings [list tone_dbm $dbm]]
}

proc trim::code_settings {code} {
    return [list gcode [dict get $code g] rcode [dict get $code r] cpcode [dict get $code cp] cncode [dict get $code cn]]
}

proc trim::codes_of {settings} {
    return [dict create g [dict get $settings gcode] r [dict get $settings rcode] \
        cp [dict get $settings cpcode] cn [dict get $settings cncode]]
}

# A pair at one code: the 2.450 GHz tone upright, then turned by 180 deg
proc trim::pair_analyses {name settings {dbm {}} {temperature {}} {step 20p}} {
    variable imd2_dbm
    variable imd2_tones
    if {$dbm eq {}} {
        set dbm $imd2_dbm
    }
    set parts {}
    foreach phase {0 180} {
        lappend parts [trim::transient ${name}_$phase.txt [concat $settings [trim::tones $imd2_tones $dbm [list $phase 0 0]]] $temperature $step]
    }
    return [join $parts "\n\n"]
}

# Load runs of the mismatch-free core at the sample's corner
proc trim::load_analyses {} {
    variable mid
    variable admittances
    set parts {}
    dict for {name settings} $admittances {
        lappend parts [trim::impedance z_$name [dict merge $mid $settings]]
    }
    return [join $parts "\n\n"]
}

# Seven transients: gain, the mid pair and one run for each step
proc trim::block_analyses {} {
    variable imd2_dbm
    variable imd2_tones
    variable gain_dbm
    variable gain_tones
    variable mid
    variable steps

    set parts [list [trim::transient gain.txt [concat $mid [trim::tones $gain_tones $gain_dbm]] {} 30p]]
    lappend parts [trim::pair_analyses mid $mid]
    dict for {name settings} $steps {
        lappend parts [trim::transient step_$name.txt [concat [dict merge $mid $settings] [trim::tones $imd2_tones $imd2_dbm]]]
    }
    return [join $parts "\n\n"]
}

# The 125 C pair at the shipped code, and the floor pair where asked
proc trim::final_analyses {code floor} {
    variable imd2_dbm
    variable hot_temp
    variable floor_drop_db
    set settings [trim::code_settings $code]
    set parts [list [trim::pair_analyses hot $settings {} $hot_temp 25p]]
    if {$floor} {
        lappend parts [trim::pair_analyses floor $settings [expr {$imd2_dbm - $floor_drop_db}]]
    }
    return [join $parts "\n\n"]
}

# Conversion gain of the first IMD2 tone, read at its own IF (50 MHz)
proc trim::tone_gain {record} {
    variable imd2_tones
    set tone [lindex $imd2_tones 0]
    return [post::gain $record [expr {$tone - 2.4e9}] $tone]
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Values of an AC record's columns at one frequency. An AC record may hold
# a single point, which a waveform reader refuses.
proc trim::ac_value {file frequency {columns {z_re z_im}}} {
    set path [file join [post::folder] $file]
    if {![file readable $path]} {
        error "trim: AC record $path is missing"
    }
    set lines [lsearch -all -inline -not -regexp [split [trim::read_text $path] "\n"] {^\s*$}]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices [lmap column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 1} {
            error "trim: AC record $path has no column $column"
        }
        set index
    }]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header] || ![string is double -strict [lindex $words 0]]} {
            error "trim: AC record $path has a garbled line '$line'"
        }
        if {abs([lindex $words 0] - $frequency) <= 1e-6 * $frequency} {
            return [lmap index $indices {
                set value [lindex $words $index]
                if {![string is double -strict $value]} {
                    error "trim: AC record $path gives '$value' for [lindex $header $index]"
                }
                set value
            }]
        }
    }
    error "trim: $file has no point at $frequency Hz"
}

# Load-node admittances of the load runs, in the fit's shape
proc trim::admittances {} {
    variable imd2_ifs
    variable admittances
    variable mid
    set result [dict create]
    dict for {name settings} $admittances {
        dict set result $name codes [trim::codes_of [dict merge $mid $settings]]
        foreach side {p n} {
            foreach frequency $imd2_ifs {
                dict set result $name $side $frequency [fit::reciprocal [trim::ac_value z_${name}_$side.txt $frequency] "Z_$side of $name"]
            }
        }
    }
    return $result
}

# IMD2 bins of one record by IF
proc trim::bins {record} {
    variable imd2_ifs
    set result [dict create]
    foreach frequency $imd2_ifs {
        dict set result $frequency [spectrum::tone $record vif $frequency]
    }
    return $result
}

# Both runs of a pair: IMD2 and what stays by IF, the 2.450 GHz tone's
# amplitude at the pins, and the IF's mean in V. The turned run must carry
# the tone turned, so a pair of two upright runs fails.
proc trim::pair {name} {
    variable imd2_tones
    set tone [lindex $imd2_tones 0]
    set upright [post::record ${name}_0.txt]
    set turned [post::record ${name}_180.txt]
    set first [spectrum::tone $upright vrf $tone]
    set second [spectrum::tone $turned vrf $tone]
    set input [spectrum::magnitude $first]
    if {$input <= 0 || [spectrum::magnitude [spectrum::add $first $second]] > 0.05 * $input} {
        error "trim: the runs of pair $name do not carry the 2.450 GHz tone turned by 180 deg"
    }
    set result [figures::pair [trim::bins $upright] [trim::bins $turned]]
    dict set result input [expr {($input + [spectrum::magnitude $second]) / 2.0}]
    dict set result mean [expr {([trim::mean $upright vif] + [trim::mean $turned vif]) / 2.0}]
    return $result
}

proc trim::iip2 {gain input bins {dbm {}}} {
    variable imd2_dbm
    if {$dbm eq {}} {
        set dbm $imd2_dbm
    }
    set result [dict create]
    dict for {frequency bin} $bins {
        dict set result $frequency [figures::iip2_dbm $dbm [dict get $gain $frequency] $input [spectrum::magnitude $bin]]
    }
    return $result
}

proc trim::gains {record} {
    variable gain_tones
    variable imd2_ifs
    set result [dict create]
    foreach frequency $imd2_ifs tone $gain_tones {
        dict set result $frequency [post::gain $record $frequency $tone]
    }
    return $result
}

proc trim::label {frequency} {
    return [expr {round($frequency / 1e6)}]mhz
}

# Mean of a record's column over the read window
proc trim::mean {record name {start 50e-9} {length 200e-9}} {
    lassign [spectrum::window $record $start $length] first samples
    set values [lrange [spectrum::column $record $name] $first [expr {$first + $samples - 1}]]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Model IIP2 at one code, from fitted coefficients
proc trim::predicted {coefficients code} {
    set result [dict create]
    set input [dict get $coefficients input_v]
    dict for {frequency terms} [dict get $coefficients frequency] {
        set imd2 [spectrum::add [dict get $terms v_0] [spectrum::scale [dict get $terms a_g] [trim_map::signed_step [dict get $code g]]]]
        set imd2 [spectrum::add $imd2 [fit::load_term $terms $code]]
        dict set result $frequency [figures::iip2_dbm [dict get $coefficients input_dbm] [dict get $terms gain] $input [spectrum::magnitude $imd2]]
    }
    return $result
}

proc trim::read_skew {} {
    variable skew_case
    set values [dict create]
    foreach line [split [trim::read_text $skew_case] "\n"] {
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "trim: skew case line '$line' is not a name and a number"
        }
        dict set values {*}$line
    }
    foreach name {capacitance_f load_ohm load_change} {
        if {![dict exists $values $name]} {
            error "trim: skew case has no $name"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Readings of the mid code and the steps; returns the sample for the fit
proc trim::block_figures {} {
    variable imd2_dbm
    variable imd2_ifs
    variable steps
    variable mid

    # r range at 5 MHz. Code 0 raises out_n's trim gate and code 63 out_p's,
    # so the range is the change of Re(Z_p - Z_n) against out_p's R_out at
    # the mid code.
    set admittance [trim::admittances]
    set mid_p [lindex [fit::reciprocal [dict get $admittance mid p 5e6] "Y_p of mid"] 0]
    set mid_n [lindex [fit::reciprocal [dict get $admittance mid n 5e6] "Y_n of mid"] 0]
    foreach name {rlow rhigh} label {code0 code63} {
        set run_p [lindex [fit::reciprocal [dict get $admittance $name p 5e6] "Y_p of $name"] 0]
        set run_n [lindex [fit::reciprocal [dict get $admittance $name n 5e6] "Y_n of $name"] 0]
        post::print r_range_${label}_pct [expr {100.0 * (($run_p - $mid_p) - ($run_n - $mid_n)) / $mid_p}]
    }

    set gain [trim::gains [post::record gain.txt]]
    dict for {frequency value} $gain {
        post::print gain_[trim::label $frequency]_db [figures::db $value]
    }

    # mid pair
    set pair [trim::pair mid]
    set input [dict get $pair input]
    set untrimmed [trim::iip2 $gain $input [dict get $pair imd2]]
    dict for {frequency value} $untrimmed {
        set label [trim::label $frequency]
        post::print imd2_${label}_uv [expr {[spectrum::magnitude [dict get $pair imd2 $frequency]] * 1e6}]
        post::print stay_${label}_uv [expr {[spectrum::magnitude [dict get $pair stay $frequency]] * 1e6}]
        post::print iip2_untrimmed_${label}_dbm $value
    }
    post::print iip2_untrimmed_dbm [lindex [figures::worst $untrimmed] 1]

    # Each step is one run, read less what stays in place at the mid code
    set readings [list [dict create name mid codes [trim::codes_of $mid] imd2 [dict get $pair imd2]]]
    dict for {name settings} $steps {
        set bins [trim::bins [post::record step_$name.txt]]
        set imd2 [dict create]
        foreach frequency $imd2_ifs {
            set reading [fit::subtract [dict get $bins $frequency] [dict get $pair stay $frequency]]
            dict set imd2 $frequency $reading
            set change [fit::subtract $reading [dict get $pair imd2 $frequency]]
            post::print step_${name}_[trim::label $frequency]_uv [expr {[spectrum::magnitude $change] * 1e6}]
        }
        lappend readings [dict create name $name codes [trim::codes_of [dict merge $mid $settings]] imd2 $imd2]
    }

    return [dict create frequencies $imd2_ifs input_dbm $imd2_dbm input_v $input gain $gain \
        admittance $admittance stay [dict get $pair stay] readings $readings]
}

# Fit and search; returns the code and its model IIP2 by IF
proc trim::search {sample folder name} {
    set coefficients [fit::coefficients $sample]
    set path [file join $folder coefficients_$name.txt]
    fit::write_coefficients $path $coefficients
    set code [search::run $path 0 [file join $folder model]]
    set model [trim::predicted $coefficients $code]
    return [dict create coefficients $coefficients code [dict filter $code key g r cp cn] \
        model $model found $code]
}

# The fit's residuals and currents; a later pass prints its residuals alone
proc trim::fit_figures {coefficients {pass {}}} {
    dict for {frequency terms} [dict get $coefficients frequency] {
        set label [trim::label $frequency]
        if {$pass ne {}} {
            post::print fit_residual_${pass}_$label [dict get $terms residual]
            continue
        }
        post::print fit_residual_$label [dict get $terms residual]
        post::print fit_residual_${label}_uv [expr {[dict get $terms residual_v] * 1e6}]
        post::print icm_model_${label}_ua [expr {[spectrum::magnitude [dict get $terms i_cm]] * 1e6}]
        post::print ir_model_${label}_ua [expr {[spectrum::magnitude [dict get $terms i_r]] * 1e6}]
    }
}

# The known skew on out_p, searched on the fitted model with and without
# the capacitance trim
proc trim::skew_figures {coefficients folder} {
    set skew [trim::read_skew]
    set conductance [expr {1.0 / ([dict get $skew load_ohm] * (1.0 + [dict get $skew load_change])) - 1.0 / [dict get $skew load_ohm]}]
    set skewed [fit::inject_skew $coefficients [dict get $skew capacitance_f] $conductance]
    set path [file join $folder coefficients_skew.txt]
    fit::write_coefficients $path $skewed
    set untrimmed [trim::predicted $skewed {g 32 r 32 cp 0 cn 0}]
    post::print skew_untrimmed_35mhz_dbm [dict get $untrimmed 35e6]
    set full [search::run $path 0 [file join $folder model]]
    set held [search::run $path 1 [file join $folder model]]
    post::print skew_iip2_dbm [dict get $full iip2_dbm]
    post::print skew_no_c_iip2_35mhz_dbm [dict get $held iip2_35mhz_dbm]
    post::print skew_gap_35mhz_db [expr {[dict get $full iip2_35mhz_dbm] - [dict get $held iip2_35mhz_dbm]}]
}

# IIP2 by IF of a pair at the sample's gain
proc trim::pair_iip2 {sample pair {dbm {}}} {
    return [trim::iip2 [dict get $sample gain] [dict get $pair input] [dict get $pair imd2] $dbm]
}

# Figures of the shipped code: the pair, the model beside it, the hot pair
# and, in the floor sample, the pair again at lower tones
proc trim::shipped_figures {sample found pair passes floor} {
    variable floor_drop_db
    variable imd2_dbm
    set code [dict get $found code]
    foreach {name last} {g 63 r 63 cp 15 cn 15} {
        post::print code_$name [dict get $code $name]
        post::print code_${name}_from_end [expr {min([dict get $code $name], $last - [dict get $code $name])}]
    }
    post::print model_beyond_gain_db [dict get $found found beyond_gain_db]
    post::print trim_passes $passes

    set trimmed [trim::pair_iip2 $sample $pair]
    set model [dict get $found model]
    dict for {frequency value} $trimmed {
        set label [trim::label $frequency]
        post::print iip2_${label}_dbm $value
        post::print imd2_trimmed_${label}_uv [expr {[spectrum::magnitude [dict get $pair imd2 $frequency]] * 1e6}]
        post::print stay_trimmed_${label}_uv [expr {[spectrum::magnitude [dict get $pair stay $frequency]] * 1e6}]
        post::print model_iip2_${label}_dbm [dict get $model $frequency]
        post::print model_error_${label}_db [expr {[dict get $model $frequency] - $value}]
    }
    set worst [lindex [figures::worst $trimmed] 1]
    set model_worst [lindex [figures::worst $model] 1]
    post::print iip2_dbm $worst
    post::print model_iip2_dbm $model_worst
    post::print model_error_db [expr {$model_worst - $worst}]
    post::print if_offset_mv [expr {[dict get $pair mean] * 1e3}]

    # 125 C from a pair. The gain at 5 and 35 MHz is the 27 C gain scaled by
    # how the first tone's own gain at 50 MHz moved, since the gain tones
    # are not run hot.
    set hot [trim::pair hot]
    set scale [expr {[trim::tone_gain [post::record hot_0.txt]] / [trim::tone_gain [post::record [dict get $found run]_0.txt]]}]
    set hot_gain [dict map {frequency gain} [dict get $sample gain] {expr {$gain * $scale}}]
    set hot_iip2 [trim::iip2 $hot_gain [dict get $hot input] [dict get $hot imd2]]
    post::print hot_gain_change_db [figures::db $scale]
    dict for {frequency value} $hot_iip2 {
        post::print iip2_hot_[trim::label $frequency]_dbm $value
    }
    post::print iip2_hot_dbm [lindex [figures::worst $hot_iip2] 1]

    # A real second-order product falls 12 dB for 6 dB less in each tone
    # and keeps its IIP2. What departs from that law is the reading floor.
    if {$floor} {
        set low [trim::pair floor]
        set ratio [expr {([dict get $low input] / [dict get $pair input]) ** 2}]
        set low_iip2 [trim::pair_iip2 $sample $low [expr {$imd2_dbm - $floor_drop_db}]]
        dict for {frequency value} $low_iip2 {
            set label [trim::label $frequency]
            post::print floor_iip2_${label}_dbm $value
            set expected [spectrum::scale [dict get $pair imd2 $frequency] $ratio]
            post::print floor_imd2_${label}_uv [expr {[spectrum::magnitude [fit::subtract [dict get $low imd2 $frequency] $expected]] * 1e6}]
        }
        post::print floor_change_db [expr {[lindex [figures::worst $low_iip2] 1] - $worst}]
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc trim::simulate {name analyses {header {}}} {
    trim::run_deck $name [trim::deck $analyses $header]
}

# Writes a deck into the run folder and runs it, failing on any error line
proc trim::run_deck {name text} {
    set folder [post::folder]
    set path [file join $folder $name.sp]
    trim::write_text $path $text

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "trim: ngspice failed ($message); see $log"
    }
    foreach line [split [trim::read_text $log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted} $line]} {
            error "trim: ngspice reported '$line'; see $log"
        }
    }
}

# Load runs of the mismatch-free core, then the sample's readings
proc trim::simulate_blocks {folder} {
    global env
    set header [file join $folder header_nominal.spice]
    trim::write_text $header [trim::nominal_header $env(SIGNOFF_HEADER)]
    trim::simulate load [trim::load_analyses] $header
    trim::simulate trim [trim::block_analyses]
}

# The mismatch sample's number, 0 for a run without mismatch
proc trim::sample_number {} {
    global env
    if {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq {}} {
        return 0
    }
    if {![string is integer -strict $env(SIGNOFF_SEED)]} {
        error "trim: SIGNOFF_SEED '$env(SIGNOFF_SEED)' is not a whole number"
    }
    return [expr {$env(SIGNOFF_SEED) % 10000}]
}

# The trim as a tester runs it. Where the trimmed pair reads more than
# second_pass_db below the model, that reading joins the fit and the search
# runs once more; the better of the two measured codes is shipped. The
# pair is weighted, because the model's slopes hold over the steps while
# its offset at the found code misses by the gate DAC's own step errors.
proc trim::run {folder} {
    variable second_pass_db
    variable second_pass_weight
    variable floor_sample

    trim::simulate_blocks $folder
    set sample [trim::block_figures]

    set first [trim::search $sample $folder first]
    trim::fit_figures [dict get $first coefficients]
    trim::skew_figures [dict get $first coefficients] $folder
    trim::simulate trimmed [trim::pair_analyses trimmed [trim::code_settings [dict get $first code]]]
    dict set first run trimmed
    set first_pair [trim::pair trimmed]
    set first_worst [lindex [figures::worst [trim::pair_iip2 $sample $first_pair]] 1]
    set first_model [lindex [figures::worst [dict get $first model]] 1]
    post::print iip2_first_dbm $first_worst
    post::print model_iip2_first_dbm $first_model

    set shipped $first
    set pair $first_pair
    set passes 1
    if {$first_worst < $first_model - $second_pass_db && ![trim::at_mid [dict get $first code]]} {
        dict lappend sample readings [dict create name trimmed codes [dict get $first code] \
            imd2 [dict get $first_pair imd2] weight $second_pass_weight]
        set second [trim::search $sample $folder second]
        trim::fit_figures [dict get $second coefficients] second
        set passes 2
        if {[dict get $second code] ne [dict get $first code]} {
            trim::simulate second [trim::pair_analyses second [trim::code_settings [dict get $second code]]]
            dict set second run second
            set second_pair [trim::pair second]
            set second_worst [lindex [figures::worst [trim::pair_iip2 $sample $second_pair]] 1]
            post::print iip2_second_dbm $second_worst
            if {$second_worst > $first_worst} {
                set shipped $second
                set pair $second_pair
            }
        }
    }

    set floor [expr {[trim::sample_number] == $floor_sample}]
    trim::simulate final [trim::final_analyses [dict get $shipped code] $floor]
    trim::shipped_figures $sample $shipped $pair $passes $floor
}

# A found code that sets what the mid code sets adds no reading to the fit
proc trim::at_mid {code} {
    variable mid
    set codes [trim::codes_of $mid]
    foreach name {g r} {
        if {[trim_map::signed_step [dict get $code $name]] != [trim_map::signed_step [dict get $codes $name]]} {
            return 0
        }
    }
    return [expr {[dict get $code cp] == [dict get $codes cp] && [dict get $code cn] == [dict get $codes cn]}]
}


if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        set folder [file normalize [post::folder]]
        cd $folder
        trim::run $folder
    }
}
