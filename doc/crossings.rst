.. ============================================================================
.. crossings.rst  Block benches at the crossing corners
.. ============================================================================

===========================
dobber-quad crossing runs
===========================

1 Design
========

The five sign-off corners hold the cases that bind the whole mixer. The
crossing runs take each block's shortest bench once to the crossings of the
specification's ranges that those corners leave out, before the corners are
closed. Every bench builds the mixer from its blocks (transconductor,
switching_quad, load, the gate and load trim_dac and if_buffer, with the
baseband filter input on each IF output), so each block is driven by its real
source and loaded by its real next stage. The benches are plain ngspice decks
that signoff runs from ``crossings/crossings.toml``, which CI does not run.
``make crossings`` runs them all, with two simulations at once, and fails on
any miss. All figures come from the schematics.

2 Crossings
===========

The eight crossings are listed below. Resistors and capacitors are typical
where no extreme is named.

============  =======  ==========  ===============  ======================
Name          Process  Supply (V)  Temperature (C)  Resistors, capacitors
============  =======  ==========  ===============  ======================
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

==============  =================  ==========================================
Bench           Analysis           Stimulus
==============  =================  ==========================================
transconductor  operating point    LO and RF at rest, mid code
switching_quad  100 ns transient   LO, -30 dBm at 2.420 GHz, mid code
load            operating point    AC probe at out_p, r = 0, 32 and 63
                and AC
trim_dac        64 operating       both DACs stepped together through
                points, 420 ns     1 kohm a bit, 0 to 63 at 20 ns
                transient
if_buffer       operating point    AC probes at out_p and out_n in opposite
                and AC             phase, mid code
port_cosim      250 ns transient   tester word g 50, r 20, cp 5, cn 3
                                   shifted in at 100 MHz through d_cosim
==============  =================  ==========================================

The core's blocks no longer carry their estimated wire loads, so each bench
adds them at the block pins: 30 fF on d_p, d_n, out_p and out_n and 15 fF on
the tail. In the operating-point and AC benches the LO sits at rest, and both
switches of each pair share their side's current. The AC probes are current
sources with no DC value, so the source impedance that the buffer sees, and
the output impedance that is read, are those of the real load and quad.

The switching factor is the 20 MHz current out of the quad (the drain
currents of the four switches) over the 2.420 GHz differential drain current
of the pair, read over one IF period after 50 ns of settling. It stands for
(2/pi) times the switching efficiency. The switch Vds at the LO peak and at
the crossing are read as in the conversion bench. A DAC difference that has
not come within half a mean step of its DC value by the end of its transient
reads as 400 ns. The port bench reads every bit at its block pin at 200 ns,
before the shadow register loads, against the reset code, and at 245 ns
against the word.

4 Bounds
========

A figure with a clear bound is a row of the configuration. The headroom
bounds come from the architecture (Section 4, Headroom), the pair gm,
switching factor, DAC and buffer bounds from its budgets (Section 3, Blocks
and budgets), and the quad Vds bounds from the sign-off rows quad_peak_vds
and quad_cross_vds. The r range must reach 0.5% of R_out each way about the
mid code, as the design review's fix for case T4 asks (the architecture's
Section 5 still gives 1.2%). The DAC string sources must stay saturated. The
rows that the architecture budgets at tt, and the r range, which is searched
at 27 C, are judged at tt_rc_low and tt_rc_high only. The other rows hold at
every crossing.

5 Run
=====

The figures below come from one run of ``make crossings`` on 2026-12-20,
from 23:34 to 23:39 UTC, on the work tree of commit f6fa70e with the
circuit and bench changes that followed it not yet committed. It took
635 s of CPU (620 s user, 15 s system) and 5 min 19 s on two cores, and
ended SIGNOFF FAIL with 18 of 28 rows met.

6 Results
=========

Values in bold miss their bound. Rows marked (tt) are judged at tt_rc_low
and tt_rc_high only.

6.1 Transconductor
------------------

The transconductor's figures are listed below. Both drains sit at the same
voltage at the operating point.

====================  ============  ===========  ============  ===========  ============  ==========  ==========  ============  ============
Figure                Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low   tt_rc_high  ss_cold_1v98  ff_cold_1v62
====================  ============  ===========  ============  ===========  ============  ==========  ==========  ============  ============
Pair Vds - Vdsat (V)  >= 0.10       0.136        0.189         **0.083**    0.138         0.137       0.141       0.123         0.183
Pair gm (mS)          >= 6.5 (tt)   6.49         9.47          6.73         9.90          8.19        8.20        9.38          9.18
Pair current (mA)                   0.552        0.604         0.607        0.666         0.610       0.610       0.639         0.562
Tail drain (V)        >= 0.15       0.231        0.197         0.272        0.267         0.229       0.229       0.240         0.158
Tail Vds - Vdsat (V)  >= 0.05       **-0.096**   **-0.012**    **-0.059**   0.056         **-0.032**  **-0.032**  **0.027**     **-0.050**
Tail current (mA)                   1.104        1.209         1.213        1.333         1.219       1.220       1.278         1.125
Drain d_p, d_n (V)    0.35 to 0.55  0.505        0.468         0.500        0.493         0.474       0.479       0.453         0.416
Bleed Vsd (V)         >= 0.30       1.115        1.512         1.120        1.487         1.326       1.321       1.527         1.204
Bleed current (mA)                  0.405        0.418         0.407        0.413         0.411       0.411       0.417         0.385
vbp (V)                             0.445        0.582         0.543        0.680         0.539       0.539       0.613         0.297
vgq (V)                             1.093        1.169         1.189        1.292         1.176       1.176       1.241         1.119
====================  ============  ===========  ============  ===========  ============  ==========  ==========  ============  ============

6.2 Switching quad
------------------

The quad's figures are listed below. The gate margin is the supply plus
0.1 V less the highest switch gate.

======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Switching factor        >= 0.56 (tt)  0.416        0.489         0.419        0.494         **0.464**  **0.454**   0.494         0.476
Vds at LO peak (V)      >= 0.15       0.366        0.605         0.298        0.496         0.523      0.395       0.579         0.383
Vds at LO crossing (V)  >= 0.30       0.456        0.737         0.391        0.634         0.632      0.512       0.708         0.509
Highest gate (V)                      1.388        1.465         1.481        1.584         1.451      1.489       1.535         1.409
Gate margin (V)         >= 0          0.332        0.615         0.239        0.496         0.449      0.411       0.545         0.311
Gate bias vg (V)                      1.135        1.208         1.231        1.330         1.212      1.222       1.280         1.154
Output mean (V)                       1.074        1.321         0.998        1.235         1.203      1.113       1.273         1.042
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.3 Load
--------

The load's figures are listed below. The overdrive and the Vds ratio are
those of the worse trim branch. At r = 63 that is the out_n branch, on the
fixed DAC output. R_out is the magnitude of the impedance at out_p, in ohm.

=====================  ===========  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                 Bound        sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
=====================  ===========  ===========  ============  ===========  ============  =========  ==========  ============  ============
Lower output (V)       >= 0.85      1.088        1.333         1.012        1.244         1.213      1.128       1.283         1.061
Overdrive, r = 0 (V)   >= 0.40      0.559        0.409         0.556        0.424         0.496      0.485       0.430         **0.377**
Overdrive, r = 63 (V)  >= 0.40      0.677        0.535         0.666        0.551         0.609      0.628       0.557         0.488
Vds/overdrive, r = 0   <= 0.30      0.224        0.250         0.212        0.214         0.259      0.185       0.222         0.221
Vds/overdrive, r = 63  <= 0.30      0.151        0.140         0.147        0.124         0.167      0.109       0.129         0.127
R_out 5 MHz, r = 0                  1332         1177          1293         1150          1067       1358        1187          1168
R_out 5 MHz, r = 32                 1324         1171          1287         1145          1060       1352        1182          1162
R_out 5 MHz, r = 63                 1316         1166          1279         1140          1054       1346        1177          1157
R_out 35 MHz, r = 0                 1205         1087          1166         1043          995        1194        1080          1066
R_out 35 MHz, r = 32                1199         1082          1162         1039          990        1190        1075          1061
R_out 35 MHz, r = 63                1194         1078          1156         1035          985        1186        1072          1057
Rise to r = 0 (%)      >= 0.5 (tt)  0.57         0.55          0.53         0.47          0.62       **0.46**    0.48          0.52
Fall to r = 63 (%)     >= 0.5 (tt)  0.58         0.42          0.55         0.38          0.57       **0.40**    0.40          0.43
Span over r (%)                     1.15         0.96          1.08         0.85          1.19       0.87        0.88          0.95
Pole, r = 32 (MHz)                  80.6         88.1          80.3         86.7          110.1      68.7        86.5          87.6
=====================  ===========  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.4 Trim DACs
-------------

The DAC figures are listed below, taken on the difference of the two outputs
(vg_p - vg_n, vr_p - vr_n). The load DAC's steps are graded, so its least
step lies below its mean step by design. The fixed output matched tap 32
within 2 uV at every crossing.

========================  ======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                    Bound   sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
========================  ======  ===========  ============  ===========  ============  =========  ==========  ============  ============
Gate DAC mean step (mV)           1.313        1.185         1.311        1.190         1.082      1.425       1.196         1.082
Gate DAC least step (mV)  >= 0    1.312        1.183         1.311        1.190         1.082      1.425       1.196         1.082
Load DAC mean step (mV)           5.857        6.255         5.500        6.296         5.622      7.110       6.301         5.520
Load DAC least step (mV)  >= 0    2.681        2.863         2.518        2.882         2.573      3.255       2.884         2.527
Source Vsd - Vdsat (V)    >= 0    **-0.097**   0.306         **-0.128**   0.230         0.081      **-0.005**  0.235         0.021
Gate DAC settling (ns)    <= 100  63           **138**       46           46            53         64          76            72
Load DAC settling (ns)    <= 100  43           **197**       35           58            52         58          95            79
========================  ======  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.5 IF buffer
-------------

The buffer's figures are listed below. The gain is differential, at 1 MHz,
into the baseband filter input.

======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Gain                    >= 0.85 (tt)  0.793        0.873         0.823        0.883         **0.847**  0.858       0.878         0.862
Pole (MHz)              >= 400 (tt)   688          1201          626          1136          1049       739         1166          1048
Output common mode (V)  >= 0.45       1.327        1.379         1.160        1.196         1.283      1.217       1.242         1.109
Sink Vds (V)            >= 0.20       1.327        1.379         1.160        1.196         1.283      1.217       1.242         1.109
Sink Vds - Vdsat (V)                  1.000        1.175         0.829        0.991         1.027      0.960       1.035         0.907
Sink current (mA)                     0.128        0.125         0.128        0.126         0.126      0.126       0.126         0.124
Input common mode (V)                 1.088        1.333         1.012        1.244         1.213      1.128       1.283         1.061
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.6 Trim port
-------------

The port's figure is listed below. Icarus has no corner, so the crossing
only moves the analog bit edges at the block pins.

==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure      Bound  sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============
Wrong bits  0      0            0             0            0             0          0           0             0
==========  =====  ===========  ============  ===========  ============  =========  ==========  ============  ============

7 Misses
========

The misses of the run are listed below.

=================  ===========  ============================================
Row                Bound        Crossings that miss (value)
=================  ===========  ============================================
pair_headroom      >= 0.10 V    fs_hot_1v62 (0.083)
tail_headroom      >= 0.05 V    every crossing but fs_cold_1v98, worst
                                sf_hot_1v62 (-0.096)
switching_factor   >= 0.56      tt_rc_low (0.464), tt_rc_high (0.454)
trim_overdrive_r0  >= 0.40 V    ff_cold_1v62 (0.377)
r_range_low        >= 0.5%      tt_rc_high (0.46)
r_range_high       >= 0.5%      tt_rc_high (0.40)
gate_dac_settling  <= 100 ns    sf_cold_1v98 (138)
load_dac_settling  <= 100 ns    sf_cold_1v98 (197)
string_source      >= 0 V       sf_hot_1v62 (-0.097), fs_hot_1v62 (-0.128),
                                tt_rc_high (-0.005)
buffer_gain        >= 0.85      tt_rc_low (0.847)
=================  ===========  ============================================

The switching factor is also below 0.56 at the six crossings where it is not
judged (0.416 to 0.494). At sf_cold_1v98 the slow settling follows the DAC
references. vrq dips by 22 mV at the code step and takes about 150 ns to
recover, and vr_n follows it, while vg_p approaches its final value with a
time constant of about 25 ns.

8 Not run
=========

The crossings simulate the schematics only, with no mismatch and no
extracted layout. Conversion gain, bandwidth, IIP3 and IIP2 are not run at
the crossings, since those are whole-mixer figures of the sign-off benches.
