.. ============================================================================
.. skew_run.rst  Known-skew trim run on the transistors
.. ============================================================================

===============================
dobber-quad known-skew trim run
===============================

1 Design
========

The third trim, the load capacitance balance, matters only where the two
load halves differ in capacitance. Schematic mismatch draws almost none, so
the trim is shown on a known skew: about 40 fF added to out_p and its RL
lowered by 0.5% through a 348 kohm res_high_po in parallel. The mixer is
simulated without mismatch at tt (1.80 V, 27 C), so the skew is the only
imbalance. The run takes the trim bench's block runs, fits the real-number
model, searches it once with all three trims and once with cp and cn held
at zero, and measures the IIP2 at both codes on the transistors. In CI the
same skew is injected into every mismatch sample's fitted model instead.

``make skew-run`` runs it through ``skew/skew.toml``, outside CI. The core is
its schematic with the wiring of the drawn core's extraction, and the DACs
and buffer are their schematics.

2 Result
========

The run ended at 2026-12-21 04:43 UTC with SIGNOFF PASS. It was made on a
copy of the work tree of commit c2a5a6b with the buffer followers widened to
240 um, which the commit after it carries. Its figures are listed below, IIP2
being the worse of 5 and 35 MHz unless an IF is named.

======================================  ============  ==============
Figure                                  All trims     c held at zero
======================================  ============  ==============
Code (g, r, cp, cn)                     32, 30, 0, 3  32, 11, 0, 0
Model IIP2 (dBm)                        60.4          58.4
IIP2 at 5 MHz (dBm)                     60.4          58.7
IIP2 at 35 MHz (dBm)                    60.2          53.9
IIP2 (dBm)                              60.2          53.9
======================================  ============  ==============

At the mid code the skewed mixer gave 62.3 dBm at 5 MHz and 56.1 dBm at
35 MHz. With all three trims the IIP2 reaches 60.2 dBm, and the 35 MHz figure
is 6.3 dB better than with the capacitance trim held at zero, against the
bounds of 55 dBm and 6 dB of the run's own rows. The search put cn at 3,
about 28 fF on out_n against the 40 fF on out_p, and r moved by 2 codes.
With c held at zero the search took r at code 11 instead, and the 35 MHz
figure fell to 53.9 dBm.

3 Block runs
============

The table below gives the load-term figures that the fit used.

===========================================  =======  ========
Figure                                       5 MHz    35 MHz
===========================================  =======  ========
IMD2 at the mid code (uV)                    6.3      11.5
Change from r at code 0 (uV)                 6.5      4.8
Change from cp at 15 (uV)                    13.5     42.8
Common-mode IMD2 current at the quad (uA)    1.82     2.18
===========================================  =======  ========

The r step moves R_out by +0.51% at code 0 and -0.52% at code 63.

4 Earlier runs
==============

A run of the same target on commit 25de3f8, before the model's r trim took a
current of its own and with the 200 um buffer followers, gave 60.2 dBm with
all three trims (code 32, 36, 0, 3) and 53.3 dBm with c held at zero (code
32, 51, 0, 0), a gap of 6.9 dB at 35 MHz.

A run of the same target on commit e4a808e, with the pair's gates biased
through 20 kohm, gave 46.1 dBm with all three trims and 46.3 dBm with c held
at zero, because the mixer's own IMD2 at 5 MHz (38 uV) exceeded what the
trims reach. The 5.7 kohm gate bias (dobber-quad design notes, Section 6.4)
removed most of it.
