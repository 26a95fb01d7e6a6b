// ============================================================================
// dobber_quad_model.sv  Real-number IMD2 model of dobber-quad
// ============================================================================

package dobber_quad_model;

    // ------------------------------------------------------------------------
    // Codes and IF bins
    // ------------------------------------------------------------------------

    // g and r are offset-binary codes, and the terms below take the signed
    // DAC step of trim_map, -STEP_LAST to +STEP_LAST.
    localparam int G_MID     = 32;
    localparam int G_LAST    = 63;
    localparam int R_MID     = 32;
    localparam int R_LAST    = 63;
    localparam int STEP_LAST = 31;
    localparam int C_LAST    = 15;

    localparam int IF_5MHZ  = 0;
    localparam int IF_35MHZ = 1;
    localparam int IF_COUNT = 2;

    // Coefficient names start with f5_ or f35_
    function automatic string bin_name(input int bin);
        return bin == IF_5MHZ ? "f5" : "f35";
    endfunction

    // ------------------------------------------------------------------------
    // Coefficients
    // ------------------------------------------------------------------------

    real input_dbm;
    real input_v;
    real fifth_re;
    real fifth_im;

    real gain    [IF_COUNT];
    real y_p0_re [IF_COUNT];
    real y_p0_im [IF_COUNT];
    real y_r1_re [IF_COUNT];
    real y_r1_im [IF_COUNT];
    real y_r2_re [IF_COUNT];
    real y_r2_im [IF_COUNT];
    real y_up_re [IF_COUNT];
    real y_up_im [IF_COUNT];
    real y_n0_re [IF_COUNT];
    real y_n0_im [IF_COUNT];
    real y_un_re [IF_COUNT];
    real y_un_im [IF_COUNT];
    real i_cm_re [IF_COUNT];
    real i_cm_im [IF_COUNT];
    real i_r_re  [IF_COUNT];
    real i_r_im  [IF_COUNT];
    real v_0_re  [IF_COUNT];
    real v_0_im  [IF_COUNT];
    real a_g_re  [IF_COUNT];
    real a_g_im  [IF_COUNT];

    // ------------------------------------------------------------------------
    // Coefficient file
    // ------------------------------------------------------------------------

    string file_names  [$];
    real   file_values [$];

    // One "name value" pair a line, blank lines allowed
    task automatic read_file(input string path);
        int    channel;
        int    number;
        int    fields;
        string line;
        string name;
        string extra;
        real   value;

        file_names.delete();
        file_values.delete();
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "dobber_quad_model: coefficient file %s is missing or unreadable", path);

        number = 0;
        while ($fgets(line, channel) > 0) begin
            number++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2) begin
                if (line.len() > 0 && line[line.len() - 1] == "\n")
                    line = line.substr(0, line.len() - 2);
                $fatal(1, "dobber_quad_model: %s line %0d is not a name and a number: %s", path, number, line);
            end
            if (!(value - value == 0.0))
                $fatal(1, "dobber_quad_model: %s line %0d gives %s no finite value", path, number, name);
            foreach (file_names[index])
                if (file_names[index] == name)
                    $fatal(1, "dobber_quad_model: %s gives %s twice", path, name);
            file_names.push_back(name);
            file_values.push_back(value);
        end
        $fclose(channel);
    endtask

    function automatic real file_value(input string path, input string name);
        foreach (file_names[index])
            if (file_names[index] == name)
                return file_values[index];
        $fatal(1, "dobber_quad_model: %s has no coefficient %s", path, name);
        return 0.0;
    endfunction

    task automatic load_coefficients(input string path);
        string prefix;

        read_file(path);
        input_dbm = file_value(path, "input_dbm");
        input_v   = file_value(path, "input_v");
        fifth_re  = file_value(path, "f5_fifth_re");
        fifth_im  = file_value(path, "f5_fifth_im");
        if (input_v <= 0.0)
            $fatal(1, "dobber_quad_model: %s gives an input amplitude of %g V", path, input_v);

        for (int bin = 0; bin < IF_COUNT; bin++) begin
            prefix = bin_name(bin);
            gain[bin]    = file_value(path, {prefix, "_gain"});
            y_p0_re[bin] = file_value(path, {prefix, "_y_p0_re"});
            y_p0_im[bin] = file_value(path, {prefix, "_y_p0_im"});
            y_r1_re[bin] = file_value(path, {prefix, "_y_r1_re"});
            y_r1_im[bin] = file_value(path, {prefix, "_y_r1_im"});
            y_r2_re[bin] = file_value(path, {prefix, "_y_r2_re"});
            y_r2_im[bin] = file_value(path, {prefix, "_y_r2_im"});
            y_up_re[bin] = file_value(path, {prefix, "_y_up_re"});
            y_up_im[bin] = file_value(path, {prefix, "_y_up_im"});
            y_n0_re[bin] = file_value(path, {prefix, "_y_n0_re"});
            y_n0_im[bin] = file_value(path, {prefix, "_y_n0_im"});
            y_un_re[bin] = file_value(path, {prefix, "_y_un_re"});
            y_un_im[bin] = file_value(path, {prefix, "_y_un_im"});
            i_cm_re[bin] = file_value(path, {prefix, "_i_cm_re"});
            i_cm_im[bin] = file_value(path, {prefix, "_i_cm_im"});
            v_0_re[bin]  = file_value(path, {prefix, "_v_0_re"});
            v_0_im[bin]  = file_value(path, {prefix, "_v_0_im"});
            a_g_re[bin]  = file_value(path, {prefix, "_a_g_re"});
            a_g_im[bin]  = file_value(path, {prefix, "_a_g_im"});
            i_r_re[bin]  = file_value(path, {prefix, "_i_r_re"});
            i_r_im[bin]  = file_value(path, {prefix, "_i_r_im"});
            if (gain[bin] <= 0.0)
                $fatal(1, "dobber_quad_model: %s gives a %s gain of %g", path, prefix, gain[bin]);
        end
    endtask

    // ------------------------------------------------------------------------
    // Complex arithmetic
    // ------------------------------------------------------------------------

    task automatic complex_multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                                    output real re, output real im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    task automatic complex_reciprocal(input real a_re, input real a_im, output real re, output real im);
        real squared;
        squared = a_re * a_re + a_im * a_im;
        if (squared == 0.0)
            $fatal(1, "dobber_quad_model: an admittance of zero has no impedance");
        re = a_re / squared;
        im = -a_im / squared;
    endtask

    // ------------------------------------------------------------------------
    // Load admittance of each half
    // ------------------------------------------------------------------------

    // Y_p = Y_p0 + y_r1 s_r + y_r2 s_r^2 + cp y_up, s_r the signed r step
    task automatic admittance_p(input int bin, input int r_step, input int cp, output real re, output real im);
        real step;
        step = r_step;
        re = y_p0_re[bin] + y_r1_re[bin] * step + y_r2_re[bin] * step * step + y_up_re[bin] * cp;
        im = y_p0_im[bin] + y_r1_im[bin] * step + y_r2_im[bin] * step * step + y_up_im[bin] * cp;
    endtask

    // Y_n = Y_n0 + cn y_un
    task automatic admittance_n(input int bin, input int cn, output real re, output real im);
        re = y_n0_re[bin] + y_un_re[bin] * cn;
        im = y_n0_im[bin] + y_un_im[bin] * cn;
    endtask

    // ------------------------------------------------------------------------
    // Load term
    // ------------------------------------------------------------------------

    // V_load = i_r Z_p(r, 0) + i_cm (Z_p(r, cp) - Z_p(r, 0) - Z_n(cn))
    // The r part has a current of its own, because the trim nfet's own
    // distortion moves with its gate. With i_r = i_cm this is i_cm (Z_p - Z_n).
    task automatic load_term(input int bin, input int r_step, input int cp, input int cn,
                             output real re, output real im);
        real yp_re, yp_im, yb_re, yb_im, yn_re, yn_im;
        real zp_re, zp_im, zb_re, zb_im, zn_re, zn_im;
        real r_re, r_im, c_re, c_im;
        admittance_p(bin, r_step, cp, yp_re, yp_im);
        admittance_p(bin, r_step, 0, yb_re, yb_im);
        admittance_n(bin, cn, yn_re, yn_im);
        complex_reciprocal(yp_re, yp_im, zp_re, zp_im);
        complex_reciprocal(yb_re, yb_im, zb_re, zb_im);
        complex_reciprocal(yn_re, yn_im, zn_re, zn_im);
        complex_multiply(i_r_re[bin], i_r_im[bin], zb_re, zb_im, r_re, r_im);
        complex_multiply(i_cm_re[bin], i_cm_im[bin], zp_re - zb_re - zn_re, zp_im - zb_im - zn_im, c_re, c_im);
        re = r_re + c_re;
        im = r_im + c_im;
    endtask

    // ------------------------------------------------------------------------
    // Offset term
    // ------------------------------------------------------------------------

    // V_offset = v_0 + a_g s_g, s_g the signed g step
    task automatic offset_term(input int bin, input int g_step, output real re, output real im);
        re = v_0_re[bin] + a_g_re[bin] * g_step;
        im = v_0_im[bin] + a_g_im[bin] * g_step;
    endtask

    // ------------------------------------------------------------------------
    // IMD2 and the 5 MHz bin
    // ------------------------------------------------------------------------

    // V_imd2 = V_offset + V_load at the codes g and r
    task automatic imd2(input int bin, input int g, input int r, input int cp, input int cn,
                        output real re, output real im);
        real offset_re, offset_im, load_re, load_im;
        offset_term(bin, trim_map::signed_step(g), offset_re, offset_im);
        load_term(bin, trim_map::signed_step(r), cp, cn, load_re, load_im);
        re = offset_re + load_re;
        im = offset_im + load_im;
    endtask

    // The fifth-order product 3f2 - 2f3 shares the 5 MHz bin and does not
    // move with the code, so the search never trims against it.
    task automatic bin_5mhz(input int g, input int r, input int cp, input int cn,
                            output real re, output real im);
        imd2(IF_5MHZ, g, r, cp, cn, re, im);
        re = re + fifth_re;
        im = im + fifth_im;
    endtask

    // ------------------------------------------------------------------------
    // IIP2
    // ------------------------------------------------------------------------

    // IIP2 = P_in + 20 log10(G V_in / |V_imd2|)
    function automatic real iip2_dbm(input int bin, input real re, input real im);
        return input_dbm + 20.0 * $log10(gain[bin] * input_v / $sqrt(re * re + im * im));
    endfunction

    // ------------------------------------------------------------------------
    // Gain, IF pole and IIP3 at each corner
    // ------------------------------------------------------------------------

    // These terms come from the block runs at one corner and have their own
    // coefficient file. IIP2 above still takes the measured gain G(f) of the
    // mismatch sample.

    real tone_dbm;
    real tone_pin_v;
    real transconductance_s;
    real transconductance_slope;
    real switching_factor;
    real switching_curvature;
    real gate_step_v;
    real load_conductance_p;
    real load_conductance_n;
    real load_capacitance_p;
    real load_capacitance_n;
    real r_conductance_slope;
    real r_conductance_bend;
    real bank_unit_p;
    real bank_unit_n;
    real buffer_gain;
    real buffer_pole_hz;
    real pair_iip3_v;
    real quad_iip3_a;

    // radians in one cycle
    localparam real TURN = 6.28318530717959;

    task automatic load_corner_coefficients(input string path);
        read_file(path);
        tone_dbm               = file_value(path, "tone_dbm");
        tone_pin_v             = file_value(path, "tone_pin_v");
        transconductance_s     = file_value(path, "transconductance_s");
        transconductance_slope = file_value(path, "transconductance_slope_per_v");
        switching_factor       = file_value(path, "switching_factor");
        switching_curvature    = file_value(path, "switching_curvature_per_v2");
        gate_step_v            = file_value(path, "gate_step_v");
        load_conductance_p     = file_value(path, "load_conductance_p_s");
        load_conductance_n     = file_value(path, "load_conductance_n_s");
        load_capacitance_p     = file_value(path, "load_capacitance_p_f");
        load_capacitance_n     = file_value(path, "load_capacitance_n_f");
        r_conductance_slope    = file_value(path, "r_conductance_slope_s");
        r_conductance_bend     = file_value(path, "r_conductance_bend_s");
        bank_unit_p            = file_value(path, "bank_unit_p_f");
        bank_unit_n            = file_value(path, "bank_unit_n_f");
        buffer_gain            = file_value(path, "buffer_gain");
        buffer_pole_hz         = file_value(path, "buffer_pole_hz");
        pair_iip3_v            = file_value(path, "pair_iip3_v");
        quad_iip3_a            = file_value(path, "quad_iip3_a");

        if (tone_pin_v <= 0.0 || transconductance_s <= 0.0 || switching_factor <= 0.0)
            $fatal(1, "dobber_quad_model: %s gives no signal path (pins %g V, gm %g S, switching %g)",
                   path, tone_pin_v, transconductance_s, switching_factor);
        if (load_conductance_p <= 0.0 || load_conductance_n <= 0.0 ||
            load_capacitance_p <= 0.0 || load_capacitance_n <= 0.0)
            $fatal(1, "dobber_quad_model: %s gives a load that is not a resistor and a capacitor", path);
        if (buffer_gain <= 0.0 || buffer_pole_hz <= 0.0 || pair_iip3_v <= 0.0 || quad_iip3_a <= 0.0)
            $fatal(1, "dobber_quad_model: %s gives a buffer or IIP3 term that is not positive", path);
    endtask

    // The signed capacitance code c = cp - cn switches one bank at a time.
    // Both banks on would only add common capacitance, which narrows the IF
    // band and cancels nothing.
    function automatic int bank_code_p(input int c);
        return c > 0 ? c : 0;
    endfunction

    function automatic int bank_code_n(input int c);
        return c < 0 ? -c : 0;
    endfunction

    // dv_g = vg_p - vg_n = step s_g
    function automatic real gate_difference(input int g);
        return gate_step_v * trim_map::signed_step(g);
    endfunction

    // g_m(g) = g_m0 (1 + a_g |dv_g|). Either side of the gate DAC only rises
    // from the base, and either raised gate lifts the quad's sources and
    // with them the pair's drains.
    function automatic real transconductance(input int g);
        real difference;
        difference = gate_difference(g);
        return transconductance_s * (1.0 + transconductance_slope * (difference < 0.0 ? -difference : difference));
    endfunction

    // S(g) = S_0 (1 - k_g dv_g^2)
    function automatic real switching(input int g);
        real difference;
        difference = gate_difference(g);
        return switching_factor * (1.0 - switching_curvature * difference * difference);
    endfunction

    // The load DAC raises one side's trim gate by m steps, the magnitude of
    // the code, and that side's conductance grows by g_r1 m + g_r2 m^2.
    function automatic real raised_conductance(input int r);
        real step;
        step = trim_map::magnitude(r);
        return r_conductance_slope * step + r_conductance_bend * step * step;
    endfunction

    function automatic real conductance_p(input int r);
        return load_conductance_p + (trim_map::side(r) ? raised_conductance(r) : 0.0);
    endfunction

    function automatic real conductance_n(input int r);
        return load_conductance_n + (trim_map::side(r) ? 0.0 : raised_conductance(r));
    endfunction

    // C_p(c) = C_p + cp C_unit,p and C_n(c) = C_n + cn C_unit,n
    function automatic real capacitance_p(input int c);
        return load_capacitance_p + bank_unit_p * bank_code_p(c);
    endfunction

    function automatic real capacitance_n(input int c);
        return load_capacitance_n + bank_unit_n * bank_code_n(c);
    endfunction

    // |Z_p + Z_n|, each side Z = 1 / (G + j 2 pi f C)
    function automatic real load_impedance(input real frequency, input int r, input int c);
        real g_p, b_p, g_n, b_n, p_re, p_im, n_re, n_im;
        g_p = conductance_p(r);
        b_p = TURN * frequency * capacitance_p(c);
        g_n = conductance_n(r);
        b_n = TURN * frequency * capacitance_n(c);
        p_re = g_p / (g_p * g_p + b_p * b_p);
        p_im = -b_p / (g_p * g_p + b_p * b_p);
        n_re = g_n / (g_n * g_n + b_n * b_n);
        n_im = -b_n / (g_n * g_n + b_n * b_n);
        return $sqrt((p_re + n_re) * (p_re + n_re) + (p_im + n_im) * (p_im + n_im));
    endfunction

    // |A_buf / (1 + j f / f_buf)|
    function automatic real buffer(input real frequency);
        real ratio;
        ratio = frequency / buffer_pole_hz;
        return buffer_gain / $sqrt(1.0 + ratio * ratio);
    endfunction

    // G(f) = g_m(g) S(g) |Z_p + Z_n| |A_buf / (1 + j f / f_buf)|
    function automatic real conversion_gain(input real frequency, input int g, input int r, input int c);
        return transconductance(g) * switching(g) * load_impedance(frequency, r, c) * buffer(frequency);
    endfunction

    function automatic real conversion_gain_db(input real frequency, input int g, input int r, input int c);
        real gain;
        gain = conversion_gain(frequency, g, r, c);
        if (!(gain > 0.0))
            $fatal(1, "dobber_quad_model: conversion gain %g at g %0d r %0d c %0d", gain, g, r, c);
        return 20.0 * $log10(gain);
    endfunction

    // f_IF = G / (2 pi C), the lower of the two sides
    function automatic real if_pole_hz(input int r, input int c);
        real pole_p, pole_n;
        pole_p = conductance_p(r) / (TURN * capacitance_p(c));
        pole_n = conductance_n(r) / (TURN * capacitance_n(c));
        return pole_p < pole_n ? pole_p : pole_n;
    endfunction

    // -3 dB frequency of G(f) against G(0), by bisection up to 10 GHz
    function automatic real bandwidth_hz(input int g, input int r, input int c);
        real low, high, middle, target;
        target = conversion_gain(0.0, g, r, c) / $sqrt(2.0);
        low = 0.0;
        high = 10e9;
        if (conversion_gain(high, g, r, c) > target)
            $fatal(1, "dobber_quad_model: no -3 dB point below %g Hz", high);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (conversion_gain(middle, g, r, c) > target)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // 1 / A^2 = 1 / A_pair^2 + g_m(g)^2 / A_quad^2, both products in phase.
    // A_quad is in the quad's input current and holds the load and buffer
    // distortion, so r and c leave it.
    function automatic real iip3_dbm(input int g, input int r, input int c);
        real quad_at_pins, amplitude;
        quad_at_pins = quad_iip3_a / transconductance(g);
        if (!(quad_at_pins > 0.0))
            $fatal(1, "dobber_quad_model: quad IIP3 of %g V at the pins at g %0d", quad_at_pins, g);
        amplitude = 1.0 / $sqrt(1.0 / (pair_iip3_v * pair_iip3_v) + 1.0 / (quad_at_pins * quad_at_pins));
        return tone_dbm + 20.0 * $log10(amplitude / tone_pin_v);
    endfunction

endpackage
