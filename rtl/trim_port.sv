// ============================================================================
// trim_port.sv  Serial trim port with shadow register
// ============================================================================

module trim_port (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic [5:0] g,
    output logic [5:0] r,
    output logic [3:0] cp,
    output logic [3:0] cn
);

    // Frame order g5 first, cn0 last
    localparam logic [19:0] MID_CODE = {6'd32, 6'd32, 4'd0, 4'd0};

    logic [19:0] shift_q;
    logic [19:0] shadow_q;

    // ------------------------------------------------------------------------
    // Shift register
    // ------------------------------------------------------------------------

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift_q <= MID_CODE;
        else if (!sle)
            shift_q <= {shift_q[18:0], sdi};
    end

    assign sdo = shift_q[19];

    // ------------------------------------------------------------------------
    // Shadow register
    // ------------------------------------------------------------------------

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shadow_q <= MID_CODE;
        else if (sle)
            shadow_q <= shift_q;
    end

    // ------------------------------------------------------------------------
    // DAC pins
    // ------------------------------------------------------------------------

    // The registers hold the offset-binary word, and g and r leave as the
    // DACs' side and magnitude.
    assign g        = trim_map::pins(shadow_q[19:14]);
    assign r        = trim_map::pins(shadow_q[13:8]);
    assign {cp, cn} = shadow_q[7:0];

endmodule
