// ============================================================================
// trim_search.sv  Exhaustive IIP2 trim search on the fitted model
// ============================================================================

// ============================================================================
// Search over the loaded coefficients
// ============================================================================

package code_search;

    import dobber_quad_model::*;

    real offset_re [IF_COUNT];
    real offset_im [IF_COUNT];
    real slope_re  [IF_COUNT];
    real slope_im  [IF_COUNT];
    real scale     [IF_COUNT];

    // Offset term at the g step 0 and its change per step, both over the
    // gain. Run again whenever the coefficients change.
    task automatic prepare();
        for (int bin = 0; bin < IF_COUNT; bin++) begin
            scale[bin] = 1.0 / gain[bin];
            offset_term(bin, 0, offset_re[bin], offset_im[bin]);
            offset_term(bin, 1, slope_re[bin], slope_im[bin]);
            slope_re[bin] = (slope_re[bin] - offset_re[bin]) * scale[bin];
            slope_im[bin] = (slope_im[bin] - offset_im[bin]) * scale[bin];
        end
    endtask

    // The worse IIP2 is highest where the worse of |V_imd2(f)| / G(f) is
    // least, so codes are ranked by that ratio squared, with no logarithm in
    // the loop. g and r run over signed DAC steps, since codes 31 and 32
    // give the same step. Every point is scored in the order r, c, g, each
    // counting up, and only a strictly better point replaces the best, so
    // the first in that order wins a tie.
    task automatic search(input int r_low, input int r_high, input int c_low, input int c_high,
                          input int g_low, input int g_high,
                          output real score_best, output int g_best, output int r_best, output int c_best);
        real load_re, load_im;
        real base5_re, base5_im, base35_re, base35_im;
        real v5_re, v5_im, v35_re, v35_im;
        real score, score_35;
        g_best = g_low - 1;
        score_best = 0.0;
        for (int r = r_low; r <= r_high; r++)
            for (int c = c_low; c <= c_high; c++) begin
                load_term(IF_5MHZ, r, bank_code_p(c), bank_code_n(c), load_re, load_im);
                base5_re = (offset_re[IF_5MHZ] + load_re) * scale[IF_5MHZ];
                base5_im = (offset_im[IF_5MHZ] + load_im) * scale[IF_5MHZ];
                load_term(IF_35MHZ, r, bank_code_p(c), bank_code_n(c), load_re, load_im);
                base35_re = (offset_re[IF_35MHZ] + load_re) * scale[IF_35MHZ];
                base35_im = (offset_im[IF_35MHZ] + load_im) * scale[IF_35MHZ];

                for (int g = g_low; g <= g_high; g++) begin
                    v5_re  = base5_re  + slope_re[IF_5MHZ]  * g;
                    v5_im  = base5_im  + slope_im[IF_5MHZ]  * g;
                    v35_re = base35_re + slope_re[IF_35MHZ] * g;
                    v35_im = base35_im + slope_im[IF_35MHZ] * g;
                    score    = v5_re * v5_re + v5_im * v5_im;
                    score_35 = v35_re * v35_re + v35_im * v35_im;
                    if (score_35 > score)
                        score = score_35;
                    if (g_best < g_low || score < score_best) begin
                        score_best = score;
                        g_best = g;
                        r_best = r;
                        c_best = c;
                    end
                end
            end
    endtask

endpackage

// ============================================================================
// Search run
// ============================================================================

module trim_search;

    import dobber_quad_model::*;
    import code_search::*;

    string path;
    int    c_last;
    int    beyond;

    real   best_score, wide_score;
    int    best_g, best_r, best_c;
    int    wide_g, wide_r, wide_c;
    int    code_g, code_r;

    real   imd2_re, imd2_im;
    real   iip2_5mhz, iip2_35mhz, iip2_wide;

    initial begin

        // --------------------------------------------------------------------
        // Coefficients and options
        // --------------------------------------------------------------------

        if (!$value$plusargs("coefficients=%s", path))
            $fatal(1, "trim_search: no coefficient file given (+coefficients=PATH)");
        load_coefficients(path);
        c_last = $test$plusargs("no_c") ? 0 : C_LAST;
        prepare();

        // --------------------------------------------------------------------
        // Search, and the model a quarter range beyond every end, in steps
        // --------------------------------------------------------------------

        search(-STEP_LAST, STEP_LAST, -c_last, c_last, -STEP_LAST, STEP_LAST, best_score, best_g, best_r, best_c);
        code_g = trim_map::code(best_g);
        code_r = trim_map::code(best_r);
        beyond = 16;
        search(-STEP_LAST - beyond, STEP_LAST + beyond,
               c_last == 0 ? 0 : -c_last - beyond / 2, c_last == 0 ? 0 : c_last + beyond / 2,
               -STEP_LAST - beyond, STEP_LAST + beyond, wide_score, wide_g, wide_r, wide_c);

        // --------------------------------------------------------------------
        // Result
        // --------------------------------------------------------------------

        imd2(IF_5MHZ, code_g, code_r, bank_code_p(best_c), bank_code_n(best_c), imd2_re, imd2_im);
        iip2_5mhz = iip2_dbm(IF_5MHZ, imd2_re, imd2_im);
        imd2(IF_35MHZ, code_g, code_r, bank_code_p(best_c), bank_code_n(best_c), imd2_re, imd2_im);
        iip2_35mhz = iip2_dbm(IF_35MHZ, imd2_re, imd2_im);
        iip2_wide = input_dbm + 10.0 * $log10(input_v * input_v / wide_score);

        $display("search.g = %0d", code_g);
        $display("search.r = %0d", code_r);
        $display("search.cp = %0d", bank_code_p(best_c));
        $display("search.cn = %0d", bank_code_n(best_c));
        $display("search.iip2_5mhz_dbm = %.4f", iip2_5mhz);
        $display("search.iip2_35mhz_dbm = %.4f", iip2_35mhz);
        $display("search.iip2_dbm = %.4f", iip2_5mhz < iip2_35mhz ? iip2_5mhz : iip2_35mhz);
        $display("search.beyond_gain_db = %.4f", iip2_wide - (iip2_5mhz < iip2_35mhz ? iip2_5mhz : iip2_35mhz));
        $finish(0);
    end

endmodule
