.. ============================================================================
.. crossings.rst  Block benches at the sign-off and crossing corners
.. ============================================================================

===========================
dobber-quad crossing runs
===========================

1 Design
========

The crossing runs take each block's shortest bench to the five sign-off
corners and to the crossings of the specification's ranges that those
corners leave out, so that every block row is read the same way at all
thirteen. Every bench builds the mixer from its blocks (transconductor,
switching_quad, load, the gate and load trim_dac with the gate DAC's base
resistor and the load DAC's string reference, and if_buffer, with the
baseband filter input on each IF output), so each block is driven by its
real source and loaded by its real next stage. The benches are plain
ngspice decks that signoff runs from
``crossings/crossings.toml``, which CI does not run. ``make crossings`` runs
them all, with two simulations at once, and fails on any miss. All figures
come from the schematics, with the core's wiring capacitance taken from the
extraction of the drawn core and the top level's own estimates (Section 3).

Both trim DACs are sign-magnitude (architecture, Section 12.1). The benches
drive their pins as the trim port does, with the map from the offset-binary
code to a side (bit 5) and a magnitude (bits 4 to 0). The trim DAC bench
writes the map out in its code loop, and the others take the code include
that is generated from the Tcl map. Codes 31 and 32 both leave the two
outputs on the DAC's base, code 63 raises vg_p and vr_p by 31 steps, and
code 0 raises vg_n and vr_n by 31 steps.

2 Corners
=========

The thirteen corners are listed below. The first five are the sign-off
corners. Resistors and capacitors are typical where no extreme is named.

============  =======  ==========  ===============  ======================
Name          Process  Supply (V)  Temperature (C)  Resistors, capacitors
============  =======  ==========  ===============  ======================
tt            tt       1.80        27               typical
ss_cold       ss       1.62        -40              high
ss_hot        ss       1.62        125              low
ff_hot        ff       1.62        125              high
ff_cold       ff       1.98        -40              low
sf_hot_1v62   sf       1.62        125              typical
sf_cold_1v98  sf       1.98        -40              typical
fs_hot_1v62   fs       1.62        125              typical
fs_cold_1v98  fs       1.98        -40              typical
tt_rc_low     tt       1.80        27               low
tt_rc_high    tt       1.80        27               high
ss_cold_1v98  ss       1.98        -40              typical
ff_cold_1v62  ff       1.62        -40              typical
============  =======  ==========  ===============  ======================

3 Benches
=========

The six benches are listed below. The bias reference is 50 uA through
50 ohm, the RF source 25 ohm a leg and the LO source 50 ohm a leg, as in the
sign-off benches.

==============  ==================  =========================================
Bench           Analysis            Stimulus
==============  ==================  =========================================
transconductor  operating point     LO and RF at rest, mid code
switching_quad  100 ns transient    LO, -30 dBm at 2.420 GHz, mid code
load            operating point     AC probe at out_p, then at out_n,
                and AC              r = 0, 32 and 63
trim_dac        64 operating        both DACs on the same code through
                points, two 420 ns  1 kohm a bit, every code, then 0 to 63
                transients          and 63 to 0 at 20 ns
if_buffer       operating point     AC probes at out_p and out_n in opposite
                and AC              phase, mid code
port_cosim      250 ns transient    tester word g 50, r 20, cp 5, cn 3
                                    shifted in at 100 MHz through d_cosim
==============  ==================  =========================================

The core's schematic carries no wiring, so every bench adds the wiring
capacitance that the extraction of the drawn core gives at the block pins.
That is 32 fF on d_p and d_n, 59 fF on the tail and 114 fF on out_p and out_n
(design notes, Section 7.1, Extracted gain at ss_hot). The top level's own
estimates are added beside them: 10 fF more on out_p and out_n, 20 fF on vbp
and ibias, and 10 fF on vgq and vrq. In the operating-point and AC benches
the LO sits at rest, and both switches of each pair share their side's
current. The AC probes are current sources with no DC value, so the source
impedance that the buffer sees, and the output impedances that are read,
are those of the real load and quad.

The switching factor is the 20 MHz current out of the quad (the drain
currents of the four switches) over the 2.420 GHz differential drain current
of the pair, read over one IF period after 50 ns of settling. It stands for
(2/pi) times the switching efficiency. The switch Vds at the LO peak and at
the crossing are read as in the conversion bench.

The r range is read from the ratio of the output impedances at 5 MHz
(out_p over out_n). The range to r = 0 is the ratio's rise from r = 32 to
r = 0, and the range to r = 63 its fall from r = 32 to r = 63. Each code end
raises one trim gate, so each range is one branch's full swing.

The DAC figures are taken on the difference of the two outputs
(vg_p - vg_n, vr_p - vr_n). A step is the span from code 0 to code 63 over
62, since codes 31 and 32 give the same difference. The least step is that
31 to 32 step at every corner, a few nV to a few uV from the leakage of the
tree and copy paths. A source margin is the string source's Vsd less its
Vdsat, the least over the 64 codes. Each transient changes only bit 5, since
codes 0 and 63 share their magnitude, and the settling time is the first
sample after which the difference stays within 1/126 of the span (half the
mean step over 63 codes). A difference still outside at the end of its run
reads as 400 ns. The port bench reads every bit at its block pin at 200 ns,
before the shadow register loads, against the reset code, and at 245 ns
against the word.

4 Bounds
========

A figure with a clear bound is a row of the configuration. The headroom bounds
come from the architecture (Section 4, Headroom), the pair gm, switching
factor and buffer bounds from its budgets (Section 3, Blocks and budgets),
and the quad Vds bounds from the sign-off rows quad_peak_vds and
quad_cross_vds. The tail runs below its knee by design, biased from a replica
that is one finger of the tail (design notes, Section 1.1, Tail mirror
headroom), so the architecture's tail condition of Vdsat plus 50 mV is not a
row. The row tail_current bounds the tail's current to 1.0 to 1.4 mA instead,
against the 1.20 mA of the architecture's budget.

The trim nfets must keep Vds at most 0.3 of their overdrive at r = 0, 32 and
63, the worse of the two branches at each (design review, finding V12). The
overdrive itself is printed with no bound. The r range must reach 1.0% each
way at tt and 0.8% each way at the other sign-off corners and at tt_rc_low
and tt_rc_high (architecture, Section 12.1, and design review, finding V4).
Each DAC's string source must keep 0.05 V above its Vdsat (design review,
finding V5), and each DAC must settle within 100 ns both ways (finding V13).
The rows that the architecture budgets at the typical corner (pair gm,
switching factor, buffer gain and pole) are judged at tt, tt_rc_low and
tt_rc_high. The other rows hold at every corner.

5 Run
=====

The figures below come from one run of
``signoff run -j 3 crossings/crossings.toml`` that ended on 2026-12-21 at
12:30 UTC, on the work tree of commit c9f127d (the sign-magnitude DACs with
low-vt switches) with the gate DAC's string source at L = 1 um uncommitted,
which commit ae3646b then committed unchanged. The spec group took 332 s of
wall time. The DAC bench has since taken its code map from
``bench/trim_map.inc`` instead of writing it out, and gave the same figures
at tt, fs_hot_1v62, sf_cold_1v98 and ss_cold (design notes, 11.10). The run ended SIGNOFF FAIL. Its failed items are the misses of
Section 7 and five rows of the pending list that it held then
(trim_overdrive_r0, r_range_low, r_range_high, load_dac_settling and
string_source), under which nothing fails now and which have left the list.

6 Results
=========

Values in bold miss their bound where the row is judged. Each block has one
table at the sign-off corners and one at the crossings.

6.1 Transconductor
------------------

The transconductor's figures are listed below. Both drains sit at the same
voltage at the operating point. The tail's Vds less Vdsat carries no bound,
since the tail runs below its knee by design.

====================  ============  ======  =======  =========  ======  =======
Figure                Bound         tt      ss_cold  ss_hot     ff_hot  ff_cold
====================  ============  ======  =======  =========  ======  =======
Pair Vds - Vdsat (V)  >= 0.10       0.138   0.105    **0.061**  0.157   0.222
Pair gm (mS)          >= 6.5 (tt)   8.19    8.80     6.41       6.60    9.89
Pair current (mA)                   0.610   0.584    0.587      0.561   0.624
Tail drain (V)        >= 0.15       0.229   0.180    0.263      0.230   0.204
Tail Vds - Vdsat (V)                -0.032  -0.033   -0.070     -0.094  -0.003
Tail current (mA)     1.0 to 1.4    1.219   1.167    1.173      1.121   1.249
Drain d_p, d_n (V)    0.35 to 0.55  0.476   0.372    0.472      0.522   0.504
Bleed Vsd (V)         >= 0.30       1.324   1.248    1.148      1.098   1.476
Bleed current (mA)                  0.411   0.382    0.406      0.406   0.414
vbp (V)                             0.539   0.263    0.473      0.514   0.650
vgq (V)                             1.177   1.150    1.160      1.118   1.211
====================  ============  ======  =======  =========  ======  =======

====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Pair Vds - Vdsat (V)  >= 0.10       0.133        0.200         **0.071**    0.138         0.137      0.141       0.132         0.185
Pair gm (mS)          >= 6.5 (tt)   6.48         9.49          6.67         9.89          8.19       8.20        9.42          9.18
Pair current (mA)                   0.552        0.605         0.606        0.666         0.610      0.610       0.639         0.563
Tail drain (V)        >= 0.15       0.231        0.198         0.272        0.267         0.229      0.229       0.240         0.158
Tail Vds - Vdsat (V)                -0.096       -0.011        -0.060       0.056         -0.032     -0.032      0.027         -0.050
Tail current (mA)     1.0 to 1.4    1.103        1.210         1.212        1.333         1.219      1.220       1.279         1.125
Drain d_p, d_n (V)    0.35 to 0.55  0.501        0.479         0.488        0.492         0.474      0.478       0.462         0.418
Bleed Vsd (V)         >= 0.30       1.119        1.501         1.132        1.488         1.326      1.322       1.518         1.202
Bleed current (mA)                  0.405        0.418         0.407        0.413         0.411      0.411       0.417         0.385
vbp (V)                             0.445        0.582         0.543        0.680         0.539      0.539       0.613         0.297
vgq (V)                             1.090        1.178         1.179        1.293         1.177      1.177       1.249         1.121
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.2 Switching quad
------------------

The quad's figures are listed below. The gate margin is the supply plus
0.1 V less the highest switch gate.

======================  ============  =========  =======  ======  ======  =======
Figure                  Bound         tt         ss_cold  ss_hot  ff_hot  ff_cold
======================  ============  =========  =======  ======  ======  =======
Switching factor        >= 0.56 (tt)  **0.458**  0.480    0.431   0.385   0.508
Vds at LO peak (V)      >= 0.15       0.430      0.316    0.390   0.271   0.570
Vds at LO crossing (V)  >= 0.30       0.544      0.442    0.477   0.363   0.706
Highest gate (V)                      1.472      1.463    1.434   1.427   1.489
Gate margin (V)         >= 0          0.428      0.257    0.286   0.293   0.591
Gate bias vg (V)                      1.218      1.196    1.196   1.162   1.245
Output mean (V)                       1.131      0.939    1.047   1.004   1.313
======================  ============  =========  =======  ======  ======  =======

======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Switching factor        >= 0.56 (tt)  0.413        0.492         0.415        0.495         **0.464**  **0.453**   0.498         0.477
Vds at LO peak (V)      >= 0.15       0.348        0.566         0.285        0.463         0.499      0.366       0.538         0.358
Vds at LO crossing (V)  >= 0.30       0.438        0.698         0.378        0.602         0.608      0.484       0.668         0.484
Highest gate (V)                      1.386        1.478         1.468        1.586         1.453      1.491       1.548         1.413
Gate margin (V)         >= 0          0.334        0.602         0.252        0.494         0.447      0.409       0.532         0.307
Gate bias vg (V)                      1.132        1.221         1.218        1.332         1.213      1.224       1.293         1.157
Output mean (V)                       1.053        1.294         0.973        1.204         1.180      1.085       1.243         1.020
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.3 Load
--------

The load's figures are listed below. The overdrive and the Vds ratios at
each code are those of the worse branch, which is the one whose gate sits on
the DAC's base, so the three codes read alike. The raised side's ratio is
given for r = 0 (out_n's branch), and r = 63 gives the same on out_p. R_out
is the magnitude of the impedance at each output, in ohm.

===========================  ================  =====  =======  ======  ======  =======
Figure                       Bound             tt     ss_cold  ss_hot  ff_hot  ff_cold
===========================  ================  =====  =======  ======  ======  =======
Lower output (V)             >= 0.85           1.144  0.959    1.060   1.023   1.324
Least overdrive (V)                            0.479  0.370    0.574   0.537   0.429
Vds/overdrive, r = 0         <= 0.30           0.219  0.191    0.252   0.192   0.254
Vds/overdrive, r = 32        <= 0.30           0.220  0.192    0.252   0.193   0.254
Vds/overdrive, r = 63        <= 0.30           0.219  0.191    0.252   0.192   0.254
Raised side, r = 0                             0.068  0.050    0.105   0.064   0.068
R_out p 5 MHz, r = 0                           1274   1391     1221    1499    1062
R_out p 5 MHz, r = 32                          1274   1391     1221    1499    1062
R_out p 5 MHz, r = 63                          1260   1379     1204    1483    1050
R_out n 5 MHz, r = 0                           1260   1379     1204    1483    1050
R_out n 5 MHz, r = 32                          1274   1391     1221    1499    1062
R_out n 5 MHz, r = 63                          1274   1391     1221    1499    1062
Range to r = 0 (%)           >= 0.8, 1.0 (tt)  1.06   0.89     1.39    1.04    1.10
Range to r = 63 (%)          >= 0.8, 1.0 (tt)  1.05   0.88     1.37    1.03    1.09
Range to r = 0, 35 MHz (%)                     0.85   0.66     1.16    0.76    0.94
Range to r = 63, 35 MHz (%)                    0.84   0.66     1.14    0.76    0.93
Pole, r = 32 (MHz)                             75.1   61.8     88.9    58.4    97.0
===========================  ================  =====  =======  ======  ======  =======

===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                       Bound             sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============
Lower output (V)             >= 0.85           1.069        1.306         0.988        1.213         1.190      1.101       1.254         1.039
Least overdrive (V)                            0.547        0.418         0.562        0.434         0.492      0.469       0.438         0.362
Vds/overdrive, r = 0         <= 0.30           0.229        0.230         0.200        0.196         0.256      0.192       0.207         0.234
Vds/overdrive, r = 32        <= 0.30           0.229        0.230         0.201        0.197         0.256      0.192       0.208         0.234
Vds/overdrive, r = 63        <= 0.30           0.229        0.230         0.200        0.196         0.256      0.192       0.207         0.234
Raised side, r = 0                             0.084        0.057         0.078        0.052         0.086      0.054       0.055         0.062
R_out p 5 MHz, r = 0                           1392         1243          1348         1196          1114       1417        1243          1222
R_out p 5 MHz, r = 32                          1392         1244          1348         1197          1114       1417        1243          1222
R_out p 5 MHz, r = 63                          1375         1231          1334         1186          1100       1403        1232          1209
R_out n 5 MHz, r = 0                           1375         1231          1334         1186          1100       1404        1232          1209
R_out n 5 MHz, r = 32                          1392         1244          1348         1197          1114       1417        1243          1222
R_out n 5 MHz, r = 63                          1392         1243          1348         1196          1114       1417        1243          1222
Range to r = 0 (%)           >= 0.8, 1.0 (tt)  1.24         0.98          1.07         0.83          1.25       0.93        0.90          1.06
Range to r = 63 (%)          >= 0.8, 1.0 (tt)  1.23         0.97          1.06         0.82          1.24       0.93        0.89          1.05
Range to r = 0, 35 MHz (%)                     0.97         0.79          0.84         0.67          1.07       0.70        0.72          0.85
Range to r = 63, 35 MHz (%)                    0.96         0.78          0.83         0.67          1.05       0.69        0.71          0.85
Pole, r = 32 (MHz)                             70.8         77.1          70.8         76.6          95.8       60.9        76.1          76.8
===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.4 Trim DACs
-------------

The DAC figures are listed below. The gate DAC's base resistor holds its
base about 32 steps above vgq at every corner. The load DAC's steps are
graded, so its step is a mean.

========================  =======  =====  =======  ======  ======  =======
Figure                    Bound    tt     ss_cold  ss_hot  ff_hot  ff_cold
========================  =======  =====  =======  ======  ======  =======
Gate DAC step (mV)                 1.250  1.404    1.129   1.346   1.058
Gate DAC least step (uV)  >= 0     0.015  0.012    0.407   0.444   0.014
Gate DAC base (mV)                 40.0   44.9     36.1    43.1    33.9
Load DAC step (mV)                 12.46  11.32    10.30   13.20   12.68
Load DAC least step (uV)  >= 0     0.013  0.014    0.463   0.517   0.013
Gate source margin (V)    >= 0.05  0.312  0.176    0.122   0.163   0.500
Load source margin (V)    >= 0.05  0.269  0.175    0.121   0.095   0.455
Gate DAC up (ns)                   27     33       30      32      20
Gate DAC down (ns)                 26     32       29      31      19
Gate DAC settling (ns)    <= 100   27     33       30      32      20
Load DAC up (ns)                   63     79       51      69      49
Load DAC down (ns)                 53     67       45      59      42
Load DAC settling (ns)    <= 100   63     79       51      69      49
========================  =======  =====  =======  ======  ======  =======

========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                    Bound    sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Gate DAC step (mV)                 1.281        1.341         1.178        1.208         1.092      1.441       1.337         1.120
Gate DAC least step (uV)  >= 0     0.462        0.024         1.558        0.011         0.015      0.015       0.017         0.010
Gate DAC base (mV)                 41.0         42.9          37.7         38.7          35.0       46.1        42.8          35.8
Load DAC step (mV)                 11.63        13.50         11.30        13.62         11.46      13.80       13.45         10.61
Load DAC least step (uV)  >= 0     0.549        0.029         1.695        0.010         0.012      0.013       0.018         0.010
Gate source margin (V)    >= 0.05  0.183        0.505         0.111        0.409         0.322      0.300       0.434         0.232
Load source margin (V)    >= 0.05  0.150        0.455         0.080        0.379         0.286      0.239       0.394         0.233
Gate DAC up (ns)                   37           32            28           20            24         30          27            24
Gate DAC down (ns)                 36           31            27           19            24         30          26            23
Gate DAC settling (ns)    <= 100   37           32            28           20            24         30          27            24
Load DAC up (ns)                   65           64            47           63            49         81          64            61
Load DAC down (ns)                 57           59            42           52            42         68          56            51
Load DAC settling (ns)    <= 100   65           64            47           63            49         81          64            61
========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.5 IF buffer
-------------

The buffer's figures are listed below. The gain is differential, at 1 MHz,
into the baseband filter input.

=====================  ============  =====  =======  ======  ======  =======
Figure                 Bound         tt     ss_cold  ss_hot  ff_hot  ff_cold
=====================  ============  =====  =======  ======  ======  =======
IF common mode (V)     >= 0.45       1.235  0.949    1.210   1.285   1.363
Sink Vds (V)           >= 0.20       1.235  0.949    1.210   1.285   1.363
Sink Vds - Vdsat (V)                 0.979  0.742    0.877   0.961   1.162
Sink current (mA)                    0.126  0.124    0.129   0.128   0.125
Buffer gain            >= 0.85 (tt)  0.856  0.871    0.814   0.805   0.876
Buffer pole (MHz)      >= 400 (tt)   879    887      783     575     1430
Input common mode (V)                1.144  0.959    1.060   1.023   1.324
=====================  ============  =====  =======  ======  ======  =======

=====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                 Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
=====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
IF common mode (V)     >= 0.45       1.321        1.361         1.150        1.174         1.272      1.201       1.222         1.096
Sink Vds (V)           >= 0.20       1.321        1.361         1.150        1.174         1.272      1.201       1.222         1.096
Sink Vds - Vdsat (V)                 0.994        1.157         0.820        0.969         1.015      0.944       1.015         0.894
Sink current (mA)                    0.128        0.125         0.128        0.126         0.126      0.126       0.126         0.124
Buffer gain            >= 0.85 (tt)  0.796        0.876         0.826        0.885         0.851      0.861       0.880         0.864
Buffer pole (MHz)      >= 400 (tt)   696          1214          632          1138          1062       746         1173          1057
Input common mode (V)                1.069        1.306         0.988        1.213         1.190      1.101       1.254         1.039
=====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.6 Trim port
-------------

The port's figure is listed below. Icarus has no corner, so the corner
moves only the analog bit edges at the block pins.

==========  =====  ==  =======  ======  ======  =======
Figure      Bound  tt  ss_cold  ss_hot  ff_hot  ff_cold
==========  =====  ==  =======  ======  ======  =======
Wrong bits  0      0   0        0       0       0
==========  =====  ==  =======  ======  ======  =======

==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure      Bound  sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============
Wrong bits  0      0            0             0            0             0          0           0             0
==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============

7 Misses
========

The misses of the run are listed below. Each row gives the corners that
miss, worst first.

==================  ===========  ===========================================
Row                 Bound        Corners that miss (value)
==================  ===========  ===========================================
pair_headroom       >= 0.10 V    ss_hot (0.061), fs_hot_1v62 (0.071)
switching_factor    >= 0.56      tt_rc_high (0.453), tt (0.458),
                                 tt_rc_low (0.464)
==================  ===========  ===========================================

The pair headroom at ss_hot is the case of the design review's finding V11,
which the five sign-off corners now show. The 20 um drain-target follower of
the design notes (Sections 1.6 and 1.7) was run on a copy of an earlier tree
of this change. It gives 0.090 V at ss_hot, 0.110 V at fs_hot_1v62 and
0.113 V at ss_cold, but lifts the drains to 0.569 V at ff_hot against the
0.55 V of drain_high (``signoff sim`` of the transconductor bench at all
thirteen corners on that copy). On the extracted core it gives 0.177 V of
quad Vds at the LO peak and 0.328 V at the crossing at ff_hot, against
0.216 V and 0.366 V with the 12 um follower, and 8.71 dB of gain at ss_hot
against 8.56 dB (``signoff sim`` of the conversion bench at ff_hot and
ss_hot on the copy and on the work tree). Drawn at 20 um, the follower's
longer fingers bring the bias row's tracks within the MiM spacing of the vb
capacitor, and the capacitor and gate resistors were moved 2 um down to
clear DRC (core 16763 um2 against 16592 um2, DRC and LVS clean). The
follower is not taken, since it neither meets the row at ss_hot nor keeps
drain_high at ff_hot. The switching factor keeps the three attempts of the
design notes (Section 2.1).

Two rows missed in earlier runs of this change and are met here. The load
DAC settled slowly where its output must fall to the base: at the base
(vrq, 1.04 V at sf_cold_1v98) the copy and tree pfets had 1.04 V of Vsg, and
with their wells at 1.98 V their threshold is 1.16 V, so they passed the
last millivolts below threshold (an ``.op`` of the sf_cold_1v98 deck, code
63). With standard pfets the load DAC took 333 ns at sf_cold_1v98 and
133 ns at ss_cold (run ended 12:05 UTC). The trees, swaps and copy paths of
both DACs are now low-vt pfets (pfet_01v8_lvt, 0.35 um long), and the load
DAC settles within 81 ns at every corner. The gate DAC's string source,
mirrored from vbp at L = 0.5 um, kept 0.042 V at fs_hot_1v62. At L = 1 um
and 17 um wide it gives the same 1.25 mV step at tt and keeps 0.111 V there.

8 Not run
=========

The crossings simulate the schematics with no mismatch. Of the drawn core only
the wiring capacitance of Section 3 enters, and no extracted netlist is
simulated. Conversion gain, bandwidth, IIP3 and IIP2 are not run at the
crossings, since those are whole-mixer figures of the sign-off benches.
