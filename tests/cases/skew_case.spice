* ============================================================================
* skew_case.spice  Known skew on out_p for the transistor run
* ============================================================================

* About 40 fF on out_p, and 348 kohm across its RL, which lowers RL by 0.5%.
* The model injects the values of skew_case.txt, which these elements match.
XCskew out_p vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
XRskew vdd out_p vss sky130_fd_pr__res_high_po w=0.35 l=357
