* dobber-quad drawn core gain bench
* ============================================================================
* core.sp  Conversion gain with the extracted mixer core
* ============================================================================

* One -30 dBm tone at 2.410 GHz, mid code, read over 100 ns after 50 ns,
* since one 10 MHz tone needs no finer grid. The DACs and the IF buffer are
* included here as schematics, since only the core is a cell of this bench.

.include ../circuit/dobber_quad.spice
.include ../circuit/trim_dac.spice
.include ../circuit/if_buffer.spice
.include lo_source.inc
.include baseband_input.inc
.include trim_code.inc
.include rf_source.inc

.param vdd      = 1.8
.param tone_dbm = -30

* supply and bias reference
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ibias 0    ibias_src  50u
Rbias ibias_src ibias 50

* device under test and its baseband load
Xdut rf_p rf_n lo_p lo_n ibias if_p if_n g5 g4 g3 g2 g1 g0 r5 r4 r3 r2 r1 r0
+    cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 vdd vss dobber_quad
Xloadp if_p vss baseband_input
Xloadn if_n vss baseband_input

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n)
set wr_singlescale
set wr_vecnames
tran 10p 150n 0 30p
rusage trantime
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata core.txt vrf vif
.endc
.end
