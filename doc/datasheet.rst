.. ============================================================================
.. datasheet.rst  Datasheet of the dobber-quad mixer
.. ============================================================================

=====================
dobber-quad datasheet
=====================

1 Description
=============

dobber-quad is a 2.4 GHz zero-IF downconversion mixer for SKY130 at 1.8 V,
made for the receiver of an industrial wireless sensor hub. Its main figure
is IIP2, held across a 40 MHz IF band by one trim code that is found once
for each part.

The mixer is a Gilbert cell. A differential common-source transconductor
with a mirrored tail drives a double-balanced switching quad, whose two
halves take their gate bias separately. Each output has a resistive load
with a trim branch (a res_high_po resistor in series with a triode nfet to
vss) and a 4-bit binary bank of MIM capacitors. A source follower on each
output drives the baseband filter input. Two 6-bit resistor-string trim
DACs set the gate-bias difference of the quad's halves and the gate
difference of the two trim branches. A serial trim port with a shadow
register, the only logic of the IP, holds the trim code.

IP2 is tuned in three dimensions, as in "Wideband cancellation of second
order intermodulation distortions in a 60-GHz zero-IF mixer" (Sections III
and IV). The load resistance balance (code r) and the load capacitance
balance (c = cp - cn) null the load-mismatch term at every IF frequency, and
the gate-bias offset of the quad (code g) nulls the differential IMD2
current of the switches. The three are set together, so one code holds
IIP2 at both ends of the band.

The transconductor, quad and load form mixer_core, the part that is drawn.
The DACs and the buffer are schematics, and the port is SystemVerilog.

2 Pins
======

2.1 Analog top cell dobber_quad
-------------------------------

The analog top cell dobber_quad has the pins below.

=====================  =========  ==============================================
Pin                    Direction  Description
=====================  =========  ==============================================
rf_p, rf_n             in         RF input, AC-coupled on chip
lo_p, lo_n             in         LO input, AC-coupled on chip
ibias                  in         Bias reference current into a diode-connected
                                  nfet
if_p, if_n             out        IF outputs
g5 to g0               in         Gate-bias difference code g, from the port
r5 to r0               in         Load resistance code r, from the port
cp3 to cp0             in         Capacitor bank code of out_p, from the port
cn3 to cn0             in         Capacitor bank code of out_n, from the port
vdd                    supply     Supply
vss                    supply     Ground
=====================  =========  ==============================================

2.2 Serial trim port trim_port
------------------------------

The trim port trim_port has the pins below. Its 20 trim outputs drive the
code pins of dobber_quad.

=====================  =========  ==============================================
Pin                    Direction  Description
=====================  =========  ==============================================
sclk                   in         Shift and load clock
sdi                    in         Serial data
sle                    in         Load enable, low to shift and high to load
rst_n                  in         Asynchronous reset, active low
sdo                    out        Serial data out, the last shift stage
g[5:0], r[5:0]         out        Trim codes to dobber_quad
cp[3:0], cn[3:0]       out        Capacitor bank codes to dobber_quad
=====================  =========  ==============================================

3 Operating conditions
======================

The IP is specified over the conditions below. Gain, bandwidth and IIP3 are
taken at the mid trim code, and IIP2 after trim unless stated.

==========================  ==========================================  =====
Condition                   Value                                       Unit
==========================  ==========================================  =====
Supply vdd                  1.62 to 1.98                                V
Temperature                 -40 to 125                                  C
LO frequency                2.400                                       GHz
LO drive                    0.4 peak EMF a leg, 50 ohm, 60 ps edges     V
RF source                   50 differential (25 a leg)                  ohm
Bias reference ibias        50 through 50 ohm                           uA
IF load, each output        1 pF and 10 kohm to vss
==========================  ==========================================  =====

The figures of Section 4 are taken at the five sign-off corners below. Each
combines a process corner, a supply and a temperature with the kit's
resistor and capacitor corners. Mismatch is drawn at tt with eight fixed
seeds.

=======  =======  ========  ===============  =====================  ==================================
Corner   Process  vdd (V)   Temperature (C)  Resistors, capacitors  Binds
=======  =======  ========  ===============  =====================  ==================================
tt       tt       1.80      27               typical                typical figures, mismatch samples
ss_cold  ss       1.62      -40              high                   threshold headroom, IIP3
ss_hot   ss       1.62      125              low                    the gain floor
ff_hot   ff       1.62      125              high                   output common mode, bandwidth
ff_cold  ff       1.98      -40              low                    the top of the supply range
=======  =======  ========  ===============  =====================  ==================================

4 Electrical characteristics
============================

Every figure of a sign-off run in this datasheet is written between
marker comments by tcl/datasheet.tcl (``make datasheet``), from the report
folders of the two runs of Section 4.1. The source column names the view
that each figure comes from, as follows.

========================  =======================================================
Source                    View
========================  =======================================================
extracted core            The whole mixer with mixer_core extracted from its
                          layout, and the DACs and buffer as schematics.
extracted core, mismatch  The trim bench, which draws the kit's mismatch on
                          the extracted core for each sample at tt.
model                     The real-number model, fitted to block runs at the
                          same corner.
layout                    The drawn core itself.
RTL, routed netlist       The port in Icarus, and the port through the kit's
                          OpenROAD flow.
========================  =======================================================

4.1 Sign-off runs
-----------------

.. datasheet:runs begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The figures of this datasheet come from the sign-off runs below. The time is that of each report, and a commit is given where the report folder records one.

===========  ========================  ====================  =======  ============
Run          Configuration             Ended                 Commit   Verdict
===========  ========================  ====================  =======  ============
dobber_quad  signoff/dobber_quad.toml  2026-12-21 19:35 UTC  8a7e76a  SIGNOFF PASS
mixer_core   signoff/mixer_core.toml   2026-12-21 19:36 UTC  8a7e76a  SIGNOFF PASS
===========  ========================  ====================  =======  ============

.. datasheet:runs end

4.2 Mixer
---------

Gain is the voltage conversion gain from rf_p - rf_n to if_p - if_n. Input
powers are the available power of the RF source. IIP2 at an IF f is
Pin + 20 log10(G(f) Vin / Vimd2(f)), where G(f) is the small-signal gain of
the same sample at f and Vin the amplitude of one tone at the pins, and the
IIP2 of a part is the worse of 5 and 35 MHz.

.. datasheet:electrical begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The electrical characteristics below are those of the dobber_quad run of 2026-12-21 19:35 UTC and the mixer_core run of 2026-12-21 19:36 UTC. Typical is the tt value, or for the mismatch rows the median of the samples, and the worst value carries the corner or sample where it lies.

==============================================  =====================  =======  ===============  ====  ========================  ===========  =================
Parameter                                       Limit                  Typical  Worst            Unit  Source                    Run          Status
==============================================  =====================  =======  ===============  ====  ========================  ===========  =================
Conversion gain at 10 MHz IF                    at least 8             12.33    8.55 (ss_hot)    dB    extracted core            dobber_quad  met
Conversion gain at 10 MHz IF, core sign-off     at least 8             12.44    8.62 (ss_hot)    dB    extracted core            mixer_core   met
Conversion gain with a word loaded by the port  at least 8             12.42    8.61 (ss_hot)    dB    extracted core            dobber_quad  met
IF -3 dB bandwidth                              at least 40            73.1     60.5 (ff_hot)    MHz   extracted core            dobber_quad  met
IIP3, tones at 10 and 15 MHz IF                 at least -12           -8.1     -9.7 (ff_cold)   dBm   extracted core            dobber_quad  met
IIP2 at the mid code, worse of 5 and 35 MHz     none (stretch)         46.8     41.1 (sample 5)  dBm   extracted core, mismatch  dobber_quad  stretch, measured
IIP2 after trim, worse of 5 and 35 MHz          at least 40            64.1     61.7 (sample 5)  dBm   extracted core, mismatch  dobber_quad  met
IIP2 at 125 C, 27 C code, gain scaled           at least 35 (stretch)  59.3     54.9 (sample 7)  dBm   extracted core, mismatch  dobber_quad  stretch, met
Gain change over the gate-bias trim range       at most 1              0.011    0.011            dB    extracted core            dobber_quad  met
Supply current                                  at most 2.4            2.299    2.299            mA    extracted core            dobber_quad  met
Model gain against the transistors              at most 0.5            0.02     0.19 (ss_hot)    dB    model                     dobber_quad  met
Core area (transconductor, quad, load)          none (stretch)         16592    16592            um2   layout                    dobber_quad  stretch, measured
==============================================  =====================  =======  ===============  ====  ========================  ===========  =================

.. datasheet:electrical end

4.3 Gain over IF
----------------

.. datasheet:gain begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The conversion gain (dB) of the extracted core at each corner of the dobber_quad run of 2026-12-21 19:35 UTC is listed below, from the bandwidth bench at 5, 40 and 70 MHz (-40 dBm tones) and the conversion bench at 10 MHz (-30 dBm tones). The model columns give the model bench's gain at 10 MHz and its IF pole.

=======  =====  ======  ======  ======  ===========  ============  ================
Corner   5 MHz  10 MHz  40 MHz  70 MHz  -3 dB (MHz)  Model 10 MHz  Model pole (MHz)
=======  =====  ======  ======  ======  ===========  ============  ================
tt       12.56  12.33   11.28   9.75    73.1         12.46         76.7
ss_cold  14.50  14.21   12.82   10.90   61.2         14.48         63.6
ss_hot   8.73   8.55    7.65    6.37    82.1         8.81          92.8
ff_hot   10.54  10.30   8.84    6.88    60.5         10.26         56.9
ff_cold  13.44  13.21   12.60   11.50   93.0         13.21         102.4
=======  =====  ======  ======  ======  ===========  ============  ================

.. figure:: datasheet_gain.png
   :alt: Conversion gain over IF at each corner, extracted core, dobber_quad run of 2026-12-21 19:35 UTC

   Conversion gain over IF, extracted core, dobber_quad run of 2026-12-21 19:35 UTC. Dashed curves are the model's one-pole response where the run prints its pole.

.. datasheet:gain end

4.4 IIP2 of the mismatch samples
--------------------------------

The IMD2 test uses three tones at 2.450, 2.455 and 2.485 GHz, at -25 dBm
each, and reads the products at 5 and 35 MHz. Every figure is read from a
pair of runs, as Section 5.4 describes, so the fifth-order product 3f2 - 2f3
that shares the 5 MHz bin drops out with the pair and is not taken out
separately.

.. datasheet:iip2 begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The IIP2 (dBm) of each mismatch sample at tt before and after trim, at both IMD2 frequencies, is listed below with the shipped code and the number of search passes. It comes from the trim bench of the dobber_quad run of 2026-12-21 19:35 UTC, on the extracted core with mismatch, and each figure is read from a pair of runs. A trimmed figure marked (floor) is a floor reading, as Section 5.4 defines it.

======  ==============  ===============  =============  ==============  =================  ======
Sample  Mid code 5 MHz  Mid code 35 MHz  Trimmed 5 MHz  Trimmed 35 MHz  Code g, r, cp, cn  Passes
======  ==============  ===============  =============  ==============  =================  ======
1       42.2            41.6             81.0 (floor)   71.7            35, 59, 0, 0       2
2       48.9            47.7             66.5           70.6            33, 1, 1, 0        1
3       43.4            44.1             64.9           66.3            29, 8, 0, 0        1
4       45.9            47.6             69.5 (floor)   63.0            30, 43, 1, 0       2
5       41.1            42.2             63.9           61.7            29, 28, 2, 0       2
6       50.8            53.6             68.0           63.2            30, 7, 0, 0        1
7       63.7            62.6             76.4 (floor)   68.9            32, 16, 2, 0       2
8       52.8            57.4             63.0           67.6            32, 63, 1, 0       1
======  ==============  ===============  =============  ==============  =================  ======

The floor check of sample 1 read its shipped code's pair again with the tones lowered, which moved the IIP2 by -9.9 dB and left 1.55 uV of IMD2 at 5 MHz and 0.91 uV at 35 MHz off the second-order law.

.. figure:: datasheet_iip2.png
   :alt: IIP2 of each mismatch sample before and after trim, extracted core with mismatch, dobber_quad run of 2026-12-21 19:35 UTC

   IIP2 at 5 and 35 MHz before and after trim, extracted core with mismatch, dobber_quad run of 2026-12-21 19:35 UTC. The line is the specification's 40 dBm.

.. datasheet:iip2 end

5 Trim
======

5.1 Trim codes
--------------

The trim codes act as listed below. The port holds g and r in offset
binary and drives each DAC with a side and a magnitude: codes 32 to 63 raise
the p output by code - 32 steps, codes 31 to 0 raise the n output by
31 - code steps, and the other output stays on the DAC's base tap. Codes 31
and 32 therefore both give a zero difference. The model and the search use
that signed step and the signed capacitance code c = cp - cn, and switch one
bank at a time. The steps and ranges are design values of the schematic at
tt (segment lengths, string current and MIM unit size), not figures of a
sign-off run.

====  ====  =====  =================================  ==============================
Code  Bits  Reset  Step                               Range
====  ====  =====  =================================  ==============================
g     6     32     1.25 mV of vg_p - vg_n             -38.75 to +38.75 mV
r     6     32     two graded units of the load       load imbalance about the
                   string on vr_p or vr_n             mid code, in Section 5.2
cp    4     0      one 2 x 2 um MIM unit (9.25 fF)    0 to 138.75 fF on out_p
cn    4     0      one 2 x 2 um MIM unit (9.25 fF)    0 to 138.75 fF on out_n
====  ====  =====  =================================  ==============================

vg_p biases the two switches whose drains meet at out_p, and vg_n the other
two. A change of g therefore moves the duty cycle of the two switching
pairs in opposite directions. The gate DAC's base tap sits 40 mV above the
switch replica, where the quad was signed off. The r code raises the gate
of one trim branch nfet above the trim gate reference and so lowers the
resistance of that side's branch. At the mid code both trim nfets sit on
the reference. The load string is graded so that R_out moves about equally
for each step.

5.2 Resistance trim range
-------------------------

.. datasheet:range begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The change (%) of the load imbalance at 5 MHz, the real part of Z_p - Z_n over the resistance of out_p at the mid code, from the mid code to each end of the r code is listed below. It comes from the load runs of the mismatch-free extracted core at tt in the trim bench of the dobber_quad run of 2026-12-21 19:35 UTC. These runs stand for the corner's block runs that the model holds, so every sample has the same range.

======  ======
r = 0   r = 63
======  ======
+1.038  -1.038
======  ======

The search put r at an end of its range (0 or 63) in 1 of the 8 samples.

.. datasheet:range end

5.3 Trim port
-------------

The port is a 20-bit shift register with a 20-bit shadow register. Its
timing is listed below.

==============  ==============================================================
Event           Behaviour
==============  ==============================================================
Shift           On each rising sclk edge with sle low, sdi enters the shift
                register. The frame is g first and cn last, each code MSB
                first (g5 to cn0).
Load            On a rising sclk edge with sle high, the shadow register
                takes the shift register, which holds.
Reset           rst_n low sets both registers at once, with no clock, to the
                mid code g 32, r 32, cp 0, cn 0.
sdo             The last shift stage. While a word is shifted in, sdo gives
                the word before it, g5 first.
sclk            Up to 100 MHz.
==============  ==============================================================

The DAC outputs and the bank switches change only when the shadow register
loads, so a word can be shifted while the mixer runs.

.. datasheet:port begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The port's own checks in the dobber_quad run of 2026-12-21 19:35 UTC are listed below. They have no process corner and are reported at tt.

==============================================  ==========  =======  =====  =====  ==============  ===========  ======
Check                                           Limit       Typical  Worst  Unit   Source          Run          Status
==============================================  ==========  =======  =====  =====  ==============  ===========  ======
Self-checking bench around the model, failures  at most 0   0        0      count  RTL             dobber_quad  met
Unknown outputs after reset                     at most 0   0        0      count  RTL             dobber_quad  met
Setup slack, slow and fast corners              at least 0  2.312    2.312  ns     routed netlist  dobber_quad  met
Hold slack, slow and fast corners               at least 0  0.207    0.207  ns     routed netlist  dobber_quad  met
Routing violations                              at most 0   0        0      count  routed netlist  dobber_quad  met
==============================================  ==========  =======  =====  =====  ==============  ===========  ======

.. datasheet:port end

5.4 Trim procedure
------------------

Each part is trimmed once, at 27 C, with the LO on. The tester writes every
code as a word of 20 rising sclk edges with sle low, loads it with one
rising edge with sle high, and reads if_p - if_n after the DACs have
settled. Every step goes through the port and the IF alone.

The IMD2 tones of Section 4.4 put their products f2 - f1 and f3 - f1 at 5
and 35 MHz. A code is read as a pair, two readings of which the second
turns the 2.450 GHz tone by 180 degrees. Both products turn with that tone,
so half the difference of the two IF bins is the IMD2 at 5 and 35 MHz. Half
their sum is what stays in place, which is settling drift, the IF DC offset
and the fifth-order product 3f2 - 2f3 in the 5 MHz bin.

1. Hold rst_n low, then release it. The port holds the mid code (g 32,
   r 32, cp 0, cn 0).
2. Apply two -35 dBm tones at 2.405 and 2.435 GHz and read the gain at 5
   and 35 MHz.
3. Read the mid code as a pair.
4. Step each trim once from the mid code, to g 40, r 0, r 63 and cp 15, and
   read each word once with the IMD2 tones. Each reading is taken less the
   mid pair's half-sum.
5. Fit the model's terms v_0, a_g, i_r and i_cm at each IF to the five
   readings of steps 3 and 4. The load impedances over r and c are not read
   from the part. They are the corner's, from the block runs of the
   mismatch-free core that the model holds. Five readings against four
   unknowns leave a residual, which the trim bench prints.
6. Search every code on the fitted model. The search returns the code (g,
   r, cp, cn) whose worse IIP2 of 5 and 35 MHz is highest.
7. Load that code and read it as a pair. The worse of the two IIP2 figures
   is the part's.
8. Where that IIP2 is more than 3 dB below the model's, add the pair to the
   fit as a sixth reading, with ten times the weight of the others, and
   search again. A new code is read as a pair, and the better of the two
   measured codes is shipped.

The trim bench runs these steps on the extracted core with each sample's
mismatch at tt. It takes the load impedances from AC runs of the same core
without mismatch at the same corner, at the mid code, at r 0 and 63 and at
cp 8 and cn 8, so they are equal in every sample. The transients that it
runs for each sample are listed below.

==============================================  ==========
Run                                             Transients
==============================================  ==========
Gain tones                                      1
Mid pair                                        2
Steps to g 40, r 0, r 63 and cp 15              4
Trimmed pair                                    2
Pair at 125 C                                   2
Second pass, where the search finds a new code  2
Floor check, sample 1 only                      2
==============================================  ==========

The IIP2 at 125 C is read from a pair at the shipped code. The gain tones
are not run hot, so its gain at 5 and 35 MHz is the 27 C gain scaled by the
change of the 2.450 GHz tone's own gain at 50 MHz, which the figure's label
states.

The floor check reads the shipped code's pair of sample 1 again with all
three tones 6 dB lower. A real second-order product keeps its IIP2, so the
change in IIP2 and the IMD2 that departs from the second-order law show the
floor of the reading. A trimmed figure whose IMD2 is less than twice that
IMD2 difference at the same IF is a floor reading, and is marked (floor) in
Section 4.4.

5.5 Known skew
--------------

The capacitance trim matters where the two load halves differ in
capacitance, which mismatch hardly draws. On the mismatch-free mixer at tt
with 40 fF added to out_p and its RL lowered by 0.5%, the three trims
together gave 66.0 dBm, and the search with cp and cn held at zero gave
53.8 dBm, 12.2 dB less at 35 MHz. Both codes were read as pairs. These
figures come from the extracted core without mismatch, in the known-skew
run that ended at 2026-12-21 17:41 UTC (``make skew-run``, outside CI,
dobber-quad known-skew trim run, Section 2).

6 Layout
========

The drawn core is shown below. The four switches stand in two rows with
dummies at the ends, so that all four share one centroid. The input pair is
split into halves above and below the tail, and the two halves of the load
are mirror images about the core's axis, with the RL strips side by side on
it. The core area is given in Section 4.2.

.. figure:: mixer_core_layout.png
   :alt: Layout of mixer_core

   Layout of mixer_core, drawn by layout/plot.py (``make layout-png``) from
   the core's GDS.

.. datasheet:layout begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

The layout checks of the drawn core in the mixer_core run of 2026-12-21 19:36 UTC are listed below in the sign-off's own words.

==========  ==========  ======  =======================================================================================
Check       Cell        Status  Result
==========  ==========  ======  =======================================================================================
DRC         mixer_core  pass    no violation
LVS         mixer_core  pass    78 devices and 24 ports match
Extraction  mixer_core  pass    1045 fF and 0 resistors of wiring in build/signoff/mixer_core/netlists/mixer_core.spice
==========  ==========  ======  =======================================================================================

.. datasheet:layout end

7 Known limits
==============

7.1 Open checks
---------------

.. datasheet:open begin

.. Generated by tcl/datasheet.tcl (make datasheet) from the sign-off report folders. Edit the generator, not this block.

Every check of the dobber_quad run of 2026-12-21 19:35 UTC and the mixer_core run of 2026-12-21 19:36 UTC passed.

.. datasheet:open end

7.2 Crossing runs
-----------------

The crossing runs take each block's shortest bench to the five sign-off
corners and to the crossings of the specification's ranges that those
corners leave out. They are run outside CI and stay listed as open where
they miss (dobber-quad crossing runs, Section 7, run of 2026-12-21
12:30 UTC). The misses are these:

- The input pair's Vds less its Vdsat at rest falls below the 0.10 V aim at
  ss_hot (0.061 V) and fs_hot_1v62 (0.071 V). A wider drain-target
  follower raises it but lifts the drains above their bound at ff_hot.
- The quad's switching factor is 0.45 to 0.46 at the typical corners,
  below the 0.56 of the gain budget. The quad carries less current since the
  bleed sources were raised, and the gain rows still hold.

Where the search puts r at an end of its range (Section 5.2), the model
would gain more IIP2 further out, and the r range is then too narrow for
the load term that it must cancel.
