trim_dac testbench, 64-code DC sweep and code-change settling
* ============================================================================
* trim_dac_tb.sp  trim DAC steps, monotonicity and settling
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/trim_dac.spice
.option temp=27

.param supply=1.8 lsegload=5.1

* ----------------------------------------------------------------------------
* Supply and reference current
* ----------------------------------------------------------------------------
Vdd      vdd    0      {supply}
Vss      vss    0      0
Ibias    0      ibin   50u
Rbias    ibin   ibias  50

* ----------------------------------------------------------------------------
* Bias units of the transconductor
* ----------------------------------------------------------------------------
XNdio    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNmir    vbp    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPdio    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ----------------------------------------------------------------------------
* Switch replica for vgq
* ----------------------------------------------------------------------------
* Copy of the transconductor's replica. Both string currents (80 uA) are its
* only current.
XNrep    vgq    vgq    vdt    vss  sky130_fd_pr__nfet_01v8 w=17.1 l=0.15 nf=2 ad=2.48 as=4.96 pd=17.7 ps=35.4
XRdt     vdt    vss    vss    sky130_fd_pr__res_high_po w=1 l=15

* ----------------------------------------------------------------------------
* Code bits, 100 ps edges through 100 ohm
* ----------------------------------------------------------------------------
* Codes in time: 0, 63 at 20 ns, 31 at 170 ns, 32 at 320 ns.
Vb5      s5     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 170n {supply} 170.1n 0 320n 0 320.1n {supply})
Vb4      s4     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 320n {supply} 320.1n 0)
Vb3      s3     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 320n {supply} 320.1n 0)
Vb2      s2     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 320n {supply} 320.1n 0)
Vb1      s1     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 320n {supply} 320.1n 0)
Vb0      s0     0      dc 0 pwl(0 0 20n 0 20.1n {supply} 320n {supply} 320.1n 0)
Rg5      s5     g5     100
Rg4      s4     g4     100
Rg3      s3     g3     100
Rg2      s2     g2     100
Rg1      s1     g1     100
Rg0      s0     g0     100
Rr5      s5     r5     100
Rr4      s4     r4     100
Rr3      s3     r3     100
Rr2      s2     r2     100
Rr1      s1     r1     100
Rr0      s0     r0     100

* ----------------------------------------------------------------------------
* Gate and load DACs
* ----------------------------------------------------------------------------
Xgate    g5 g4 g3 g2 g1 g0 vbp vgq vg_p vg_n vdd vss trim_dac
Xload    r5 r4 r3 r2 r1 r0 vbp vgq vr_p vr_n vdd vss trim_dac lseg={lsegload}

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* Each gate DAC output feeds two quad gates through their 10 kohm bias
* resistors, each gate with its LO coupling cap to the idle LO source.
XRbp1    vg_p   qp1    vss    sky130_fd_pr__res_high_po w=0.5 l=15
XRbp2    vg_p   qp2    vss    sky130_fd_pr__res_high_po w=0.5 l=15
XRbn1    vg_n   qn1    vss    sky130_fd_pr__res_high_po w=0.5 l=15
XRbn2    vg_n   qn2    vss    sky130_fd_pr__res_high_po w=0.5 l=15
XNqp1    sw     qp1    sw     vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8
XNqp2    sw     qp2    sw     vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8
XNqn1    sw     qn1    sw     vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8
XNqn2    sw     qn2    sw     vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.8
XClp1    qp1    lo     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XClp2    qp2    lo     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCln1    qn1    lo     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCln2    qn2    lo     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Rlo      lo     0      25
Vsw      sw     0      0.45

* Each load DAC output drives one trim-branch gate in triode.
XNtp     brp    vr_p   vss    vss  sky130_fd_pr__nfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
XNtn     brn    vr_n   vss    vss  sky130_fd_pr__nfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
Vbrp     brp    0      0.13
Vbrn     brn    0      0.13

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set wr_singlescale
save vgq vg_p vg_n vr_p vr_n xgate.top xload.top i(vdd)

* 64-code DC sweep
let gt = vector(64)
let gf = vector(64)
let lt = vector(64)
let lf = vector(64)
let k = 0
while k < 64
  let bit0 = 1.8*(k - 2*floor(k/2))
  let bit1 = 1.8*(floor(k/2) - 2*floor(k/4))
  let bit2 = 1.8*(floor(k/4) - 2*floor(k/8))
  let bit3 = 1.8*(floor(k/8) - 2*floor(k/16))
  let bit4 = 1.8*(floor(k/16) - 2*floor(k/32))
  let bit5 = 1.8*floor(k/32)
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  alter vb3 dc = bit3
  alter vb4 dc = bit4
  alter vb5 dc = bit5
  op
  let gt[k] = v(vg_p) - v(vgq)
  let gf[k] = v(vg_n) - v(vgq)
  let lt[k] = v(vr_p) - v(vgq)
  let lf[k] = v(vr_n) - v(vgq)
  if k = 0
    echo "code 0   vgq $&v(vgq) V  gate top $&v(xgate.top)  load top $&v(xload.top)  supply current $&i(vdd)"
  end
  if k = 63
    echo "code 63  vgq $&v(vgq) V  gate top $&v(xgate.top)  load top $&v(xload.top)"
  end
  destroy
  let k = k + 1
end

* step, monotonicity and mid tap of each DAC
let index = vector(63)
let gstep = gt[1,63] - gt[0,62]
let lstep = lt[1,63] - lt[0,62]
let glsb = (gt[63] - gt[0])/63
let llsb = (lt[63] - lt[0])/63
let gdnl = gstep/glsb - 1
let ldnl = lstep/llsb - 1
let gmin = vecmin(gstep)
let gmax = vecmax(gstep)
let gworst = vecmax(abs(gdnl))
let lmin = vecmin(lstep)
let lmax = vecmax(lstep)
let lworst = vecmax(abs(ldnl))
let gmid = gf[32]
let lmid = lf[32]
let gd = gt[32] - gf[32]
let ld = lt[32] - lf[32]
let gfirst = gt[0]
let lfirst = lt[0]
let glast = gt[63]
let llast = lt[63]
echo "gate DAC: step $&glsb V, min step $&gmin V, max step $&gmax V, worst DNL $&gworst LSB"
echo "gate DAC: code 0 $&gfirst V, code 63 $&glast V, fixed side $&gmid V over vgq, code 32 minus fixed side $&gd V"
echo "load DAC: step $&llsb V, min step $&lmin V, max step $&lmax V, worst DNL $&lworst LSB"
echo "load DAC: code 0 $&lfirst V, code 63 $&llast V, fixed side $&lmid V over vgq, code 32 minus fixed side $&ld V"

* code change, 0 to 63 to 31 to 32
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
tran 20p 470n 0 100p
* Settling is taken on the difference of the two outputs, which is what the
* mixer sees. Both outputs follow the vgq dip of a code change together.
let gerr = v(vg_p) - v(vg_n)
let lerr = v(vr_p) - v(vr_n)
meas tran g63 avg gerr from=160n to=170n
meas tran l63 avg lerr from=160n to=170n
meas tran g31 avg gerr from=310n to=320n
meas tran l31 avg lerr from=310n to=320n
meas tran g32 avg gerr from=460n to=470n
meas tran l32 avg lerr from=460n to=470n
let ghalf = glsb/2
let lhalf = llsb/2
let ge63 = abs(gerr - g63)
let le63 = abs(lerr - l63)
let ge31 = abs(gerr - g31)
let le31 = abs(lerr - l31)
let ge32 = abs(gerr - g32)
let le32 = abs(lerr - l32)
meas tran gs63 when ge63=ghalf cross=last from=20n to=170n
meas tran ls63 when le63=lhalf cross=last from=20n to=170n
meas tran gs31 when ge31=ghalf cross=last from=170n to=320n
meas tran ls31 when le31=lhalf cross=last from=170n to=320n
meas tran gs32 when ge32=ghalf cross=last from=320n to=470n
meas tran ls32 when le32=lhalf cross=last from=320n to=470n
let gset63 = gs63 - 20n
let lset63 = ls63 - 20n
let gset31 = gs31 - 170n
let lset31 = ls31 - 170n
let gset32 = gs32 - 320n
let lset32 = ls32 - 320n
echo "settling to half an LSB, gate DAC: 0 to 63 $&gset63 s, 63 to 31 $&gset31 s, 31 to 32 $&gset32 s"
echo "settling to half an LSB, load DAC: 0 to 63 $&lset63 s, 63 to 31 $&lset31 s, 31 to 32 $&lset32 s"
let gfix = v(vg_n)
let lfix = v(vr_n)
meas tran gfmax max gfix from=20n to=470n
meas tran gfmin min gfix from=20n to=470n
meas tran lfmax max lfix from=20n to=470n
meas tran lfmin min lfix from=20n to=470n
let gfpp = gfmax - gfmin
let lfpp = lfmax - lfmin
echo "fixed side excursion over the run, peak to peak: gate $&gfpp V, load $&lfpp V"
meas tran qmax max v(vgq) from=20n to=470n
meas tran qmin min v(vgq) from=20n to=470n
echo "vgq range during the code changes: $&qmin to $&qmax V"
meas tran q60 find v(vgq) at=80n
meas tran q150 find v(vgq) at=170n
let qdip = q150 - q60
echo "vgq at 60 ns after the 0 to 63 change, below its settled value: $&qdip V"
.endc

.end
