load output impedance over the r code in the mixer chain

* ============================================================================
* load_tb.sp  Load impedance, trim branch region and IF pole
* ============================================================================

* The LO sits at rest. A probe current of no DC value into out_p reads the
* output impedance that the quad and the buffer see, with both in place.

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

Iprobe 0 out_p dc 0 ac 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
* index 0, 1 and 2 hold r = 0, 32 and 63
let overdrive   = vector(3)
let ratio       = vector(3)
let r_out_5mhz  = vector(3)
let r_out_35mhz = vector(3)
let out_low     = vector(3)

let index = 0
foreach code 0 32 63
  alterparam rcode = $code
  reset
  op

  * trim branch nfets, p side on the tree output, n side on the fixed one
  let overdrive_p = v(vr_p) - @m.xload.xntp.msky130_fd_pr__nfet_01v8[vth]
  let overdrive_n = v(vr_n) - @m.xload.xntn.msky130_fd_pr__nfet_01v8[vth]
  let overdrive[index] = min(overdrive_p, overdrive_n)
  let ratio[index] = max(v(xload.brp)/overdrive_p, v(xload.brn)/overdrive_n)
  let out_low[index] = min(v(out_p), v(out_n))

  alter iprobe acmag = 1
  ac lin 7 5e6 35e6
  let r_out_5mhz[index]  = mag(v(out_p))[0]
  let r_out_35mhz[index] = mag(v(out_p))[6]
  let index = index + 1
end

* IF pole at the mid code
alterparam rcode = 32
reset
alter iprobe acmag = 1
ac dec 50 1e6 1e9
let impedance = mag(v(out_p))
let corner = impedance[0]/sqrt(2)
meas ac pole_hz when impedance=corner fall=1

let trim_overdrive_r0_v    = overdrive[0]
let trim_overdrive_r32_v   = overdrive[1]
let trim_overdrive_r63_v   = overdrive[2]
let trim_ratio_r0          = ratio[0]
let trim_ratio_r32         = ratio[1]
let trim_ratio_r63         = ratio[2]
let r_out_5mhz_r0_ohm      = r_out_5mhz[0]
let r_out_5mhz_r32_ohm     = r_out_5mhz[1]
let r_out_5mhz_r63_ohm     = r_out_5mhz[2]
let r_out_35mhz_r0_ohm     = r_out_35mhz[0]
let r_out_35mhz_r32_ohm    = r_out_35mhz[1]
let r_out_35mhz_r63_ohm    = r_out_35mhz[2]
let r_range_low_pct        = 100*(r_out_5mhz[0]/r_out_5mhz[1] - 1)
let r_range_high_pct       = 100*(1 - r_out_5mhz[2]/r_out_5mhz[1])
let r_range_pct            = r_range_low_pct + r_range_high_pct
let out_low_v              = out_low[1]
let load_pole_mhz          = pole_hz/1e6

print trim_overdrive_r0_v
print trim_overdrive_r32_v
print trim_overdrive_r63_v
print trim_ratio_r0
print trim_ratio_r32
print trim_ratio_r63
print r_out_5mhz_r0_ohm
print r_out_5mhz_r32_ohm
print r_out_5mhz_r63_ohm
print r_out_35mhz_r0_ohm
print r_out_35mhz_r32_ohm
print r_out_35mhz_r63_ohm
print r_range_low_pct
print r_range_high_pct
print r_range_pct
print out_low_v
print load_pole_mhz
.endc

.end
