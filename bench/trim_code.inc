* ============================================================================
* trim_code.inc  Trim code on the bit inputs, from parameters
* ============================================================================

.param gcode  = 32
.param rcode  = 32
.param cpcode = 0
.param cncode = 0

* each bit at a logic level through 100 ohm
Vg5 g5_src 0 {vdd*(floor(gcode/32)-2*floor(gcode/64))}
Rg5 g5_src g5 100
Vg4 g4_src 0 {vdd*(floor(gcode/16)-2*floor(gcode/32))}
Rg4 g4_src g4 100
Vg3 g3_src 0 {vdd*(floor(gcode/8)-2*floor(gcode/16))}
Rg3 g3_src g3 100
Vg2 g2_src 0 {vdd*(floor(gcode/4)-2*floor(gcode/8))}
Rg2 g2_src g2 100
Vg1 g1_src 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Rg1 g1_src g1 100
Vg0 g0_src 0 {vdd*(floor(gcode/1)-2*floor(gcode/2))}
Rg0 g0_src g0 100
Vr5 r5_src 0 {vdd*(floor(rcode/32)-2*floor(rcode/64))}
Rr5 r5_src r5 100
Vr4 r4_src 0 {vdd*(floor(rcode/16)-2*floor(rcode/32))}
Rr4 r4_src r4 100
Vr3 r3_src 0 {vdd*(floor(rcode/8)-2*floor(rcode/16))}
Rr3 r3_src r3 100
Vr2 r2_src 0 {vdd*(floor(rcode/4)-2*floor(rcode/8))}
Rr2 r2_src r2 100
Vr1 r1_src 0 {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Rr1 r1_src r1 100
Vr0 r0_src 0 {vdd*(floor(rcode/1)-2*floor(rcode/2))}
Rr0 r0_src r0 100
Vcp3 cp3_src 0 {vdd*(floor(cpcode/8)-2*floor(cpcode/16))}
Rcp3 cp3_src cp3 100
Vcp2 cp2_src 0 {vdd*(floor(cpcode/4)-2*floor(cpcode/8))}
Rcp2 cp2_src cp2 100
Vcp1 cp1_src 0 {vdd*(floor(cpcode/2)-2*floor(cpcode/4))}
Rcp1 cp1_src cp1 100
Vcp0 cp0_src 0 {vdd*(floor(cpcode/1)-2*floor(cpcode/2))}
Rcp0 cp0_src cp0 100
Vcn3 cn3_src 0 {vdd*(floor(cncode/8)-2*floor(cncode/16))}
Rcn3 cn3_src cn3 100
Vcn2 cn2_src 0 {vdd*(floor(cncode/4)-2*floor(cncode/8))}
Rcn2 cn2_src cn2 100
Vcn1 cn1_src 0 {vdd*(floor(cncode/2)-2*floor(cncode/4))}
Rcn1 cn1_src cn1 100
Vcn0 cn0_src 0 {vdd*(floor(cncode/1)-2*floor(cncode/2))}
Rcn0 cn0_src cn0 100
