// ============================================================================
// port_reset.sv  Trim port outputs known from reset on
// ============================================================================

`timescale 1ns / 1ps

module port_reset;

    localparam time HALF_PERIOD = 5ns;

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;
    logic       sdo;
    logic [5:0] g;
    logic [5:0] r;
    logic [3:0] cp;
    logic [3:0] cn;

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

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks;
    int failures;

    // Bit 20 is sdo, then g5 down to cn0
    function automatic string bit_name(input int index);
        if (index == 20)
            return "sdo";
        if (index >= 14)
            return $sformatf("g%0d", index - 14);
        if (index >= 8)
            return $sformatf("r%0d", index - 8);
        if (index >= 4)
            return $sformatf("cp%0d", index - 4);
        return $sformatf("cn%0d", index);
    endfunction

    task automatic check_known(input string when);
        logic [20:0] outputs;
        outputs = {sdo, g, r, cp, cn};
        for (int index = 20; index >= 0; index--) begin
            checks++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                failures++;
                $display("fail: %s, %s is %b", when, bit_name(index), outputs[index]);
            end
        end
    endtask

    task automatic clock(input logic data, input logic load);
        sdi = data;
        sle = load;
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #1ms;
        $fatal(1, "port_reset: no end after 1 ms of simulated time");
    end

    // Every input is undriven until rst_n falls at 1 ns. A level driven at
    // time 0 could reach the flops before their processes wait for it, and
    // would then reset nothing.
    initial begin
        #(1ns);
        rst_n = 1'b0;
        sclk  = 1'b0;
        sdi   = 1'b0;
        sle   = 1'b0;
        #(2ns);
        check_known("at power-up under reset");

        clock(1'b1, 1'b0);
        clock(1'b1, 1'b1);
        clock(1'b0, 1'b0);
        check_known("clocked under reset");

        rst_n = 1'b1;
        #(HALF_PERIOD);
        check_known("after release");

        for (int index = 0; index < 4; index++)
            clock(index[0], 1'b0);
        check_known("after four shift clocks");

        clock(1'b0, 1'b1);
        check_known("after a load clock");

        $display("checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule
