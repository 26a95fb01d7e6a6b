trim port word load into the DACs and capacitor banks

* ============================================================================
* port_cosim_tb.sp  Trim port word at the block inputs
* ============================================================================

* The port runs on Icarus through d_cosim, bridged as in the system bench,
* and shifts the tester word in at 100 MHz. Each bit reaches its DAC or bank
* switch through 1 kohm. The bits are read at 200 ns, when the reset's mid
* code must still stand, and at 245 ns, 30 ns after the shadow register has
* loaded. LO and RF are off. g and r leave the port as DAC pins, side on bit
* 5 and magnitude below it, and the mid code's pins are 32 as well.

.include baseband_input.inc
.include lo_source.inc
.include rf_source.inc
.include system_word.inc

.param vdd       = 1.8
.param lo_amp    = 0
.param tone_a_on = 0

.csparam pins_g  = {pins_g}
.csparam pins_r  = {pins_r}
.csparam word_cp = {word_cp}
.csparam word_cn = {word_cn}

* ----------------------------------------------------------------------------
* Supply and bias reference
* ----------------------------------------------------------------------------

Vdd    vdd        0  {vdd}
Vss    vss        0  0
Ibias  0          ibias_src  50u
Rbias  ibias_src  ibias      50

* ----------------------------------------------------------------------------
* Trim port
* ----------------------------------------------------------------------------

Csclk  sclk   0  50f
Csdi   sdi    0  50f
Csle   sle    0  50f
Crst_n rst_n  0  50f

Atester [sclk sdi sle rst_n] [sclk_d sdi_d sle_d rst_n_d] tester_bridge
.model tester_bridge adc_bridge (in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)

Aport [sclk_d sdi_d sle_d rst_n_d]
+ [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d
+  cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d] port_logic
.model port_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/trim_port.vvp"] delay=150p)

Abits [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d
+  cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d]
+ [g5_o g4_o g3_o g2_o g1_o g0_o r5_o r4_o r3_o r2_o r1_o r0_o
+  cp3_o cp2_o cp1_o cp0_o cn3_o cn2_o cn1_o cn0_o sdo_o] bit_bridge
.model bit_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* port output drive, a small cell each
Rg5   g5_o   g5   1k
Rg4   g4_o   g4   1k
Rg3   g3_o   g3   1k
Rg2   g2_o   g2   1k
Rg1   g1_o   g1   1k
Rg0   g0_o   g0   1k
Rr5   r5_o   r5   1k
Rr4   r4_o   r4   1k
Rr3   r3_o   r3   1k
Rr2   r2_o   r2   1k
Rr1   r1_o   r1   1k
Rr0   r0_o   r0   1k
Rcp3  cp3_o  cp3  1k
Rcp2  cp2_o  cp2  1k
Rcp1  cp1_o  cp1  1k
Rcp0  cp0_o  cp0  1k
Rcn3  cn3_o  cn3  1k
Rcn2  cn2_o  cn2  1k
Rcn1  cn1_o  cn1  1k
Rcn0  cn0_o  cn0  1k
Rsdo  sdo_o  sdo  1k
Csdo  sdo    0    50f

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

.include mixer_chain.inc

* ----------------------------------------------------------------------------
* Word check
* ----------------------------------------------------------------------------

.control
save v(vdd) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+ v(cp3) v(cp2) v(cp1) v(cp0) v(cn3) v(cn2) v(cn1) v(cn0)
tran 100p 250n

* widths and codes in frame order, then one expected level per bit
compose width values 6 6 4 4
compose reset_code values 32 32 0 0
compose load_code values $&pins_g $&pins_r $&word_cp $&word_cn
let threshold = v(vdd)[0]/2
let word_errors = 0
let field = 0
foreach name g r cp cn
  let bit = width[field] - 1
  while bit >= 0
    let weight = 2^bit
    let reset_level = floor(reset_code[field]/weight) - 2*floor(reset_code[field]/(2*weight))
    let load_level = floor(load_code[field]/weight) - 2*floor(load_code[field]/(2*weight))
    let pin = bit
    meas tran bit_reset_v find v($name$&pin) at=200n
    meas tran bit_loaded_v find v($name$&pin) at=245n
    if (bit_reset_v > threshold) <> (reset_level > 0.5)
      let word_errors = word_errors + 1
      echo "$name$&pin is wrong in the reset code"
    end
    if (bit_loaded_v > threshold) <> (load_level > 0.5)
      let word_errors = word_errors + 1
      echo "$name$&pin is wrong in the loaded word"
    end
    let bit = bit - 1
  end
  let field = field + 1
end
print word_errors
.endc

.end
