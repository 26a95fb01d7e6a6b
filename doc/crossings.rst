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
``signoff run -j 2 crossings/crossings.toml`` that ended on 2026-12-21 at
12:05 UTC. It started on the work tree of commit 0c53c54, the
sign-magnitude DACs, which held the load DAC's own string reference, its
16 um tree and the matching bench include uncommitted. Its inputs (circuits,
benches, the code include and the port image) are the files of commit
4449849, which committed that change while the run went on, and the circuit
files took only comment edits during the run. It took 542 s of wall time
and 17.3 CPU minutes. The run ended SIGNOFF FAIL with 26 of its 30 rows met.
The spec group's other four failed items name rows that the pending list
still holds (trim_overdrive_r0, r_range_low, r_range_high and
string_source), under which nothing fails now.

6 Results
=========

Values in bold miss their bound where the row is judged. Each block has one
table at the sign-off corners and one at the crossings.

6.1 Transconductor
------------------

The transconductor's figures are listed below. Both drains sit at the same
voltage at the operating point. The tail's Vds less Vdsat carries no bound,
since the tail runs below its knee by design.

====================  ============  ======  =========  =========  ======  =======
Figure                Bound         tt      ss_cold    ss_hot     ff_hot  ff_cold
====================  ============  ======  =========  =========  ======  =======
Pair Vds - Vdsat (V)  >= 0.10       0.137   **0.095**  **0.064**  0.169   0.220
Pair gm (mS)          >= 6.5 (tt)   8.19    8.75       6.43       6.62    9.88
Pair current (mA)                   0.610   0.583      0.587      0.561   0.624
Tail drain (V)        >= 0.15       0.229   0.180      0.264      0.231   0.204
Tail Vds - Vdsat (V)                -0.032  -0.034     -0.070     -0.094  -0.003
Tail current (mA)     1.0 to 1.4    1.219   1.166      1.174      1.122   1.249
Drain d_p, d_n (V)    0.35 to 0.55  0.475   0.362      0.475      0.533   0.502
Bleed Vsd (V)         >= 0.30       1.325   1.258      1.145      1.087   1.478
Bleed current (mA)                  0.411   0.383      0.406      0.406   0.415
vbp (V)                             0.539   0.263      0.473      0.514   0.650
vgq (V)                             1.176   1.142      1.162      1.127   1.209
====================  ============  ======  =========  =========  ======  =======

====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Pair Vds - Vdsat (V)  >= 0.10       0.135        0.188         **0.081**    0.137         0.136      0.140       0.123         0.182
Pair gm (mS)          >= 6.5 (tt)   6.48         9.47          6.72         9.89          8.18       8.19        9.38          9.17
Pair current (mA)                   0.552        0.604         0.606        0.666         0.610      0.610       0.639         0.562
Tail drain (V)        >= 0.15       0.231        0.197         0.272        0.267         0.229      0.229       0.240         0.158
Tail Vds - Vdsat (V)                -0.096       -0.012        -0.059       0.056         -0.032     -0.032      0.027         -0.050
Tail current (mA)     1.0 to 1.4    1.104        1.209         1.213        1.333         1.219      1.219       1.278         1.125
Drain d_p, d_n (V)    0.35 to 0.55  0.504        0.467         0.499        0.491         0.473      0.477       0.452         0.415
Bleed Vsd (V)         >= 0.30       1.116        1.513         1.121        1.489         1.327      1.323       1.528         1.205
Bleed current (mA)                  0.405        0.418         0.407        0.413         0.411      0.411       0.417         0.385
vbp (V)                             0.445        0.582         0.543        0.680         0.539      0.539       0.613         0.297
vgq (V)                             1.093        1.169         1.189        1.292         1.176      1.176       1.241         1.118
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.2 Switching quad
------------------

The quad's figures are listed below. The gate margin is the supply plus
0.1 V less the highest switch gate.

======================  ============  =========  =======  ======  ======  =======
Figure                  Bound         tt         ss_cold  ss_hot  ff_hot  ff_cold
======================  ============  =========  =======  ======  ======  =======
Switching factor        >= 0.56 (tt)  **0.457**  0.475    0.432   0.385   0.506
Vds at LO peak (V)      >= 0.15       0.431      0.329    0.387   0.259   0.573
Vds at LO crossing (V)  >= 0.30       0.545      0.454    0.474   0.351   0.709
Highest gate (V)                      1.470      1.451    1.437   1.441   1.486
Gate margin (V)         >= 0          0.430      0.269    0.283   0.279   0.594
Gate bias vg (V)                      1.217      1.183    1.200   1.176   1.243
Output mean (V)                       1.131      0.940    1.047   1.002   1.314
======================  ============  =========  =======  ======  ======  =======

======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Switching factor        >= 0.56 (tt)  0.414        0.485         0.416        0.493         **0.463**  **0.451**   0.494         0.473
Vds at LO peak (V)      >= 0.15       0.345        0.579         0.272        0.465         0.500      0.367       0.549         0.361
Vds at LO crossing (V)  >= 0.30       0.435        0.711         0.366        0.604         0.609      0.485       0.679         0.488
Highest gate (V)                      1.389        1.465         1.482        1.585         1.452      1.490       1.536         1.409
Gate margin (V)         >= 0          0.331        0.615         0.238        0.495         0.448      0.410       0.544         0.311
Gate bias vg (V)                      1.135        1.207         1.231        1.330         1.212      1.222       1.280         1.153
Output mean (V)                       1.053        1.295         0.972        1.204         1.180      1.085       1.244         1.020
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
Lower output (V)             >= 0.85           1.144  0.961    1.060   1.021   1.324
Least overdrive (V)                            0.479  0.370    0.574   0.537   0.429
Vds/overdrive, r = 0         <= 0.30           0.219  0.192    0.251   0.192   0.254
Vds/overdrive, r = 32        <= 0.30           0.220  0.192    0.252   0.192   0.254
Vds/overdrive, r = 63        <= 0.30           0.219  0.192    0.251   0.192   0.254
Raised side, r = 0                             0.068  0.050    0.105   0.063   0.068
R_out p 5 MHz, r = 0                           1273   1386     1221    1495    1062
R_out p 5 MHz, r = 32                          1274   1386     1221    1496    1062
R_out p 5 MHz, r = 63                          1260   1374     1204    1480    1050
R_out n 5 MHz, r = 0                           1260   1374     1204    1480    1050
R_out n 5 MHz, r = 32                          1274   1386     1221    1496    1062
R_out n 5 MHz, r = 63                          1273   1386     1221    1495    1062
Range to r = 0 (%)           >= 0.8, 1.0 (tt)  1.05   0.87     1.39    1.05    1.10
Range to r = 63 (%)          >= 0.8, 1.0 (tt)  1.04   0.86     1.37    1.04    1.08
Range to r = 0, 35 MHz (%)                     0.84   0.66     1.15    0.77    0.92
Range to r = 63, 35 MHz (%)                    0.83   0.66     1.14    0.76    0.91
Pole, r = 32 (MHz)                             75.2   62.1     88.8    58.5    97.2
===========================  ================  =====  =======  ======  ======  =======

===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                       Bound             sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============
Lower output (V)             >= 0.85           1.068        1.307         0.986        1.213         1.191      1.101       1.255         1.039
Least overdrive (V)                            0.547        0.418         0.562        0.434         0.492      0.469       0.438         0.362
Vds/overdrive, r = 0         <= 0.30           0.229        0.230         0.201        0.196         0.256      0.192       0.208         0.234
Vds/overdrive, r = 32        <= 0.30           0.229        0.231         0.201        0.197         0.256      0.192       0.208         0.234
Vds/overdrive, r = 63        <= 0.30           0.229        0.230         0.201        0.196         0.256      0.192       0.208         0.234
Raised side, r = 0                             0.084        0.057         0.077        0.052         0.086      0.054       0.056         0.062
R_out p 5 MHz, r = 0                           1392         1236          1346         1196          1114       1416        1242          1221
R_out p 5 MHz, r = 32                          1392         1236          1346         1196          1114       1417        1242          1221
R_out p 5 MHz, r = 63                          1375         1224          1332         1186          1100       1403        1231          1208
R_out n 5 MHz, r = 0                           1375         1224          1332         1186          1100       1403        1231          1208
R_out n 5 MHz, r = 32                          1392         1236          1346         1196          1114       1417        1242          1221
R_out n 5 MHz, r = 63                          1392         1236          1346         1196          1114       1416        1242          1221
Range to r = 0 (%)           >= 0.8, 1.0 (tt)  1.24         0.95          1.09         0.83          1.25       0.93        0.89          1.05
Range to r = 63 (%)          >= 0.8, 1.0 (tt)  1.23         0.94          1.08         0.82          1.23       0.92        0.88          1.04
Range to r = 0, 35 MHz (%)                     0.96         0.78          0.86         0.67          1.05       0.69        0.71          0.84
Range to r = 63, 35 MHz (%)                    0.95         0.78          0.85         0.66          1.04       0.69        0.71          0.83
Pole, r = 32 (MHz)                             70.7         77.6          70.8         76.6          95.9       61.0        76.3          77.1
===========================  ================  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.4 Trim DACs
-------------

The DAC figures are listed below. The gate DAC's base resistor holds its
base about 32 steps above vgq at every corner. The load DAC's steps are
graded, so its step is a mean.

========================  =======  =====  =======  ======  ======  =======
Figure                    Bound    tt     ss_cold  ss_hot  ff_hot  ff_cold
========================  =======  =====  =======  ======  ======  =======
Gate DAC step (mV)                 1.237  1.250    1.162   1.499   1.029
Gate DAC least step (uV)  >= 0     0.019  0.030    1.852   1.413   0.023
Gate DAC base (mV)                 39.6   40.0     37.2    48.0    32.9
Load DAC step (mV)                 12.46  11.32    10.30   13.31   12.68
Load DAC least step (uV)  >= 0     0.025  0.178    2.483   1.986   0.059
Gate source margin (V)    >= 0.05  0.277  0.165    0.075   0.097   0.470
Load source margin (V)    >= 0.05  0.269  0.175    0.121   0.094   0.455
Gate DAC up (ns)                   30     63       26      26      27
Gate DAC down (ns)                 30     63       25      25      26
Gate DAC settling (ns)    <= 100   30     63       26      26      27
Load DAC up (ns)                   58     133      46      72      48
Load DAC down (ns)                 56     133      42      64      47
Load DAC settling (ns)    <= 100   58     **133**  46      72      48
========================  =======  =====  =======  ======  ======  =======

========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                    Bound    sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Gate DAC step (mV)                 1.313        1.185         1.312        1.190         1.082      1.425       1.201         1.078
Gate DAC least step (uV)  >= 0     2.171        0.078         1.331        0.015         0.019      0.018       0.031         0.021
Gate DAC base (mV)                 42.0         37.9          42.0         38.1          34.6       45.6        38.4          34.5
Load DAC step (mV)                 11.63        13.50         11.61        13.62         11.46      13.80       13.45         10.61
Load DAC least step (uV)  >= 0     3.266        0.904         1.726        0.028         0.022      0.027       0.138         0.081
Gate source margin (V)    >= 0.05  0.140        0.498         **0.042**    0.374         0.286      0.265       0.421         0.205
Load source margin (V)    >= 0.05  0.150        0.455         0.080        0.379         0.286      0.239       0.394         0.233
Gate DAC up (ns)                   32           78            22           24            27         33          40            39
Gate DAC down (ns)                 32           78            22           23            27         33          40            39
Gate DAC settling (ns)    <= 100   32           78            22           24            27         33          40            39
Load DAC up (ns)                   59           333           54           55            46         72          78            72
Load DAC down (ns)                 55           333           47           54            44         70          77            72
Load DAC settling (ns)    <= 100   59           **333**       54           55            46         72          78            72
========================  =======  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.5 IF buffer
-------------

The buffer's figures are listed below. The gain is differential, at 1 MHz,
into the baseband filter input.

=====================  ============  =====  =======  ======  ======  =======
Figure                 Bound         tt     ss_cold  ss_hot  ff_hot  ff_cold
=====================  ============  =====  =======  ======  ======  =======
IF common mode (V)     >= 0.45       1.235  0.950    1.209   1.284   1.364
Sink Vds (V)           >= 0.20       1.235  0.950    1.209   1.284   1.364
Sink Vds - Vdsat (V)                 0.979  0.744    0.876   0.959   1.162
Sink current (mA)                    0.126  0.124    0.129   0.128   0.125
Buffer gain            >= 0.85 (tt)  0.856  0.871    0.814   0.805   0.876
Buffer pole (MHz)      >= 400 (tt)   879    887      783     575     1430
Input common mode (V)                1.144  0.961    1.060   1.021   1.324
=====================  ============  =====  =======  ======  ======  =======

=====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                 Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
=====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
IF common mode (V)     >= 0.45       1.320        1.362         1.149        1.174         1.272      1.201       1.222         1.096
Sink Vds (V)           >= 0.20       1.320        1.362         1.149        1.174         1.272      1.201       1.222         1.096
Sink Vds - Vdsat (V)                 0.993        1.158         0.818        0.969         1.015      0.944       1.016         0.894
Sink current (mA)                    0.128        0.125         0.128        0.126         0.126      0.126       0.126         0.124
Buffer gain            >= 0.85 (tt)  0.796        0.876         0.826        0.885         0.851      0.861       0.880         0.864
Buffer pole (MHz)      >= 400 (tt)   696          1214          631          1138          1062       746         1174          1057
Input common mode (V)                1.068        1.307         0.986        1.213         1.191      1.101       1.255         1.039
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
pair_headroom       >= 0.10 V    ss_hot (0.064), fs_hot_1v62 (0.081),
                                 ss_cold (0.095)
switching_factor    >= 0.56      tt_rc_high (0.451), tt (0.457),
                                 tt_rc_low (0.463)
gate_string_source  >= 0.05 V    fs_hot_1v62 (0.042)
load_dac_settling   <= 100 ns    sf_cold_1v98 (333), ss_cold (133)
==================  ===========  ===========================================

An earlier run of this configuration (ended 11:38 UTC, on the work tree of
commit f89b326 with the sign-magnitude DACs uncommitted, before the load
DAC's own reference and 16 um tree) also missed load_string_source at eight
corners (-0.126 V at fs_hot_1v62, 0.043 V at tt) and r_range_high_tt (0.99%
at tt). Both are met here. Its load DAC took over 400 ns at sf_cold_1v98,
180 ns at ss_cold and 125 ns at ss_cold_1v98.

The pair headroom at ss_hot and ss_cold is the case of the design review's
finding V11, which the five sign-off corners now show. The 20 um drain-target
follower of the design notes (Section 1.6) was run on a copy of the earlier
run's tree. It gives 0.090 V at ss_hot, 0.110 V at fs_hot_1v62 and 0.113 V
at ss_cold, but lifts the drains to 0.569 V at ff_hot against the 0.55 V of
drain_high (``signoff sim`` of the transconductor bench at all thirteen
corners on that copy). On the extracted core it gives 0.177 V of quad Vds at
the LO peak and 0.328 V at the crossing at ff_hot, against 0.216 V and
0.366 V with the 12 um follower, and 8.71 dB of gain at ss_hot against
8.56 dB (``signoff sim`` of the conversion bench at ff_hot and ss_hot on the
copy and on the work tree). Drawn at 20 um, the follower's longer fingers
bring the bias row's tracks within the MiM spacing of the vb capacitor, and
the capacitor and gate resistors were moved 2 um down to clear DRC (core
16763 um2 against 16592 um2, DRC and LVS clean). The follower is not taken,
since it neither meets the row at ss_hot nor keeps drain_high at ff_hot.

The load DAC settles slowly where its output must fall to the base. At the
base (vrq, 1.04 V at sf_cold_1v98) the copy and tree pfets have 1.04 V of
Vsg, and with their wells at 1.98 V their threshold is 1.16 V, so they pass
the last millivolts below threshold (an ``.op`` of the sf_cold_1v98 deck,
code 63). Both steps read alike, because each takes one output down to the
base. A copy with low-Vt pfets (pfet_01v8_lvt, 0.35 um long) in both DACs'
trees, swaps and copy paths settled in at most 81 ns (load, at tt_rc_high)
and 37 ns (gate) at all thirteen corners, with the load rows unchanged
(``signoff sim`` of the trim_dac and load benches on that copy). That change
was not run through the other benches and is not taken here.

The gate DAC's source had no row of its own before. Its string top stands
about where the offset-binary DAC's did, 40 mV of base resistor and
38.75 mV of string above vgq against 80 mV, so its margin of 0.042 V at
fs_hot_1v62 is not new, and it was not tried here. The switching factor
keeps the three attempts of the design notes (Section 2.1).

8 Not run
=========

The crossings simulate the schematics with no mismatch. Of the drawn core only
the wiring capacitance of Section 3 enters, and no extracted netlist is
simulated. Conversion gain, bandwidth, IIP3 and IIP2 are not run at the
crossings, since those are whole-mixer figures of the sign-off benches.
