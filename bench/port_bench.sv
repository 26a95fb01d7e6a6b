// ============================================================================
// port_bench.sv  Self-checking bench of the trim port and model
// ============================================================================

`timescale 1ns / 1ps

module port_bench;

    import dobber_quad_model::*;
    import code_search::*;

    localparam time         HALF_PERIOD  = 5ns;     // sclk at 100 MHz
    localparam logic [19:0] MID_CODE     = {6'd32, 6'd32, 4'd0, 4'd0};
    localparam int          RANDOM_WORDS = 32;
    localparam real         TOLERANCE_DB = 1e-6;

    // IIP2 floor of the specification, at each IMD2 frequency
    localparam real         IIP2_FLOOR_DBM = 40.0;

    // ------------------------------------------------------------------------
    // Port and model
    // ------------------------------------------------------------------------

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;
    logic       sdo;
    logic [5:0] g;
    logic [5:0] r;
    logic [3:0] cp;
    logic [3:0] cn;

    real imd2_5mhz_re, imd2_5mhz_im, imd2_35mhz_re, imd2_35mhz_im;
    real iip2_5mhz_dbm, iip2_35mhz_dbm;

    trim_port port (
        .sclk  (sclk),
        .sdi   (sdi),
        .sle   (sle),
        .rst_n (rst_n),
        .sdo   (sdo),
        .g     (g),
        .r     (r),
        .cp    (cp),
        .cn    (cn)
    );

    dobber_quad_rn model (
        .g              (g),
        .r              (r),
        .cp             (cp),
        .cn             (cn),
        .imd2_5mhz_re   (imd2_5mhz_re),
        .imd2_5mhz_im   (imd2_5mhz_im),
        .imd2_35mhz_re  (imd2_35mhz_re),
        .imd2_35mhz_im  (imd2_35mhz_im),
        .iip2_5mhz_dbm  (iip2_5mhz_dbm),
        .iip2_35mhz_dbm (iip2_35mhz_dbm)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int          checks;
    int          failures;
    logic [19:0] loaded_word;
    logic [19:0] shifted_word;

    function automatic string code_text(input logic [19:0] word);
        return $sformatf("g %0d r %0d cp %0d cn %0d", word[19:14], word[13:8], word[7:4], word[3:0]);
    endfunction

    function automatic logic [19:0] code_word(input int g_code, input int r_code, input int cp_code, input int cn_code);
        return {6'(g_code), 6'(r_code), 4'(cp_code), 4'(cn_code)};
    endfunction

    // What the port drives for a word: side and magnitude on g and r
    function automatic logic [19:0] pin_word(input logic [19:0] word);
        return {trim_map::pins(word[19:14]), trim_map::pins(word[13:8]), word[7:0]};
    endfunction

    function automatic real worse(input real first, input real second);
        return first < second ? first : second;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail: %s", what);
        end
    endtask

    // The port must give the pins of the loaded word, and the model must
    // give the IMD2 of exactly that code.
    task automatic check_code(input string when);
        logic [19:0] seen;
        real         re_5mhz, im_5mhz, re_35mhz, im_35mhz;
        seen = {g, r, cp, cn};
        check(seen === pin_word(loaded_word),
              $sformatf("%s, the port gives pins %b against %b for %s",
                        when, seen, pin_word(loaded_word), code_text(loaded_word)));
        imd2(IF_5MHZ, loaded_word[19:14], loaded_word[13:8], loaded_word[7:4], loaded_word[3:0], re_5mhz, im_5mhz);
        imd2(IF_35MHZ, loaded_word[19:14], loaded_word[13:8], loaded_word[7:4], loaded_word[3:0], re_35mhz, im_35mhz);
        check(imd2_5mhz_re == re_5mhz && imd2_5mhz_im == im_5mhz
              && imd2_35mhz_re == re_35mhz && imd2_35mhz_im == im_35mhz,
              $sformatf("%s, the model does not give the IMD2 of %s", when, code_text(loaded_word)));
    endtask

    // ------------------------------------------------------------------------
    // Tester
    // ------------------------------------------------------------------------

    // sdi and sle change on the falling sclk edge, half a period from the
    // rising edge that takes them.
    task automatic clock(input logic data, input logic load);
        sdi = data;
        sle = load;
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    // Before each edge sdo must give the next bit of the previous word,
    // and the code must not move while the word goes in.
    task automatic shift(input logic [19:0] word, input string what);
        for (int index = 19; index >= 0; index--) begin
            check(sdo === shifted_word[index],
                  $sformatf("%s, sdo gives %b for bit %0d of the previous word %s",
                            what, sdo, index, code_text(shifted_word)));
            clock(word[index], 1'b0);
            check_code($sformatf("%s, after shifting bit %0d", what, index));
        end
        shifted_word = word;
    endtask

    task automatic load(input string what);
        clock(1'b1, 1'b1);
        loaded_word = shifted_word;
        check_code($sformatf("%s, loaded", what));
        check(sdo === shifted_word[19], $sformatf("%s, the load moved the shift register", what));
    endtask

    task automatic write(input logic [19:0] word, input string what);
        shift(word, what);
        load(what);
    endtask

    // Known DAC pins of one code on g and another on r
    task automatic check_pins(input int g_code, input int r_code, input logic [5:0] g_pins, input logic [5:0] r_pins);
        write(code_word(g_code, r_code, 0, 0), $sformatf("end codes g %0d r %0d", g_code, r_code));
        check(g === g_pins && r === r_pins,
              $sformatf("g %0d and r %0d give pins %b and %b, not %b and %b", g_code, r_code, g, r, g_pins, r_pins));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    string coefficient_path;
    string skew_path;

    // Declared optimum code of the coefficient file, as a whole number in
    // its bank's range
    function automatic int declared(input string name, input int last);
        real value;
        value = file_value(coefficient_path, name);
        if (value != $rtoi(value) || value < 0 || value > last)
            $fatal(1, "port_bench: %s gives %s %g, not a code from 0 to %0d", coefficient_path, name, value, last);
        return $rtoi(value);
    endfunction

    // Known skew: name and value lines, # starts a comment
    task automatic read_skew(output real capacitance, output real conductance);
        int    channel;
        int    number;
        int    fields;
        string line;
        string name;
        string extra;
        real   value;
        real   load_ohm;
        real   load_change;
        bit    [2:0] found;

        channel = $fopen(skew_path, "r");
        if (channel == 0)
            $fatal(1, "port_bench: skew case %s is missing or unreadable", skew_path);
        number = 0;
        found  = 3'b000;
        while ($fgets(line, channel) > 0) begin
            number++;
            if ($sscanf(line, "%s", name) <= 0 || name.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2 || !(value - value == 0.0))
                $fatal(1, "port_bench: %s line %0d is not a name and a number", skew_path, number);
            if (name == "capacitance_f") begin
                capacitance = value;
                found[0] = 1'b1;
            end else if (name == "load_ohm") begin
                load_ohm = value;
                found[1] = 1'b1;
            end else if (name == "load_change") begin
                load_change = value;
                found[2] = 1'b1;
            end else
                $fatal(1, "port_bench: %s line %0d gives an unknown %s", skew_path, number, name);
        end
        $fclose(channel);
        if (found != 3'b111)
            $fatal(1, "port_bench: %s lacks one of capacitance_f, load_ohm and load_change", skew_path);
        if (load_ohm <= 0.0 || load_change <= -1.0)
            $fatal(1, "port_bench: %s gives a load of %g ohm changed by %g", skew_path, load_ohm, load_change);
        conductance = 1.0 / (load_ohm * (1.0 + load_change)) - 1.0 / load_ohm;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic [19:0] word;
    int          seed;
    int          optimum_g, optimum_r, optimum_cp, optimum_cn;
    int          optimum_g_step, optimum_r_step;

    // g and r steps and the signed c code, as the search gives them
    int          found_g, found_r, found_c;
    int          held_g, held_r, held_c;
    real         score;
    real         search_iip2_dbm, optimum_iip2_dbm;
    real         skew_capacitance, skew_conductance;
    real         skew_iip2_dbm, skew_no_c_iip2_dbm;
    logic [19:0] neighbours [$];

    initial begin
        #1ms;
        $fatal(1, "port_bench: no end after 1 ms of simulated time");
    end

    initial begin

        // --------------------------------------------------------------------
        // Coefficients
        // --------------------------------------------------------------------

        if (!$value$plusargs("coefficients=%s", coefficient_path))
            $fatal(1, "port_bench: no coefficient file given (+coefficients=PATH)");
        if (!$value$plusargs("skew=%s", skew_path))
            $fatal(1, "port_bench: no skew case given (+skew=PATH)");

        // --------------------------------------------------------------------
        // Reset to the mid code
        // --------------------------------------------------------------------

        sclk  = 1'b0;
        sdi   = 1'b0;
        sle   = 1'b0;
        rst_n = 1'b1;

        // The model loads after time 0, when its evaluation already waits
        #(1ns);
        model.load(coefficient_path);
        optimum_g  = declared("optimum_g", G_LAST);
        optimum_r  = declared("optimum_r", R_LAST);
        optimum_cp = declared("optimum_cp", C_LAST);
        optimum_cn = declared("optimum_cn", C_LAST);

        #(1ns) rst_n = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;
        loaded_word  = MID_CODE;
        shifted_word = MID_CODE;
        #(HALF_PERIOD);
        check_code("after reset");

        // --------------------------------------------------------------------
        // Words at 100 MHz
        // --------------------------------------------------------------------

        for (int index = 0; index < 20; index++)
            write(20'b1 << index, $sformatf("walking one at bit %0d", index));
        for (int index = 0; index < 20; index++)
            write(~(20'b1 << index), $sformatf("walking zero at bit %0d", index));
        write(20'hfffff, "all ones");
        write(20'h00000, "all zeros");
        seed = 1;
        for (int index = 0; index < RANDOM_WORDS; index++) begin
            word = $random(seed);
            write(word, $sformatf("random word %0d", index));
        end

        // --------------------------------------------------------------------
        // Shift with no load, repeated loads, reset
        // --------------------------------------------------------------------

        shift(code_word(5, 58, 9, 2), "word left unloaded");
        write(code_word(60, 3, 1, 14), "word after an unloaded one");
        for (int index = 0; index < 3; index++)
            load($sformatf("repeated load %0d", index));

        shift(code_word(17, 44, 12, 6), "word cut by reset");
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #(1ns);
        loaded_word  = MID_CODE;
        shifted_word = MID_CODE;
        check_code("under reset between edges");
        check(sdo === MID_CODE[19], "under reset between edges, sdo is not the mid code's first bit");
        #(HALF_PERIOD) rst_n = 1'b1;
        #(HALF_PERIOD);
        write(code_word(33, 31, 0, 15), "first word after reset");

        // --------------------------------------------------------------------
        // DAC pins at the ends and the middle
        // --------------------------------------------------------------------

        // Pins are side and magnitude, so 31 and 32 both give magnitude 0
        check_pins(0, 63, 6'd31, 6'd63);
        check_pins(31, 32, 6'd0, 6'd32);
        check_pins(32, 31, 6'd32, 6'd0);
        check_pins(63, 0, 6'd63, 6'd31);

        // --------------------------------------------------------------------
        // Declared optimum against the search
        // --------------------------------------------------------------------

        prepare();
        search(-STEP_LAST, STEP_LAST, -C_LAST, C_LAST, -STEP_LAST, STEP_LAST, score, found_g, found_r, found_c);
        check(trim_map::code(found_g) == optimum_g && trim_map::code(found_r) == optimum_r
              && bank_code_p(found_c) == optimum_cp && bank_code_n(found_c) == optimum_cn,
              $sformatf("the search finds %s against the declared optimum %s",
                        code_text(code_word(trim_map::code(found_g), trim_map::code(found_r),
                                            bank_code_p(found_c), bank_code_n(found_c))),
                        code_text(code_word(optimum_g, optimum_r, optimum_cp, optimum_cn))));
        search_iip2_dbm = input_dbm + 10.0 * $log10(input_v * input_v / score);

        write(code_word(optimum_g, optimum_r, optimum_cp, optimum_cn), "declared optimum");
        optimum_iip2_dbm = worse(iip2_5mhz_dbm, iip2_35mhz_dbm);
        check(optimum_iip2_dbm - search_iip2_dbm < TOLERANCE_DB && search_iip2_dbm - optimum_iip2_dbm < TOLERANCE_DB,
              $sformatf("the model gives %.6f dBm at the declared optimum, the search %.6f dBm",
                        optimum_iip2_dbm, search_iip2_dbm));

        // Each code one DAC step away, through the port, must be worse. Codes
        // 31 and 32 are the same step, so g and r step through the map.
        optimum_g_step = trim_map::signed_step(optimum_g);
        optimum_r_step = trim_map::signed_step(optimum_r);
        if (optimum_g_step > -STEP_LAST)
            neighbours.push_back(code_word(trim_map::code(optimum_g_step - 1), optimum_r, optimum_cp, optimum_cn));
        if (optimum_g_step < STEP_LAST)
            neighbours.push_back(code_word(trim_map::code(optimum_g_step + 1), optimum_r, optimum_cp, optimum_cn));
        if (optimum_r_step > -STEP_LAST)
            neighbours.push_back(code_word(optimum_g, trim_map::code(optimum_r_step - 1), optimum_cp, optimum_cn));
        if (optimum_r_step < STEP_LAST)
            neighbours.push_back(code_word(optimum_g, trim_map::code(optimum_r_step + 1), optimum_cp, optimum_cn));
        if (optimum_cp > 0)     neighbours.push_back(code_word(optimum_g, optimum_r, optimum_cp - 1, optimum_cn));
        if (optimum_cp < C_LAST) neighbours.push_back(code_word(optimum_g, optimum_r, optimum_cp + 1, optimum_cn));
        if (optimum_cn > 0)     neighbours.push_back(code_word(optimum_g, optimum_r, optimum_cp, optimum_cn - 1));
        if (optimum_cn < C_LAST) neighbours.push_back(code_word(optimum_g, optimum_r, optimum_cp, optimum_cn + 1));
        foreach (neighbours[index]) begin
            write(neighbours[index], $sformatf("neighbour %s", code_text(neighbours[index])));
            check(worse(iip2_5mhz_dbm, iip2_35mhz_dbm) < optimum_iip2_dbm,
                  $sformatf("neighbour %s gives %.4f dBm, not below the optimum's %.4f dBm",
                            code_text(neighbours[index]), worse(iip2_5mhz_dbm, iip2_35mhz_dbm), optimum_iip2_dbm));
        end

        // --------------------------------------------------------------------
        // Known skew on out_p
        // --------------------------------------------------------------------

        // The test coefficients carry about 14 uA of common-mode IMD2
        // current, several times the mixer's own, so that the skew takes
        // IIP2 below the floor when c is held and the other trims cannot
        // bring it back.

        read_skew(skew_capacitance, skew_conductance);
        model.add_to_out_p(skew_capacitance, skew_conductance);
        prepare();
        search(-STEP_LAST, STEP_LAST, -C_LAST, C_LAST, -STEP_LAST, STEP_LAST, score, found_g, found_r, found_c);
        search(-STEP_LAST, STEP_LAST, 0, 0, -STEP_LAST, STEP_LAST, score, held_g, held_r, held_c);

        write(code_word(trim_map::code(found_g), trim_map::code(found_r), bank_code_p(found_c), bank_code_n(found_c)),
              "skew, all three trims");
        skew_iip2_dbm = worse(iip2_5mhz_dbm, iip2_35mhz_dbm);
        check(iip2_5mhz_dbm >= IIP2_FLOOR_DBM && iip2_35mhz_dbm >= IIP2_FLOOR_DBM,
              $sformatf("skew with all three trims gives %.2f dBm at 5 MHz and %.2f dBm at 35 MHz",
                        iip2_5mhz_dbm, iip2_35mhz_dbm));

        write(code_word(trim_map::code(held_g), trim_map::code(held_r), 0, 0), "skew, c held at zero");
        skew_no_c_iip2_dbm = worse(iip2_5mhz_dbm, iip2_35mhz_dbm);
        check(skew_no_c_iip2_dbm < IIP2_FLOOR_DBM,
              $sformatf("skew with c held at zero still gives %.2f dBm at 5 MHz and %.2f dBm at 35 MHz",
                        iip2_5mhz_dbm, iip2_35mhz_dbm));

        // --------------------------------------------------------------------
        // Result
        // --------------------------------------------------------------------

        $display("figure optimum_iip2_dbm %.4f", optimum_iip2_dbm);
        $display("figure skew_iip2_dbm %.4f", skew_iip2_dbm);
        $display("figure skew_no_c_iip2_dbm %.4f", skew_no_c_iip2_dbm);
        $display("checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule
