# ============================================================================
# skew_run.tcl  Known-skew trim on the transistors, with and without c
# ============================================================================

source [file join [file dirname [info script]] trim.tcl]

set trim::extra [file join $trim::root tests cases skew_case.spice]

namespace eval skew {}

# The skew must be the only imbalance, so a header that draws mismatch is
# refused before any run.
proc skew::check_header {} {
    global env
    if {![info exists env(SIGNOFF_HEADER)]} {
        error "skew: SIGNOFF_HEADER is not set; run this through signoff"
    }
    if {[trim::sample_number] != 0} {
        error "skew: the known-skew run takes no mismatch sample, but SIGNOFF_SEED is $env(SIGNOFF_SEED)"
    }
    if {![regexp -nocase -line {^\s*\.param\s+mc_mm_switch\s*=\s*0\s*$} [trim::read_text $env(SIGNOFF_HEADER)]]} {
        error "skew: the model header $env(SIGNOFF_HEADER) does not set MC_MM_SWITCH to 0"
    }
}

post::run {
    set folder [file normalize [post::folder]]
    cd $folder
    skew::check_header

    # Block readings and fit
    trim::simulate_blocks $folder
    set sample [trim::block_figures]
    set coefficients [fit::coefficients $sample]
    trim::fit_figures $coefficients
    set path [file join $folder coefficients.txt]
    fit::write_coefficients $path $coefficients

    # Searches with all three trims and with c held at zero
    set analyses {}
    foreach {name hold} {full 0 held 1} {
        set code [search::run $path $hold [file join $folder model]]
        foreach field {g r cp cn} {
            post::print ${name}_code_$field [dict get $code $field]
        }
        post::print ${name}_model_iip2_dbm [dict get $code iip2_dbm]
        lappend analyses [trim::pair_analyses $name [trim::code_settings $code]]
    }
    trim::simulate found [join $analyses "\n\n"]

    # Pairs at both codes
    foreach name {full held} {
        set iip2 [trim::pair_iip2 $sample [trim::pair $name]]
        dict for {frequency value} $iip2 {
            post::print ${name}_iip2_[trim::label $frequency]_dbm $value
        }
        post::print ${name}_iip2_dbm [lindex [figures::worst $iip2] 1]
        dict set measured $name $iip2
    }
    post::print gap_35mhz_db [expr {[dict get $measured full 35e6] - [dict get $measured held 35e6]}]
}
