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
* sit where the offset-binary DAC held them. Its 8 um tree settles a
* full-scale step in about 65 ns at ss_cold.
XRgb   vgb vgq sky130_fd_pr__res_generic_po w=2 l=43.04 $ 64 units of the DAC string, 40 mV at its current
Xdac_g g5 g4 g3 g2 g1 g0 vbp vgb vg_p vg_n vdd vss trim_dac wtree=8

* ----------------------------------------------------------------------------
* Load DAC string reference
* ----------------------------------------------------------------------------
* The string stands on vrq, and its top comes within 0.15 V of vdd at 1.62 V.
* The source is therefore a low-density pfet on a reference of its own, and
* its current rises with the supply. The trim nfets' Vds follows the output
* level, so at 1.98 V they need the larger overdrive that the larger current
* gives, while at 1.62 V the smaller current keeps the source saturated. The
* nfet diode runs above its zero-temperature point, which holds the current
* within a few percent from -40 to 125 C. Note that 10 mV on the supply moves
* a full-scale r difference by about a fifth of a step.
XPrf   nref  vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ a fifth of the vbp diode, 11 uA
XRrf   vdd   nref  vss       sky130_fd_pr__res_high_po w=0.35 l=100 $ 101 kohm, adds (vdd - Vgs)/R, 6.5 uA at tt
XNrf   nref  nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 18 uA at 1.15 V, above its zero-temperature point
XNrm   vbr   nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copies the sum
XPrd   vbr   vbr   vdd  vdd  sky130_fd_pr__pfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ 0.14 uA/sq, near weak inversion

* ----------------------------------------------------------------------------
* Load DAC
* ----------------------------------------------------------------------------
* Each magnitude step is two graded units, so R_out moves about equally for
* each step. Its base sits near 1 V, where the switches are weakly on when
* cold, and a full-scale step settles last through the copy path to the
* base. The 16 um tree keeps that step within 100 ns at every corner.
Xdac_r r5 r4 r3 r2 r1 r0 vbr vrq vr_p vr_n vdd vss trim_dac lseg=6.3 grade=0.014 wtree=16 wsrc=240 lsrc=1

Xbuf   out_p out_n ibias if_p if_n vdd vss if_buffer

* ----------------------------------------------------------------------------
* Wiring outside the core
* ----------------------------------------------------------------------------
* Estimates for metal 2 at about 0.1 fF/um with its neighbours. The core is
* 87 x 189 um, the DACs and the buffer are placed along its long side, and
* each route runs about half the core's height.
Cwop   out_p  vss  10f $ core to buffer, 100 um
Cwon   out_n  vss  10f $ as out_p
Cwvbp  vbp    vss  20f $ core to the gate DAC source and the load reference, 200 um
Cwvgq  vgq    vss  10f $ core to the gate DAC base resistor, 100 um
Cwvrq  vrq    vss  10f $ core to the load DAC base, 100 um
Cwib   ibias  vss  20f $ pin to the core and the buffer mirror, 200 um

.ends dobber_quad
