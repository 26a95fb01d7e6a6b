// ============================================================================
// trim_port_cosim.sv  trim_port in one vector each way for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// The d_cosim Icarus shim maps the first digital node of each instance list
// to the most significant bit of the vector, so the bit orders below must
// match the node lists in the deck.
module trim_port_cosim (
    input  logic [3:0]  tester_in,   // sclk, sdi, sle, rst_n
    output logic [20:0] port_out     // g5..g0, r5..r0, cp3..cp0, cn3..cn0, sdo
);

    logic       sdo;
    logic [5:0] g;
    logic [5:0] r;
    logic [3:0] cp;
    logic [3:0] cn;

    trim_port port (
        .sclk  (tester_in[3]),
        .sdi   (tester_in[2]),
        .sle   (tester_in[1]),
        .rst_n (tester_in[0]),
        .sdo   (sdo),
        .g     (g),
        .r     (r),
        .cp    (cp),
        .cn    (cn)
    );

    assign port_out = {g, r, cp, cn, sdo};

endmodule
