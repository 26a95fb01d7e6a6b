load testbench, output impedance, trim-branch region and IF pole
* ============================================================================
* load_tb.sp  load impedance over the r and c codes
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/load.spice
.include ../circuit/trim_dac.spice
.include ../circuit/if_buffer.spice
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
* Bias units and switch replica, as in the transconductor
* ----------------------------------------------------------------------------
XNdio    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNmir    vbp    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPdio    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNrep    vgq    vgq    vdt    vss  sky130_fd_pr__nfet_01v8 w=17.1 l=0.15 nf=2 ad=2.48 as=4.96 pd=17.7 ps=35.4
XRdt     vdt    vss    vss    sky130_fd_pr__res_high_po w=1 l=15

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* DC levels set by the runs below, applied through 100 ohm.
Vr5      s5     0      0
Vr4      s4     0      0
Vr3      s3     0      0
Vr2      s2     0      0
Vr1      s1     0      0
Vr0      s0     0      0
Rr5      s5     r5     100
Rr4      s4     r4     100
Rr3      s3     r3     100
Rr2      s2     r2     100
Rr1      s1     r1     100
Rr0      s0     r0     100
Vcp      scp    0      0
Rcp3     scp    cp3    100
Rcp2     scp    cp2    100
Rcp1     scp    cp1    100
Rcp0     scp    cp0    100
Rcn3     vss    cn3    100
Rcn2     vss    cn2    100
Rcn1     vss    cn1    100
Rcn0     vss    cn0    100

* gate DAC held at mid code, so the replica carries both string currents
Rg5      vdd    g5     100
Rg4      vss    g4     100
Rg3      vss    g3     100
Rg2      vss    g2     100
Rg1      vss    g1     100
Rg0      vss    g0     100

* ----------------------------------------------------------------------------
* DACs
* ----------------------------------------------------------------------------
Xgate    g5 g4 g3 g2 g1 g0 vbp vgq vg_p vg_n vdd vss trim_dac
Xrdac    r5 r4 r3 r2 r1 r0 vbp vgq vr_p vr_n vdd vss trim_dac lseg={lsegload}

* ----------------------------------------------------------------------------
* Switching quad stand-in
* ----------------------------------------------------------------------------
* A 0.3 mA mirror sink under a cascode with the drain of two quad switches
* (LO off, gate at the gate DAC output) gives each side its DC current, output
* impedance and drain capacitance.
XNsp     dp     ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.6 pd=48.6
XNsn     dn     ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.6 pd=48.6
XNqp     out_p  vg_p   dp     vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=13.92 pd=66.4 ps=99.6
XNqn     out_n  vg_n   dn     vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=13.92 pd=66.4 ps=99.6

* ----------------------------------------------------------------------------
* Load under test and IF buffer with the baseband input
* ----------------------------------------------------------------------------
Xload    out_p out_n vr_p vr_n cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss load
Xbuf     out_p out_n ibias if_p if_n vdd vss if_buffer
XCip     if_p   vss    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCin     if_n   vss    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRip     if_p   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=42
XRin     if_n   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=42

* impedance probes
Iprp     0      out_p  dc 0 ac 0
Iprn     0      out_n  dc 0 ac 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
save out_p out_n vr_p vr_n vgq cp3 xload.brp xload.brn
+ @m.xload.xntp.msky130_fd_pr__nfet_01v8[vth] @m.xload.xntn.msky130_fd_pr__nfet_01v8[vth]
+ @m.xload.xntp.msky130_fd_pr__nfet_01v8[vdsat] @m.xload.xntp.msky130_fd_pr__nfet_01v8[id]

* trim-branch region and output impedance over r and cp
foreach r 0 32 63
  let k = $r
  alter vr0 dc = 1.8*(k - 2*floor(k/2))
  alter vr1 dc = 1.8*(floor(k/2) - 2*floor(k/4))
  alter vr2 dc = 1.8*(floor(k/4) - 2*floor(k/8))
  alter vr3 dc = 1.8*(floor(k/8) - 2*floor(k/16))
  alter vr4 dc = 1.8*(floor(k/16) - 2*floor(k/32))
  alter vr5 dc = 1.8*floor(k/32)
  foreach c 0 15
    let cv = 1.8*$c/15
    alter vcp dc = cv
    op
    let ovp = v(vr_p) - @m.xload.xntp.msky130_fd_pr__nfet_01v8[vth]
    let ovn = v(vr_n) - @m.xload.xntn.msky130_fd_pr__nfet_01v8[vth]
    let dsp = v(xload.brp)
    let dsn = v(xload.brn)
    let ratp = dsp/ovp
    let ratn = dsn/ovn
    let ibr = (v(out_p) - v(xload.brp))/10e3
    if $c = 0
      echo "r=$r  cp=$c bits at $&v(cp3) V"
      echo "r=$r  vr_p $&v(vr_p) V  vr_n $&v(vr_n) V  out_p $&v(out_p) V  out_n $&v(out_n) V"
      echo "r=$r  trim p: Vgs-Vth $&ovp V, Vds $&dsp V, Vds/(Vgs-Vth) $&ratp"
      echo "r=$r  trim n: Vgs-Vth $&ovn V, Vds $&dsn V, Vds/(Vgs-Vth) $&ratn"
    end
    alter iprp acmag = 1
    alter iprn acmag = 0
    ac lin 7 5e6 35e6
    let z5 = mag(v(out_p)[0])
    let z35 = mag(v(out_p)[6])
    let re5 = real(v(out_p)[0])
    let re35 = real(v(out_p)[6])
    let c35 = imag(1/v(out_p)[6])/(2*pi*35e6)
    let g35 = real(1/v(out_p)[6])
    echo "r=$r cp=$c  out_p: |Z| $&z5 ohm at 5 MHz, $&z35 ohm at 35 MHz, Re Z $&re5 and $&re35 ohm, at 35 MHz C $&c35 F and G $&g35 S"
    alter iprp acmag = 0
    alter iprn acmag = 1
    ac lin 7 5e6 35e6
    let z5 = mag(v(out_n)[0])
    let z35 = mag(v(out_n)[6])
    let re5 = real(v(out_n)[0])
    let re35 = real(v(out_n)[6])
    let c35 = imag(1/v(out_n)[6])/(2*pi*35e6)
    let g35 = real(1/v(out_n)[6])
    echo "r=$r cp=$c  out_n: |Z| $&z5 ohm at 5 MHz, $&z35 ohm at 35 MHz, Re Z $&re5 and $&re35 ohm, at 35 MHz C $&c35 F and G $&g35 S"
    destroy all
  end
end

* IF pole at mid code
alter vr5 dc = 1.8
alter vr4 dc = 0
alter vr3 dc = 0
alter vr2 dc = 0
alter vr1 dc = 0
alter vr0 dc = 0
alter vcp dc = 0
alter iprp acmag = 1
alter iprn acmag = 0
ac dec 50 1e6 1e9
let zmag = mag(v(out_p))
let z1 = zmag[0]
let zcut = z1/sqrt(2)
meas ac fpole when zmag=zcut fall=1
let ceff = 1/(2*pi*fpole*z1)
echo "IF pole at mid code: $&fpole Hz, low-frequency R_out $&z1 ohm, total capacitance $&ceff F"
.endc

.end
