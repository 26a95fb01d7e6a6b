switching quad under the LO in the mixer chain

* ============================================================================
* switching_quad_tb.sp  Quad switching factor and switch headroom
* ============================================================================

* A -30 dBm tone at 2.420 GHz gives a 20 MHz IF, so one IF period fills the
* 50 ns window after 50 ns of settling, on whole LO and RF periods.

.include baseband_input.inc
.include lo_source.inc
.include rf_source.inc
.include trim_code.inc

.param vdd       = 1.8
.param tone_dbm  = -30
.param tone_a_hz = 2.420e9

* ----------------------------------------------------------------------------
* Supply and bias reference
* ----------------------------------------------------------------------------

Vdd    vdd        0  {vdd}
Vss    vss        0  0
Ibias  0          ibias_src  50u
Rbias  ibias_src  ibias      50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

.include mixer_chain.inc

* ----------------------------------------------------------------------------
* Transient and record
* ----------------------------------------------------------------------------

.control
save v(vdd) v(d_p) v(d_n) v(out_p) v(out_n) v(vg_p) v(vg_n)
+ v(xquad.g1) v(xquad.g2) v(xquad.g3) v(xquad.g4)
+ @m.xquad.xs1.msky130_fd_pr__nfet_01v8[id] @m.xquad.xs2.msky130_fd_pr__nfet_01v8[id]
+ @m.xquad.xs3.msky130_fd_pr__nfet_01v8[id] @m.xquad.xs4.msky130_fd_pr__nfet_01v8[id]
+ @m.xgm.xm1.msky130_fd_pr__nfet_01v8[id] @m.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames

tran 10p 100n 0 20p
rusage trantime
linearize

let vds_s1 = v(out_p) - v(d_p)
let vds_s2 = v(out_n) - v(d_p)
let vds_s3 = v(out_p) - v(d_n)
let vds_s4 = v(out_n) - v(d_n)
let i_out  = @m.xquad.xs1.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xs3.msky130_fd_pr__nfet_01v8[id]
+          - @m.xquad.xs2.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xs4.msky130_fd_pr__nfet_01v8[id]
let i_pair = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[id] - @m.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
let gate_1 = v(xquad.g1)
let gate_2 = v(xquad.g2)
let gate_3 = v(xquad.g3)
let gate_4 = v(xquad.g4)
let supply = v(vdd)
let vg_cm  = (v(vg_p) + v(vg_n))/2
let out_cm = (v(out_p) + v(out_n))/2
wrdata switching_quad.txt vds_s1 vds_s2 vds_s3 vds_s4 i_out i_pair
+ gate_1 gate_2 gate_3 gate_4 supply vg_cm out_cm
.endc

.end
