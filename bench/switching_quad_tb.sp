switching quad conversion with transconductor, gate DAC and load stand-ins
* ============================================================================
* switching_quad_tb.sp  Conversion gain, switching factor and headroom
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
* RF, -30 dBm at 2.410 GHz from 25 ohm per leg
* ----------------------------------------------------------------------------
VRFP    rfsp  0     sin(0  10m 2.41g)
VRFN    rfsn  0     sin(0 -10m 2.41g)
RRFP    rfsp  rf_p  25
RRFN    rfsn  rf_n  25

* ----------------------------------------------------------------------------
* LO, 2.400 GHz, +/-0.4 V per leg, 60 ps edges, 50 ohm per leg
* ----------------------------------------------------------------------------
VLOP    losp  0     pulse(-0.4  0.4 0 60p 60p 148.33p 416.67p)
VLON    losn  0     pulse( 0.4 -0.4 0 60p 60p 148.33p 416.67p)
RLOP    losp  lo_p  50
RLON    losn  lo_n  50

* ----------------------------------------------------------------------------
* Transconductor and quad
* ----------------------------------------------------------------------------
* The zero-volt sources only read the drain and output currents.
XGM     rf_p rf_n ibias dg_p dg_n vgq vbp vdd 0 transconductor
VIDP    dg_p  d_p   0
VIDN    dg_n  d_n   0
XQUAD   d_p d_n lo_p lo_n vg_p vg_n out_p out_n 0 switching_quad
VIOP    out_p lp    0
VION    out_n ln    0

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
XRLP    vdd   lp    0     sky130_fd_pr__res_high_po w=2 l=8.6
XRLN    vdd   ln    0     sky130_fd_pr__res_high_po w=2 l=8.6
XRTP    lp    0     0     sky130_fd_pr__res_high_po w=1 l=23.5
XRTN    ln    0     0     sky130_fd_pr__res_high_po w=1 l=23.5
XCLP    lp    0     sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCLN    ln    0     sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
.save v(out_p) v(out_n) v(rf_p) v(rf_n) v(d_p) v(xquad.g1) v(xquad.g2) i(vidp) i(vidn) i(viop) i(vion) v(vgq) v(vg_p)
.tran 1p 250n 0 10p

.control
run
rusage trantime
linearize
let n0    = 50000
let n1    = 249999
let t     = time[n0,n1]
let wif   = 2*pi*10e6
let wrf   = 2*pi*2.41e9
let vif   = (v(out_p) - v(out_n))[n0,n1]
let vrf   = (v(rf_p) - v(rf_n))[n0,n1]
let iif   = (i(viop) - i(vion))[n0,n1]
let ird   = (i(vidp) - i(vidn))[n0,n1]
let vif_a = 2*sqrt(mean(vif*cos(wif*t))^2 + mean(vif*sin(wif*t))^2)
let vrf_a = 2*sqrt(mean(vrf*cos(wrf*t))^2 + mean(vrf*sin(wrf*t))^2)
let iif_a = 2*sqrt(mean(iif*cos(wif*t))^2 + mean(iif*sin(wif*t))^2)
let ird_a = 2*sqrt(mean(ird*cos(wrf*t))^2 + mean(ird*sin(wrf*t))^2)
let gain_db = 20*log10(vif_a/vrf_a)
let switching_factor = iif_a/ird_a
let eta = switching_factor*pi/2
let gm_diff = ird_a/vrf_a

* on-switch headroom of XS1, at the LO peak and at the crossing
let vds1  = (v(out_p) - v(d_p))[n0,n1]
let vgs1  = (v(xquad.g1) - v(d_p))[n0,n1]
let vlod  = (v(xquad.g1) - v(xquad.g2))[n0,n1]
let vds_peak_min = vecmin(vds1)
let vgs_peak_max = vecmax(vgs1)
let vg1_peak     = vecmax(v(xquad.g1)[n0,n1])
let vlo_gate_pp  = vecmax(vlod) - vecmin(vlod)
let out_cm  = mean((v(out_p) + v(out_n))[n0,n1])/2
let d_mean  = mean(v(d_p)[n0,n1])
let vgq_dc  = mean(v(vgq)[n0,n1])
let vg_dc   = mean(v(vg_p)[n0,n1])
print gain_db vif_a vrf_a gm_diff switching_factor eta
print vds_peak_min vgs_peak_max vg1_peak vlo_gate_pp out_cm d_mean vgq_dc vg_dc
settype voltage vds1 vlod
meas tran vds_cross find vds1 when vlod=0 cross=last
.endc

.end
