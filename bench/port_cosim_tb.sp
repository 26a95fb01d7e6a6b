trim_port through d_cosim, word load at 100 MHz with analog tester edges

* ============================================================================
* port_cosim_tb.sp  trim_port word load through d_cosim
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vdd  vdd  0  1.8

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* Word g = 45, r = 20, cp = 5, cn = 9 is shifted after the reset, data
* changing 5 ns before each rising sclk edge, then sle is pulsed around one
* more edge.

vsclk  sclk_src  0  pwl(
+ 0n 0  35n 0  35.2n 1.8  40n 1.8  40.2n 0  45n 0
+ 45.2n 1.8  50n 1.8  50.2n 0  55n 0  55.2n 1.8  60n 1.8
+ 60.2n 0  65n 0  65.2n 1.8  70n 1.8  70.2n 0  75n 0
+ 75.2n 1.8  80n 1.8  80.2n 0  85n 0  85.2n 1.8  90n 1.8
+ 90.2n 0  95n 0  95.2n 1.8  100n 1.8  100.2n 0  105n 0
+ 105.2n 1.8  110n 1.8  110.2n 0  115n 0  115.2n 1.8  120n 1.8
+ 120.2n 0  125n 0  125.2n 1.8  130n 1.8  130.2n 0  135n 0
+ 135.2n 1.8  140n 1.8  140.2n 0  145n 0  145.2n 1.8  150n 1.8
+ 150.2n 0  155n 0  155.2n 1.8  160n 1.8  160.2n 0  165n 0
+ 165.2n 1.8  170n 1.8  170.2n 0  175n 0  175.2n 1.8  180n 1.8
+ 180.2n 0  185n 0  185.2n 1.8  190n 1.8  190.2n 0  195n 0
+ 195.2n 1.8  200n 1.8  200.2n 0  205n 0  205.2n 1.8  210n 1.8
+ 210.2n 0  215n 0  215.2n 1.8  220n 1.8  220.2n 0  225n 0
+ 225.2n 1.8  230n 1.8  230.2n 0  245n 0  245.2n 1.8  250n 1.8
+ 250.2n 0 )
vsdi  sdi_src  0  pwl(
+ 0n 0  30n 0  30.2n 1.8  40n 1.8  40.2n 0  50n 0
+ 50.2n 1.8  70n 1.8  70.2n 0  80n 0  80.2n 1.8  90n 1.8
+ 90.2n 0  100n 0  100.2n 1.8  110n 1.8  110.2n 0  120n 0
+ 120.2n 1.8  130n 1.8  130.2n 0  160n 0  160.2n 1.8  170n 1.8
+ 170.2n 0  180n 0  180.2n 1.8  200n 1.8  200.2n 0  220n 0
+ 220.2n 1.8  230n 1.8  230.2n 0 )
vsle  sle_src  0  pwl(
+ 0n 0  240n 0  240.2n 1.8  250n 1.8  250.2n 0 )
vrst_n  rst_n_src  0  pwl(
+ 0n 0  20n 0  20.2n 1.8 )

rsclk   sclk_src   sclk   50
rsdi    sdi_src    sdi    50
rsle    sle_src    sle    50
rrst_n  rst_n_src  rst_n  50
csclk   sclk   0  50f
csdi    sdi    0  50f
csle    sle    0  50f
crst_n  rst_n  0  50f

* ----------------------------------------------------------------------------
* Port
* ----------------------------------------------------------------------------
* The input bridge has one threshold. A band between in_low and in_high
* would pass an unknown state, and Icarus takes 0 to x and x to 1 as two
* rising edges of sclk.

atester  [sclk sdi sle rst_n]  [sclk_d sdi_d sle_d rst_n_d]  tester_bridge
.model tester_bridge  adc_bridge  (in_low=0.9  in_high=0.9  rise_delay=20p  fall_delay=20p)

aport  [sclk_d sdi_d sle_d rst_n_d]
+ [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d]
+ port_logic
.model port_logic  d_cosim  (simulation="ivlng"  sim_args=["build/trim_port.vvp"]  delay=150p)

abits  [g5_d g4_d g3_d g2_d g1_d g0_d r5_d r4_d r3_d r2_d r1_d r0_d cp3_d cp2_d cp1_d cp0_d cn3_d cn2_d cn1_d cn0_d sdo_d]
+ [g5_drv g4_drv g3_drv g2_drv g1_drv g0_drv r5_drv r4_drv r3_drv r2_drv r1_drv r0_drv cp3_drv cp2_drv cp1_drv cp0_drv cn3_drv cn2_drv cn1_drv cn0_drv sdo_drv]
+ bit_bridge
.model bit_bridge  dac_bridge  (out_low=0  out_high=1.8  out_undef=0.9  input_load=1f  t_rise=100p  t_fall=100p)

* ----------------------------------------------------------------------------
* Bit drivers and gate loads
* ----------------------------------------------------------------------------
* 1 kohm stands for a small cell driver. The g and r bits load a DAC tree
* pfet gate, the cp and cn bits a bank switch gate (sizes are estimates).

rdrv_g5   g5_drv  g5  1k
rdrv_g4   g4_drv  g4  1k
rdrv_g3   g3_drv  g3  1k
rdrv_g2   g2_drv  g2  1k
rdrv_g1   g1_drv  g1  1k
rdrv_g0   g0_drv  g0  1k
rdrv_r5   r5_drv  r5  1k
rdrv_r4   r4_drv  r4  1k
rdrv_r3   r3_drv  r3  1k
rdrv_r2   r2_drv  r2  1k
rdrv_r1   r1_drv  r1  1k
rdrv_r0   r0_drv  r0  1k
rdrv_cp3  cp3_drv  cp3  1k
rdrv_cp2  cp2_drv  cp2  1k
rdrv_cp1  cp1_drv  cp1  1k
rdrv_cp0  cp0_drv  cp0  1k
rdrv_cn3  cn3_drv  cn3  1k
rdrv_cn2  cn2_drv  cn2  1k
rdrv_cn1  cn1_drv  cn1  1k
rdrv_cn0  cn0_drv  cn0  1k
rdrv_sdo  sdo_drv  sdo  1k

xload_g5   vdd   g5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_g4   vdd   g4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_g3   vdd   g3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_g2   vdd   g2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_g1   vdd   g1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_g0   vdd   g0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r5   vdd   r5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r4   vdd   r4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r3   vdd   r3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r2   vdd   r2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r1   vdd   r1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_r0   vdd   r0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xload_cp3  0     cp3  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cp2  0     cp2  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cp1  0     cp1  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cp0  0     cp0  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cn3  0     cn3  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cn2  0     cn2  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cn1  0     cn1  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_cn0  0     cn0  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
csdo       sdo  0  1p

.control
save g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 sdo sclk sle
tran 20p 300n

compose word_mid  values 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose word_load values 1 0 1 1 0 1 0 1 0 1 0 0 0 1 0 1 1 0 0 1
let failures = 0
let index = 0
foreach bit g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
  let level_reset = -1
  let level_mid   = -1
  let level_load  = -1
  meas tran level_reset find v($bit) at=15n
  meas tran level_mid   find v($bit) at=240n
  meas tran level_load  find v($bit) at=250n
  if abs(level_reset - 1.8*word_mid[index]) > 0.1
    let failures = failures + 1
    echo "FAIL $bit in reset: $&level_reset V"
  end
  if abs(level_mid - 1.8*word_mid[index]) > 0.1
    let failures = failures + 1
    echo "FAIL $bit held at mid code: $&level_mid V"
  end
  if abs(level_load - 1.8*word_load[index]) > 0.1
    let failures = failures + 1
    echo "FAIL $bit after load: $&level_load V"
  end
  let index = index + 1
end

let sdo_before = -1
let sdo_after  = -1
meas tran sdo_before find v(sdo) at=220n
meas tran sdo_after  find v(sdo) at=230n
if abs(sdo_before) > 0.1
  let failures = failures + 1
end
if abs(sdo_after - 1.8) > 0.1
  let failures = failures + 1
end

meas tran load_edge when v(sclk)=0.9 rise=21
meas tran g3_settled when v(g3)=1.62 rise=1
let load_delay_ns = 1e9*(g3_settled - load_edge)
print failures load_delay_ns
.endc
.end
