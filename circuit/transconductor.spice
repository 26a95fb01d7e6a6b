* ============================================================================
* transconductor.spice  RF input pair, tail, bleed and bias
* ============================================================================

.subckt transconductor rf_p rf_n ibias d_p d_n vgq vbp vdd vss

* ----------------------------------------------------------------------------
* Reference units
* ----------------------------------------------------------------------------
* Other blocks mirror these two diodes by W at L = 1, so keep them as drawn.
XMREF   ibias ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ ibias diode, 50 uA
XMPFEED vbp   ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 1:1 copy, feeds the vbp diode
XMPREF  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6  $ vbp diode, 50 uA

* ----------------------------------------------------------------------------
* Pair gate bias replica
* ----------------------------------------------------------------------------
* The tail replica is one 2 um finger of the tail at 1/60 of its current. It
* runs below the knee of its curve, so its Vds, and through vb the real tail
* Vds, follows the replica current. The tail current is then 60 times the
* replica current and the tail needs no saturation headroom.
XMRSRC  vb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=3.3  l=1    nf=1 ad=0.957 as=0.957 pd=7.18  ps=7.18  $ 20 uA, vbp x 0.41
XMRPAIR vb    vb    vrt   vss   sky130_fd_pr__nfet_01v8 w=1.33 l=0.18 nf=1 ad=0.386 as=0.386 pd=3.24  ps=3.24  $ pair W/30 at pair density
XMRTAIL vrt   ibias vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ one tail finger, tail/60
XCVB    vb    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                         $ 0.8 pF, quiets vb
XRGP    gp    vb    vss   sky130_fd_pr__res_high_po w=0.5 l=30                                                  $ 20 kohm, 4 MHz with the coupling cap
XRGN    gn    vb    vss   sky130_fd_pr__res_high_po w=0.5 l=30                                                  $ 20 kohm

* ----------------------------------------------------------------------------
* Input coupling and pair
* ----------------------------------------------------------------------------
XCINP   rf_p  gp    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                     $ 2 pF, 33 ohm at 2.4 GHz
XCINN   rf_n  gn    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                     $ 2 pF
XM1     d_p   gp    tail  vss   sky130_fd_pr__nfet_01v8 w=40   l=0.18 nf=4 ad=5.8   as=8.7   pd=41.2  ps=61.7  $ gm/Id 11.4, 6.8 mS at 0.6 mA
XM2     d_n   gn    tail  vss   sky130_fd_pr__nfet_01v8 w=40   l=0.18 nf=4 ad=5.8   as=8.7   pd=41.2  ps=61.7  $ gm/Id 11.4, 6.8 mS at 0.6 mA

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
XMTAIL  tail  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=120  l=1    nf=60 ad=17.4 as=18    pd=137   ps=142   $ 60 fingers of 2 um, 1.2 mA near 0.2 V

* ----------------------------------------------------------------------------
* Bleed sources
* ----------------------------------------------------------------------------
XMBLP   d_p   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=52   l=1    nf=4 ad=7.54  as=11.3  pd=53.2  ps=79.7  $ 0.3 mA, vbp x 6.5 for the feed loss
XMBLN   d_n   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=52   l=1    nf=4 ad=7.54  as=11.3  pd=53.2  ps=79.7  $ 0.3 mA, vbp x 6.5 for the feed loss

* ----------------------------------------------------------------------------
* Quad gate reference
* ----------------------------------------------------------------------------
* The 80 uA poured in by the two trim DAC strings is the replica's only
* current, so vgq is undefined until the DACs are connected.
XMQREP  vgq   vgq   vdt   vss   sky130_fd_pr__nfet_01v8 w=17.1 l=0.15 nf=2 ad=2.48  as=4.96  pd=17.7  ps=35.4  $ switch W x 80/150 at crossing density
XRDT    vdt   vss   vss   sky130_fd_pr__res_high_po w=1 l=15                                                    $ 5.2 kohm, drains near 0.45 V at the LO crossing

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
CWDP    d_p   vss   30f  $ wiring estimate, pair to quad
CWDN    d_n   vss   30f  $ wiring estimate, pair to quad
CWTAIL  tail  vss   15f  $ wiring estimate, split tail

.ends transconductor
