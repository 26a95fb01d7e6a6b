* ============================================================================
* mixer_core.spice  Transconductor, switching quad and load
* ============================================================================

.include transconductor.spice
.include switching_quad.spice
.include load.spice

.subckt mixer_core rf_p rf_n lo_p lo_n ibias vg_p vg_n vr_p vr_n
+ cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 out_p out_n vgq vrq vbp vdd vss

Xgm   rf_p rf_n ibias d_p d_n tail vgq vbp vdd vss     transconductor
Xquad d_p d_n lo_p lo_n vg_p vg_n out_p out_n vss      switching_quad
Xload out_p out_n vr_p vr_n vrq cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss load

.ends mixer_core
