* dobber-quad system bench
* ============================================================================
* system.sp  Port loads a word, then the mixer downconverts
* ============================================================================

* The port runs on Icarus through d_cosim and shifts the word in with the LO
* and RF off. Both start once the shadow register has loaded, and a -30 dBm
* tone at 2.410 GHz is read from 300 to 500 ns. The post checks that the DAC
* outputs and the bank bits at the core match the word before it gives a gain.
* The DAC taps saved below are those of the word in system_word.inc (g 50 is
* magnitude 18, r 20 is magnitude 11) and their neighbours.

.include ../circuit/dobber_quad.spice
.include lo_source.inc
.include baseband_input.inc
.include rf_source.inc
.include system_word.inc

.param vdd        = 1.8
.param tone_dbm   = -30
.param lo_start   = 230n
.param tone_start = 230n

* supply and bias reference
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ibias 0    ibias_src  50u
Rbias ibias_src ibias 50

* ----------------------------------------------------------------------------
* Trim port
* ----------------------------------------------------------------------------
* One threshold on the input bridge, because a band between in_low and
* in_high passes an unknown state that Icarus counts as a second edge.

Csclk  sclk  0 50f
Csdi   sdi   0 50f
Csle   sle   0 50f
Crst_n rst_n 0 50f

Atester [sclk sdi sle rst_n] [sclk_d sdi_d sle_d rst_n_d] tester_bridge
.model tester_bridge adc_bridge (in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)

Aport [sclk_d sdi_d sle_d rst_n_d]
+ [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d
+  cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d] port_logic
.model port_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/trim_port.vvp"] delay=150p)

Abits [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d
+  cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d]
+ [g5_o g4_o g3_o g2_o g1_o g0_o r5_o r4_o r3_o r2_o r1_o r0_o
+  cp3_o cp2_o cp1_o cp0_o cn3_o cn2_o cn1_o cn0_o sdo_o] bit_bridge
.model bit_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* port output drive, a small cell each
Rg5  g5_o  g5  1k
Rg4  g4_o  g4  1k
Rg3  g3_o  g3  1k
Rg2  g2_o  g2  1k
Rg1  g1_o  g1  1k
Rg0  g0_o  g0  1k
Rr5  r5_o  r5  1k
Rr4  r4_o  r4  1k
Rr3  r3_o  r3  1k
Rr2  r2_o  r2  1k
Rr1  r1_o  r1  1k
Rr0  r0_o  r0  1k
Rcp3 cp3_o cp3 1k
Rcp2 cp2_o cp2 1k
Rcp1 cp1_o cp1 1k
Rcp0 cp0_o cp0 1k
Rcn3 cn3_o cn3 1k
Rcn2 cn2_o cn2 1k
Rcn1 cn1_o cn1 1k
Rcn0 cn0_o cn0 1k
Rsdo sdo_o sdo 1k
Csdo sdo   0   50f

* ----------------------------------------------------------------------------
* Mixer
* ----------------------------------------------------------------------------

Xdut rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0
+    cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss dobber_quad
Xloadp if_p vss baseband_input
Xloadn if_n vss baseband_input

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.vgq) v(xdut.vgb) v(xdut.vrq) v(xdut.vg_p) v(xdut.vg_n) v(xdut.vr_p) v(xdut.vr_n)
+ v(xdut.xdac_g.m17) v(xdut.xdac_g.m18) v(xdut.xdac_g.m19)
+ v(xdut.xdac_r.m10) v(xdut.xdac_r.m11) v(xdut.xdac_r.m12)
+ v(cp3) v(cp2) v(cp1) v(cp0) v(cn3) v(cn2) v(cn1) v(cn0)
+ v(xdut.xcore.xload_botp3) v(xdut.xcore.xload_botp2) v(xdut.xcore.xload_botp1) v(xdut.xcore.xload_botp0)
+ v(xdut.xcore.xload_botn3) v(xdut.xcore.xload_botn2) v(xdut.xcore.xload_botn1) v(xdut.xcore.xload_botn0)
set wr_singlescale
set wr_vecnames
tran 10p 500n 0 30p
rusage trantime
linearize
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
let vg_p = v(xdut.vg_p)
let vg_n = v(xdut.vg_n)
let vr_p = v(xdut.vr_p)
let vr_n = v(xdut.vr_n)
let g_base = v(xdut.vgb)
let g_tap17 = v(xdut.xdac_g.m17)
let g_tap18 = v(xdut.xdac_g.m18)
let g_tap19 = v(xdut.xdac_g.m19)
let r_base = v(xdut.vrq)
let r_tap10 = v(xdut.xdac_r.m10)
let r_tap11 = v(xdut.xdac_r.m11)
let r_tap12 = v(xdut.xdac_r.m12)
let out_p = v(xdut.out_p)
let out_n = v(xdut.out_n)
wrdata system.txt vrf vif vg_p vg_n vr_p vr_n g_base g_tap17 g_tap18 g_tap19 r_base r_tap10 r_tap11 r_tap12 out_p out_n
+ v(cp3) v(cp2) v(cp1) v(cp0) v(cn3) v(cn2) v(cn1) v(cn0)
+ v(xdut.xcore.xload_botp3) v(xdut.xcore.xload_botp2) v(xdut.xcore.xload_botp1) v(xdut.xcore.xload_botp0)
+ v(xdut.xcore.xload_botn3) v(xdut.xcore.xload_botn2) v(xdut.xcore.xload_botn1) v(xdut.xcore.xload_botn0)
.endc
.end
