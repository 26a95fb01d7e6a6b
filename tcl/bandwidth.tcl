# ============================================================================
# bandwidth.tcl  IF -3 dB bandwidth from three tones
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

post::run {
    set record [post::record bandwidth.txt]
    set gains {}
    foreach if_hz {5e6 40e6 70e6} {
        dict set gains $if_hz [post::gain $record $if_hz [expr {2.4e9 + $if_hz}]]
        post::print gain_[expr {round($if_hz / 1e6)}]mhz_db [figures::db [dict get $gains $if_hz]]
    }
    post::print bw_mhz [expr {[figures::bandwidth_hz $gains] / 1e6}]
}
