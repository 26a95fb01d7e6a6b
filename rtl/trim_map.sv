// ============================================================================
// trim_map.sv  Offset-binary trim code to DAC side and magnitude
// ============================================================================

package trim_map;

    // Codes 32 to 63 raise the p output by code - 32 steps and codes 31 to
    // 0 raise the n output by 31 - code steps, so 31 and 32 both give zero.
    function automatic logic side(input logic [5:0] code);
        return code[5];
    endfunction

    function automatic logic [4:0] magnitude(input logic [5:0] code);
        return code[5] ? code[4:0] : ~code[4:0];
    endfunction

    // DAC pins: side on bit 5, magnitude below it
    function automatic logic [5:0] pins(input logic [5:0] code);
        return {side(code), magnitude(code)};
    endfunction

    // Output difference p - n in DAC steps, -31 to +31
    function automatic int signed_step(input logic [5:0] code);
        return code[5] ? int'(magnitude(code)) : -int'(magnitude(code));
    endfunction

    // Code of a signed step, the mid code 32 for zero
    function automatic logic [5:0] code(input int step);
        return step < 0 ? 6'(31 + step) : 6'(32 + step);
    endfunction

endpackage
