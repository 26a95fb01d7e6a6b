// ============================================================================
// model_gain.sv  Gain, IF pole and IIP3 of the model at one code
// ============================================================================

module model_gain;

    import dobber_quad_model::*;

    string path;
    int    g;
    int    r;
    int    c;
    real   frequency;
    real   gain_low, gain_mid, gain_high, gain_max, gain_min;

    initial begin

        // --------------------------------------------------------------------
        // Coefficients and code
        // --------------------------------------------------------------------

        if (!$value$plusargs("coefficients=%s", path))
            $fatal(1, "model_gain: no coefficient file given (+coefficients=PATH)");
        g = G_MID;
        r = R_MID;
        c = 0;
        frequency = 10e6;
        void'($value$plusargs("g=%d", g));
        void'($value$plusargs("r=%d", r));
        void'($value$plusargs("c=%d", c));
        void'($value$plusargs("if_hz=%f", frequency));
        if (g < 0 || g > G_LAST || r < 0 || r > R_LAST || c < -C_LAST || c > C_LAST)
            $fatal(1, "model_gain: code g %0d r %0d c %0d is outside the trim ranges", g, r, c);
        if (!(frequency > 0.0))
            $fatal(1, "model_gain: IF of %g Hz", frequency);
        load_corner_coefficients(path);

        // --------------------------------------------------------------------
        // Figures
        // --------------------------------------------------------------------

        gain_low  = conversion_gain_db(frequency, 0, r, c);
        gain_mid  = conversion_gain_db(frequency, G_MID, r, c);
        gain_high = conversion_gain_db(frequency, G_LAST, r, c);
        gain_max  = gain_low > gain_mid ? gain_low : gain_mid;
        gain_max  = gain_high > gain_max ? gain_high : gain_max;
        gain_min  = gain_low < gain_mid ? gain_low : gain_mid;
        gain_min  = gain_high < gain_min ? gain_high : gain_min;

        $display("model.gain_db = %.6f", conversion_gain_db(frequency, g, r, c));
        $display("model.gate_gain_change_db = %.6f", gain_max - gain_min);
        $display("model.if_pole_mhz = %.6f", if_pole_hz(r, c) / 1e6);
        $display("model.bandwidth_mhz = %.6f", bandwidth_hz(g, r, c) / 1e6);
        $display("model.iip3_dbm = %.6f", iip3_dbm(g, r, c));
        $finish(0);
    end

endmodule
