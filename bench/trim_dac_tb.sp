trim DAC steps and settling in the mixer chain

* ============================================================================
* trim_dac_tb.sp  Trim DAC steps, monotonicity and settling
* ============================================================================

* Both DACs take the same code from six bit sources, each through 1 kohm as
* from the port. The sources carry the DAC pins of an offset-binary code as
* the trim port maps it (trim_map.inc). The DC sweep reads each code at time
* zero, and each transient steps the pins from code_from to code_to at
* 20 ns. LO and RF are off.

.include trim_map.inc
.include baseband_input.inc
.include lo_source.inc
.include rf_source.inc

.param vdd       = 1.8
.param lo_amp    = 0
.param tone_a_on = 0

* ----------------------------------------------------------------------------
* Supply and bias reference
* ----------------------------------------------------------------------------

Vdd    vdd        0  {vdd}
Vss    vss        0  0
Ibias  0          ibias_src  50u
Rbias  ibias_src  ibias      50

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------

.param code_from = 0
.param code_to   = 63
.param pins_from = {trim_pins(code_from)}
.param pins_to   = {trim_pins(code_to)}
.param b5_from   = {vdd*(floor(pins_from/32) - 2*floor(pins_from/64))}
.param b4_from   = {vdd*(floor(pins_from/16) - 2*floor(pins_from/32))}
.param b3_from   = {vdd*(floor(pins_from/8)  - 2*floor(pins_from/16))}
.param b2_from   = {vdd*(floor(pins_from/4)  - 2*floor(pins_from/8))}
.param b1_from   = {vdd*(floor(pins_from/2)  - 2*floor(pins_from/4))}
.param b0_from   = {vdd*(pins_from           - 2*floor(pins_from/2))}
.param b5_to     = {vdd*(floor(pins_to/32)   - 2*floor(pins_to/64))}
.param b4_to     = {vdd*(floor(pins_to/16)   - 2*floor(pins_to/32))}
.param b3_to     = {vdd*(floor(pins_to/8)    - 2*floor(pins_to/16))}
.param b2_to     = {vdd*(floor(pins_to/4)    - 2*floor(pins_to/8))}
.param b1_to     = {vdd*(floor(pins_to/2)    - 2*floor(pins_to/4))}
.param b0_to     = {vdd*(pins_to             - 2*floor(pins_to/2))}

Vb5   b5  0  dc {b5_from}  pwl(0 {b5_from} 20n {b5_from} 20.1n {b5_to})
Vb4   b4  0  dc {b4_from}  pwl(0 {b4_from} 20n {b4_from} 20.1n {b4_to})
Vb3   b3  0  dc {b3_from}  pwl(0 {b3_from} 20n {b3_from} 20.1n {b3_to})
Vb2   b2  0  dc {b2_from}  pwl(0 {b2_from} 20n {b2_from} 20.1n {b2_to})
Vb1   b1  0  dc {b1_from}  pwl(0 {b1_from} 20n {b1_from} 20.1n {b1_to})
Vb0   b0  0  dc {b0_from}  pwl(0 {b0_from} 20n {b0_from} 20.1n {b0_to})
Rg5   b5  g5   1k
Rg4   b4  g4   1k
Rg3   b3  g3   1k
Rg2   b2  g2   1k
Rg1   b1  g1   1k
Rg0   b0  g0   1k
Rr5   b5  r5   1k
Rr4   b4  r4   1k
Rr3   b3  r3   1k
Rr2   b2  r2   1k
Rr1   b1  r1   1k
Rr0   b0  r0   1k
Rcp3  vss cp3  1k
Rcp2  vss cp2  1k
Rcp1  vss cp1  1k
Rcp0  vss cp0  1k
Rcn3  vss cn3  1k
Rcn2  vss cn2  1k
Rcn1  vss cn1  1k
Rcn0  vss cn0  1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

.include mixer_chain.inc

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
let gate          = vector(64)
let trim          = vector(64)
let gate_source   = vector(64)
let trim_source   = vector(64)
let gate_base     = vector(2)
let settle        = vector(4)
let code          = 0

* 64-code DC sweep, each code's pins from the sources at time zero
op
let gate_base[0] = v(vgb) - v(vgq)
destroy
while code < 64
  alterparam code_from = $&code
  reset
  op
  let gate[code] = v(vg_p) - v(vg_n)
  let trim[code] = v(vr_p) - v(vr_n)
  let gate_source[code] = v(vdd) - v(xdac_g.top) - abs(@m.xdac_g.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])
  let trim_source[code] = v(vdd) - v(xdac_r.top) - abs(@m.xdac_r.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])
  destroy
  let code = code + 1
end

* The 31 to 32 step is zero by design, so the least step is zero at best.
let gate_step_mv           = 1e3*(gate[63] - gate[0])/62
let gate_least_step_mv     = 1e3*vecmin(gate[1,63] - gate[0,62])
let gate_zero_split_uv     = 1e6*(gate[32] - gate[31])
let gate_base_mv           = 1e3*gate_base[0]
let trim_step_mv           = 1e3*(trim[63] - trim[0])/62
let trim_least_step_mv     = 1e3*vecmin(trim[1,63] - trim[0,62])
let trim_zero_split_uv     = 1e6*(trim[32] - trim[31])
let gate_source_headroom_v = vecmin(gate_source)
let trim_source_headroom_v = vecmin(trim_source)
print gate_step_mv
print gate_least_step_mv
print gate_zero_split_uv
print gate_base_mv
print trim_step_mv
print trim_least_step_mv
print trim_zero_split_uv
print gate_source_headroom_v
print trim_source_headroom_v

* Full-scale steps both ways, each output difference to half its mean code
* step (the span over 63 codes). A settling time is the first sample after
* which the difference stays inside, and one still outside at the end of
* the run reads as 400 ns.
let gate_half = abs(gate[63] - gate[0])/126
let trim_half = abs(trim[63] - trim[0])/126

alterparam code_from = 0
alterparam code_to   = 63
reset
tran 100p 420n
let points  = length(time)
let index   = vector(points)
let gate_out = vecmax(index*(abs(v(vg_p) - v(vg_n) - gate[63]) gt gate_half))
let trim_out = vecmax(index*(abs(v(vr_p) - v(vr_n) - trim[63]) gt trim_half))
let settle[0] = 400
let settle[1] = 400
if gate_out < points - 1
  let settle[0] = 1e9*(time[gate_out + 1] - 20n)
end
if trim_out < points - 1
  let settle[1] = 1e9*(time[trim_out + 1] - 20n)
end
destroy

alterparam code_from = 63
alterparam code_to   = 0
reset
tran 100p 420n
let points  = length(time)
let index   = vector(points)
let gate_out = vecmax(index*(abs(v(vg_p) - v(vg_n) - gate[0]) gt gate_half))
let trim_out = vecmax(index*(abs(v(vr_p) - v(vr_n) - trim[0]) gt trim_half))
let settle[2] = 400
let settle[3] = 400
if gate_out < points - 1
  let settle[2] = 1e9*(time[gate_out + 1] - 20n)
end
if trim_out < points - 1
  let settle[3] = 1e9*(time[trim_out + 1] - 20n)
end

let gate_settle_up_ns   = settle[0]
let gate_settle_down_ns = settle[2]
let trim_settle_up_ns   = settle[1]
let trim_settle_down_ns = settle[3]
let gate_settle_ns      = max(settle[0], settle[2])
let trim_settle_ns      = max(settle[1], settle[3])
print gate_settle_up_ns
print gate_settle_down_ns
print trim_settle_up_ns
print trim_settle_down_ns
print gate_settle_ns
print trim_settle_ns
.endc

.end
