* ============================================================================
* mixer_chain.inc  Blocks of dobber_quad at the top, for the crossings
* ============================================================================

* The instances and their wiring follow circuit/dobber_quad.spice and
* circuit/mixer_core.spice, opened at the top so that the block benches can
* probe and load every block. The core's wiring is added here as the
* extraction of the drawn core gives it, since its schematic carries none.
Xgm    rf_p rf_n ibias d_p d_n tail vgq vbp vdd vss                     transconductor
Xquad  d_p d_n lo_p lo_n vg_p vg_n out_p out_n vss                      switching_quad
Xload  out_p out_n vr_p vr_n vrq cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss load
XRgb   vgb vgq sky130_fd_pr__res_generic_po w=2 l=43.04
Xdac_g g5 g4 g3 g2 g1 g0 vbp vgb vg_p vg_n vdd vss                      trim_dac wtree=8
XPrf   nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
XRrf   vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=100
XNrf   nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNrm   vbr nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPrd   vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
Xdac_r r5 r4 r3 r2 r1 r0 vbr vrq vr_p vr_n vdd vss                      trim_dac lseg=6.3 grade=0.014 wtree=16 wsrc=240 lsrc=1
Xbuf   out_p out_n ibias if_p if_n vdd vss                              if_buffer
Xin_p  if_p vss                                                         baseband_input
Xin_n  if_n vss                                                         baseband_input

* ----------------------------------------------------------------------------
* Wiring of the drawn core
* ----------------------------------------------------------------------------

Cwdp   d_p    vss  32f
Cwdn   d_n    vss  32f
Cwtail tail   vss  59f
Cwop   out_p  vss  114f
Cwon   out_n  vss  114f

* ----------------------------------------------------------------------------
* Wiring outside the core
* ----------------------------------------------------------------------------
* The estimates of circuit/dobber_quad.spice. Its route from the core to the
* buffer lands on out_p and out_n here, beside the core's own wiring.
Cwbp   out_p  vss  10f
Cwbn   out_n  vss  10f
Cwvbp  vbp    vss  20f
Cwvgq  vgq    vss  10f
Cwvrq  vrq    vss  10f
Cwib   ibias  vss  20f
