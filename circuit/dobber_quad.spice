* ============================================================================
* dobber_quad.spice  Mixer core, trim DACs and IF buffer
* ============================================================================

.subckt dobber_quad rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0
+ r5 r4 r3 r2 r1 r0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss

Xcore  rf_p rf_n lo_p lo_n ibias vg_p vg_n vr_p vr_n cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+      out_p out_n vgq vrq vbp vdd vss mixer_core

* gate bias difference, 1.25 mV a step about tap 32. Its tree is twice the
* default width, so that a full-scale step settles in 100 ns at sf, -40 C.
Xdac_g g5 g4 g3 g2 g1 g0 vbp vgq vg_p vg_n vdd vss trim_dac wtree=8

* trim branch gate difference on its own reference, graded steps of about
* 7.6 mV at the mid code, so R_out moves about equally each way. Its taps
* sit near 1 V, where the tree pfets are weakly on at ss_cold, so its tree
* is twice as wide to settle within the system bench's wait. A wider tree
* settles faster when cold but slower at 1.62 V and 125 C.
Xdac_r r5 r4 r3 r2 r1 r0 vbp vrq vr_p vr_n vdd vss trim_dac lseg=6.3 grade=0.014 wtree=8

Xbuf   out_p out_n ibias if_p if_n vdd vss if_buffer

.ends dobber_quad
