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
any miss. All figures come from the schematics, with the core's wiring
capacitance taken from the extraction of the drawn core (Section 3).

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

The core's schematic carries no wiring, so every bench adds the wiring
capacitance that the extraction of the drawn core gives at the block pins.
That is 32 fF on d_p and d_n, 59 fF on the tail and 114 fF on out_p and out_n
(design notes, Section 7.1, Extracted gain at ss_hot). In the operating-point
and AC benches the LO sits at rest, and both switches of each pair share their
side's current. The AC probes are current sources with no DC value, so the
source impedance that the buffer sees, and the output impedance that is read,
are those of the real load and quad.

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

A figure with a clear bound is a row of the configuration. The headroom bounds
come from the architecture (Section 4, Headroom), the pair gm, switching
factor, DAC and buffer bounds from its budgets (Section 3, Blocks and
budgets), and the quad Vds bounds from the sign-off rows quad_peak_vds and
quad_cross_vds. The tail runs below its knee by design, biased from a replica
that is one finger of the tail (design notes, Section 1.1, Tail mirror
headroom), so the architecture's tail condition of Vdsat plus 50 mV is not a
row. The row tail_current bounds the tail's current to 1.0 to 1.4 mA instead,
against the 1.20 mA of the architecture's budget. The r range must reach 0.5%
of R_out each way about the mid code, as the design review's fix for case T4
asks (the architecture's Section 5 still gives 1.2%). The DAC string sources
must stay saturated. The rows that the architecture budgets at tt, and the r
range, which is searched at 27 C, are judged at tt_rc_low and tt_rc_high only.
The other rows hold at every crossing.

5 Run
=====

The figures below come from one run of ``make crossings`` that ended on
2026-12-21 at 01:17:54 UTC, on the work tree of commit 25de3f8, with no
uncommitted change to the circuits or benches while it ran. Its report gives
665 s of wall time, all of it in the spec group, and records no CPU time.
The run ended SIGNOFF FAIL with 19 of 28 rows met.

The circuits of this run have RL of 1.85 kohm, the load DAC graded 0.014
with a tree twice as wide as the gate DAC's, and the pair's gate bias
resistors at 5.7 kohm and 0.35 um.

6 Results
=========

Values in bold miss their bound. Rows marked (tt) are judged at tt_rc_low
and tt_rc_high only.

6.1 Transconductor
------------------

The transconductor's figures are listed below. Both drains sit at the same
voltage at the operating point. The tail's Vds less Vdsat carries no bound,
since the tail runs below its knee by design.

====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Pair Vds - Vdsat (V)  >= 0.10       0.135        0.188         **0.081**    0.137         0.136      0.139       0.122         0.182
Pair gm (mS)          >= 6.5 (tt)   6.48         9.47          6.72         9.89          8.18       8.19        9.38          9.17
Pair current (mA)                   0.552        0.604         0.606        0.666         0.610      0.610       0.639         0.562
Tail drain (V)        >= 0.15       0.231        0.197         0.272        0.267         0.229      0.229       0.240         0.158
Tail Vds - Vdsat (V)                -0.096       -0.012        -0.059       0.056         -0.032     -0.032      0.027         -0.050
Tail current (mA)     1.0 to 1.4    1.104        1.209         1.213        1.333         1.219      1.219       1.278         1.125
Drain d_p, d_n (V)    0.35 to 0.55  0.504        0.467         0.499        0.491         0.473      0.477       0.451         0.415
Bleed Vsd (V)         >= 0.30       1.116        1.513         1.121        1.489         1.327      1.323       1.529         1.205
Bleed current (mA)                  0.405        0.418         0.407        0.413         0.411      0.411       0.417         0.385
vbp (V)                             0.445        0.582         0.543        0.680         0.539      0.539       0.613         0.297
vgq (V)                             1.093        1.169         1.189        1.292         1.176      1.176       1.241         1.119
====================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.2 Switching quad
------------------

The quad's figures are listed below. The gate margin is the supply plus
0.1 V less the highest switch gate.

======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============
Switching factor        >= 0.56 (tt)  0.410        0.483         0.411        0.488         **0.458**  **0.447**   0.489         0.469
Vds at LO peak (V)      >= 0.15       0.341        0.574         0.269        0.462         0.495      0.363       0.545         0.357
Vds at LO crossing (V)  >= 0.30       0.431        0.706         0.363        0.600         0.604      0.481       0.675         0.483
Highest gate (V)                      1.389        1.466         1.482        1.585         1.452      1.490       1.536         1.410
Gate margin (V)         >= 0          0.331        0.614         0.238        0.495         0.448      0.410       0.544         0.310
Gate bias vg (V)                      1.135        1.208         1.231        1.330         1.212      1.222       1.280         1.154
Output mean (V)                       1.048        1.290         0.968        1.200         1.175      1.080       1.239         1.015
======================  ============  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.3 Load
--------

The load's figures are listed below. The overdrive and the Vds ratio are
those of the worse trim branch. At r = 63 that is the out_n branch, on the
fixed DAC output. R_out is the magnitude of the impedance at out_p, in ohm.

=====================  ===========  ===========  ============  ===========  ============  =========  ==========  ============  ============
Figure                 Bound        sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low  tt_rc_high  ss_cold_1v98  ff_cold_1v62
=====================  ===========  ===========  ============  ===========  ============  =========  ==========  ============  ============
Lower output (V)       >= 0.85      1.063        1.302         0.983        1.209         1.185      1.096       1.250         1.034
Overdrive, r = 0 (V)   >= 0.40      0.552        0.408         0.548        0.423         0.495      0.480       0.430         **0.374**
Overdrive, r = 63 (V)  >= 0.40      0.662        0.528         0.651        0.544         0.602      0.615       0.550         0.479
Vds/overdrive, r = 0   <= 0.30      0.224        0.244         0.211        0.208         0.253      0.182       0.216         0.218
Vds/overdrive, r = 63  <= 0.30      0.154        0.140         0.148        0.123         0.167      0.110       0.129         0.129
R_out 5 MHz, r = 0                  1388         1225          1346         1195          1111       1411        1236          1214
R_out 5 MHz, r = 32                 1380         1218          1339         1189          1104       1405        1230          1208
R_out 5 MHz, r = 63                 1371         1213          1330         1184          1097       1398        1225          1202
R_out 35 MHz, r = 0                 1236         1116          1194         1069          1026       1217        1109          1092
R_out 35 MHz, r = 32                1230         1111          1189         1065          1021       1213        1104          1088
R_out 35 MHz, r = 63                1224         1107          1183         1061          1015       1209        1100          1083
Rise to r = 0 (%)      >= 0.5 (tt)  0.59         0.54          0.54         0.47          0.62       **0.47**    0.48          0.52
Fall to r = 63 (%)     >= 0.5 (tt)  0.66         0.47          0.63         0.43          0.64       **0.46**    0.45          0.49
Span over r (%)                     1.25         1.01          1.17         0.90          1.26       0.93        0.93          1.02
Pole, r = 32 (MHz)                  72.8         79.6          72.6         78.4          98.7       62.5        78.2          79.2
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
Gate DAC least step (mV)  >= 0    1.312        1.185         1.311        1.190         1.082      1.424       1.196         1.082
Load DAC mean step (mV)           6.068        6.612         5.689        6.651         5.923      7.408       6.658         5.778
Load DAC least step (mV)  >= 0    2.395        2.610         2.246        2.625         2.338      2.924       2.628         2.280
Source Vsd - Vdsat (V)    >= 0    **-0.106**   0.281         **-0.135**   0.205         0.060      **-0.023**  0.210         0.005
Gate DAC settling (ns)    <= 100  63           **138**       46           46            53         64          76            72
Load DAC settling (ns)    <= 100  67           **158**       64           73            57         52          55            44
========================  ======  ===========  ============  ===========  ============  =========  ==========  ============  ============

6.5 IF buffer
-------------

The buffer's figures are listed below. The gain is differential, at 1 MHz,
into the baseband filter input. The gain at tt_rc_low is given to five
decimals, since it misses its bound by less than three decimals show.

======================  ============  ===========  ============  ===========  ============  ===========  ==========  ============  ============
Figure                  Bound         sf_hot_1v62  sf_cold_1v98  fs_hot_1v62  fs_cold_1v98  tt_rc_low    tt_rc_high  ss_cold_1v98  ff_cold_1v62
======================  ============  ===========  ============  ===========  ============  ===========  ==========  ============  ============
Gain                    >= 0.85 (tt)  0.797        0.875         0.826        0.884         **0.84995**  0.860       0.880         0.864
Pole (MHz)              >= 400 (tt)   682          1196          621          1127          1043         735         1159          1043
Output common mode (V)  >= 0.45       1.307        1.352         1.136        1.165         1.260        1.190       1.213         1.086
Sink Vds (V)            >= 0.20       1.307        1.352         1.136        1.165         1.260        1.190       1.213         1.086
Sink Vds - Vdsat (V)                  0.980        1.148         0.806        0.960         1.003        0.933       1.006         0.884
Sink current (mA)                     0.128        0.125         0.128        0.126         0.126        0.126       0.126         0.124
Input common mode (V)                 1.063        1.302         0.983        1.209         1.185        1.096       1.250         1.034
======================  ============  ===========  ============  ===========  ============  ===========  ==========  ============  ============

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

The misses of the run are listed below. Each row gives the crossings that
miss, worst first.

=================  ===========  ============================================
Row                Bound        Crossings that miss (value)
=================  ===========  ============================================
pair_headroom      >= 0.10 V    fs_hot_1v62 (0.081)
switching_factor   >= 0.56      tt_rc_high (0.447), tt_rc_low (0.458)
trim_overdrive_r0  >= 0.40 V    ff_cold_1v62 (0.374)
r_range_low        >= 0.5%      tt_rc_high (0.47)
r_range_high       >= 0.5%      tt_rc_high (0.46)
gate_dac_settling  <= 100 ns    sf_cold_1v98 (138)
load_dac_settling  <= 100 ns    sf_cold_1v98 (158)
string_source      >= 0 V       fs_hot_1v62 (-0.135), sf_hot_1v62 (-0.106),
                                tt_rc_high (-0.023)
buffer_gain        >= 0.85      tt_rc_low (0.84995)
=================  ===========  ============================================

The switching factor is also below 0.56 at the six crossings where it is not
judged (0.410 to 0.489), and the pair gm falls to 6.48 mS at sf_hot_1v62,
where it is not judged either. The run keeps the settling times but not the DAC waveforms,
so the cause of the slow settling at sf_cold_1v98 is not traced here.

After this run the buffer's followers were widened from 200 to 240 um and
the gate DAC's tree from 4 to 8 um. The whole configuration was run again
on commit a7732d8 (``make crossings``, ended 2026-12-21 07:40 UTC). Its
misses are the rows above except buffer_gain and gate_dac_settling, which
are met: the buffer gain is 0.8513 at tt_rc_low and 0.8613 at tt_rc_high,
and the gate DAC settles in 33 to 77 ns at every crossing, 77 ns at
sf_cold_1v98. The switching factor at tt_rc_high reads 0.452, and the other
misses are unchanged to the digits of the table. The tables of Section 6
still give the run of 01:17 UTC. Wider load DAC trees did not meet
load_dac_settling at both ends of the temperature range (dobber-quad design
notes, Section 3.7).

8 Not run
=========

The crossings simulate the schematics with no mismatch. Of the drawn core only
the wiring capacitance of Section 3 enters, and no extracted netlist is
simulated. Conversion gain, bandwidth, IIP3 and IIP2 are not run at the
crossings, since those are whole-mixer figures of the sign-off benches.
