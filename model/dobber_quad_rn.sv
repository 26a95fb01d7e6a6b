// ============================================================================
// dobber_quad_rn.sv  IMD2 of the model at the DAC pins
// ============================================================================

module dobber_quad_rn (
    input  logic [5:0] g,
    input  logic [5:0] r,
    input  logic [3:0] cp,
    input  logic [3:0] cn,
    output real        imd2_5mhz_re,
    output real        imd2_5mhz_im,
    output real        imd2_35mhz_re,
    output real        imd2_35mhz_im,
    output real        iip2_5mhz_dbm,
    output real        iip2_35mhz_dbm
);

    import dobber_quad_model::*;

    localparam real PI = 3.14159265358979323846;

    real  frequency [IF_COUNT] = '{5.0e6, 35.0e6};
    bit   loaded;
    event changed;

    // g and r are side and magnitude. The map is its own inverse, so it
    // takes them back to the offset-binary codes of the model.
    logic [5:0] g_code;
    logic [5:0] r_code;

    assign g_code = trim_map::pins(g);
    assign r_code = trim_map::pins(r);

    // ------------------------------------------------------------------------
    // Coefficients
    // ------------------------------------------------------------------------

    task automatic load(input string path);
        load_coefficients(path);
        loaded = 1'b1;
        -> changed;
    endtask

    // A capacitance and a conductance added to out_p at both IF bins
    task automatic add_to_out_p(input real capacitance, input real conductance);
        for (int bin = 0; bin < IF_COUNT; bin++) begin
            y_p0_re[bin] = y_p0_re[bin] + conductance;
            y_p0_im[bin] = y_p0_im[bin] + 2.0 * PI * frequency[bin] * capacitance;
        end
        -> changed;
    endtask

    // ------------------------------------------------------------------------
    // Evaluation
    // ------------------------------------------------------------------------

    // An unknown code bit gives NaN on every output, so that no comparison
    // with a known value can pass. The reduction stands in for $isunknown,
    // which Icarus 13 returns as 1 for any concatenation.
    task automatic evaluate();
        real unknown;
        if ((^{g, r, cp, cn}) === 1'bx) begin
            unknown = $bitstoreal(64'h7ff8_0000_0000_0000);
            imd2_5mhz_re   = unknown;
            imd2_5mhz_im   = unknown;
            imd2_35mhz_re  = unknown;
            imd2_35mhz_im  = unknown;
            iip2_5mhz_dbm  = unknown;
            iip2_35mhz_dbm = unknown;
        end else begin
            imd2(IF_5MHZ, g_code, r_code, cp, cn, imd2_5mhz_re, imd2_5mhz_im);
            imd2(IF_35MHZ, g_code, r_code, cp, cn, imd2_35mhz_re, imd2_35mhz_im);
            iip2_5mhz_dbm  = iip2_dbm(IF_5MHZ, imd2_5mhz_re, imd2_5mhz_im);
            iip2_35mhz_dbm = iip2_dbm(IF_35MHZ, imd2_35mhz_re, imd2_35mhz_im);
        end
    endtask

    always @(g_code, r_code, cp, cn, changed)
        if (loaded)
            evaluate();

endmodule
