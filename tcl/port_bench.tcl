# ============================================================================
# port_bench.tcl  Trim port and model bench in Icarus
# ============================================================================

source [file join [file dirname [info script]] port_sim.tcl]

set cases [file join $port_sim::root tests cases]

port_sim::main port_bench port_bench {
    rtl/trim_map.sv
    model/dobber_quad_model.sv
    model/trim_search.sv
    model/dobber_quad_rn.sv
    rtl/trim_port.sv
    bench/port_bench.sv
} [list +coefficients=[file join $cases port_coefficients.txt] +skew=[file join $cases skew_case.txt]] failures
