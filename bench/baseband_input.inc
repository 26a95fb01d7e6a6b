* ============================================================================
* baseband_input.inc  Baseband filter input, 1 pF and 10 kohm
* ============================================================================

.subckt baseband_input in vss
XCin in  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ about 1 pF
XRin in  vss vss sky130_fd_pr__res_high_po w=1 l=29  $ about 10 kohm
.ends baseband_input
