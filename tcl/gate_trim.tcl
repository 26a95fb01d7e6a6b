# ============================================================================
# gate_trim.tcl  Gain change across the gate-bias trim range
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

post::run {
    set gains {}
    foreach code {0 32 63} {
        set gain [figures::db [post::gain [post::record gate_trim_$code.txt] 10e6 2.410e9 50e-9 100e-9]]
        post::print gain_g${code}_db $gain
        lappend gains $gain
    }
    post::print gain_change_db [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}
