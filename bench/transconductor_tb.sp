transconductor operating point in the mixer chain

* ============================================================================
* transconductor_tb.sp  Transconductor bias and headroom
* ============================================================================

* The RF and LO sources sit at rest, so both switches of each pair share
* their side's current.

.include baseband_input.inc
.include lo_source.inc
.include rf_source.inc
.include trim_code.inc

.param vdd = 1.8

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
* Figures
* ----------------------------------------------------------------------------

.control
op

let vds_m1    = v(d_p) - v(tail)
let vds_m2    = v(d_n) - v(tail)
let margin_m1 = vds_m1 - @m.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m2 = vds_m2 - @m.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let pair_headroom_v = min(margin_m1, margin_m2)
let gm_ms     = 1e3*min(@m.xgm.xm1.msky130_fd_pr__nfet_01v8[gm], @m.xgm.xm2.msky130_fd_pr__nfet_01v8[gm])
let pair_ma   = 1e3*@m.xgm.xm1.msky130_fd_pr__nfet_01v8[id]

let tail_v    = v(tail)
let tail_headroom_v = tail_v - @m.xgm.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_ma   = 1e3*@m.xgm.xmtail.msky130_fd_pr__nfet_01v8[id]

let drain_low_v  = min(v(d_p), v(d_n))
let drain_high_v = max(v(d_p), v(d_n))
let bleed_vsd_v  = v(vdd) - drain_high_v
let bleed_ma  = 1e3*@m.xgm.xmblp.msky130_fd_pr__pfet_01v8[id]

let vbp_v     = v(vbp)
let vb_v      = v(xgm.vb)
let vgq_v     = v(vgq)

print pair_headroom_v
print gm_ms
print pair_ma
print tail_v
print tail_headroom_v
print tail_ma
print drain_low_v
print drain_high_v
print bleed_vsd_v
print bleed_ma
print vbp_v
print vb_v
print vgq_v
.endc

.end
