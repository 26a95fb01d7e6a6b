transconductor operating point with the quad and load stand-ins
* ============================================================================
* transconductor_tb.sp  Operating point of the transconductor
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/transconductor.spice
.include ../circuit/switching_quad.spice

.param vdd=1.8
.temp 27
.option klu

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDD     vdd   0     {vdd}
IBIAS   vdd   ibin  50u
RBIAS   ibin  ibias 50

* ----------------------------------------------------------------------------
* RF source, 25 ohm per leg, at rest
* ----------------------------------------------------------------------------
VRFP    rfsp  0     0
VRFN    rfsn  0     0
RRFP    rfsp  rf_p  25
RRFN    rfsn  rf_n  25

* ----------------------------------------------------------------------------
* Device under test and quad with the LO at rest
* ----------------------------------------------------------------------------
XGM     rf_p rf_n ibias d_p d_n vgq vbp vdd 0 transconductor
XQUAD   d_p d_n lo_p lo_n vg_p vg_n out_p out_n 0 switching_quad
RLOP    lo_p  0     50
RLON    lo_n  0     50

* ----------------------------------------------------------------------------
* Gate DAC stand-in
* ----------------------------------------------------------------------------
* Each string is a 40 uA pfet copy of vbp into 1 kohm above vgq, so the taps
* sit at the DAC mid code, 40 mV above vgq.
XDACP   tapp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=1 ad=1.86 as=1.86 pd=13.4 ps=13.4
XDACN   tapn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=1 ad=1.86 as=1.86 pd=13.4 ps=13.4
XSTRP   tapp  vgq   0     sky130_fd_pr__res_high_po w=1 l=2
XSTRN   tapn  vgq   0     sky130_fd_pr__res_high_po w=1 l=2
XOUTP   tapp  vg_p  0     sky130_fd_pr__res_high_po w=0.5 l=15
XOUTN   tapn  vg_n  0     sky130_fd_pr__res_high_po w=0.5 l=15
XBYPP   vg_p  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBYPN   vg_n  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Load stand-in
* ----------------------------------------------------------------------------
XRLP    vdd   out_p 0     sky130_fd_pr__res_high_po w=2 l=8.6
XRLN    vdd   out_n 0     sky130_fd_pr__res_high_po w=2 l=8.6
XRTP    out_p 0     0     sky130_fd_pr__res_high_po w=1 l=23.5
XRTN    out_n 0     0     sky130_fd_pr__res_high_po w=1 l=23.5
XCLP    out_p 0     sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCLN    out_n 0     sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
op
let i_tail   = @m.xgm.xmtail.msky130_fd_pr__nfet_01v8[id]
let i_m1     = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let i_m2     = @m.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
let gm_m1    = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_m2    = @m.xgm.xm2.msky130_fd_pr__nfet_01v8[gm]
let i_bleed  = @m.xgm.xmblp.msky130_fd_pr__pfet_01v8[id]
let i_vbp    = @m.xgm.xmpref.msky130_fd_pr__pfet_01v8[id]
let i_rep    = @m.xgm.xmrsrc.msky130_fd_pr__pfet_01v8[id]
let i_vgq    = @m.xgm.xmqrep.msky130_fd_pr__nfet_01v8[id]
let vds_m1   = v(d_p) - v(xgm.tail)
let vdsat_m1 = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vsd_bl   = v(vdd) - v(d_p)
let i_sw     = i_m1 - i_bleed
print i_tail i_m1 i_m2 gm_m1 gm_m2 i_bleed i_vbp i_rep i_vgq i_sw
print v(xgm.tail) v(d_p) v(d_n) vds_m1 vdsat_m1 vsd_bl v(vgq) v(vg_p) v(vg_n) v(xgm.vb) v(xgm.vrt) v(xgm.vdt) v(vbp) v(ibias) v(out_p) v(out_n)
let gm_over_id = gm_m1 / i_m1
let idd = -i(vdd)
print gm_over_id idd
.endc

.end
