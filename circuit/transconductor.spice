* ============================================================================
* transconductor.spice  RF input pair, tail, bleed and bias
* ============================================================================

.subckt transconductor rf_p rf_n ibias d_p d_n tail vgq vbp vdd vss

* ----------------------------------------------------------------------------
* Reference units
* ----------------------------------------------------------------------------
* Other blocks mirror these two diodes by W, the nfets at L = 1 and the
* pfets at L = 0.5, so keep them as drawn.
XMREF   ibias ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ ibias diode, 50 uA
XMPFEED vbp   ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 1:1 copy, feeds the vbp diode
XMPREF  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.5  nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6  $ vbp diode, 50 uA, short so the feed stays saturated at ss_cold

* ----------------------------------------------------------------------------
* Pair gate bias replica
* ----------------------------------------------------------------------------
* The tail replica is one 2 um finger of the tail at 1/60 of its current. It
* runs below the knee of its curve, so its Vds, and through vb the real tail
* Vds, follows the replica current. The tail current is then 60 times the
* replica current and the tail needs no saturation headroom.
XMRSRC  vb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=3.3  l=0.5  nf=1 ad=0.957 as=0.957 pd=7.18  ps=7.18  $ 20 uA, vbp x 0.41
XMRPAIR vb    vb    vrt   vss   sky130_fd_pr__nfet_01v8 w=1.87 l=0.18 nf=1 ad=0.542 as=0.542 pd=4.32  ps=4.32  $ pair W/30 at pair density
XMRTAIL vrt   ibias vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ one tail finger, tail/60
XCVB    vb    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                         $ 0.8 pF, quiets vb
XRGP    gp    vb    vss   sky130_fd_pr__res_high_po w=0.35 l=4.8                                                $ 5.7 kohm, 14 MHz with the coupling cap, low baseband IM2 at the gate
XRGN    gn    vb    vss   sky130_fd_pr__res_high_po w=0.35 l=4.8                                                $ 5.7 kohm

* ----------------------------------------------------------------------------
* Input coupling and pair
* ----------------------------------------------------------------------------
XCINP   rf_p  gp    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                     $ 2 pF, 33 ohm at 2.4 GHz
XCINN   rf_n  gn    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                     $ 2 pF
XM1     d_p   gp    tail  vss   sky130_fd_pr__nfet_01v8 w=56   l=0.18 nf=4 ad=8.12  as=12.2  pd=58.1  ps=87.2  $ gm/Id 12.5, low Vdsat keeps ss_hot saturated
XM2     d_n   gn    tail  vss   sky130_fd_pr__nfet_01v8 w=56   l=0.18 nf=4 ad=8.12  as=12.2  pd=58.1  ps=87.2  $ gm/Id 12.5, low Vdsat keeps ss_hot saturated

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
XMTAIL  tail  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=120  l=1    nf=60 ad=17.4 as=18    pd=137   ps=142   $ 60 fingers of 2 um, 1.2 mA near 0.2 V

* ----------------------------------------------------------------------------
* Bleed sources
* ----------------------------------------------------------------------------
XMBLP   d_p   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=69   l=0.5  nf=4 ad=10    as=15    pd=71.3  ps=106.7 $ 0.41 mA, two thirds of the side, lifts the outputs
XMBLN   d_n   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=69   l=0.5  nf=4 ad=10    as=15    pd=71.3  ps=106.7 $ 0.41 mA

* ----------------------------------------------------------------------------
* Quad gate reference
* ----------------------------------------------------------------------------
* The gate DAC string current is the replica's only current, so vgq is
* undefined until that DAC is connected. The replica stands on vdt, a low-vt
* follower of the pair gate bias vb. vdt is the pair's gate less a low-vt
* threshold, so the pair keeps its Vdsat plus the lvt-to-regular threshold
* difference at every corner, with no resistor in the target.
XMQREP  vgq   vgq   vdt   vss   sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=2 ad=1.83  as=3.65  pd=14.6  ps=29.2  $ switch W x 37.5/95 at crossing density
XMF     vdd   vb    vdt   vss   sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=14 ps=28          $ drain target follower, about 80 uA
XMSINK  vdt   ibias vss   vss   sky130_fd_pr__nfet_01v8 w=9.6  l=1    nf=2 ad=1.39  as=2.78  pd=11.6  ps=23.2  $ 120 uA, takes the DAC and follower currents

.ends transconductor
