# ============================================================================
# skew_run.tcl  Known-skew trim on the transistors, with and without c
# ============================================================================

source [file join [file dirname [info script]] trim.tcl]

set trim::extra [file join $trim::root tests cases skew_case.spice]

post::run {
    set folder [file normalize [post::folder]]
    cd $folder
    trim::simulate trim [trim::block_analyses]
    set sample [trim::block_figures]

    set coefficients [fit::coefficients $sample]
    set path [file join $folder coefficients.txt]
    fit::write_coefficients $path $coefficients
    set analyses {}
    foreach {name hold} {full 0 held 1} {
        set code [search::run $path $hold [file join $folder model]]
        foreach field {g r cp cn} {
            post::print ${name}_code_$field [dict get $code $field]
        }
        post::print ${name}_model_iip2_dbm [dict get $code iip2_dbm]
        dict set codes $name $code
        lappend analyses [trim::transient $name.txt [concat [trim::code_settings $code] \
            [trim::tones $trim::imd2_tones $trim::imd2_dbm]]]
    }
    trim::simulate found [join $analyses "\n\n"]

    foreach name {full held} {
        set iip2 [trim::measured_iip2 $sample [post::record $name.txt]]
        dict for {frequency value} $iip2 {
            post::print ${name}_iip2_[trim::label $frequency]_dbm $value
        }
        post::print ${name}_iip2_dbm [lindex [figures::worst $iip2] 1]
        dict set measured $name $iip2
    }
    post::print gap_35mhz_db [expr {[dict get $measured full 35e6] - [dict get $measured held 35e6]}]
}
