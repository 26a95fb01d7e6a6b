* dobber-quad conversion bench
* ============================================================================
* conversion.sp  Conversion gain, IIP3 phase pair, supply current, string source
* ============================================================================

* The second run inverts the 2.410 GHz tone, so the post can cancel the
* second-order products that share the IM3 bins. An operating point before
* the transients records the load DAC string source's saturation margin.

.include ../circuit/dobber_quad.spice
.include lo_source.inc
.include baseband_input.inc
.include trim_code.inc
.include rf_source.inc

.param vdd       = 1.8
.param tone_dbm  = -30
.param tone_b_on = 1

* supply and bias reference
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ibias 0    ibias_src  50u
Rbias ibias_src ibias 50

* device under test and its baseband load
Xdut rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0
+    cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss dobber_quad
Xloadp if_p vss baseband_input
Xloadn if_n vss baseband_input

.control
* load DAC string source at the operating point
op
let string_source_v = v(vdd) - v(xdut.xdac_r.top) - abs(@m.xdut.xdac_r.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])
print string_source_v > conversion_op.txt

save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n)
set wr_singlescale
set wr_vecnames

foreach phase 0 180
  alterparam tone_a_deg = $phase
  reset
  tran 10p 250n 0 30p
  rusage trantime
  meas tran idd avg i(vdd) from=50n to=250n
  let idd_ma = -idd*1e3
  print idd_ma
  linearize v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n)
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  let vds_s1 = v(xdut.out_p) - v(xdut.xcore.d_p)
  let vds_s2 = v(xdut.out_n) - v(xdut.xcore.d_p)
  let vds_s3 = v(xdut.out_p) - v(xdut.xcore.d_n)
  let vds_s4 = v(xdut.out_n) - v(xdut.xcore.d_n)
  wrdata conversion_{$phase}.txt vrf vif vds_s1 vds_s2 vds_s3 vds_s4
end
.endc
.end
