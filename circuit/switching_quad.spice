* ============================================================================
* switching_quad.spice  Four LO switches with per-gate coupling and bias
* ============================================================================

.subckt switching_quad d_p d_n lo_p lo_n vg_p vg_n out_p out_n vss

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
XS1   out_p g1 d_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8  $ gm/Id 16, low Vgs keeps the peak Vds
XS2   out_n g2 d_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8  $ gm/Id 16, low Vgs keeps the peak Vds
XS3   out_p g3 d_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8  $ gm/Id 16, low Vgs keeps the peak Vds
XS4   out_n g4 d_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8  $ gm/Id 16, low Vgs keeps the peak Vds

* ----------------------------------------------------------------------------
* LO coupling
* ----------------------------------------------------------------------------
* The coupling cap and the gate capacitance divide the +/-0.4 V LO to about
* +/-0.26 V, so the on switch stays out of triode at the LO peak at ff_hot.
XC1   lo_p g1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, +/-0.26 V at the gate
XC2   lo_n g2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, +/-0.26 V at the gate
XC3   lo_n g3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, +/-0.26 V at the gate
XC4   lo_p g4 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, +/-0.26 V at the gate

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
XR1   g1 vg_p vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ 10.7 kohm, 270 MHz corner
XR2   g2 vg_n vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ 10.7 kohm
XR3   g3 vg_p vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ 10.7 kohm
XR4   g4 vg_n vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ 10.7 kohm

.ends switching_quad
