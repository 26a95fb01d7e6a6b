# ============================================================================
# model.tcl  Block runs, model fit and whole-mixer reference per corner
# ============================================================================

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model {
    # wiring of the drawn core as its extraction gives it, pF
    variable wiring {d_p 0.032 d_n 0.032 tail 0.059 out_p 0.114 out_n 0.114}

    # output impedance probes of the bias run
    variable probes {vg_p vg_n vr_p vr_n ibias}

    # block schematics of the core
    variable block_files {circuit/transconductor.spice circuit/switching_quad.spice circuit/load.spice}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Lines of a subcircuit with continuations joined: the .subckt line, then
# the body
proc model::subckt {path name} {
    if {![file readable $path]} {
        error "model: netlist $path is missing"
    }
    set lines {}
    foreach line [split [model::read_text $path] "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+${name}(\\s|\$)"]
    if {$first < 0} {
        error "model: $path has no subcircuit $name"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    if {$last < 0} {
        error "model: subcircuit $name in $path has no .ends"
    }
    return [lrange $lines $first [expr {$last - 1}]]
}

# Port names of a subcircuit, without its parameters
proc model::ports {lines} {
    return [lmap word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {[string match *=* $word]} continue
        set word
    }]
}

# An instance line split into name, nodes, subcircuit and parameters
proc model::instance {lines name} {
    foreach line [lrange $lines 1 end] {
        set line [regsub {\s\$.*$} $line {}]
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            set parameters [lsearch -all -inline -glob $words *=*]
            set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            return [dict create name [lindex $words 0] nodes [lrange $plain 0 end-1] \
                cell [lindex $plain end] parameters $parameters]
        }
    }
    error "model: [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 1] has no instance $name"
}

proc model::line {instance {renames {}}} {
    set nodes [lmap node [dict get $instance nodes] {
        expr {[dict exists $renames $node] ? [dict get $renames $node] : $node}
    }]
    return [join [concat [dict get $instance name] $nodes [dict get $instance cell] [dict get $instance parameters]] " "]
}

# The six block instances of dobber_quad at the top level, named as in
# dobber_quad, with the core's ports mapped through its Xcore instance
proc model::blocks {} {
    variable root
    set top [model::subckt [file join $root circuit dobber_quad.spice] dobber_quad]
    set core [model::subckt [file join $root circuit mixer_core.spice] mixer_core]
    set xcore [model::instance $top Xcore]
    set ports [model::ports $core]
    if {[llength $ports] != [llength [dict get $xcore nodes]]} {
        error "model: Xcore has [llength [dict get $xcore nodes]] nodes for the [llength $ports] ports of mixer_core"
    }
    set map [dict create]
    foreach port $ports node [dict get $xcore nodes] {
        dict set map $port $node
    }
    set result [dict create]
    foreach name {Xgm Xquad Xload} {
        set instance [model::instance $core $name]
        dict set instance nodes [lmap node [dict get $instance nodes] {
            expr {[dict exists $map $node] ? [dict get $map $node] : $node}
        }]
        dict set result $name $instance
    }
    foreach name {Xdac_g Xdac_r Xbuf} {
        dict set result $name [model::instance $top $name]
    }
    return $result
}

# Element lines of dobber_quad other than its four block instances, such
# as the gate DAC's base resistor and the wiring estimates. With a node
# list, only the elements between those nodes and the supplies.
proc model::top_extras {{nodes {}}} {
    variable root
    set top [model::subckt [file join $root circuit dobber_quad.spice] dobber_quad]
    set lines {}
    foreach line [lrange $top 1 end] {
        set line [string trim [regsub {\s\$.*$} $line {}]]
        if {$line eq {} || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {$name in {xcore xdac_g xdac_r xbuf}} continue
        if {[string index $name 0] eq "x"} {
            set terminals [lrange [lsearch -all -inline -not -glob $words *=*] 1 end-1]
        } else {
            set terminals [lrange $words 1 2]
        }
        set inside 1
        foreach terminal $terminals {
            if {$terminal ni [concat $nodes vdd vss]} {
                set inside 0
            }
        }
        if {[llength $nodes] == 0 || $inside} {
            lappend lines $line
        }
    }
    return $lines
}

# The node of a trim DAC instance at one port of trim_dac
proc model::dac_node {blocks name port} {
    global env
    set ports [model::ports [model::subckt $env(SIGNOFF_NETLIST) trim_dac]]
    set index [lsearch -exact $ports $port]
    if {$index < 0} {
        error "model: trim_dac has no port $port"
    }
    return [lindex [dict get $blocks $name nodes] $index]
}

proc model::wiring_lines {nodes} {
    variable wiring
    set lines {}
    foreach node $nodes {
        lappend lines "Cwire_$node $node vss [dict get $wiring $node]p"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc model::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SPICE_USERINIT_DIR} {
        if {![info exists env($name)]} {
            error "model: $name is not set; run this bench through signoff"
        }
    }
}

# A deck on the corner's models and cells, with circuit and bench includes
proc model::deck {title includes body control} {
    variable root
    global env
    set lines [list "* dobber-quad model, $title" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach file $includes {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines "" "* supply" "Vdd vdd 0 {vdd}" "Vss vss 0 0" "" {*}$body "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"
    return [join $lines "\n"]
}

# Bench bias reference through 50 ohm, as at the pins
proc model::bias_reference {} {
    return [list "Ibias 0 ibias_src 50u" "Rbias ibias_src ibias 50"]
}

# Trim bits at logic levels through 100 ohm, named as the ports, with g and
# r on the DAC pins of their codes
proc model::bit_lines {code} {
    set lines {}
    foreach {name width} {g 6 r 6 cp 4 cn 4} {
        set value [dict get $code $name]
        if {$name in {g r}} {
            set value [trim_map::pins $value]
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            set level [expr {($value >> $bit) & 1}]
            lappend lines "V$name${bit} $name${bit}_src 0 dc {vdd*$level}" "R$name${bit} $name${bit}_src $name$bit 100"
        }
    }
    return $lines
}

proc model::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Bias run
# ----------------------------------------------------------------------------

# The whole mixer at its operating point, core schematic with its wiring.
# It gives every level that the block runs take from bench sources, the
# DAC taps and string currents, and the output impedances of the DAC
# outputs and of ibias at 10 MHz. Each DAC's string current leaves through
# its base pin, which an ammeter joins to the base node.
proc model::bias_deck {blocks} {
    variable mid
    variable probes
    variable if_hz

    set gate_base [model::dac_node $blocks Xdac_g base]
    set load_base [model::dac_node $blocks Xdac_r base]
    set body [concat [model::bias_reference] [model::bit_lines $mid] [list "" "* dobber_quad, core schematic" \
        [model::line [dict get $blocks Xgm]] [model::line [dict get $blocks Xquad]] [model::line [dict get $blocks Xload]] \
        [model::line [dict get $blocks Xdac_g] [list $gate_base gate_base]] "Vgate_string gate_base $gate_base 0" \
        [model::line [dict get $blocks Xdac_r] [list $load_base load_base]] "Vload_string load_base $load_base 0" \
        [model::line [dict get $blocks Xbuf]] "Xbaseband_p if_p vss baseband_input" "Xbaseband_n if_n vss baseband_input" \
        "" "* rest of dobber_quad"] [model::top_extras] [list "" "* wiring estimates"] \
        [model::wiring_lines {d_p d_n tail out_p out_n}] [list "" "* probes"]]
    foreach node $probes {
        lappend body "Iprobe_$node 0 $node dc 0 ac 0"
    }

    set control [list op]
    set names {}
    foreach {name - value} [concat [model::tap_vectors] \
            {level_vg_p = v(vg_p) level_vg_n = v(vg_n) level_vr_p = v(vr_p) level_vr_n = v(vr_n)} \
            {level_ibias = v(ibias)} \
            {current_gate_string = i(vgate_string) current_load_string = i(vload_string)}] {
        lappend control "let $name = $value"
        lappend names $name
    }
    lappend control "wrdata bias.txt [join $names]"
    foreach node $probes {
        foreach other $probes {
            lappend control "alter iprobe_$other acmag = [expr {$other eq $node}]"
        }
        lappend control "ac lin 1 $if_hz $if_hz" "let z_re = real(v($node))" "let z_im = imag(v($node))" \
            "wrdata impedance_$node.txt z_re z_im"
    }
    return [model::deck "bias run" [concat $::model::block_files {bench/lo_source.inc bench/baseband_input.inc bench/rf_source.inc}] $body $control]
}

# Magnitude taps of both DACs as name = vector triples, tap 0 at the base
proc model::tap_vectors {} {
    set vectors {}
    foreach dac {gate load} instance {xdac_g xdac_r} {
        foreach tap [model::dac_taps $dac] {
            lappend vectors ${dac}_m$tap = [expr {$tap == 0 ? "v(${dac}_base)" : "v($instance.m$tap)"}]
        }
    }
    return $vectors
}

# Thevenin source of a node at its bias level: R and C from the probe's
# impedance, Y = 1 / Z = 1 / R + j w C
proc model::thevenin {folder node level} {
    variable if_hz
    set row [model::at [file join $folder impedance_$node.txt] $if_hz {z_re z_im}]
    lassign [model::divide {1.0 0.0} [list [dict get $row z_re] [dict get $row z_im]]] conductance susceptance
    set capacitance [expr {$susceptance / (2.0 * acos(-1) * $if_hz)}]
    if {!($conductance > 0.0) || $capacitance < 0.0} {
        error "model: $node reads G = $conductance S and C = $capacitance F, not a resistor and a capacitor"
    }
    return [list "Vsource_$node source_$node 0 dc $level" \
        "Rsource_$node source_$node $node [expr {1.0 / $conductance}]" \
        "Csource_$node $node 0 $capacitance"]
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

# Transconductor alone with its drains held at their mean level in the
# transconductor run, at the first tone: output admittance with drain p
# driven, and the short-circuit current for a differential EMF of 1 V from
# the 50 ohm source. A linear AC sweep of two points gives one point in
# ngspice 45, so each run has one.
proc model::transconductor_ac_deck {folder blocks bias} {
    variable tones
    set gate_string [dict get $bias current_gate_string]
    set level [model::mean [file join $folder transconductor_mid.txt] vd]
    set body [concat [model::bias_reference] [list \
        "Vac_p rf_src_p 0 dc 0 ac 0" "Rac_p rf_src_p rf_p 25" \
        "Vac_n rf_src_n 0 dc 0 ac 0 180" "Rac_n rf_src_n rf_n 25" \
        [model::line [dict get $blocks Xgm] {d_p gm_p d_n gm_n}] \
        "Vhold_p gm_p 0 dc $level ac 0" "Vhold_n gm_n 0 dc $level ac 0" \
        "Igate_string vdd vgq dc $gate_string"] [model::wiring_lines tail]]
    set first [lindex $tones 0]
    set control [list "alter vhold_p acmag = 1" "ac lin 1 $first $first" \
        "let y_pp_re = -real(i(vhold_p))" "let y_pp_im = -imag(i(vhold_p))" \
        "let y_np_re = -real(i(vhold_n))" "let y_np_im = -imag(i(vhold_n))" \
        "wrdata transconductor_admittance.txt y_pp_re y_pp_im y_np_re y_np_im" \
        "alter vhold_p acmag = 0" "alter vac_p acmag = 0.5" "alter vac_n acmag = 0.5" "ac lin 1 $first $first" \
        "let isc_re = real(i(vhold_p) - i(vhold_n))/2" "let isc_im = imag(i(vhold_p) - i(vhold_n))/2" \
        "wrdata transconductor_short.txt isc_re isc_im"]
    return [model::deck "transconductor output" {circuit/transconductor.spice} $body $control]
}

# Transient and its record. Block runs take 30 ns to settle and a window of
# 200 ns for two tones or 100 ns for one, kept at 20 ps points.
proc model::transient_control {file vectors expressions {stop 230n} {step 20p} {limit 25p}} {
    set lines [list "save [join $vectors]" "tran $step $stop 0 $limit" "rusage trantime" "linearize [join $vectors]"]
    set names {}
    foreach {name - value} $expressions {
        lappend lines "let $name = $value"
        lappend names $name
    }
    lappend lines "wrdata $file [join $names]"
    return $lines
}

# Both quad gate sources at the levels of a gate code
proc model::gate_alters {bias code} {
    lassign [model::dac_levels $bias gate $code] level_p level_n
    return [list "alter vsource_vg_p dc = $level_p" "alter vsource_vg_n dc = $level_n"]
}

# Quad gate and load trim sources, and the DAC string currents into their
# references, from the bias run
proc model::dac_sources {folder bias} {
    set lines [list "* DAC outputs and string currents"]
    foreach node {vg_p vg_n vr_p vr_n} {
        lappend lines {*}[model::thevenin $folder $node [dict get $bias level_$node]]
    }
    lappend lines "Iload_string vdd vrq dc [dict get $bias current_load_string]"
    return $lines
}

# The quad, load and buffer after node d, with the quad's drains through
# ammeters so that the IF current into the load is read
proc model::back_end {blocks} {
    return [concat [list [model::line [dict get $blocks Xquad] {out_p quad_p out_n quad_n}] \
        "Vload_p quad_p out_p 0" "Vload_n quad_n out_n 0" \
        [model::line [dict get $blocks Xload]] [model::line [dict get $blocks Xbuf]] \
        "Xbaseband_p if_p vss baseband_input" "Xbaseband_n if_n vss baseband_input"] \
        [model::wiring_lines {d_p d_n out_p out_n}] [model::top_extras {out_p out_n if_p if_n}]]
}

# Transconductor run: the pair fed from the 50 ohm source and loaded by the
# switching quad and what follows it. The two-tone run gives IIP3, then
# runs with the first tone alone give g_m at the mid code and with vg_p at
# the low gate code, since vg_p moves the quad's sources and with them the
# pair's drains.
proc model::transconductor_deck {folder blocks bias} {
    variable tone_dbm
    variable tones
    variable gate_low
    lassign $tones first second
    set body [concat [model::bias_reference] [list \
        ".param tone_dbm = $tone_dbm" ".param tone_a_hz = $first" ".param tone_b_hz = $second" ".param tone_b_on = 1" \
        [model::line [dict get $blocks Xgm] {d_p gm_p d_n gm_n}] "Vquad_p gm_p d_p 0" "Vquad_n gm_n d_n 0" \
        "Igate_string vdd vgq dc [dict get $bias current_gate_string]"] \
        [model::wiring_lines tail] [model::back_end $blocks] [model::dac_sources $folder $bias]]
    set vectors {v(rf_p) v(rf_n) i(vquad_p) i(vquad_n) v(d_p) v(d_n) v(if_p) v(if_n)}
    set expressions {vrf = v(rf_p)-v(rf_n) irf = (i(vquad_p)-i(vquad_n))/2 icm = (i(vquad_p)+i(vquad_n))/2
        vd = (v(d_p)+v(d_n))/2 vif = v(if_p)-v(if_n)}
    set control [concat [model::transient_control transconductor_two.txt $vectors $expressions] \
        [list "alterparam tone_b_on = 0" reset] \
        [model::transient_control transconductor_mid.txt $vectors $expressions 130n] \
        [model::gate_alters $bias $gate_low] \
        [model::transient_control transconductor_low.txt $vectors $expressions 130n]]
    return [model::deck "transconductor run" [concat $::model::block_files {bench/lo_source.inc bench/baseband_input.inc bench/rf_source.inc}] $body $control]
}

# Quad run: a Norton source with the transconductor's output admittance and
# short-circuit current feeds the quad. The bridge takes the conductance
# between the drains, and the side capacitors carry the differential
# susceptance. The two-tone run gives IIP3, then runs with the first tone
# alone give the switching factor at the mid and the low gate code.
#
# The source's DC current is the quad's mean current in the transconductor
# run, since the switching LO lifts d_p and d_n by about 0.1 V and the
# current by 5% at ss_hot, and its admittance is taken at that mean drain
# level. The side resistors reach ground through 2 pF, so that they carry
# none of the DC current. With the bias run's current and levels, the
# model's gain at ss_hot exceeded the gain of the blocks in one chain by
# 0.12 dB, and by 0.01 dB with this source.
proc model::quad_deck {folder blocks bias} {
    variable quad_tones
    variable tone_dbm
    variable gate_low
    lassign $quad_tones first second
    set admittance [model::at [file join $folder transconductor_admittance.txt] $first {y_pp_re y_pp_im y_np_re y_np_im}]
    foreach name {y_pp_re y_pp_im y_np_re y_np_im} {
        set $name [dict get $admittance $name]
    }
    set omega [expr {2.0 * acos(-1) * $first}]
    set side_conductance [expr {$y_pp_re + $y_np_re}]
    set bridge_conductance [expr {-$y_np_re}]
    set side_capacitance [expr {($y_pp_im - $y_np_im) / $omega}]
    if {!($side_conductance > 0.0) || !($bridge_conductance > 0.0) || !($side_capacitance > 0.0)} {
        error "model: transconductor output admittance ($y_pp_re, $y_pp_im, $y_np_re, $y_np_im S) has no Norton source of R and C"
    }
    set short [model::at [file join $folder transconductor_short.txt] $first {isc_re isc_im}]
    set amplitude [expr {[figures::emf_peak $tone_dbm] * hypot([dict get $short isc_re], [dict get $short isc_im])}]

    set current [model::mean_current [file join $folder transconductor_mid.txt]]

    set body [list "* ibias at its level through the reference diode" \
        {*}[model::thevenin $folder ibias [dict get $bias level_ibias]] "" "* transconductor's Norton source" \
        ".param second_on = 1"]
    foreach side {p n} sign {1 -1} {
        lappend body "Inorton_a_$side 0 gm_$side dc $current sin($current [expr {$sign * $amplitude}] $first)" \
            "Inorton_b_$side 0 gm_$side dc 0 sin(0 {[expr {$sign * $amplitude}]*second_on} $second)" \
            "Rnorton_$side gm_$side block_$side [expr {1.0 / $side_conductance}]" "Cblock_$side block_$side 0 2p" \
            "Cnorton_$side gm_$side 0 $side_capacitance" "Vquad_$side gm_$side d_$side 0"
    }
    lappend body "Rnorton_bridge gm_p gm_n [expr {1.0 / $bridge_conductance}]" "" {*}[model::back_end $blocks] \
        {*}[model::dac_sources $folder $bias]

    set vectors {i(vquad_p) i(vquad_n) i(vload_p) i(vload_n) v(if_p) v(if_n)}
    set expressions {irf = (i(vquad_p)-i(vquad_n))/2 iif = (i(vload_p)-i(vload_n))/2 vif = v(if_p)-v(if_n)}
    set control [concat [model::transient_control quad_two.txt $vectors $expressions] \
        [list "alterparam second_on = 0" reset] \
        [model::transient_control quad_mid.txt $vectors $expressions 130n] \
        [model::gate_alters $bias $gate_low] \
        [model::transient_control quad_low.txt $vectors $expressions 130n]]
    return [model::deck "quad run" [concat $::model::block_files {bench/lo_source.inc bench/baseband_input.inc}] $body $control]
}

proc model::load_record {file} {
    return [list "let v_p_re = real(v(out_p))" "let v_p_im = imag(v(out_p))" \
        "let v_n_re = real(v(out_n))" "let v_n_im = imag(v(out_n))" \
        "let v_if_re = real(v(if_p)-v(if_n))" "let v_if_im = imag(v(if_p)-v(if_n))" \
        "wrdata $file v_p_re v_p_im v_n_re v_n_im v_if_re v_if_im"]
}

# Load runs: the load with the buffer and baseband input on it, its DC
# current drawn as the quad draws it in the transconductor run and a probe
# current of 1 A driven into out_p, out_n or both in opposite phase
proc model::load_deck {folder blocks bias} {
    variable load_runs
    variable load_hz
    variable buffer_hz
    variable mid

    set body [list "* ibias at its level through the reference diode" \
        {*}[model::thevenin $folder ibias [dict get $bias level_ibias]] {*}[model::bit_lines $mid] "" "* load"]
    set current [model::mean_current [file join $folder transconductor_mid.txt]]
    foreach side {p n} {
        lappend body "Iquad_$side out_$side 0 dc [expr {-$current}]" \
            "Iprobe_$side 0 out_$side dc 0 ac 0"
    }
    lappend body [model::line [dict get $blocks Xload]] [model::line [dict get $blocks Xbuf]] \
        "Xbaseband_p if_p vss baseband_input" "Xbaseband_n if_n vss baseband_input" \
        {*}[model::wiring_lines {out_p out_n}] {*}[model::top_extras {out_p out_n if_p if_n}] \
        {*}[model::dac_sources $folder $bias]

    set points [llength $load_hz]
    set control {}
    dict for {run settings} $load_runs {
        set codes [dict merge $mid [dict get $settings codes]]
        lassign [model::dac_levels $bias load [dict get $codes r]] level_p level_n
        lappend control "alter vsource_vr_p dc = $level_p" "alter vsource_vr_n dc = $level_n"
        foreach bank {cp cn} {
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend control "alter v$bank$bit dc = [expr {(([dict get $codes $bank] >> $bit) & 1) * [dict get $bias level_supply]}]"
            }
        }
        set drive [dict get $settings drive]
        lappend control "alter iprobe_p acmag = [expr {$drive ne "n"}]" "alter iprobe_n acmag = [expr {$drive ne "p"}]" \
            "alter iprobe_n acphase = [expr {$drive eq "d" ? 180 : 0}]" \
            "ac lin $points [lindex $load_hz 0] [lindex $load_hz end]"
        lappend control {*}[model::load_record load_$run.txt]
        if {$run eq "mid_d"} {
            lappend control "ac lin 1 $buffer_hz $buffer_hz" {*}[model::load_record buffer_high.txt]
        }
    }
    return [model::deck "load runs" [concat $::model::block_files bench/baseband_input.inc] $body $control]
}

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

# One whole-mixer conversion with the extracted core, as the conversion
# bench runs its first phase, with the 2.410 GHz tone alone. It takes a
# 30 ps step limit where the conversion bench takes 25 ps, and one 100 ns
# window after 50 ns, which a single 10 MHz tone allows, to stay within the
# bench's CPU share. The step limit moved the 10 MHz gain by 0.02 dB at tt
# and ss_hot.
proc model::reference_deck {} {
    variable tone_dbm
    variable tones
    variable mid
    set body [concat [model::bias_reference] [model::bit_lines $mid] [list \
        ".param tone_dbm = $tone_dbm" ".param tone_a_hz = [lindex $tones 0]" \
        "Xdut rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss dobber_quad" \
        "Xbaseband_p if_p vss baseband_input" "Xbaseband_n if_n vss baseband_input"]]
    set control [model::transient_control reference.txt {v(rf_p) v(rf_n) v(if_p) v(if_n)} \
        {vrf = v(rf_p)-v(rf_n) vif = v(if_p)-v(if_n)} 150n 10p 30p]
    return [model::deck "whole-mixer reference" {circuit/dobber_quad.spice bench/lo_source.inc bench/baseband_input.inc bench/rf_source.inc} $body $control]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc model::simulate {folder name text} {
    set path [file join $folder $name.sp]
    model::write $path $text
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "model: ngspice failed on $name ($message); see $log"
    }
    foreach line [split [model::read_text $log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such command|undefined parameter|too (few|many) parameters|is not a valid} $line]} {
            error "model: ngspice reported '[string trim $line]' in $name; see $log"
        }
    }
}

# CPU seconds of this process and of every program it waited for
proc model::cpu_seconds {} {
    set fields [regexp -all -inline {\S+} [lindex [split [model::read_text /proc/self/stat] ")"] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc model::run {} {
    variable mid
    variable if_hz
    variable tones
    global env

    model::environment
    set folder [file normalize $env(SIGNOFF_DIR)]
    cd $folder
    set blocks [model::blocks]

    # bias and block runs
    model::simulate $folder model_bias [model::bias_deck $blocks]
    set taps [lmap {name - -} [model::tap_vectors] {set name}]
    set bias [model::point [file join $folder bias.txt] [concat $taps {level_vg_p level_vg_n level_vr_p level_vr_n
        level_ibias current_gate_string current_load_string}]]
    dict set bias level_supply $env(SIGNOFF_VDD)
    model::simulate $folder model_transconductor [model::transconductor_deck $folder $blocks $bias]
    model::simulate $folder model_transconductor_ac [model::transconductor_ac_deck $folder $blocks $bias]
    model::simulate $folder model_quad [model::quad_deck $folder $blocks $bias]
    model::simulate $folder model_load [model::load_deck $folder $blocks $bias]

    # fit and model
    set coefficients [model::fit $folder]
    set path [file join $folder model_coefficients.txt]
    model::write_coefficients $path $coefficients
    set code [dict create g [dict get $mid g] r [dict get $mid r] c [expr {[dict get $mid cp] - [dict get $mid cn]}]]
    set predicted [model::predict $folder $path $code $if_hz]

    # whole-mixer reference
    model::simulate $folder model_reference [model::reference_deck]
    set record [model::transient [file join $folder reference.txt]]
    set gain [figures::db [post::gain $record $if_hz [lindex $tones 0] 50e-9 100e-9]]
    set chain [figures::db [model::chain_gain [file join $folder transconductor_mid.txt]]]

    # model, whole mixer with the extracted core, and the block schematics
    # in one chain
    set model_gain [dict get $predicted gain_db]
    post::print model_gain_db $model_gain
    post::print gain_db $gain
    post::print gain_error_db [expr {abs($model_gain - $gain)}]
    post::print block_chain_gain_db $chain
    post::print model_gate_step_mv [expr {[dict get $coefficients gate_step_v] * 1e3}]
    post::print model_gate_gain_change_db [dict get $predicted gate_gain_change_db]
    post::print model_transconductance_ms [expr {[dict get $coefficients transconductance_s] * 1e3}]
    post::print model_switching_factor [dict get $coefficients switching_factor]
    post::print model_load_ohm [expr {1.0 / [dict get $coefficients load_conductance_p_s]}]
    post::print model_buffer_gain [dict get $coefficients buffer_gain]
    post::print model_if_pole_mhz [dict get $predicted if_pole_mhz]
    post::print model_bandwidth_mhz [dict get $predicted bandwidth_mhz]
    post::print model_iip3_dbm [dict get $predicted iip3_dbm]
    post::print cpu_s [model::cpu_seconds]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    post::run {model::run}
}
