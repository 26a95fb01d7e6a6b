# ============================================================================
# port_reset.tcl  Trim port reset test in Icarus
# ============================================================================

source [file join [file dirname [info script]] port_sim.tcl]

port_sim::main port_reset port_reset {
    rtl/trim_map.sv
    rtl/trim_port.sv
    bench/port_reset.sv
} {} unknown_outputs
