# ============================================================================
# core.tcl  Gain of the drawn core bench
# ============================================================================

source [file join [file dirname [info script]] post.tcl]

post::run {
    set record [post::record core.txt]
    post::print gain_db [figures::db [post::gain $record 10e6 2.410e9 50e-9 100e-9]]
}
