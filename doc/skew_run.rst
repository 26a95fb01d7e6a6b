.. ============================================================================
.. skew_run.rst  Known-skew trim run on the transistors
.. ============================================================================

===============================
dobber-quad known-skew trim run
===============================

1 Design
========

The third trim, the load capacitance balance, matters only where the two
load halves differ in capacitance. Mismatch draws almost none, so the trim
is shown on a known skew: about 40 fF added to out_p and its RL lowered by
0.5% through a 348 kohm res_high_po in parallel. The mixer is simulated
without mismatch at tt (1.80 V, 27 C), so the skew is the only imbalance
besides what the drawn core itself carries.

The run takes the trim bench's readings: the load impedances from AC runs,
the gain at 5 and 35 MHz, the IMD2 pair at the mid code and one run each
with g at 40, r at 0, r at 63 and cp at 15. It fits the real-number model to
those five readings and searches it once with all three trims and once with
cp and cn held at zero. Each found code is then read on the transistors as a
pair, whose second run turns the 2.450 GHz tone by 180 degrees. In CI the
same skew is injected into every mismatch sample's fitted model instead.

``make skew-run`` runs it through ``skew/skew.toml``, outside CI. The core is
simulated from its extracted layout, and the DACs and buffer are their
schematics. The script refuses a model header that draws mismatch.

2 Result
========

The run ended at 2026-12-21 17:41 UTC with SIGNOFF PASS. It was made on the
work tree of commit 416c912 with uncommitted changes, which carry the
readings-based fit and the trim bench on the extracted core. Every figure
below comes from the extracted core without mismatch, except the model rows,
which come from the fitted model. IIP2 is the worse of 5 and 35 MHz unless
an IF is named.

======================================  ============  ==============
Figure                                  All trims     c held at zero
======================================  ============  ==============
Code (g, r, cp, cn)                     32, 5, 0, 5   33, 63, 0, 0
Model IIP2 (dBm)                        65.7          53.8
IIP2 at 5 MHz (dBm)                     66.2          61.4
IIP2 at 35 MHz (dBm)                    66.0          53.8
IIP2 (dBm)                              66.0          53.8
======================================  ============  ==============

At the mid code the skewed mixer gave 60.1 dBm at 5 MHz and 51.1 dBm at
35 MHz. With all three trims the IIP2 reaches 66.0 dBm, and the 35 MHz
figure is 12.2 dB better than with the capacitance trim held at zero. Both
aims of the run's own rows are met (55 dBm with all three trims, and a gap
of 6 dB at 35 MHz). The search put cn at 5, about 46 fF on out_n against the
40 fF on out_p. With c held at zero the search took r to code 63, the end of
its range, and the 35 MHz figure stayed at 53.8 dBm.

The run has no floor check of its own. With all three trims its pair read
about 4.1 uV of IMD2 at 5 MHz and 3.7 uV at 35 MHz, above twice the IMD2
difference of the floor check in the sign-off run of commit 9b55450 (1.55
and 0.91 uV), so neither figure is a floor reading.

3 Readings
==========

The table below gives the readings that the fit used, on the extracted core
with the skew. The steps are changes from the mid-code IMD2, each read less
what stays in place in the mid pair.

===========================================  =======  ========
Figure                                       5 MHz    35 MHz
===========================================  =======  ========
Conversion gain (dB)                         12.5     11.5
IMD2 at the mid code (uV)                    8.2      20.5
Part of the mid pair that stays (uV)         52.2     2.0
Change from g at code 40 (uV)                202.9    182.9
Change from r at code 0 (uV)                 9.2      6.6
Change from r at code 63 (uV)                12.0     7.4
Change from cp at code 15 (uV)               14.4     41.4
Fitted common-mode IMD2 current (uA)         2.03     1.17
Fitted r-term current (uA)                   0.80     0.65
Fit residual (uV)                            0.55     0.75
===========================================  =======  ========

The r trim moves R_out by +1.04% at code 0 and -1.03% at code 63. The fit
residual is 0.5% of the readings' change from the mid code at 5 MHz and
0.8% at 35 MHz.

4 Earlier runs
==============

The runs below read the core's schematic with wiring estimates placed on its
nodes, those of the drawn core's extraction from commit 25de3f8 on, and read
each found code in a single transient.

A run on a copy of the work tree of commit c2a5a6b, with the buffer
followers widened to 240 um, ended at 2026-12-21 04:43 UTC with SIGNOFF
PASS. It gave 60.2 dBm with all three trims (code 32, 30, 0, 3) and 53.9 dBm
with c held at zero (code 32, 11, 0, 0), a gap of 6.3 dB at 35 MHz.

A run on commit 25de3f8, before the model's r trim took a current of its own
and with the 200 um buffer followers, gave 60.2 dBm with all three trims
(code 32, 36, 0, 3) and 53.3 dBm with c held at zero (code 32, 51, 0, 0), a
gap of 6.9 dB at 35 MHz.

A run on commit e4a808e, with the pair's gates biased through 20 kohm, gave
46.1 dBm with all three trims and 46.3 dBm with c held at zero, because the
mixer's own IMD2 at 5 MHz (38 uV) exceeded what the trims reach. The
5.7 kohm gate bias (dobber-quad design notes, Section 6.4) removed most of
it.
