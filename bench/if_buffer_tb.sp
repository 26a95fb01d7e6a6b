IF buffer gain and bias in the mixer chain

* ============================================================================
* if_buffer_tb.sp  IF buffer gain, pole and output bias
* ============================================================================

* The LO sits at rest. Probe currents of no DC value, opposite in phase, drive
* out_p and out_n, so the buffer sees the load and quad as its source.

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

Iprobe_p 0 out_p dc 0 ac 1
Iprobe_n 0 out_n dc 0 ac 1 180

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
op
let if_cm_v = (v(if_p) + v(if_n))/2
let sink_vds_v = min(v(if_p), v(if_n))
let sink_headroom_v = sink_vds_v - max(@m.xbuf.xsink_p.msky130_fd_pr__nfet_01v8[vdsat], @m.xbuf.xsink_n.msky130_fd_pr__nfet_01v8[vdsat])
let sink_ma = 1e3*@m.xbuf.xsink_p.msky130_fd_pr__nfet_01v8[id]
let input_cm_v = (v(out_p) + v(out_n))/2
print if_cm_v
print sink_vds_v
print sink_headroom_v
print sink_ma
print input_cm_v

ac dec 20 1e6 20e9
let gain = mag((v(if_p) - v(if_n))/(v(out_p) - v(out_n)))
let buffer_gain = gain[0]
let corner = buffer_gain/sqrt(2)
meas ac pole_hz when gain=corner fall=1
let buffer_pole_mhz = pole_hz/1e6
print buffer_gain
print buffer_pole_mhz
.endc

.end
