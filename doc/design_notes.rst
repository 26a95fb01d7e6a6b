.. ============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ============================================================================

==========================
dobber-quad design notes
==========================

Each note gives a failure met while designing the circuit, its cause and
the fix. Figures come from the schematic. Hand runs were made with ngspice 45
on the combined sky130A models at tt (1.8 V, 27 C) unless a corner is named,
and bench runs with ``signoff sim`` on 2026-12-20. Operating-point figures
of the corner closure come from hand ``.op`` runs of the whole mixer with the
LO and RF at rest, and every gain from the conversion bench.

1 Transconductor and bias
=========================

1.1 Tail mirror headroom
------------------------

A ratio-24 mirror of the 50 uA reference needs 0.30 V (tt) to 0.37 V
(ff_hot) of Vds to carry 98% of its current. Under a 0.45 V drain target
that leaves the pair no room. The tail is now 60 fingers of 2 um, biased
from a replica that is exactly one of those fingers at 1/60 of the current.
The replica runs below its knee, so the tail's Vds follows it through vb and
the tail current is set by the replica source. A first replica of 1.17 um
read 15 to 24% low against 14 um fingers (narrow-width effect), which put the
tail node at 0.45 V and the pair in triode with 3.3 mS of gm. Equal finger
widths fixed it. Over corners the tail still moves from 1.06 to 1.22 mA
(``bench/transconductor_tb.sp``, hand runs at the five corners).

1.2 The vbp reference starves at ss_cold
----------------------------------------

The w = 8 um, l = 1 um pfet diode needs 1.46 V of Vsg for 50 uA at ss_cold.
vbp falls to 0.16 V, the feeding nfet leaves saturation and everything
mirrored from vbp drops by about 20% (tail 1.06 mA, bleed 0.25 mA, DAC
strings). At tt the unit carries 47 uA, so the bleed sources were set to 6.5
units instead of 6.

Every pfet on vbp now has L = 0.5 um at its old width, so the diode's W/L
doubles and every ratio stays. The feeding nfet keeps 53 mV above its Vdsat
at ss_cold, where it was 50 mV inside triode, and the tail carries 1.18 mA
there against 1.22 mA at tt (hand ``.op`` runs).

1.3 Pair condition at ss_hot
----------------------------

At ss_hot the drain target made by the replica resistor falls to 0.32 V with
low resistors, the pair has 0.128 V of Vds against 0.174 V of Vdsat and its
gm falls to 4.1 mS (``bench/transconductor_tb.sp``, hand run). The whole
mixer then gives 6.82 dB of conversion gain and the system bench 7.07 dB,
against 8 dB, while the other four corners give 9.97 to 13.2 dB
(``signoff sim`` of conversion and system at the four outer corners).

The target now comes from a device replica. A low-vt follower (nfet_01v8_lvt,
12 um) of the pair's gate bias vb sets vdt, which the switch replica stands
on, and a mirrored sink takes the gate DAC current and the follower's own. vdt
is the pair's gate less a low-vt threshold, so the pair keeps its Vdsat plus
the difference between the two thresholds at every corner, and no absolute
resistance enters. With the 40 um pair the ss_hot gain rose to 8.30 dB, still
short of the 9 dB aim. The pair was widened to 56 um (gm/Id about 12.5), which
lowers its Vdsat, and the gain at ss_hot reached 9.00 dB, 12.57 dB at tt and
10.80 dB at ff_hot, with 2.28 mA at tt (``signoff sim`` of the conversion
bench). A wider follower (20 um) would have added 0.3 dB at ss_hot, but it
raised the drains by 65 mV at ff_hot, where the LO-peak headroom of the quad
is least.

1.4 Operating mode of ngspice
-----------------------------

Run in a folder without the kit's start-up settings (``ngbehavior=hsa``),
ngspice scales the devices differently: the tail carried 1.25 mA instead of
1.17 mA. Every bench is run where those settings apply, and figures from the
two modes are never compared.

1.5 Tail kept as a replica
--------------------------

The tail node reads 54.6 ohm at 10 MHz in the trim bench (sample 1, tt), and
the tail device's own output resistance is 780 ohm. A saturated mirror would
need 0.30 to 0.37 V, taken from the quad's headroom at ff_hot, where the LO
peak leaves 0.20 V against the 0.15 V row. The replica tail therefore stays,
and the load term stays as large as the pair's common-mode second-order
current makes it. That current reads 1.2 to 1.5 uA at the quad's sources at
5 and 35 MHz (trim bench, sample 1), which is small against the offset term,
so the load trims move the IMD2 by a few uV at most (Section 6.2).

1.6 Pair headroom at fs_hot_1v62
--------------------------------

At fs_hot_1v62 the pair keeps 0.081 V above its Vdsat against the 0.10 V of
the headroom table, with a 12 um drain-target follower. A wider follower
lifts vdt and the pair's drains. At 16 um the crossing reads 0.099 V, and at
20 um 0.110 V (``signoff sim`` of the crossings configuration's
transconductor bench on copies, 2026-12-21). The 20 um follower, drawn into
a copy of the core, then gave 0.173 V of quad Vds at the LO peak and
0.325 V at the crossing at ff_hot on the extracted core, against 0.212 V
and 0.362 V now and the rows' 0.15 V and 0.30 V, with the gain at ff_hot
10.30 dB (``signoff sim`` of the conversion bench on that copy). It meets
the crossing row and keeps the sign-off rows at ff_hot, with a third of
their margin. It was not taken in this issue, because the whole sign-off
and the crossing runs would have to be repeated with it, so pair_headroom
stays listed after three attempts (12, 16 and 20 um) with the 20 um
follower as the candidate fix.

1.7 Pair headroom at the locked corners
---------------------------------------

The crossings configuration now holds the five locked corners as well, and
its transconductor bench reads the pair's Vds - Vdsat at rest the same way
at all of them. With the 12 um follower the row misses at ss_hot
(0.064 V), fs_hot_1v62 (0.081 V) and ss_cold (0.095 V) against 0.10 V, so
the note of 1.6 held only for the crossings. The 20 um follower reads
0.090 V at ss_hot, 0.110 V at fs_hot_1v62 and 0.113 V at ss_cold, and it
raises the upper drain at ff_hot to 0.569 V against the 0.55 V row. Drawn
into a copy of the core, it first failed DRC (capm.2b_a and capm.11 near the
vb capacitor) until the gate row moved down by 2 um; that copy then passed
DRC, LVS and core_gain, gave 0.177 V and 0.328 V of quad Vds at ff_hot on
the extracted core and 8.71 dB at ss_hot (``signoff sim`` and
``signoff run`` on the copy, 2026-12-21). It closes neither corner nor the
drain row, so the 12 um follower stays and the row stays listed with its
three attempts (12, 16 and 20 um).

2 Switching quad
================

2.1 Triode at the LO peak
-------------------------

With 0.2 pF of LO coupling (0.37 V per gate), 24 um switches and vg at
1.21 V, the on switch had 0.064 V of Vds at the LO peak at ff_hot with the
output common mode at 0.86 V, and the switching efficiency fell to 0.76
(``bench/switching_quad_tb.sp``, hand run at ff_hot). The gate swing was cut
to 0.26 V with 43 fF coupling capacitors, the switches widened to 32 um and vg
lowered by 60 mV. Under the LO the drain node peak-detects, so a DC replica
overestimates the crossing drain by 50 to 100 mV. The peak Vds at ff_hot is
now 0.19 V and the efficiency 0.82 to 0.85, short of the 0.88 budget.

After the corner closure the quad carries 0.19 mA a side, since the bleed
sources now take 0.41 mA, and the switching factor in the crossing runs is
0.41 to 0.49 against the plan's 0.56, and 0.447 to 0.458 at the typical
crossings (dobber-quad crossing runs, Section 7). The pair's
wider drain and the larger bleed pfets load d_p and d_n at 2.4 GHz, and the
quad's sources have less gm. Quad switches of 22 um with 30 fF of LO coupling
gained 0.13 to 0.3 dB and cost 13 mV of LO-peak headroom at ff_hot
(``signoff sim`` of the conversion bench on a copy of the circuit), which is
too little to take. The gain rows hold at every corner with this factor, and
the budget miss stays listed among the crossing misses.

A third attempt raised the LO coupling to 6 x 6 um (about 75 fF), for a
larger gate swing and sharper switching. The switching factor at tt_rc_high
moved only from 0.452 to 0.461 (``signoff sim`` of the crossings
configuration's switching_quad bench on a copy, 2026-12-21), so the gate
swing is not what limits it, and the coupling stays at 43 fF. The factor is
set by how the RF current divides between the quad and the capacitance and
bleed sources at d_p and d_n. switching_factor stays listed after three
attempts (32 um switches with 43 fF, 22 um with 30 fF, and 75 fF).

3 Load and trim DACs
====================

3.1 Resistance trim range
-------------------------

The trim nfet must stay deep in triode (Vds at most 0.3 of its overdrive).
That limits how much of the branch voltage the nfet can hold, and with it
the share of R_out that its gate can move. With R_t = 9.96 kohm the r code
moves R_out by -0.22% to +0.44% (``bench/load_tb.sp``, hand run), not the
planned 2.4% span. An 8 kohm R_t would give the span but puts the nfet at
0.6 to 0.95 of saturation at low codes. RL was widened to 5.73 um, which cuts
its mismatch to about 0.19% (one sigma), so the range to cover is about
+/-0.5% of R_out at three sigma.

With Vds held to 0.3 of the overdrive, the branch can move R_out by at most
the branch's share of the output conductance times 0.3 times the DAC's
voltage span over the output voltage. At a share of 0.13 and a 0.29 V span
that is 0.7% in all, so no sizing of the old branch reaches +/-0.5%. The
branch now takes a fifth of the conductance (R_t 6.3 kohm, RL 1.74 kohm), the
bleed sources take more current so that the outputs keep their level, and
the load DAC runs on its own reference, a diode of the trim nfet's kind, so
the overdrive is 0.49 V at code 0 and 0.9 V at code 63 at tt. Since the
branch resistance goes as one over the overdrive, the string is graded: its
segments lengthen towards the top so that the resistance falls about
linearly with the code. The first grading (0.012) gave +0.54% and -0.48% in
the trim bench (samples 1 and 2), and 0.014 balances the two ends.

3.2 DAC supply headroom
-----------------------

vgq came out at 1.13 V rather than 1.05 V. The load DAC's string top is then
1.425 V at tt, and its current source will leave saturation at 1.62 V, which
shrinks the step. The gate DAC's top (1.21 V) is close at ss_cold.

The load DAC no longer stands on vgq, and only the gate DAC's current flows
in the switch replica. Its own reference still puts the string top at 1.4 to
1.5 V, because the trim nfets need 0.4 V of overdrive at code 0 and the span
above it. At 1.62 V and 125 C its source keeps 0.18 to 0.24 V against a
Vdsat of 0.30 V, so it leaves saturation by up to 80 mV and the string
current falls from 36 uA at tt to 32 uA, which shrinks every step by 12%
there (hand ``.op`` runs). Low-vt trim nfets lowered the top by only 40 to
100 mV and were not taken. A lower-density reference for the DAC sources
alone would close it at the cost of about 40 uA. This stays open and is
listed with the crossing misses.

A third attempt shortened the load DAC's segments from 6.3 to 5.0 um, which
lowers the string top. The source at fs_hot_1v62 was then still 0.109 V
inside triode against 0.135 V, and the r range at tt_rc_high fell to 0.39%
and 0.43% (``signoff sim`` of the crossings configuration's trim_dac and
load benches on a copy, 2026-12-21). The string stays at 6.3 um, and
string_source stays listed after three attempts (its own reference,
low-vt trim nfets and the shorter string).

3.3 Tree wells
--------------

The tree pfets' wells were first tied to the string top to lower their on
resistance. The bit edges then coupled through the wells into vgq, with
spikes to 2.3 V. The wells are back on vdd.

3.4 vgq during code changes
---------------------------

Both strings charge their bypass capacitors from vgq, so vgq dips by 33 mV
on a code change and recovers in about 100 ns. The settling figure is taken
on out_t - out_f, which is what the mixer sees and which cancels the dip.

3.5 Bank switches
-----------------

The bank capacitors' bottom plates were first left unswitched in the bench,
so the codes had no effect. The bench now checks the bank's capacitance at
35 MHz (cp = 15 adds 128 fF).

3.6 Word check on a graded string
---------------------------------

The system bench first read the DAC differences in 64ths of the string's
span, then through the grading formula. At ss_cold that read -11.60 steps
for a word that asked for -12, because the segments' heads have no
temperature coefficient while their bodies have, so a graded string's taps
move with temperature. The bench now saves the magnitude taps next to the
word's own and the DAC's base, and reads each output against its expected
tap in the local step.

3.7 Load DAC settling at ss_cold
--------------------------------

With the load DAC's taps near 1 V, its tree pfets have about 0.1 V of
overdrive at ss_cold (gates at 0 V, wells at vdd). The tree and the 0.6 pF
bypass settled with a 40 to 50 ns time constant, so 85 ns after the word
loaded vr_p - vr_n was still 2.4 mV short and the system bench's word check
failed at ss_cold. The load DAC's tree is now twice as wide (tree and fixed
side together), and the check reads -11.89 steps at ss_cold and -12.00 at tt
(``signoff sim`` of the system bench). The DACs still took 138 ns (gate) and
158 ns (load) to settle at sf_cold_1v98 against the plan's 100 ns in the
crossing run.

The gate DAC's tree is now twice the default width (8 um), and a
full-scale step settles in 76 ns at sf_cold_1v98 and in 38 to 42 ns at
fs_hot_1v62, sf_hot_1v62 and tt_rc_high. The load DAC's tree was tried at
16 and 32 um. At sf_cold_1v98 it then settled in 117 and 78 ns, but at
fs_hot_1v62 in 88 and 146 ns against 64 ns at 8 um, and in 121 ns at
sf_hot_1v62 at 32 um (``signoff sim`` of the crossings configuration's
trim_dac bench, 2026-12-21). At 1.62 V and 125 C the load DAC's string
source is in triode (Section 3.2), and the wider tree's capacitance then
takes longer to charge, so no width meets 100 ns at both ends. The load
DAC keeps its 8 um tree, and its settling at sf_cold_1v98 stays listed with
the crossing misses after three attempts (8, 16 and 32 um).

3.8 Trim overdrive at r = 0 against the r range
-----------------------------------------------

At ff_cold_1v62 the trim nfet keeps 0.374 V of overdrive at r = 0 with the
1.3 um reference diode, against the 0.40 V of the headroom table. A
narrower diode raises the whole load DAC, and with it the overdrive at
every code. At 1.0 um the overdrive at r = 0 is 0.427 V, and at 0.8 um
0.471 V, but the r range at tt_rc_high falls from 0.47% and 0.46% to 0.32%
and 0.36% (1.0 um) and 0.24% and 0.30% (0.8 um), and the load DAC's source
at fs_hot_1v62 goes 0.158 and 0.177 V into triode against 0.135 V
(``signoff sim`` of the crossings configuration's load and trim_dac benches
on copies, 2026-12-21). The branch conductance moves less per volt of gate
as the overdrive rises, so the overdrive bound and the r range pull against
each other within the supply. The diode stays at 1.3 um, and
trim_overdrive_r0 stays listed after three attempts (1.3, 1.0 and 0.8 um).

The same trade holds the other way for the r range at tt_rc_high. A 1.6 um
diode gave 0.65% and 0.55% there, but 0.335 V of overdrive at r = 0 at
ff_cold_1v62. Longer segments (7.5 um against 6.3 um) gave 0.56% and 0.49%,
and put the load DAC's source 0.153 V into triode at fs_hot_1v62 (the same
benches on copies). Together with the three sizings at tt of Section 3.1,
r_range_low and r_range_high stay listed, and a wider r range needs more
supply or a branch that gives more conductance per volt of gate.

4 IF buffer and port
====================

4.1 Buffer gain ceiling
-----------------------

At L = 0.5 um the native follower's gds/gm is 0.09 to 0.10 and its gmb/gm
about 0.06, so its gain tops out near 0.85 (0.854 at tt, 0.831 at ff_hot in
``bench/if_buffer_tb.sp``). Longer channels raise the threshold and the body
effect, and gave 0.80 to 0.83. The plan's budget of 0.95 for the buffer
cannot be reached, which costs about 0.9 dB of conversion gain.

The 200 um followers then read 0.84995 at tt_rc_low in the crossing run,
against the 0.85 of the buffer row. Widening both followers to 240 um
(24 fingers) raises their gm at the same current, so the 10 kohm filter
input and gds take a smaller share, and gave 0.8513 at tt_rc_low and 0.8613 at tt_rc_high, with
the pole at 1.06 GHz and 0.75 GHz (``signoff sim`` of the crossings
configuration's if_buffer bench at both crossings, 2026-12-21).

The planted buffer fault's patch carried the follower lines as context, so
it no longer applied once the followers were widened. It was made again
against the 240 um lines, with the same one-word slip.

4.2 Port without a timescale
----------------------------

Without a timescale the d_cosim shim's time step became 1 s, the Icarus
image never advanced and every output stayed at 0 with no error. The cosim
wrapper now carries one.

4.3 Lower-case path to the image
--------------------------------

ngspice lowers the case of the image path, and a missing image prints only
"Unable to open input file" while the run goes on with every output at 0.
The system bench names the image under the project root, and its word check
fails the run when the word does not arrive.

4.4 Input bridge threshold
--------------------------

With separate low and high thresholds, the input bridge passed an unknown
state on each edge. Icarus took 0 to x and x to 1 as two rising edges of
sclk, so each bit shifted twice. Both thresholds are now 0.9 V.

5 Simulation time
=================

5.1 Transient time of the whole mixer
-------------------------------------

One 250 ns transient took 186 to 205 s with a 10 ps step limit and the
default solver, against two minutes. A run with both DAC trees stubbed took
13 s, so 93% of the time goes to the 290 static tree transistors, and the
mismatch models of the trim bench add half as much again. Three changes
brought a transient to 47 to 72 s in single-bench runs at tt, and to at most
108.6 s of CPU per 250 ns under the full load of the whole sign-off run of
2026-12-20 19:15 UTC on 8 cores:

- The KLU solver gave the same records 25% faster.
- A 20 ps step limit in place of 10 ps moved the 10 MHz gain by 0.01 dB and
  the IM3 products by 1% (25 ps for the benches without IMD2, Section 5.2).
- The LO pulse source put four breakpoints in every LO period, and the
  short steps after each one took a third of the time points. Its IMD2 bins
  also moved by a factor of two between 20 and 10 ps steps (9.9 and 4.7 uV
  at 5 MHz), so they were not converged. The LO is now its first three odd
  harmonics with the amplitudes of a 60 ps trapezoid (10 to 90% edge within
  1 ps of it). Its 5 MHz bin reads 7.98, 7.82 and 7.82 uV at 20, 10 and
  5 ps steps, and the transient takes 84 s where the pulse took 129 s
  (hand runs of the trim bench's first IMD2 transient, sample 1).

Device bypass was tried and rejected, because it put 120 uV spurs on the
IF bins. The 35 MHz bin of that IMD2 run still moves by 15% between step
limits, at 3 uV, which is about 30 dB below the level of a +40 dBm IIP2.

5.2 Transient time under a full machine
---------------------------------------

A second whole sign-off run on a clean clone, with eight simulations at
once on the 8 cores, stretched the CPU time of one bandwidth transient to
123.5 s per 250 ns, against 47 to 53 s for the same kind of transient run
alone. The stretch comes from the simulations sharing the machine's memory
traffic, not from the circuit. A 25 ps step limit would have cut a fifth of
the time points but moved the 5 MHz IMD2 bin by 5% and 18 degrees against a
converged run, and an abstol of 0.1 nA saved only 5% of the iterations. The
sign-off run is now limited to six simulations at once. The run of
2026-12-20 20:08 UTC on commit 36fbfc8 then gave at most 105.8 s per 250 ns,
but the next one, on the same circuit, reached 118.5 s in a system bench,
so the spread between runs is as large as the margin. The conversion,
bandwidth, gate_trim and system benches now take a 25 ps step limit, which
moved the 10 MHz gain by 0.06 dB and the IM3 products by 1.2% against a
10 ps run (hand runs of the conversion deck at tt). The trim bench keeps
20 ps, because its IMD2 bins are 60 to 90 dB below the tones. The system
bench costs half as much again for each Newton iteration as the others, and
reached 111.7 s per 250 ns even at 25 ps, so it takes 30 ps. Its gain at tt
moved by 0.003 dB, and its 500 ns run alone fell from 189 s to 156 s
(``signoff sim`` of the system bench at tt). The whole run that ended at
2026-12-20 21:37 UTC then took 1495 s, but its trim transients reached 112.7 s per
250 ns where the run before had given 65 to 76 s, as they happened to run
side by side. The sign-off now runs five simulations at once.

5.3 CPU budget of the sign-off
------------------------------

The time check of each transient failed CI on a loaded machine with the
design unchanged. Transient times are now printed as a benchmark, the
sign-off uses every core, and ``.ci/run`` prints the CPU minutes of the
whole run against a budget of 180, so that a 2-core machine finishes inside
two hours. A trim sample takes eight transients: the gain, the mid-code
phase pair, one step each of g, r and c, the trimmed code, and the IMD2 at
125 C. With the core extracted, a run of the work tree on 2026-12-21 spent
about 119 s of CPU on each conversion, bandwidth and gate-trim transient,
88 s on each trim transient and 289 s on each 500 ns system transient, which
projected 186 CPU minutes with a separate gain transient at 125 C. The hot
figure now scales the 27 C gain by how the first IMD2 tone's own gain at
50 MHz moved between the 27 C and 125 C transients, and says it is an
estimate. The sign-off of ``make test`` on commit 8f77252 still took 182.7
CPU minutes against 179.8 on commit 315b408 with the same transients, as the
machine's load moves each transient's CPU time. The gain transient and the
hot estimate now take a 25 ps step limit, which moved the 10 MHz gain by
0.06 dB in the hand runs of Section 5.2, while the IMD2 bins of the
mid, step and trimmed transients keep 20 ps. The next run, on commit
a76ae7c, still took 191.9 CPU minutes on 8 cores, because the spread from
the machine's load (transients of 157.5 and 165.9 CPU minutes in all for
the same deck set) is larger than the saving. The budget is over in the
runs of this machine, while the same transients run alone take about two
thirds of that time. Fewer or shorter transients are needed before more
benches are added.

5.4 CPU budget with the model and the port
------------------------------------------

The model bench at five corners, the gate DAC fault's gate_trim run and the
port's flow were projected to add about 20 CPU minutes to a run that had
taken 192. Three changes made room:

- The benches with one 10 MHz tone (gate_trim, core and the model bench's
  whole-mixer reference) read one 100 ns window after 50 ns and stop at
  150 ns. The reference's gain moved by 0.002 dB at tt and ss_hot
  (``signoff sim`` of the model bench).
- conversion, bandwidth, gate_trim, core and the trim bench's gain tones
  take a 30 ps step limit. A conversion transient at tt fell from 94 to
  97 s to 84 s, and at ss_hot the gain read 8.447 dB against 8.423 dB and
  the IIP3 -6.58 dBm against -6.59 dBm, with the wider buffer followers of
  Section 4.1 also in place (``signoff sim`` of the conversion bench).
- The sign-off runs four simulations at once instead of eight. The
  model's reference transient (100 ns) took 38.1 s of CPU alone, 42.2 s
  with four copies at once and 44.0 s with eight, so four save about 4%
  of the CPU for some 14 more wall minutes on 8 cores.

Three other savings were tried and rejected. The trim transients could
not start their window earlier: in the records of one sample, the IMD2 bins
read 5 to 11 uV apart between windows starting at 30 and 50 ns, and 1 to
4 uV apart between 40 and 50 ns. With no step limit at all (200 ps), the
system bench's gain moved by 0.03 dB but the conversion bench's by 2.9 dB,
so the truncation-error control alone is not trusted. A 100 ns window in
the system bench would have moved the word check at ss_cold from -11.89 to
-11.80 steps, a third of its tolerance, because the load DAC is still
settling. ``make test`` of commit e4662f8 then took 165.3 CPU minutes and
46.8 wall minutes on 8 cores, and that of commit f1b4738, with the same
transients, 152.3 CPU minutes and 43.0 wall minutes. The run of commit
98c34b0, which changes only the port flow's time-out and documents, took
168.2 CPU minutes and 46.6 wall minutes, so the machine's load moves the
figure by about a tenth (``.ci/run`` on a clean clone each time; the last is
the run whose results Section 2 of the project overview gives).

6 Measurements
==============

6.1 Bandwidth across the knee
-----------------------------

A first bandwidth measurement interpolated dB over log frequency between the
tones. Across the knee of a 30 MHz pole this read 21 MHz. A single pole
fitted to the first tone 3 dB down, or to the last tone where none is, reads
it exactly (tcltest case bandwidth-inside).

6.2 Load steps at the numerical floor
-------------------------------------

The r step to code 0 moves the IMD2 by 4 to 6 uV and the c step (8 units)
by 7 to 18 uV, against a floor of about 3 uV in the 5 and 35 MHz bins. A
common-mode current fitted at each IF alone left residuals of 0.4 to 0.85,
and the search followed the noise to the ends of the r and c ranges. In
sample 2 it chose g 31, r 0 and cp 15, where the model promised 48.4 dBm and
the transistors gave 44.0 dBm against 45.6 dBm untrimmed (trim bench, hand
runs of samples 1 and 2). One current now serves both IFs, fitted mostly
from the 35 MHz bin where the c step is largest, and the c step takes all
15 units. On the same records sample 2 then stays at g 32, r 0 and cp 4,
and sample 1 moves from r 0 to r 3.

6.3 IIP2 after trim, first attempt
----------------------------------

The first trim of all eight samples (hand runs of the trim bench on the
block runs of a sign-off run of 2026-12-20, core schematic, 20 kohm pair
gate bias) gave 52.6, 45.5, 49.0, 39.4, 44.6, 45.4, 42.7 and 46.8 dBm, with
the model's figure within 1 to 4 dB of each. Sample 4 missed the +40 dBm
row. Its mid-code IMD2 was 172 uV at 5 MHz and 102 uV at 35 MHz, while one
g code moved it by about 33 uV at both IFs, so g could not null both, and
the load trims reach only a few uV at 5 MHz. The offset term thus had a
part whose shape over the IF differed from the g trim's.

6.4 Pair gate bias and IMD2
---------------------------

The pair's gates took their bias through 20 kohm from vb, which with the
2 pF input coupling puts a pole at 4 MHz. The second-order products that
the pair's gates carry at the IF then see a large impedance at 5 MHz and a
small one at 35 MHz. With 5.7 kohm the pole moves to 14 MHz. Sample 4's
mid-code IMD2 fell from 172 to 146 uV at 5 MHz, and the mismatch-free mixer
with the known skew fell from 38 to 6.6 uV at 5 MHz and from 41 to 11 uV at
35 MHz (trim block runs, tt). The gate node's loss at 2.4 GHz is below
0.1 dB. This is the second attempt at the IIP2 row.

6.5 Fifth-order phasor at the trimmed code
------------------------------------------

The trimmed figure takes one transient, with the mid code's fifth-order
phasor taken out of its 5 MHz bin. A phase pair at sample 4's trimmed code
(g 35, r 49, cp 15, cn 0) gave a fifth-order phasor of 30.6 uV at 137.3
degrees against 30.0 uV at 140.3 degrees at the mid code, a difference of
1.6 uV against 86 uV of IMD2 there (hand run of 2026-12-20 on the block-run
netlist of that sample). tcltest cases trimmed-fifth-removed and
trimmed-fifth-moved cover the removal.

6.6 IIP2 after trim, second attempt
-----------------------------------

With the 5.7 kohm gate bias the eight samples gave 45.3, 56.8, 53.4, 40.4,
53.0, 61.6, 45.2 and 56.1 dBm after trim, so the +40 dBm row holds on all of
them, sample 4 by 0.4 dB (trim bench in a sign-off run of the work tree on
2026-12-21, commit 25de3f8 with the hot gain transient). The model promised
3 to 11 dB more than the transistors gave, and in samples 2, 3, 5 and 8 the
trimmed figure is lower than the untrimmed one. Sample 4's code puts r at 63
and sample 5's at 0, where the model gains 4.1 and 1.5 dB a quarter range
beyond the end, which the review counts as a design failure of the r range.
Both follow from the load term being a few uV, near the numerical floor of
the bins: the fitted common-mode current (0.5 to 1.1 uA against 1.8 to
2.2 uA read at the quad's sources) leaves the r and c codes to noise. The
fit does not even keep its own r step: sample 3's code differs from the mid
code only in r = 0, which is exactly its r step run, yet the model gave
62.9 dBm where that run and the trimmed run read 53.4 dBm. One current
fitted to the r and c steps together cannot hold both, and the trim nfet's
own second-order distortion, which moves with its gate, is not in the
model. A separate r term fitted to its own step, so that the model
reproduces every block run it was given, and a search that holds r and c at
mid where their predicted gain is below the fit's residual, are the next
attempt. The same figures came from the sign-off run of ``make test`` that
ended at 2026-12-21 02:17 UTC on commit 315b408.

6.7 IIP2 after trim, third attempt
----------------------------------

The r trim now has a current of its own in the model, so the fit gives back
each of its three steps exactly, and the c current is fitted per IF from
the c step alone. The c current came out at 2.0 to 2.3 uA at 35 MHz, as the
ammeters at the quad's sources read, and the r current at 0.65 to 1.2 uA,
about half of what one current times the r part of the impedance change
would give. The eight samples gave 46.7, 63.5, 62.0, 42.9, 61.3, 63.3, 46.8
and 59.3 dBm after trim, every one above its untrimmed figure, and the model
now lies within 2 to 9 dB above the transistors (sign-off run of ``make
test`` that ended at 2026-12-21 03:25 UTC on commit a76ae7c, whose figures
the README tables hold). The r code
sits at an end of its range in five samples (1 within two codes), where the
model would gain 1.5 to 3.8 dB a quarter range further, which the review
counts as a design failure of the r range: with the weaker r current the
+/-0.5% of R_out is too narrow for the load term it must cancel. A wider r
range, by more branch current or a longer string, is the next step, within
the output headroom at ff_hot and the supply current at tt.

6.8 Bench failures met on the way
---------------------------------

Three bench faults stopped runs in this issue, each fixed at its cause.

- The tail's AC record holds a single point, which the waveform reader
  refuses, so every trim sample of a sign-off run of 2026-12-21 failed
  after its block runs. The trim bench now reads AC records with its own
  reader, which takes any number of points (tcltest cases ac-single-point
  to ac-garbled).
- With the core extracted, the system bench probed the bank plates as
  xload.botp3, a name the flat extraction does not have, and failed at
  every corner. Nets inside the drawn core are named xload_botp3 there, as
  the extraction maps them.
- The planted buffer fault makes both IF outputs follow one node, so the
  IF carries exactly no tone and the decibel of zero stopped the post with
  an error, which the fault check does not count as a catch. The system
  bench now reports such an IF at the records' resolution (-240 dB), and
  the fault fails function_tt (tcltest case system-gain-silent).

7 Layout
========

7.1 Extracted gain at ss_hot
----------------------------

The first drawn core gave 6.85 dB at ss_hot against 9.08 dB on the
schematic. Stripping groups of parasitics from the extracted netlist showed
that the capacitance of d_p and d_n costs about 0.024 dB per fF at ss_hot,
where the pair is closest to its knee. Straight metal 3 lines for d_p and
d_n, the switch sources on their shared centre strip and short metal 1 on
the drain strips brought d_p and d_n to 32 fF each and the gain to 8.12 dB.
RL was then raised from 1.74 to 1.85 kohm, which the quad's LO-peak
headroom at ff_hot allowed on the extracted core (0.24 V before, 0.21 V
after), and the conversion bench gives 8.42 dB at ss_hot, 12.16 dB at tt and
62 MHz of bandwidth at ff_hot (``signoff sim`` of conversion and bandwidth
on the extracted core). The 1 dB margin that was the aim at the worst
corner is not reached. The extraction also gives 59 fF on the tail and
114 fF on each output, against 15 and 30 fF estimated, and the trim bench and
the crossing benches now add the extracted values to the core's schematic.

7.2 Resistor widths
-------------------

The pair's and the switches' gate resistors were 0.5 um wide, which is none
of the kit's fixed res_high_po widths, and the kit's generator refuses it.
They are now 0.35 um wide at the same resistance (5.7 and 10.7 kohm).

8 Model bench
=============

8.1 Two tones compress the pair
-------------------------------

The first fit took the transconductance at the mid gate code from a two-tone
run and at the low code from a one-tone run. Two -30 dBm tones compress the
pair by about 0.06 dB more than one, which read as a transconductance slope
of -0.027 /V at tt where one-tone runs on both sides give +0.152 /V, and the
model's gain change across the gate range fell to 0.018 dB. Every
transconductance and switching-factor run now takes one tone, as the
whole-mixer reference does, and the two-tone runs give IIP3 only.

8.2 Second-order products of the offset quad
--------------------------------------------

With the conversion bench's 10 and 15 MHz IF tones, the quad run at the low
gate code read an IIP3 amplitude 34% below the mid code's, because the
offset quad puts second-order products on the 5 and 20 MHz bins. The quad
runs now take tones at 10 and 25 MHz IF, so that 2f1 - f2 falls at 5 MHz,
clear of every second-order product. The quad's IIP3 then moved by only
2.5% across the gate range, and the model carries no gate term for it.

8.3 Operating point of the quad's Norton source
-----------------------------------------------

The quad run first took its DC current and resistor level from the bias
run, where the LO is at rest. The switching LO lifts d_p and d_n by about
0.1 V and the quad current by 5% at ss_hot, so resistors sized for the
2.41 GHz admittance fed an extra 29 uA and the model read 0.12 dB above the
chain of block schematics. The source now carries the mean quad current of
the transconductor run, its resistors reach ground through 2 pF, and the
admittance is taken at the mean drain level of that run. The model is now
within 0.015 dB of the chain at every corner.

8.4 Schematic blocks against the extracted core
-----------------------------------------------

The remaining model error is that of the block schematics against the
extracted mixer. The chain reads 0.23 dB above the extracted mixer at
ss_cold and 0.20 dB at ss_hot, and 0.12 dB below at ff_hot and ff_cold
(``signoff sim`` of the model bench at the five corners, 2026-12-21 05:02 to
05:10 UTC). The extraction puts about 45 fF on each pair gate, which the
wiring estimates leave out. Adding it took 0.16 dB off the chain at ss_cold
in a hand run, but it moves every corner alike, so it would centre the error
and not shrink its 0.35 dB spread. The cause of the spread is not traced.

8.5 Planted fault on the gate DAC
---------------------------------

The first planted slip gave the gate DAC the load DAC's segment length
(6.3 um). It moved gate_trim by only 0.64 dB at tt on a patched copy, under
the 1 dB row, because the string's current source runs out of headroom
before the taps rise far enough. The planted slip is now the default
segment length with its decimal point one place off (13.45 um), which only
the gate DAC takes. gate_trim then reads 3.07 dB at tt, and the model bench
reads a gate step of 8.16 mV against 1.24 mV (``signoff sim`` of both
benches on a patched copy at tt, 2026-12-21).

8.6 Bench failures met on the way
---------------------------------

- ``ac lin 2 f1 f2`` writes a single point in ngspice 45, so every AC run of
  the model bench asks for exactly one point.
- The first complete bench took 150 to 163 s of CPU a corner, 115 to 125 s
  of it in the whole-mixer reference at a 25 ps step limit over 250 ns. The
  reference now takes 30 ps and 150 ns (one 100 ns window after 50 ns for
  its single 10 MHz tone), and the block runs settle for 30 ns. The
  reference's gain moved by 0.02 dB at tt and ss_hot, and the bench takes
  70 to 75 s a corner (``signoff sim`` at tt and ss_hot).

9 Trim port
===========

9.1 Icarus traps
----------------

- ``$isunknown`` returns 1 for any concatenation in Icarus 13, even of
  known bits. The model then gave NaN at every code and every model check
  of the port bench failed. The model tests a reduction (``^{g, r, cp, cn}
  === 1'bx``) instead.
- A string compare of one character (``name[0] == "#"``) and a ``case`` on
  strings stopped vvp with an operand width mismatch, so the skew reader
  found no values. It uses ``substr`` and an if chain.
- An event driven at time 0 can arrive before the process that waits for it
  has started. The model loads its coefficients at 1 ns, and the reset test
  leaves every input undriven until rst_n falls at 1 ns, so the flops see a
  real falling edge.
- The port scripts first printed ``port_bench.failures``, and the
  sign-off found no value for the row, because it adds the bench's name
  itself. They print bare names (``failures = 0``).

9.2 Test coefficients of the port bench
---------------------------------------

The port bench's declared coefficients first carried about 1.4 uA of
common-mode IMD2 current, as the mixer does. With the known skew, the
search with c held at zero then reached 39 to 57 dBm, so the skew case did
not decide at the 40 dBm floor. The declared current is now about 14 uA,
which gives 12 dB of margin with all three trims and misses by 3.3 dB with c
held at zero. The case shows the search and the port together, not the
mixer's own figures.

9.3 Flow corners
----------------

The kit's standard cells have no 125 C or 1.98 V view. The port's flow
times its slow corner at ss, 100 C and 1.60 V and its fast corner at ff,
-40 C and 1.95 V, the views nearest the ends of the supply and temperature
ranges.

10 Datasheet
============

10.1 Model pole in the gain plot
--------------------------------

The datasheet generator first looked for a printed ``if_pole_mhz``, while
the model bench prints ``model_if_pole_mhz``, so a trial run on a copy of a
report with the model bench's records drew no model curve and wrote "not
printed" in the pole column. The generator and its test case now take the
bench's own name.

11 Sign-magnitude trim DACs
===========================

11.1 Place of the code map
--------------------------

Each DAC now takes a side bit and a five-bit magnitude, while the port's
word stays offset binary. The map could sit in each DAC's gate lines, so
that the pins keep offset binary, but that takes an XNOR of every magnitude
bit with the side bit, about 50 transistors a DAC. ngspice evaluates every
device at every time point, so those gates would have spent most of the CPU
that the halved tree saves. The map therefore sits in the port after the
shadow register (ten xnor2 cells in the port's flow run), and the benches
that drive the pins from sources take it from ``bench/trim_map.inc``,
which ``tcl/trim_code.tcl`` writes from the Tcl copy of the map.

11.2 Load DAC string source
---------------------------

The first cut mirrored the load DAC's string source from vbp at the old
density (6.4/0.5 um). Its Vsd - Vdsat came to +43 mV at tt, -42 mV at
ss_cold, -109 mV at ss_hot, -116 mV at ff_hot and +354 mV at ff_cold
(hand ``.op`` runs of the load block with both DACs). The string's top sits
0.41 to 0.51 V above vrq, and the source's Vdsat is 0.27 V at that density.
No fixed current works either. With an ideal 35.3 uA source only 27 mV of
Vsd is left at ff_hot, ff_cold needs at least about 36.5 uA to hold the
trim nfet's Vds/Vov at 0.3, and ss_cold at most about 32 uA to keep its r
range. The old source met ss_cold only because it was starved to 30 uA.

A pfet diode with a resistor as the source's reference moved too much with
temperature and supply (17 uA at ss_cold), and a fixed part mirrored from
ibias spread by -14% at ss_cold and +15% at ff_hot, which left 39 mV at
ff_hot. The source is now a 240/1 um pfet on a reference of its own, an
nfet diode fed by a fifth of the vbp diode plus (vdd - Vgs) through a
101 kohm res_high_po, so the string current rises with the supply: about
28 uA at 1.62 V, 33.5 uA at tt and 42 uA at ff_cold. The nfet diode runs
above its zero-temperature point, which holds the current within a few
percent from -40 to 125 C. On the extracted core the source keeps 269 mV at
tt, 175 mV at ss_cold, 121 mV at ss_hot, 94 mV at ff_hot and 455 mV at
ff_cold (``signoff sim`` of the conversion bench, 2026-12-21, figure
``string_source_v``). Note that 10 mV on vdd moves a full-scale r difference
by about a fifth of a step.

11.3 Load DAC settling when cold
--------------------------------

With the smaller string current at 1.62 V the base side of the load DAC
settles last, through the copy path to vrq near 1 V, where the pfets are
weakly on at -40 C. A full-scale step took 237 ns at ss_cold with the 8 um
tree, 133 ns with 16 um, 111 ns with 24 um and 103 ns with 32 um (hand runs
of the crossing bench ``bench/trim_dac_tb.sp`` on the schematic). With the
step now read both ways (0 to 63 and 63 to 0), sf_cold_1v98 took 333 ns:
the base is at 1.04 V there, so the switches have 1.04 V of Vsg against a
threshold of 1.16 V with the body at 1.98 V, and the output falling to the
base settles below threshold. The trees, the swaps and the copy paths are
now low-vt pfets (pfet_01v8_lvt at its 0.35 um minimum length) of the same
widths, 16 um in the load DAC and 8 um in the gate DAC. On a copy of the
tree the load DAC then settled within 81 ns and the gate DAC within 37 ns at
all 13 corners of the crossings configuration, with the load rows
unchanged (``signoff sim`` of the trim_dac bench, 2026-12-21).

11.4 The 35 MHz mid-code bin
----------------------------

The mid-code IMD2 was read as the mean of two runs whose 2.485 GHz tone
differs by 90 degrees, which separates the fifth-order product 3f2 - 2f3 at
5 MHz. The 35 MHz product f3 - f1 turns with that tone, so the mean of its
two bins was 1/sqrt(2) of the bin, every untrimmed 35 MHz figure read 3 dB
high and the fit's anchor was off. The 35 MHz bin is now taken from the
0 degree run alone, the same run that the step runs are read against. The
90 degree run's 35 MHz bin, turned back, is printed beside it as
``imd2_35mhz_pair_gap_uv``, the disagreement of the pair at that IF.

11.5 r range read from one half
-------------------------------

The trim bench read the r range as the change of out_p's resistance. With
sign-magnitude codes below 32 raise vr_n and leave out_p alone, so that
figure read about zero at r = 0. The bench now reads the change of the real
part of Z_p - Z_n over out_p's resistance at the mid code, and the fit
takes each r run as the Y_p that gives its measured Z_p - Z_n, so an r run
that moves out_n is kept. The crossing bench ``bench/load_tb.sp`` probes the
raised side at each end for the same reason.

11.6 Gain terms of the model
----------------------------

Either raised gate lifts the quad's sources, so the gate DAC's effect on the
switching factor now follows the magnitude of the signed step, and the r
code's change of the load conductance goes on the raised side. A sum of
impedances does not treat "raise n" as "lower p", and the model bench's r
fit uses runs at r 48 and 63 for that reason.

11.7 Transient time with the halved trees
-----------------------------------------

The mixer's schematic fell from 323 to 205 transistors, the two DACs from
145 to 84 each, with four more in the load DAC's reference.
One conversion bench at tt, run alone on an idle machine with the core
extracted (``signoff sim`` with one job), took 68.4 and 68.2 s of CPU for
its two 250 ns transients with the offset-binary DACs (commit f89b326,
154 s for the whole command) and 49.0 and 42.5 s with the sign-magnitude
DACs (commit ae3646b, 104 s for the whole command), about 0.67 of the
time. The plan expected 0.63, which would hold if the trees carried all of
the saving, but the extracted core and the rest of the circuit keep
their share. The sign-off run of ae3646b took 108.4 CPU minutes for
``make test``, against 168.2 for f89b326 with the same transient count.
These are benchmarks and gate nothing.

11.8 Gate DAC string source at fs, 1.62 V, 125 C
------------------------------------------------

Once the crossing bench read each DAC's source on its own, the gate DAC's
source, mirrored from vbp at 6.4/0.5 um, kept 0.042 V of Vsd - Vdsat at
fs_hot_1v62 against 0.05 V. Its string top stands about where the
offset-binary DAC's did (40 mV of base resistor and 38.75 mV of string
above vgq), so the case is not new. At 12.8/1 um the margin rose to 0.150 V,
but the step fell to 0.95 mV at tt, because the longer device carries less
current at the same gate voltage. At 17/1 um the step is 1.25 mV at tt again
and the margin 0.111 V at fs_hot_1v62 (``signoff sim`` of the crossing
bench ``trim_dac`` on copies, 2026-12-21). The step now spreads from 1.18 to
1.40 mV over the thirteen corners, against 1.16 to 1.50 mV before.

11.9 r code at the end of its range
-----------------------------------

With the sign-magnitude load DAC the search still put r at an end where the
model gains 1 dB or more beyond it in one of eight samples (sample 5, r 63,
1.04 dB beyond in the sign-off run of ae3646b). The r range is +1.06% and
-1.05% at tt. A wider range needs a longer string, which the load source's
94 mV at ff_hot does not leave, or a stronger trim branch in the drawn core,
so the case stays listed in signoff/pending.

11.10 DC sweep of the crossing DAC bench
----------------------------------------

The crossing DAC bench first set each code's bits by ``alter`` in its
control loop, which wrote the map a second time in the control language.
It now takes the pins from ``trim_map.inc`` through ``alterparam`` and a
reset. Its first run read a zero step at every code, because an operating
point takes a PWL source's ``dc`` value and not its value at time zero, and
the sources' ``dc`` was 0. The sources now take the code's levels as their
``dc`` value too, and the bench gives the same figures as the crossing run
of 12:30 UTC at tt, fs_hot_1v62, sf_cold_1v98 and ss_cold.


12 The trim as a tester runs it
===============================

The figures of this section come from ``signoff sim`` of the trim bench at
tt with mismatch samples 1 and 2 (2026-12-21, 17:31 to 17:40 UTC, work tree
of commit 416c912 with the changes of this section), from the sign-off runs
named in each note and from the hand runs named there. All of them simulate
the extracted core, with mismatch unless a note says otherwise, except the
probes of note 12.4, which take the core's schematic. Every IMD2 figure is
half the difference of a 180 degree pair, or a single run less the mid
pair's half-sum where a note says so.

12.1 Pairs
----------

Each step run is a single transient, so it is read less the mid pair's
half-sum. That half-sum is large at 5 MHz: 53.8 to 54.4 uV, almost all of it
the fifth-order product 3f2 - 2f3 and the settling drift, against 30.6 to
65.6 uV of IMD2 there. At 35 MHz it is 1.3 to 1.5 uV. Taken from one run,
the untrimmed 5 MHz figure would therefore be off by several dB, and a step
change of 10 uV would be lost in it. The trimmed pairs' half-sums agree with
the mid pair's within 3 uV at 5 MHz.

12.2 The tester's fit
---------------------

The fit has five readings against four unknowns at each IF, but the g step
alone moves g and the c step alone moves the banks, so a_g and i_cm always
fit their readings exactly and only the two r readings can disagree. The
residual then reads 0.02 to 0.37 uV. The trimmed pair is the first reading
that tests the whole model.

In the clean-clone sign-off run of commit 26861bc (ended 2026-12-21
18:04 UTC), the first code of four samples read 3.9 to 8.5 dB below the
model (samples 1, 4, 5 and 7). With the trimmed pair as a sixth reading of equal weight,
the second search moved the codes by a few r steps, and the model still
stood 4.5 to 6.3 dB above the shipped pairs of samples 1, 4 and 5 at
35 MHz. That is about 3.5 uV of IMD2 that the model does not carry.

The cause is the gate DAC. Single runs of sample 4 and 5 at g 24, 28 and 36,
each read less the mid pair's half-sum as the steps are (hand runs on that
run's sample decks), sat 0.4 to 6.3 uV off the line
through the mid pair and the g 40 step, which is 26 to 32 uV a step. The
misses do not grow with the step, so they are the DAC's own step errors,
up to 0.2 of a step in sample 5, from the mismatch of its string and tree.
The fitted slopes hold over a few steps, but the offset at the found code
misses by that error.

The second pass therefore weights the trimmed pair ten times the other
readings, so the model is pinned to it near the found code and keeps the
slopes of the steps. Searched again on that run's records, the weighted
fit gave codes whose pairs read 71.7, 63.0, 61.7 and 68.9 dBm in samples
1, 4, 5 and 7, against 65.1, 61.0, 61.0 and 73.8 dBm with equal weights,
and the model stood 2.7, 2.3, 1.5 and 3.1 dB above them. Weights of 3 and
100 gave the same codes within two r steps. The better of the two measured
codes is still shipped. The sign-off run of commit 9b55450 (ended
2026-12-21 18:41 UTC) gave the same four codes and figures, and above the
floor only sample 7 kept more than 3 dB between model and pair (3.6 dB at
35 MHz). Its first code had read 68.8 dBm, and the unweighted second pass
had found a code that read 73.8 dBm there, so a weighted pass can ship a
lower figure than an unweighted one, though both lie far above the row.

In the run of 26861bc four samples' codes sat at or next to an end of the
r range (r 63 in samples 1 and 8, r 1 and 2 in samples 2 and 7), and at
r 63 the model gained 11.5 and 6.4 dB a quarter range beyond. With the
weighted pass, samples 8 (r 63, 6.4 dB beyond) and 2 (r 1, 2.4 dB beyond)
remain. The r range of the
extracted core is +1.04% and -1.04% at tt. This is the case of note 11.9,
now on the drawn core.

A found code that sets what the mid code sets adds no reading, since the
fit refuses a second reading at the mid code. The bench then skips the
second pass and ships the first code.

12.3 Mismatch on the extracted core
-----------------------------------

The kit draws each device's mismatch in its model (MC_MM_SWITCH and the
seed of the header), so it reaches the extracted netlist as it reaches the
schematic. With the same seed and the extracted core, the mid pair read
10.7 uV at 5 MHz and 14.2 uV at 35 MHz with the mismatch switched off
(57.8 and 54.3 dBm), and 65.6 and 62.8 uV with it on (42.2 and 41.6 dBm,
sample 1). The IMD2 left without mismatch is the drawn core's own imbalance
(hand run of sample 1's mid pair deck with the header's switch at 0,
2026-12-21).

The extraction splits each switch into four devices of 8 um and each pair
half into four of 14 um, where the schematic has one device of 32 or 56 um
with nf = 4. The kit scales the threshold draw by 1/sqrt(W L m) of each
instance, so four fingers of a quarter width draw twice the sigma each and
average to the sigma of the whole device. Forty seeds of an .op run at
0.7 V of Vgs and 0.1 V of Vds gave a current spread of 4.13% for the
32 um switch and 4.17% for its four fingers, and 3.20% for the 56 um pair
half and 2.94% for its fingers (hand runs on the kit's tt_mm models,
2026-12-21). With forty seeds the sigma itself is known to about 11%, so
the statistics agree. Only the samples' identities change, because the
draw follows the device order.

12.4 Probes of the schematic
----------------------------

The trim bench read the tail impedance and the common-mode IMD2 current at
the quad's sources through ammeters and a probe inside the opened core
schematic. The extracted core keeps neither the node names nor the
device names, so those probes moved to ``make core-probes``, which opens
the schematic with the extraction's wiring estimates, at tt on samples 1
and 2. Its run of 2026-12-21 17:37 UTC gave 54.6 and 53.9 ohm at the tail
node at 10 MHz, 779 and 481 ohm of tail output resistance (the tail runs
below its knee, so its conductance follows the draw), and 1.31 to 2.15 uA
of common-mode IMD2 current into the quad, from a pair. The trim bench
still prints the fitted currents (``icm_model_*_ua``, ``ir_model_*_ua``),
2.1 and 1.1 uA at 5 and 35 MHz.

12.5 Floor check
----------------

Sample 1's shipped code is read again with the three tones 6 dB lower. In
the hand run of Section 12 (code g 35, r 63, cp 1) the IIP2 moved by
-0.8 dB, and the IMD2 departed from the second-order law by 1.60 uV at
5 MHz and 0.92 uV at 35 MHz. The 5 MHz reading of that code, 1.17 uV
(77.2 dBm), was below twice the first and so a floor reading, while the
35 MHz reading of 4.2 uV (65.1 dBm) was a real one. In the sign-off run of
9b55450 the shipped code (g 35, r 59, cp 0) read 81.0 and 71.7 dBm, the
check left 1.55 and 0.91 uV off the law, and the worse IIP2 fell by 9.9 dB
at the lower tones, because the 35 MHz product of about 0.5 uV then lay
below the floor. Readings of 1.5 to 3 uV are therefore at the simulator's
floor on this core at tt, about +70 dBm, and the datasheet and the results
table mark such figures.

12.6 Transient count and time
-----------------------------

A sample takes eleven transients (gain, the mid pair, four steps, the
trimmed pair and the 125 C pair), thirteen where the second pass finds a
new code, and sample 1 two more for the floor check, so sample 1 can take
fifteen. In the sign-off run of 8a7e76a (ended 2026-12-21 19:35 UTC) the
trim bench ran 98 transients, and all transients of the run took 64.1 CPU
minutes, 21 to 44 s per 250 ns on the extracted core with four simulations
at once. The plan priced an extracted trim transient at 72 s. ``make test``
took 78.9 CPU minutes and 21.7 wall minutes on 8 cores, against 70.6 in the
run of 9b55450 with a single 125 C run and 108.4 in the run of ae3646b with
the trim on the core's schematic. These are benchmarks and gate nothing.

12.7 Bench failures met on the way
----------------------------------

``signoff sim`` refuses a single mismatch sample (it takes 0, or 2 or more),
so the trim bench was designed on samples 1 and 2 at once, and ``make
core-probes`` prints both. In a hand run, ``print -i(vd) -i(vd1)`` printed
one value, because ngspice reads a space between expressions as a
subtraction there. Each quantity is now named with ``let`` and printed by
name. The fit refuses a second reading at the mid code, which a second pass
would have added where the search returns the mid code, so the bench skips
the second pass there (note 12.2).

12.8 IIP2 at 125 C from one run
-------------------------------

The 125 C figure first came from one transient at the shipped code. Its
5 MHz bin keeps what a pair takes out, about 54 uV of fifth-order product
and drift at 27 C, so the figure read 47.9 to 51.0 dBm, at 5 MHz in every
sample, and measured that product more than the IMD2 (sign-off run of
9b55450). The 125 C reading is now a pair at 25 ps steps, one transient
more a sample. In the run of 8a7e76a it read 54.9 to 65.4 dBm, worst at
35 MHz in sample 7. The gain tones are not run hot, so the gain at 5 and
35 MHz is the 27 C gain scaled by the 2.450 GHz tone's own gain at 50 MHz,
which fell by 1.68 to 1.75 dB. That scale assumes the gain falls alike
at 5, 35 and 50 MHz, and the row's label says that the gain is scaled.
