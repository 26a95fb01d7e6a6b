trim DAC steps and settling in the mixer chain

* ============================================================================
* trim_dac_tb.sp  Trim DAC steps, monotonicity and settling
* ============================================================================

* Both DACs take the same code from six bit sources, each through 1 kohm as
* from the port. The DC sweep sets the sources' DC values and the transient
* runs their 0 to 63 step at 20 ns. LO and RF are off.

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

Vb5   b5  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
Vb4   b4  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
Vb3   b3  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
Vb2   b2  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
Vb1   b1  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
Vb0   b0  0  dc 0  pwl(0 0 20n 0 20.1n {vdd})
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
let gate    = vector(64)
let trim    = vector(64)
let source  = vector(64)
let supply  = vector(2)
let code    = 0

* 64-code DC sweep
op
let supply[0] = v(vdd)
destroy
while code < 64
  alter vb0 dc = supply[0]*(code - 2*floor(code/2))
  alter vb1 dc = supply[0]*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply[0]*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply[0]*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = supply[0]*(floor(code/16) - 2*floor(code/32))
  alter vb5 dc = supply[0]*floor(code/32)
  op
  let gate[code] = v(vg_p) - v(vg_n)
  let trim[code] = v(vr_p) - v(vr_n)
  let margin_g = v(vdd) - v(xdac_g.top) - abs(@m.xdac_g.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_r = v(vdd) - v(xdac_r.top) - abs(@m.xdac_r.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])
  let source[code] = min(margin_g, margin_r)
  destroy
  let code = code + 1
end

let gate_step_mv      = 1e3*(gate[63] - gate[0])/63
let gate_least_step_mv = 1e3*vecmin(gate[1,63] - gate[0,62])
let gate_mid_mv       = 1e3*gate[32]
let trim_step_mv      = 1e3*(trim[63] - trim[0])/63
let trim_least_step_mv = 1e3*vecmin(trim[1,63] - trim[0,62])
let trim_mid_mv       = 1e3*trim[32]
let source_headroom_v = vecmin(source)
print gate_step_mv
print gate_least_step_mv
print gate_mid_mv
print trim_step_mv
print trim_least_step_mv
print trim_mid_mv
print source_headroom_v

* 0 to 63 step, settling of each output difference to half a mean step. A
* difference still outside at the end of the run reads as 400 ns.
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
tran 100p 420n
let gate_error = abs(v(vg_p) - v(vg_n) - gate[63])
let trim_error = abs(v(vr_p) - v(vr_n) - trim[63])
let gate_half  = (gate[63] - gate[0])/126
let trim_half  = (trim[63] - trim[0])/126
meas tran gate_error_end_v find gate_error at=420n
meas tran trim_error_end_v find trim_error at=420n
meas tran gate_last_s when gate_error=gate_half cross=last from=20n
meas tran trim_last_s when trim_error=trim_half cross=last from=20n
if gate_error_end_v < gate_half
  let gate_settle_ns = 1e9*(gate_last_s - 20n)
else
  let gate_settle_ns = 400
end
if trim_error_end_v < trim_half
  let trim_settle_ns = 1e9*(trim_last_s - 20n)
else
  let trim_settle_ns = 400
end
print gate_settle_ns
print trim_settle_ns
.endc

.end
