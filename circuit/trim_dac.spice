* ============================================================================
* trim_dac.spice  Sign-magnitude resistor-string trim DAC
* ============================================================================

.subckt trim_dac b5 b4 b3 b2 b1 b0 vbp base out_p out_n vdd vss lseg=0.6725 grade=0 wtree=8 wsrc=17 lsrc=1

* ----------------------------------------------------------------------------
* String current
* ----------------------------------------------------------------------------
XPsrc    top    vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w={wsrc} l={lsrc} as={0.29*wsrc} ad={0.29*wsrc} ps={2*wsrc+0.58} pd={2*wsrc+0.58} $ default 1.25 mV a gate step at tt, L = 1 um for its Vdsat at fs, 1.62 V, 125 C
Rwtop    top    m31    2 $ wiring estimate, source drain to the string head

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* Each segment is two units of lseg at 24.8 ohm/um, 0.625 mV a unit with
* the default lseg and 37.5 uA. With grade above zero the units lengthen
* towards the top, so that 1/(tap voltage above a threshold) falls
* linearly with the unit count.
.func unit(j) {lseg/((1-grade*(j-31))*(1-grade*(j-32)))}
XR0      m1     base   sky130_fd_pr__res_generic_po w=2 l={unit(0)+unit(1)} $ wide strip for segment matching
XR1      m2     m1     sky130_fd_pr__res_generic_po w=2 l={unit(2)+unit(3)}
XR2      m3     m2     sky130_fd_pr__res_generic_po w=2 l={unit(4)+unit(5)}
XR3      m4     m3     sky130_fd_pr__res_generic_po w=2 l={unit(6)+unit(7)}
XR4      m5     m4     sky130_fd_pr__res_generic_po w=2 l={unit(8)+unit(9)}
XR5      m6     m5     sky130_fd_pr__res_generic_po w=2 l={unit(10)+unit(11)}
XR6      m7     m6     sky130_fd_pr__res_generic_po w=2 l={unit(12)+unit(13)}
XR7      m8     m7     sky130_fd_pr__res_generic_po w=2 l={unit(14)+unit(15)}
XR8      m9     m8     sky130_fd_pr__res_generic_po w=2 l={unit(16)+unit(17)}
XR9      m10    m9     sky130_fd_pr__res_generic_po w=2 l={unit(18)+unit(19)}
XR10     m11    m10    sky130_fd_pr__res_generic_po w=2 l={unit(20)+unit(21)}
XR11     m12    m11    sky130_fd_pr__res_generic_po w=2 l={unit(22)+unit(23)}
XR12     m13    m12    sky130_fd_pr__res_generic_po w=2 l={unit(24)+unit(25)}
XR13     m14    m13    sky130_fd_pr__res_generic_po w=2 l={unit(26)+unit(27)}
XR14     m15    m14    sky130_fd_pr__res_generic_po w=2 l={unit(28)+unit(29)}
XR15     m16    m15    sky130_fd_pr__res_generic_po w=2 l={unit(30)+unit(31)}
XR16     m17    m16    sky130_fd_pr__res_generic_po w=2 l={unit(32)+unit(33)}
XR17     m18    m17    sky130_fd_pr__res_generic_po w=2 l={unit(34)+unit(35)}
XR18     m19    m18    sky130_fd_pr__res_generic_po w=2 l={unit(36)+unit(37)}
XR19     m20    m19    sky130_fd_pr__res_generic_po w=2 l={unit(38)+unit(39)}
XR20     m21    m20    sky130_fd_pr__res_generic_po w=2 l={unit(40)+unit(41)}
XR21     m22    m21    sky130_fd_pr__res_generic_po w=2 l={unit(42)+unit(43)}
XR22     m23    m22    sky130_fd_pr__res_generic_po w=2 l={unit(44)+unit(45)}
XR23     m24    m23    sky130_fd_pr__res_generic_po w=2 l={unit(46)+unit(47)}
XR24     m25    m24    sky130_fd_pr__res_generic_po w=2 l={unit(48)+unit(49)}
XR25     m26    m25    sky130_fd_pr__res_generic_po w=2 l={unit(50)+unit(51)}
XR26     m27    m26    sky130_fd_pr__res_generic_po w=2 l={unit(52)+unit(53)}
XR27     m28    m27    sky130_fd_pr__res_generic_po w=2 l={unit(54)+unit(55)}
XR28     m29    m28    sky130_fd_pr__res_generic_po w=2 l={unit(56)+unit(57)}
XR29     m30    m29    sky130_fd_pr__res_generic_po w=2 l={unit(58)+unit(59)}
XR30     m31    m30    sky130_fd_pr__res_generic_po w=2 l={unit(60)+unit(61)}

* ----------------------------------------------------------------------------
* Bit complements
* ----------------------------------------------------------------------------
XIn5     b5n    b5   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives two swap gates
XIp5     b5n    b5   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load
XIn4     b4n    b4   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives one tree gate
XIp4     b4n    b4   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load
XIn3     b3n    b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives two tree gates
XIp3     b3n    b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load
XIn2     b2n    b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives four tree gates
XIp2     b2n    b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load
XIn1     b1n    b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives eight tree gates
XIp1     b1n    b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load
XIn0     b0n    b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 16 tree gates
XIp0     b0n    b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into the largest load

* ----------------------------------------------------------------------------
* Magnitude tree
* ----------------------------------------------------------------------------
* The switches are low-vt pfets. The load DAC's base sits near 1 V, and at
* 1.98 V and -40 C a standard pfet passing it has less Vsg than its own
* threshold with body effect, so a step down to the base settled in 333 ns.
* b0 level
XP1_0    n1_0   b0   base   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58} $ low-vt at its minimum length, six in series to either output, width set by the instance
XP1_1    n1_0   b0n  m1     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_2    n1_1   b0   m2     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_3    n1_1   b0n  m3     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_4    n1_2   b0   m4     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_5    n1_2   b0n  m5     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_6    n1_3   b0   m6     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_7    n1_3   b0n  m7     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_8    n1_4   b0   m8     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_9    n1_4   b0n  m9     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_10   n1_5   b0   m10    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_11   n1_5   b0n  m11    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_12   n1_6   b0   m12    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_13   n1_6   b0n  m13    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_14   n1_7   b0   m14    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_15   n1_7   b0n  m15    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_16   n1_8   b0   m16    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_17   n1_8   b0n  m17    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_18   n1_9   b0   m18    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_19   n1_9   b0n  m19    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_20   n1_10  b0   m20    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_21   n1_10  b0n  m21    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_22   n1_11  b0   m22    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_23   n1_11  b0n  m23    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_24   n1_12  b0   m24    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_25   n1_12  b0n  m25    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_26   n1_13  b0   m26    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_27   n1_13  b0n  m27    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_28   n1_14  b0   m28    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_29   n1_14  b0n  m29    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_30   n1_15  b0   m30    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_31   n1_15  b0n  m31    vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b1 level
XP2_0    n2_0   b1   n1_0   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_1    n2_0   b1n  n1_1   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_2    n2_1   b1   n1_2   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_3    n2_1   b1n  n1_3   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_4    n2_2   b1   n1_4   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_5    n2_2   b1n  n1_5   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_6    n2_3   b1   n1_6   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_7    n2_3   b1n  n1_7   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_8    n2_4   b1   n1_8   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_9    n2_4   b1n  n1_9   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_10   n2_5   b1   n1_10  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_11   n2_5   b1n  n1_11  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_12   n2_6   b1   n1_12  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_13   n2_6   b1n  n1_13  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_14   n2_7   b1   n1_14  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_15   n2_7   b1n  n1_15  vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b2 level
XP3_0    n3_0   b2   n2_0   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_1    n3_0   b2n  n2_1   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_2    n3_1   b2   n2_2   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_3    n3_1   b2n  n2_3   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_4    n3_2   b2   n2_4   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_5    n3_2   b2n  n2_5   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_6    n3_3   b2   n2_6   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_7    n3_3   b2n  n2_7   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b3 level
XP4_0    n4_0   b3   n3_0   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_1    n4_0   b3n  n3_1   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_2    n4_1   b3   n3_2   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_3    n4_1   b3n  n3_3   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b4 level
XP5_0    tree   b4   n4_0   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP5_1    tree   b4n  n4_1   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* sign swap, b5 = 1 puts the tree on out_p
XSpt     out_p  b5n  tree   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58} $ same as a tree device
XSnt     out_n  b5   tree   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XSnc     out_n  b5n  copy   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XSpc     out_p  b5   copy   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* ----------------------------------------------------------------------------
* Copy path
* ----------------------------------------------------------------------------
* Five always-on copies of a tree path from the base, so that with the swap
* both outputs see six devices in series at every code.
XPc1     c1     vss  base   vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58} $ same as a tree device
XPc2     c2     vss  c1     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPc3     c3     vss  c2     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPc4     c4     vss  c3     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPc5     copy   vss  c4     vdd  sky130_fd_pr__pfet_01v8_lvt w={wtree} l=0.35 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* ----------------------------------------------------------------------------
* Tree wiring
* ----------------------------------------------------------------------------
* Estimates for a row of tree devices at 1.5 um pitch and metal 1 at about
* 0.1 fF/um. Each level's node spans twice the one below, and the copy path
* takes the same values as a tree path.
Cwn1_0    n1_0   vss    1f
Cwn1_1    n1_1   vss    1f
Cwn1_2    n1_2   vss    1f
Cwn1_3    n1_3   vss    1f
Cwn1_4    n1_4   vss    1f
Cwn1_5    n1_5   vss    1f
Cwn1_6    n1_6   vss    1f
Cwn1_7    n1_7   vss    1f
Cwn1_8    n1_8   vss    1f
Cwn1_9    n1_9   vss    1f
Cwn1_10   n1_10  vss    1f
Cwn1_11   n1_11  vss    1f
Cwn1_12   n1_12  vss    1f
Cwn1_13   n1_13  vss    1f
Cwn1_14   n1_14  vss    1f
Cwn1_15   n1_15  vss    1f
Cwn2_0    n2_0   vss    1f
Cwn2_1    n2_1   vss    1f
Cwn2_2    n2_2   vss    1f
Cwn2_3    n2_3   vss    1f
Cwn2_4    n2_4   vss    1f
Cwn2_5    n2_5   vss    1f
Cwn2_6    n2_6   vss    1f
Cwn2_7    n2_7   vss    1f
Cwn3_0    n3_0   vss    2f
Cwn3_1    n3_1   vss    2f
Cwn3_2    n3_2   vss    2f
Cwn3_3    n3_3   vss    2f
Cwn4_0    n4_0   vss    3f
Cwn4_1    n4_1   vss    3f
Cwtree    tree   vss    5f $ the b4 node runs along the whole row
Cwc1      c1     vss    1f
Cwc2      c2     vss    1f
Cwc3      c3     vss    2f
Cwc4      c4     vss    3f
Cwcopy    copy   vss    5f

* ----------------------------------------------------------------------------
* Output bypass
* ----------------------------------------------------------------------------
XCp      out_p  vss    sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF, ten times the trim gate and the switch Cgd
XCn      out_n  vss    sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ equal to out_p
Cwp      out_p  vss    20f $ wiring estimate, route to the core
Cwn      out_n  vss    20f $ wiring estimate, route to the core

.ends trim_dac
