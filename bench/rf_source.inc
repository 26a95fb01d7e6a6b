* ============================================================================
* rf_source.inc  Differential RF source of up to three tones
* ============================================================================

* Tone power is the available power of each tone from 50 ohm, so the peak
* EMF across both legs is 2*sqrt(2*50*P).
.param tone_dbm   = -30
.param tone_emf   = {2*sqrt(2*50*10**((tone_dbm-30)/10))}
.param tone_a_hz  = 2.410e9
.param tone_a_on  = 1
.param tone_a_deg = 0
.param tone_b_hz  = 2.415e9
.param tone_b_on  = 0
.param tone_b_deg = 0
.param tone_c_hz  = 2.470e9
.param tone_c_on  = 0
.param tone_c_deg = 0
.param tone_start = 0

* 25 ohm a leg
Vrfap rfap 0    sin(0 {tone_a_on*tone_emf/2} {tone_a_hz} {tone_start} 0 {tone_a_deg})
Vrfbp rfbp rfap sin(0 {tone_b_on*tone_emf/2} {tone_b_hz} {tone_start} 0 {tone_b_deg})
Vrfcp rfcp rfbp sin(0 {tone_c_on*tone_emf/2} {tone_c_hz} {tone_start} 0 {tone_c_deg})
Rrfp  rfcp rf_p 25
Vrfan rfan 0    sin(0 {-tone_a_on*tone_emf/2} {tone_a_hz} {tone_start} 0 {tone_a_deg})
Vrfbn rfbn rfan sin(0 {-tone_b_on*tone_emf/2} {tone_b_hz} {tone_start} 0 {tone_b_deg})
Vrfcn rfcn rfbn sin(0 {-tone_c_on*tone_emf/2} {tone_c_hz} {tone_start} 0 {tone_c_deg})
Rrfn  rfcn rf_n 25
