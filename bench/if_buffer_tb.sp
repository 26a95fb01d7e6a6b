if_buffer testbench, gain, bandwidth and bias into the filter load

* ============================================================================
* if_buffer_tb.sp  IF buffer gain, bandwidth and bias
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/if_buffer.spice
.temp 27

.param supply = 1.80
.param common = 1.16

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vdd    vdd    0  {supply}
vbuf   vdd    vdd_buf  0
iref   0      ibias_pin  50u
rref   ibias_pin  ibias  50
xdiode ibias  ibias  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Drive from the load output resistance
* ----------------------------------------------------------------------------
* Each input is driven through 1.4 kohm of res_high_po, the output resistance
* of the load, so that the follower input capacitance is seen as in the core.

vin_p  src_p  0  dc {common}  ac 0.5
vin_n  src_n  0  dc {common}  ac 0.5  180
xrs_p  src_p  out_p  0  sky130_fd_pr__res_high_po  w=1.41  l=5.0
xrs_n  src_n  out_n  0  sky130_fd_pr__res_high_po  w=1.41  l=5.0

* ----------------------------------------------------------------------------
* Block and filter load
* ----------------------------------------------------------------------------

xdut   out_p  out_n  ibias  if_p  if_n  vdd_buf  0  if_buffer

xrl_p  if_p  0  0  sky130_fd_pr__res_high_po   w=1.41  l=42.18
xrl_n  if_n  0  0  sky130_fd_pr__res_high_po   w=1.41  l=42.18
xcl_p  if_p  0     sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2
xcl_n  if_n  0     sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2

.control
save out_p out_n if_p if_n vbuf#branch
op
let side_ua  = 1e6*i(vbuf)/2
let load_ua  = 1e6*v(if_p)/1e4
let sink_vds = min(v(if_p), v(if_n))
print v(out_p) v(if_p) v(if_n) sink_vds side_ua load_ua

ac dec 100 1e6 10e9
let gain    = (v(if_p)-v(if_n))/(v(out_p)-v(out_n))
let gain_db = db(gain)
meas ac gain_lf_db  find gain_db at=1e6
let corner_db = gain_lf_db - 3
meas ac f3db_hz     when gain_db=corner_db
let gain_lf = 10^(gain_lf_db/20)
print gain_lf f3db_hz
.endc
.end
