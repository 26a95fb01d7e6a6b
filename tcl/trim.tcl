# ============================================================================
# trim.tcl  Trim block runs, model fit, search and trimmed IIP2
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

    # codes of the block runs; r steps to the end of its range
    variable mid         {gcode 32 rcode 32 cpcode 0 cncode 0}
    variable admittances {mid {} rlow {rcode 0} rhigh {rcode 63} cp8 {cpcode 8} cn8 {cncode 8}}
    variable steps       {g {gcode 40} r {rcode 0} c {cpcode 15}}

    # the stretch row reads the 27 C code at this temperature
    variable hot_temp 125

    # wiring of the drawn core as its extraction gives it, pF
    variable wiring {d_p 0.032 d_n 0.032 tail 0.059 out_p 0.114 out_n 0.114}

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

proc trim::body {file name} {
    variable root
    set text [trim::read_text [file join $root circuit $file]]
    if {![regexp -nocase "\\n\\.subckt\\s+$name\\s\[^\\n\]*((?:\\n\\+\[^\\n\]*)*)\\n(.*?)\\n\\.ends" $text -> - body]} {
        error "trim: circuit/$file has no subcircuit $name"
    }
    return $body
}

# dobber_quad at the top level with mixer_core opened in place, so that the
# load and tail nodes take the AC probes and ammeters read the current from
# the pair into the quad. Every deck of a sample has exactly this text,
# since the mismatch draw follows the device order.
proc trim::top_body {} {
    variable wiring
    variable extra
    set core [trim::body mixer_core.spice mixer_core]
    set count [regsub -line {^(Xgm\s+\S+\s+\S+\s+\S+\s+)d_p\s+d_n\s} $core {\1gm_p gm_n } core]
    if {$count != 1} {
        error "trim: the transconductor of mixer_core does not drive d_p and d_n"
    }
    set top [trim::body dobber_quad.spice dobber_quad]
    set count [regsub -line {^Xcore\s[^\n]*(\n\+[^\n]*)*} $top "* mixer_core\n$core" top]
    if {$count != 1} {
        error "trim: dobber_quad has no mixer_core instance Xcore"
    }
    set lines [list $top "" "* pair to quad ammeters" "Vpairp gm_p d_p 0" "Vpairn gm_n d_n 0" "" "* wiring estimates"]
    dict for {node picofarad} $wiring {
        lappend lines "Cwire_$node $node vss ${picofarad}p"
    }
    if {$extra ne {}} {
        lappend lines "" [trim::read_text $extra]
    }
    return [join $lines "\n"]
}

proc trim::deck {analyses} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "trim: $name is not set; run this through signoff"
        }
    }
    set circuit [file join $root circuit]
    set bench [file join $root bench]
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @CIRCUIT@ $circuit @BENCH@ $bench @BODY@ [trim::top_body] @ANALYSES@ $analyses] {* dobber-quad trim block runs
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/transconductor.spice
.include @CIRCUIT@/switching_quad.spice
.include @CIRCUIT@/load.spice
.include @BENCH@/lo_source.inc
.include @BENCH@/baseband_input.inc
.include @BENCH@/trim_code.inc
.include @BENCH@/rf_source.inc

* supply and bias reference
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ibias 0    ibias_src  50u
Rbias ibias_src ibias 50

* dobber_quad, core schematic
@BODY@

* AC probe currents, zero in transients
.param probe_p = 0
.param probe_n = 0
.param probe_t = 0
Iprobep 0 out_p dc 0 ac {probe_p}
Iproben 0 out_n dc 0 ac {probe_n}
Iprobet 0 tail  dc 0 ac {probe_t}

Xloadp if_p vss baseband_input
Xloadn if_n vss baseband_input

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(out_p) v(out_n) v(tail) i(vpairp) i(vpairn)
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
.end
}]
}

# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

proc trim::settings {settings} {
    return [lmap {name value} $settings {string cat "alterparam $name = $value"}]
}

# A temperature set after the reset holds for the next analysis only. The
# IMD2 bins need a 20 ps step limit. The hot estimate takes 25 ps and the
# gain tones 30 ps, as the conversion bench does, to keep the sign-off
# inside its CPU budget.
proc trim::transient {file settings {temperature {}} {step 20p}} {
    set lines [concat [trim::settings $settings] reset]
    if {$temperature ne {}} {
        lappend lines "option temp = $temperature"
    }
    lappend lines "tran 10p 250n 0 $step" "rusage trantime" \
        "linearize v(rf_p) v(rf_n) v(if_p) v(if_n) i(vpairp) i(vpairn)" \
        "let vrf = v(rf_p) - v(rf_n)" "let vif = v(if_p) - v(if_n)" "let icm = i(vpairp) + i(vpairn)" \
        "wrdata $file vrf vif icm"
    return [join $lines "\n"]
}

# Load-node impedance of each half at 5 and 35 MHz, real and imaginary
proc trim::impedance {file settings} {
    set lines [trim::settings $settings]
    foreach side {p n} other {n p} {
        lappend lines "alterparam probe_$side = 1" "alterparam probe_$other = 0" "alterparam probe_t = 0" reset \
            "ac lin 7 5e6 35e6" "let z_re = real(v(out_$side))" "let z_im = imag(v(out_$side))" \
            "wrdata ${file}_$side.txt z_re z_im"
    }
    return [join $lines "\n"]
}

# Tail node at 10 MHz, and the tail device's own output resistance
proc trim::tail {file} {
    variable mid
    set lines [trim::settings $mid]
    lappend lines "alterparam probe_p = 0" "alterparam probe_n = 0" "alterparam probe_t = 1" reset \
        "ac lin 1 10e6 10e6" "let z_re = real(v(tail))" "let z_im = imag(v(tail))" \
        "let g_tail = @m.xgm.xmtail.msky130_fd_pr__nfet_01v8\[gds\]" \
        "wrdata $file z_re z_im g_tail" "alterparam probe_t = 0"
    return [join $lines "\n"]
}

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

# Six transients: gain, the mid-code phase pair and one step of each trim
proc trim::block_analyses {} {
    variable imd2_dbm
    variable imd2_tones
    variable gain_dbm
    variable gain_tones
    variable mid
    variable admittances
    variable steps

    set parts {}
    dict for {name settings} $admittances {
        lappend parts [trim::impedance z_$name [dict merge $mid $settings]]
    }
    lappend parts [trim::tail tail.txt]
    lappend parts [trim::transient gain.txt [concat $mid [trim::tones $gain_tones $gain_dbm]] {} 30p]
    lappend parts [trim::transient imd2_0.txt [concat $mid [trim::tones $imd2_tones $imd2_dbm {0 0 0}]]]
    lappend parts [trim::transient imd2_90.txt [concat $mid [trim::tones $imd2_tones $imd2_dbm {0 0 90}]]]
    dict for {name settings} $steps {
        lappend parts [trim::transient imd2_$name.txt [concat [dict merge $mid $settings] [trim::tones $imd2_tones $imd2_dbm]]]
    }
    return [join $parts "\n\n"]
}

# Two transients at the found code: 27 C, then 125 C
proc trim::trimmed_analyses {code} {
    variable imd2_dbm
    variable imd2_tones
    variable hot_temp
    set settings [trim::code_settings $code]
    return [join [list \
        [trim::transient trimmed.txt [concat $settings [trim::tones $imd2_tones $imd2_dbm]]] \
        [trim::transient hot.txt [concat $settings [trim::tones $imd2_tones $imd2_dbm]] $hot_temp 25p]] "\n\n"]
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

# Load-node admittances of the AC runs, in the fit's shape
proc trim::admittances {} {
    variable imd2_ifs
    variable admittances
    variable mid
    set result [dict create]
    dict for {name settings} $admittances {
        set codes [dict merge $mid $settings]
        dict set result $name codes [dict create g [dict get $codes gcode] r [dict get $codes rcode] \
            cp [dict get $codes cpcode] cn [dict get $codes cncode]]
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

proc trim::iip2 {gain input bins} {
    variable imd2_dbm
    set result [dict create]
    dict for {frequency bin} $bins {
        dict set result $frequency [figures::iip2_dbm $imd2_dbm [dict get $gain $frequency] $input [spectrum::magnitude $bin]]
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

# Block-run figures and the fit's input; returns the sample dict
proc trim::block_figures {} {
    variable imd2_dbm
    variable imd2_tones
    variable imd2_ifs
    variable admittances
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

    lassign [trim::ac_value tail.txt 10e6 {z_re z_im g_tail}] tail_re tail_im g_tail
    post::print tail_node_10mhz_ohm [spectrum::magnitude [list $tail_re $tail_im]]
    if {$g_tail <= 0} {
        error "trim: tail output conductance $g_tail is not positive"
    }
    post::print tail_rout_ohm [expr {1.0 / $g_tail}]

    set gain [trim::gains [post::record gain.txt]]
    dict for {frequency value} $gain {
        post::print gain_[trim::label $frequency]_db [figures::db $value]
    }

    # Mid-code phase pair. The 35 MHz product f3 - f1 turns with the
    # 2.485 GHz tone, so its bin is taken from the 0 deg run alone, the run
    # that the steps and the fit's rows are read against. The 90 deg bin,
    # turned back, shows how far the pair disagrees at 35 MHz.
    set first [post::record imd2_0.txt]
    set second [post::record imd2_90.txt]
    set input [spectrum::magnitude [spectrum::tone $first vrf [lindex $imd2_tones 0]]]
    set split [figures::fifth_order_split [spectrum::tone $first vif 5e6] [spectrum::tone $second vif 5e6]]
    set raw [trim::bins $first]
    set imd2 [dict create 5e6 [dict get $split imd2] 35e6 [dict get $raw 35e6]]
    set turned [fit::multiply [spectrum::tone $second vif 35e6] {0.0 -1.0}]
    post::print imd2_35mhz_pair_gap_uv [expr {[spectrum::magnitude [fit::subtract [dict get $raw 35e6] $turned]] * 1e6}]
    set untrimmed [trim::iip2 $gain $input $imd2]
    dict for {frequency value} $untrimmed {
        set label [trim::label $frequency]
        post::print imd2_${label}_uv [expr {[spectrum::magnitude [dict get $imd2 $frequency]] * 1e6}]
        post::print iip2_untrimmed_${label}_dbm $value
        post::print icm_imd2_${label}_ua [expr {[spectrum::magnitude [spectrum::tone $first icm $frequency]] * 1e6}]
    }
    set fifth [dict get $split fifth]
    post::print fifth_5mhz_uv [expr {[spectrum::magnitude $fifth] * 1e6}]
    post::print fifth_5mhz_deg [spectrum::phase_deg $fifth]
    post::print imd2_5mhz_deg [spectrum::phase_deg [dict get $split imd2]]
    post::print iip2_untrimmed_dbm [lindex [figures::worst $untrimmed] 1]

    set step_list {}
    dict for {name settings} $steps {
        set codes [dict merge $mid $settings]
        set bins [trim::bins [post::record imd2_$name.txt]]
        foreach frequency $imd2_ifs {
            set change [spectrum::add [dict get $bins $frequency] [spectrum::scale [dict get $raw $frequency] -1]]
            post::print step_${name}_[trim::label $frequency]_uv [expr {[spectrum::magnitude $change] * 1e6}]
        }
        lappend step_list [dict create codes [dict create g [dict get $codes gcode] r [dict get $codes rcode] \
            cp [dict get $codes cpcode] cn [dict get $codes cncode]] bins $bins]
    }

    return [dict create frequencies $imd2_ifs input_dbm $imd2_dbm input_v $input gain $gain \
        admittance $admittance imd2 [dict create mid $imd2 fifth $fifth raw_mid $raw] steps $step_list]
}

# Fit, search, and the known-skew searches on the model
proc trim::search_figures {sample folder} {
    set coefficients [fit::coefficients $sample]
    dict for {frequency terms} [dict get $coefficients frequency] {
        post::print fit_residual_[trim::label $frequency] [dict get $terms residual]
        post::print icm_model_[trim::label $frequency]_ua [expr {[spectrum::magnitude [dict get $terms i_cm]] * 1e6}]
        post::print ir_model_[trim::label $frequency]_ua [expr {[spectrum::magnitude [dict get $terms i_r]] * 1e6}]
    }
    set path [file join $folder coefficients.txt]
    fit::write_coefficients $path $coefficients
    set code [search::run $path 0 [file join $folder model]]
    foreach {name last} {g 63 r 63 cp 15 cn 15} {
        post::print code_$name [dict get $code $name]
        post::print code_${name}_from_end [expr {min([dict get $code $name], $last - [dict get $code $name])}]
    }
    post::print model_iip2_dbm [dict get $code iip2_dbm]
    post::print model_beyond_gain_db [dict get $code beyond_gain_db]

    # known skew on out_p, searched with and without the capacitance trim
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
    return $code
}

# Trimmed IIP2 from one transient with the mid-code fifth-order phasor
# taken out of its 5 MHz bin, and the hot estimate
proc trim::measured_iip2 {sample record} {
    variable imd2_tones
    set input [spectrum::magnitude [spectrum::tone $record vrf [lindex $imd2_tones 0]]]
    set bins [trim::bins $record]
    dict set bins 5e6 [spectrum::add [dict get $bins 5e6] [spectrum::scale [dict get $sample imd2 fifth] -1]]
    return [trim::iip2 [dict get $sample gain] $input $bins]
}

proc trim::trimmed_figures {sample} {
    variable imd2_tones
    set record [post::record trimmed.txt]
    set trimmed [trim::measured_iip2 $sample $record]
    dict for {frequency value} $trimmed {
        post::print iip2_[trim::label $frequency]_dbm $value
    }
    post::print iip2_dbm [lindex [figures::worst $trimmed] 1]
    post::print if_offset_mv [expr {[trim::mean $record vif] * 1e3}]

    # 125 C, an estimate: the gain at 5 and 35 MHz is scaled by how the first
    # tone's own gain at 50 MHz moved from 27 C, and the 5 MHz bin keeps the
    # fifth-order product
    set hot [post::record hot.txt]
    set hot_input [spectrum::magnitude [spectrum::tone $hot vrf [lindex $imd2_tones 0]]]
    set scale [expr {[trim::tone_gain $hot] / [trim::tone_gain $record]}]
    set hot_gain [dict map {frequency gain} [dict get $sample gain] {expr {$gain * $scale}}]
    set hot_iip2 [trim::iip2 $hot_gain $hot_input [trim::bins $hot]]
    dict for {frequency value} $hot_iip2 {
        post::print iip2_hot_[trim::label $frequency]_dbm $value
    }
    post::print iip2_hot_dbm [lindex [figures::worst $hot_iip2] 1]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc trim::simulate {name analyses} {
    set folder [post::folder]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [trim::deck $analyses]
    close $channel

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

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {
        set folder [file normalize [post::folder]]
        cd $folder
        trim::simulate trim [trim::block_analyses]
        set sample [trim::block_figures]
        set code [trim::search_figures $sample $folder]
        trim::simulate trimmed [trim::trimmed_analyses $code]
        trim::trimmed_figures $sample
    }
}
