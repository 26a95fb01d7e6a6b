* ============================================================================
* trim_dac.spice  6-bit resistor-string trim DAC
* ============================================================================

.subckt trim_dac b5 b4 b3 b2 b1 b0 vbp ref out_t out_f vdd vss lseg=1.345 grade=0 wtree=4

* ----------------------------------------------------------------------------
* String current
* ----------------------------------------------------------------------------
XPsrc    top    vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 as=1.86 ad=1.86 ps=13.38 pd=13.38 $ 0.8 of the vbp diode current, 37.5 uA

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* The mid step is lseg x 24.8 ohm/um times the string current, 1.25 mV at
* the default. With grade above zero the segments lengthen towards the top,
* so that 1/(tap voltage above a threshold) falls linearly with the code.
XR0      t1     ref    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(0-31))*(1-grade*(0-32)))} $ wide strip for segment matching
XR1      t2     t1     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(1-31))*(1-grade*(1-32)))}
XR2      t3     t2     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(2-31))*(1-grade*(2-32)))}
XR3      t4     t3     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(3-31))*(1-grade*(3-32)))}
XR4      t5     t4     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(4-31))*(1-grade*(4-32)))}
XR5      t6     t5     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(5-31))*(1-grade*(5-32)))}
XR6      t7     t6     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(6-31))*(1-grade*(6-32)))}
XR7      t8     t7     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(7-31))*(1-grade*(7-32)))}
XR8      t9     t8     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(8-31))*(1-grade*(8-32)))}
XR9      t10    t9     sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(9-31))*(1-grade*(9-32)))}
XR10     t11    t10    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(10-31))*(1-grade*(10-32)))}
XR11     t12    t11    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(11-31))*(1-grade*(11-32)))}
XR12     t13    t12    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(12-31))*(1-grade*(12-32)))}
XR13     t14    t13    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(13-31))*(1-grade*(13-32)))}
XR14     t15    t14    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(14-31))*(1-grade*(14-32)))}
XR15     t16    t15    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(15-31))*(1-grade*(15-32)))}
XR16     t17    t16    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(16-31))*(1-grade*(16-32)))}
XR17     t18    t17    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(17-31))*(1-grade*(17-32)))}
XR18     t19    t18    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(18-31))*(1-grade*(18-32)))}
XR19     t20    t19    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(19-31))*(1-grade*(19-32)))}
XR20     t21    t20    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(20-31))*(1-grade*(20-32)))}
XR21     t22    t21    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(21-31))*(1-grade*(21-32)))}
XR22     t23    t22    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(22-31))*(1-grade*(22-32)))}
XR23     t24    t23    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(23-31))*(1-grade*(23-32)))}
XR24     t25    t24    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(24-31))*(1-grade*(24-32)))}
XR25     t26    t25    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(25-31))*(1-grade*(25-32)))}
XR26     t27    t26    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(26-31))*(1-grade*(26-32)))}
XR27     t28    t27    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(27-31))*(1-grade*(27-32)))}
XR28     t29    t28    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(28-31))*(1-grade*(28-32)))}
XR29     t30    t29    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(29-31))*(1-grade*(29-32)))}
XR30     t31    t30    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(30-31))*(1-grade*(30-32)))}
XR31     t32    t31    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(31-31))*(1-grade*(31-32)))}
XR32     t33    t32    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(32-31))*(1-grade*(32-32)))}
XR33     t34    t33    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(33-31))*(1-grade*(33-32)))}
XR34     t35    t34    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(34-31))*(1-grade*(34-32)))}
XR35     t36    t35    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(35-31))*(1-grade*(35-32)))}
XR36     t37    t36    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(36-31))*(1-grade*(36-32)))}
XR37     t38    t37    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(37-31))*(1-grade*(37-32)))}
XR38     t39    t38    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(38-31))*(1-grade*(38-32)))}
XR39     t40    t39    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(39-31))*(1-grade*(39-32)))}
XR40     t41    t40    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(40-31))*(1-grade*(40-32)))}
XR41     t42    t41    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(41-31))*(1-grade*(41-32)))}
XR42     t43    t42    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(42-31))*(1-grade*(42-32)))}
XR43     t44    t43    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(43-31))*(1-grade*(43-32)))}
XR44     t45    t44    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(44-31))*(1-grade*(44-32)))}
XR45     t46    t45    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(45-31))*(1-grade*(45-32)))}
XR46     t47    t46    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(46-31))*(1-grade*(46-32)))}
XR47     t48    t47    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(47-31))*(1-grade*(47-32)))}
XR48     t49    t48    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(48-31))*(1-grade*(48-32)))}
XR49     t50    t49    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(49-31))*(1-grade*(49-32)))}
XR50     t51    t50    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(50-31))*(1-grade*(50-32)))}
XR51     t52    t51    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(51-31))*(1-grade*(51-32)))}
XR52     t53    t52    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(52-31))*(1-grade*(52-32)))}
XR53     t54    t53    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(53-31))*(1-grade*(53-32)))}
XR54     t55    t54    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(54-31))*(1-grade*(54-32)))}
XR55     t56    t55    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(55-31))*(1-grade*(55-32)))}
XR56     t57    t56    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(56-31))*(1-grade*(56-32)))}
XR57     t58    t57    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(57-31))*(1-grade*(57-32)))}
XR58     t59    t58    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(58-31))*(1-grade*(58-32)))}
XR59     t60    t59    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(59-31))*(1-grade*(59-32)))}
XR60     t61    t60    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(60-31))*(1-grade*(60-32)))}
XR61     t62    t61    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(61-31))*(1-grade*(61-32)))}
XR62     t63    t62    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(62-31))*(1-grade*(62-32)))}
XR63     top    t63    sky130_fd_pr__res_generic_po w=2 l={lseg/((1-grade*(63-31))*(1-grade*(63-32)))}

* ----------------------------------------------------------------------------
* Bit complements
* ----------------------------------------------------------------------------
XIn5     b5n    b5   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp5     b5n    b5   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF
XIn4     b4n    b4   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp4     b4n    b4   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF
XIn3     b3n    b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp3     b3n    b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF
XIn2     b2n    b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp2     b2n    b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF
XIn1     b1n    b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp1     b1n    b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF
XIn0     b0n    b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives 32 tree gates
XIp0     b0n    b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges of a few ns into 0.2 pF

* ----------------------------------------------------------------------------
* Tree
* ----------------------------------------------------------------------------
* b0 level
XP1_0    n1_0   b0   ref    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58} $ six in series settle the bypass in 100 ns
XP1_1    n1_0   b0n  t1     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_2    n1_1   b0   t2     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_3    n1_1   b0n  t3     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_4    n1_2   b0   t4     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_5    n1_2   b0n  t5     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_6    n1_3   b0   t6     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_7    n1_3   b0n  t7     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_8    n1_4   b0   t8     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_9    n1_4   b0n  t9     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_10   n1_5   b0   t10    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_11   n1_5   b0n  t11    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_12   n1_6   b0   t12    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_13   n1_6   b0n  t13    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_14   n1_7   b0   t14    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_15   n1_7   b0n  t15    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_16   n1_8   b0   t16    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_17   n1_8   b0n  t17    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_18   n1_9   b0   t18    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_19   n1_9   b0n  t19    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_20   n1_10  b0   t20    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_21   n1_10  b0n  t21    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_22   n1_11  b0   t22    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_23   n1_11  b0n  t23    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_24   n1_12  b0   t24    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_25   n1_12  b0n  t25    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_26   n1_13  b0   t26    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_27   n1_13  b0n  t27    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_28   n1_14  b0   t28    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_29   n1_14  b0n  t29    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_30   n1_15  b0   t30    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_31   n1_15  b0n  t31    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_32   n1_16  b0   t32    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_33   n1_16  b0n  t33    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_34   n1_17  b0   t34    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_35   n1_17  b0n  t35    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_36   n1_18  b0   t36    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_37   n1_18  b0n  t37    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_38   n1_19  b0   t38    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_39   n1_19  b0n  t39    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_40   n1_20  b0   t40    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_41   n1_20  b0n  t41    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_42   n1_21  b0   t42    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_43   n1_21  b0n  t43    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_44   n1_22  b0   t44    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_45   n1_22  b0n  t45    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_46   n1_23  b0   t46    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_47   n1_23  b0n  t47    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_48   n1_24  b0   t48    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_49   n1_24  b0n  t49    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_50   n1_25  b0   t50    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_51   n1_25  b0n  t51    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_52   n1_26  b0   t52    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_53   n1_26  b0n  t53    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_54   n1_27  b0   t54    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_55   n1_27  b0n  t55    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_56   n1_28  b0   t56    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_57   n1_28  b0n  t57    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_58   n1_29  b0   t58    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_59   n1_29  b0n  t59    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_60   n1_30  b0   t60    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_61   n1_30  b0n  t61    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_62   n1_31  b0   t62    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP1_63   n1_31  b0n  t63    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b1 level
XP2_0    n2_0   b1   n1_0   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_1    n2_0   b1n  n1_1   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_2    n2_1   b1   n1_2   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_3    n2_1   b1n  n1_3   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_4    n2_2   b1   n1_4   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_5    n2_2   b1n  n1_5   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_6    n2_3   b1   n1_6   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_7    n2_3   b1n  n1_7   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_8    n2_4   b1   n1_8   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_9    n2_4   b1n  n1_9   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_10   n2_5   b1   n1_10  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_11   n2_5   b1n  n1_11  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_12   n2_6   b1   n1_12  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_13   n2_6   b1n  n1_13  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_14   n2_7   b1   n1_14  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_15   n2_7   b1n  n1_15  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_16   n2_8   b1   n1_16  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_17   n2_8   b1n  n1_17  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_18   n2_9   b1   n1_18  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_19   n2_9   b1n  n1_19  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_20   n2_10  b1   n1_20  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_21   n2_10  b1n  n1_21  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_22   n2_11  b1   n1_22  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_23   n2_11  b1n  n1_23  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_24   n2_12  b1   n1_24  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_25   n2_12  b1n  n1_25  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_26   n2_13  b1   n1_26  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_27   n2_13  b1n  n1_27  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_28   n2_14  b1   n1_28  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_29   n2_14  b1n  n1_29  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_30   n2_15  b1   n1_30  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP2_31   n2_15  b1n  n1_31  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b2 level
XP3_0    n3_0   b2   n2_0   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_1    n3_0   b2n  n2_1   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_2    n3_1   b2   n2_2   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_3    n3_1   b2n  n2_3   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_4    n3_2   b2   n2_4   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_5    n3_2   b2n  n2_5   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_6    n3_3   b2   n2_6   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_7    n3_3   b2n  n2_7   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_8    n3_4   b2   n2_8   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_9    n3_4   b2n  n2_9   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_10   n3_5   b2   n2_10  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_11   n3_5   b2n  n2_11  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_12   n3_6   b2   n2_12  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_13   n3_6   b2n  n2_13  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_14   n3_7   b2   n2_14  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP3_15   n3_7   b2n  n2_15  vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b3 level
XP4_0    n4_0   b3   n3_0   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_1    n4_0   b3n  n3_1   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_2    n4_1   b3   n3_2   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_3    n4_1   b3n  n3_3   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_4    n4_2   b3   n3_4   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_5    n4_2   b3n  n3_5   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_6    n4_3   b3   n3_6   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP4_7    n4_3   b3n  n3_7   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b4 level
XP5_0    n5_0   b4   n4_0   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP5_1    n5_0   b4n  n4_1   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP5_2    n5_1   b4   n4_2   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP5_3    n5_1   b4n  n4_3   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* b5 level
XP6_0    out_t  b5   n5_0   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XP6_1    out_t  b5n  n5_1   vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* ----------------------------------------------------------------------------
* Fixed side
* ----------------------------------------------------------------------------
* Six always-on copies of a tree path from tap 32, so out_f sees the same
* source impedance as out_t at every frequency.
XPf1     f1     vss  t32    vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58} $ same as a tree device
XPf2     f2     vss  f1     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPf3     f3     vss  f2     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPf4     f4     vss  f3     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPf5     f5     vss  f4     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}
XPf6     out_f  vss  f5     vdd  sky130_fd_pr__pfet_01v8 w={wtree} l=0.15 as={0.29*wtree} ad={0.29*wtree} ps={2*wtree+0.58} pd={2*wtree+0.58}

* ----------------------------------------------------------------------------
* Output bypass
* ----------------------------------------------------------------------------
XCt      out_t  vss    sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF, ten times the trim gate and the switch Cgd
XCf      out_f  vss    sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ equal to out_t
Cwt      out_t  vss    20f $ wiring estimate, route to the core
Cwf      out_f  vss    20f $ wiring estimate, route to the core

.ends trim_dac
