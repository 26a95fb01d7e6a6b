load output impedance over the r code in the mixer chain

* ============================================================================
* load_tb.sp  Load impedance, trim branch region and IF pole
* ============================================================================

* The LO sits at rest. A probe current of no DC value into out_p, then one
* into out_n, reads the output impedance that the quad and the buffer see
* on each side, with both in place. rcode is the port's offset-binary code,
* so r = 0 raises vr_n and r = 63 raises vr_p, each by 31 magnitude steps.

.include baseband_input.inc
.include lo_source.inc
.include rf_source.inc
.include trim_code.inc

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supply and bias reference
* ----------------------------------------------------------------------------

Vdd    vdd        0  {vdd}
Vss    vss        0  0
Ibias  0          ibias_src  50u
Rbias  ibias_src  ibias      50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

.include mixer_chain.inc

Iprobe_p 0 out_p dc 0 ac 0
Iprobe_n 0 out_n dc 0 ac 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
* index 0, 1 and 2 hold r = 0, 32 and 63
let overdrive_p   = vector(3)
let overdrive_n   = vector(3)
let ratio_p       = vector(3)
let ratio_n       = vector(3)
let r_p_5mhz      = vector(3)
let r_n_5mhz      = vector(3)
let r_p_35mhz     = vector(3)
let r_n_35mhz     = vector(3)
let out_low       = vector(3)

let index = 0
foreach code 0 32 63
  alterparam rcode = $code
  reset
  op

  * trim branch nfets, each gate on its own DAC output
  let overdrive_p[index] = v(vr_p) - @m.xload.xntp.msky130_fd_pr__nfet_01v8[vth]
  let overdrive_n[index] = v(vr_n) - @m.xload.xntn.msky130_fd_pr__nfet_01v8[vth]
  let ratio_p[index] = v(xload.brp)/overdrive_p[index]
  let ratio_n[index] = v(xload.brn)/overdrive_n[index]
  let out_low[index] = min(v(out_p), v(out_n))

  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 0
  ac lin 7 5e6 35e6
  let r_p_5mhz[index]  = mag(v(out_p))[0]
  let r_p_35mhz[index] = mag(v(out_p))[6]

  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 1
  ac lin 7 5e6 35e6
  let r_n_5mhz[index]  = mag(v(out_n))[0]
  let r_n_35mhz[index] = mag(v(out_n))[6]
  let index = index + 1
end

* IF pole at the mid code
alterparam rcode = 32
reset
alter iprobe_p acmag = 1
alter iprobe_n acmag = 0
ac dec 50 1e6 1e9
let impedance = mag(v(out_p))
let corner = impedance[0]/sqrt(2)
meas ac pole_hz when impedance=corner fall=1

* Each side's impedance over the other's, against the mid code
let balance_5mhz  = r_p_5mhz/r_n_5mhz
let balance_35mhz = r_p_35mhz/r_n_35mhz

let trim_overdrive_r0_v    = min(overdrive_p[0], overdrive_n[0])
let trim_overdrive_r32_v   = min(overdrive_p[1], overdrive_n[1])
let trim_overdrive_r63_v   = min(overdrive_p[2], overdrive_n[2])
let trim_ratio_p_r0        = ratio_p[0]
let trim_ratio_n_r0        = ratio_n[0]
let trim_ratio_p_r32       = ratio_p[1]
let trim_ratio_n_r32       = ratio_n[1]
let trim_ratio_p_r63       = ratio_p[2]
let trim_ratio_n_r63       = ratio_n[2]
let trim_ratio_r0          = max(ratio_p[0], ratio_n[0])
let trim_ratio_r32         = max(ratio_p[1], ratio_n[1])
let trim_ratio_r63         = max(ratio_p[2], ratio_n[2])
let r_out_p_5mhz_r0_ohm    = r_p_5mhz[0]
let r_out_p_5mhz_r32_ohm   = r_p_5mhz[1]
let r_out_p_5mhz_r63_ohm   = r_p_5mhz[2]
let r_out_n_5mhz_r0_ohm    = r_n_5mhz[0]
let r_out_n_5mhz_r32_ohm   = r_n_5mhz[1]
let r_out_n_5mhz_r63_ohm   = r_n_5mhz[2]
let r_out_p_35mhz_r32_ohm  = r_p_35mhz[1]
let r_range_low_pct        = 100*(balance_5mhz[0]/balance_5mhz[1] - 1)
let r_range_high_pct       = 100*(1 - balance_5mhz[2]/balance_5mhz[1])
let r_range_pct            = r_range_low_pct + r_range_high_pct
let r_range_low_35mhz_pct  = 100*(balance_35mhz[0]/balance_35mhz[1] - 1)
let r_range_high_35mhz_pct = 100*(1 - balance_35mhz[2]/balance_35mhz[1])
let out_low_v              = out_low[1]
let load_pole_mhz          = pole_hz/1e6

print trim_overdrive_r0_v
print trim_overdrive_r32_v
print trim_overdrive_r63_v
print trim_ratio_p_r0
print trim_ratio_n_r0
print trim_ratio_p_r32
print trim_ratio_n_r32
print trim_ratio_p_r63
print trim_ratio_n_r63
print trim_ratio_r0
print trim_ratio_r32
print trim_ratio_r63
print r_out_p_5mhz_r0_ohm
print r_out_p_5mhz_r32_ohm
print r_out_p_5mhz_r63_ohm
print r_out_n_5mhz_r0_ohm
print r_out_n_5mhz_r32_ohm
print r_out_n_5mhz_r63_ohm
print r_out_p_35mhz_r32_ohm
print r_range_low_pct
print r_range_high_pct
print r_range_pct
print r_range_low_35mhz_pct
print r_range_high_35mhz_pct
print out_low_v
print load_pole_mhz
.endc

.end
