* ============================================================================
* load.spice  Trimmed resistive load and capacitor banks
* ============================================================================

.subckt load out_p out_n vr_p vr_n vrq cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss

* ----------------------------------------------------------------------------
* out_p half
* ----------------------------------------------------------------------------
XRLp      vdd    out_p  vss sky130_fd_pr__res_high_po w=5.73 l=31.1 $ 1.85 kohm, widest strip for 0.2% matching
XCLp      out_p  vss    sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF, 85 MHz pole with R_out and the quad and buffer

* trim branch
XRtp      out_p  brp   vss sky130_fd_pr__res_high_po w=0.69 l=12.75 $ 6.3 kohm, a fifth of the output conductance for the r range
XNtp      brp    vr_p  vss  vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 as=4.06 ad=2.03 ps=32 pd=16 $ Vds at most 0.3 of Vgs - Vth at r = 0

* capacitor bank, 2 x 2 um units of 9.25 fF
XCp0_0     out_p  botp0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest unit the generator draws
XCp1_0     out_p  botp1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp1_1     out_p  botp1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp2_0     out_p  botp2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp2_1     out_p  botp2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp2_2     out_p  botp2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp2_3     out_p  botp2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_0     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_1     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_2     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_3     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_4     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_5     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_6     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp3_7     out_p  botp3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSp0      botp0  cp0   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 500 ohm a unit, residue under one r step at 35 MHz
XSp1      botp1  cp1   vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ scaled with the weight
XSp2      botp2  cp2   vss  vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ scaled with the weight
XSp3      botp3  cp3   vss  vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14 pd=14 $ scaled with the weight

* ----------------------------------------------------------------------------
* Trim gate reference
* ----------------------------------------------------------------------------
* The load DAC string stands on this diode, so the trim nfets' overdrive is
* the diode's own plus the DAC offset at every corner.
XNrq      vrq    vrq   vss  vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ Vgs - Vth near 0.5 V at the string current

* ----------------------------------------------------------------------------
* out_n half
* ----------------------------------------------------------------------------
XRLn      vdd    out_n  vss sky130_fd_pr__res_high_po w=5.73 l=31.1 $ as XRLp
XCLn      out_n  vss    sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ as XCLp

* trim branch
XRtn      out_n  brn   vss sky130_fd_pr__res_high_po w=0.69 l=12.75 $ as XRtp
XNtn      brn    vr_n  vss  vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 as=4.06 ad=2.03 ps=32 pd=16 $ as XNtp

* capacitor bank, 2 x 2 um units of 9.25 fF
XCn0_0     out_n  botn0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn1_0     out_n  botn1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn1_1     out_n  botn1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn2_0     out_n  botn2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn2_1     out_n  botn2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn2_2     out_n  botn2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn2_3     out_n  botn2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_0     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_1     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_2     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_3     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_4     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_5     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_6     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn3_7     out_n  botn3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSn0      botn0  cn0   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSn1      botn1  cn1   vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XSn2      botn2  cn2   vss  vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
XSn3      botn3  cn3   vss  vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14 pd=14

.ends load
