* ============================================================================
* dobber_quad.spice  Mixer core, trim DACs and IF buffer
* ============================================================================

.subckt dobber_quad rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0
+ r5 r4 r3 r2 r1 r0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss

Xcore  rf_p rf_n lo_p lo_n ibias vg_p vg_n vr_p vr_n cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+      out_p out_n vgq vrq vbp vdd vss mixer_core

* ----------------------------------------------------------------------------
* Gate DAC
* ----------------------------------------------------------------------------
* Its base stands 32 steps above vgq, so that at the mid code the quad gates
* sit where the offset-binary DAC held them. Its tree is twice the first
* width, so that a full-scale step settles in 100 ns at sf, -40 C.
XRgb   vgb vgq sky130_fd_pr__res_generic_po w=2 l=43.04 $ 64 units of the DAC string, 40 mV at its current
Xdac_g g5 g4 g3 g2 g1 g0 vbp vgb vg_p vg_n vdd vss trim_dac wtree=8

* ----------------------------------------------------------------------------
* Load DAC
* ----------------------------------------------------------------------------
* Each magnitude step is two graded units, so R_out moves about equally for
* each step. Its taps sit near 1 V, where the tree pfets are weakly on at
* ss_cold, so its tree is twice as wide to settle within the system bench's
* wait. A wider tree settles faster when cold but slower at 1.62 V and 125 C.
Xdac_r r5 r4 r3 r2 r1 r0 vbp vrq vr_p vr_n vdd vss trim_dac lseg=6.3 grade=0.014 wtree=8

Xbuf   out_p out_n ibias if_p if_n vdd vss if_buffer

* ----------------------------------------------------------------------------
* Wiring outside the core
* ----------------------------------------------------------------------------
* Estimates for metal 2 at about 0.1 fF/um with its neighbours. The core is
* 87 x 189 um, the DACs and the buffer are placed along its long side, and
* each route runs about half the core's height.
Cwop   out_p  vss  10f $ core to buffer, 100 um
Cwon   out_n  vss  10f $ as out_p
Cwvbp  vbp    vss  20f $ core to both string sources, 200 um
Cwvgq  vgq    vss  10f $ core to the gate DAC base resistor, 100 um
Cwvrq  vrq    vss  10f $ core to the load DAC base, 100 um
Cwib   ibias  vss  20f $ pin to the core and the buffer mirror, 200 um

.ends dobber_quad
