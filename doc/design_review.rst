.. ============================================================================
.. design_review.rst  Review findings, fixes and their coverage
.. ============================================================================

===========================
dobber-quad design review
===========================

1 Scope
=======

The plan was reviewed before design work by readers who had only the
requirements and the plan. They worked concrete cases by hand at the worst
corners and reported faults with a failing case each (R1 to R11). A second
reading of the plan and the specification gave three more cases (S1 to S3),
and a review of the first circuit's netlists, benches and runs gave seven
(T1 to T7).
The table below keeps each case, its severity, the fix or the reason for
none, and the test or run that covers it. Runs named here are sign-off runs
of ``signoff/dobber_quad.toml`` and ``signoff/mixer_core.toml``, the crossing
runs and hand runs. Figures of the whole mixer come from the sign-off run of
``make test`` that ended at 2026-12-21 03:25 UTC on commit a76ae7c, with the
core extracted from its layout and the mismatch samples on its schematic,
whose results table opens the project overview. Figures of the first circuit
come from the run that ended at 2026-12-20 21:37 UTC on commit bc46a52.

2 Findings
==========

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A resistance-trim nfet in series with RL has its source near the
       output. With body effect it keeps about 0.1 V of overdrive, acts
       partly as a common-gate stage and leaves triode on the signal swing.
     - high
     - The trim nfet sits in a branch from the output to vss, below a
       res_high_po R_t, so its source is at vss. At tt its Vds stays between
       0.10 and 0.22 of its overdrive over the r code.
     - ``bench/load_tb.sp`` hand run at tt (operating region at r = 0, 32
       and 63). The output impedance over r is printed by the trim bench
       (``zp_rlow``, ``zp_rhigh``). The five-corner load bench is not yet run.
   * - R2
     - The gain budget dropped the 2/pi of the switching quad, which leaves
       about 5.5 dB at ss_hot against 8 dB.
     - high
     - pfet bleed sources carry half of each side's current, so RL can be
       1.6 kohm at 0.4 mA. The first circuit gave 6.82 dB at ss_hot, where
       the pair left saturation (design notes, 1.3). With the drain target
       of T3 and RL at 1.85 kohm, the extracted core gives 8.42 dB at ss_hot
       and 12.16 dB at tt (design notes, 7.1).
     - Row gain (conversion.gain_db) at every corner.
   * - R3
     - The fixed DAC side (a bare tap) and the tree side (six pfets) have
       unequal impedances into nodes that couple to the outputs, which gives
       a load imbalance that changes with frequency.
     - high
     - The fixed side runs through six always-on pfets of the tree's size,
       and all four DAC outputs carry equal 0.6 pF bypass capacitors (more
       than ten times the coupling capacitance).
     - Trim bench: output impedances of both halves at mid code (``zp_mid``
       and ``zn_mid`` agree within 0.3% in the first runs).
   * - R4
     - The output common mode is lowest at 1.62 V, 125 C and high
       resistors, where the quad Vds at the LO crossing falls to 0.14 to
       0.23 V.
     - medium
     - ff_hot is a locked corner at 1.62 V with high passives, and RL's
       drop is budgeted from it.
     - Every row at ff_hot and ff_cold. Row quad_cross_vds
       (conversion.quad_vds_cross_v at least 0.3 V) at every corner.
   * - R5
     - The pair alone gives -1.3 to -5.6 dBm of IIP3, about 2 dB less at
       -40 C.
     - medium
     - Pair at gm/Id about 12.5. The whole mixer with the extracted core
       gives -8.1 dBm at tt and -9.7 dBm at worst (ff_cold).
     - Row iip3 (conversion.iip3_dbm) at every corner. The pair's own IIP3
       at ss_cold is not yet run.
   * - R6
     - A 5 fF capacitance step is below the smallest MIM unit the kit's
       generator draws, and schematic mismatch draws almost no capacitance
       imbalance.
     - medium
     - One 2 x 2 um unit (9.25 fF) a step, four bits a side. The skew case
       (40 fF on out_p, 0.5% on one RL) is injected into every sample's
       fitted load term, and the model is searched with and without the c
       trim. The port bench searches the same skew on its declared test
       coefficients, and ``make skew-run`` trims the mismatch-free mixer with
       the skew on its transistors (60.2 dBm with all three trims, 53.9 dBm
       with c held at zero, dobber-quad known-skew trim run, Section 2).
     - Trim bench figures ``skew_untrimmed_35mhz_dbm``, ``skew_iip2_dbm``,
       ``skew_no_c_iip2_35mhz_dbm`` and ``skew_gap_35mhz_db``; port bench
       figures ``skew_iip2_dbm`` and ``skew_no_c_iip2_dbm``; the known-skew
       run, outside CI.
   * - R7
     - The CPU budget left out the system bench, gate_trim, the model runs
       and the fault reruns.
     - medium
     - The port shifts with the LO and RF off, the buffer fault reruns
       one system run at tt and the gate DAC fault one gate_trim run, and
       ``.ci/run`` prints the time of each part and of every transient. The
       first transients took three minutes, which led to the KLU solver, a
       20 ps step limit and an LO made of its first three odd harmonics.
       The benches with a single 10 MHz tone (gate_trim, core and the
       model's reference) read one 100 ns window, and the model's block
       runs hold no DAC (design notes, Sections 5 and 8).
     - ``tcl/run_times.tcl`` and the CPU minutes of ``make test`` in
       ``.ci/run``.
   * - R8
     - The IM3 bins share their frequencies with second-order products
       (f2 - f1 with 2f1 - f2, the 10 MHz harmonic with 2f2 - f1).
     - low
     - Two conversion runs, the second with the 2.410 GHz tone inverted.
       The 5 MHz IM3 is their mean and the 20 MHz IM3 half their
       difference.
     - tcltest cases iip3-pair, iip3-from-records and iip3-not-inverted.
   * - R9
     - A code found at 27 C drifts at 125 C.
     - low
     - R1's fix removes the main term. The hot figure is a stretch row,
       read at 125 C at the 27 C code with the gain of its own tones and
       the fifth-order product left in its 5 MHz bin, so it is an estimate.
     - Stretch row iip2_hot (``trim.iip2_hot_dbm``).
   * - R10
     - Block runs that step only g leave the load-term slopes with an
       unknown scale.
     - medium
     - The trim bench runs one IMD2 transient each with g, r and c stepped
       and prints the change of the 5 and 35 MHz bins.
     - Trim bench figures ``step_g_*``, ``step_r_*`` and ``step_c_*``,
       and the fit residual at each IF (``fit_residual_*``). tcltest cases
       fit-recovers, fit-residual-unequal and fit-current-shared.
   * - R11
     - The 5 MHz bin also holds 3f2 - 2f3, as large as the IMD2 at +40 dBm.
     - medium
     - IMD2 measurements are pairs of transients with the 2.485 GHz tone
       turned by 90 degrees. The mean of the 5 MHz bins is f2 - f1 and half
       their difference the fifth-order phasor.
     - Trim bench figures ``fifth_5mhz_uv`` and ``fifth_5mhz_deg`` for each
       sample. tcltest cases fifth-split and fifth-split-records.
   * - S1
     - Gain, bandwidth and IIP3 are required on the extracted core, but no
       bench simulates an extracted netlist, so wiring that costs 2 dB at
       ss_hot would pass on the schematic figure.
     - high
     - mixer_core has its layout key in the models configuration, so
       conversion, bandwidth and system simulate the extracted core at all
       five corners, with the DACs and buffer as schematics. The trim bench
       keeps the schematic for the mismatch runs and adds the extracted
       wiring itself. The drawn core's first extraction cost 2.2 dB at
       ss_hot, which the layout won back (design notes, 7.1).
     - Rows gain, bandwidth, iip3 and function at every corner, and row
       core_gain of the drawn core's configuration, on the extracted
       netlist.
   * - S2
     - The whole-circuit row passes when the trim word is wired in reverse,
       cp and cn are swapped, or the word never loads, because gain hardly
       depends on the code.
     - high
     - The system bench loads an asymmetric word (g 50, r 20, cp 5, cn 3).
       Its post reads vg_p - vg_n and vr_p - vr_n in steps of their own
       strings, the bank bits at the core and whether each bank switch
       holds its capacitor, and gives no gain unless all match.
     - Row word_at_core (system.word_faults at most 0) at every corner.
       tcltest cases word-g-reversed, word-r-off-by-one,
       word-banks-swapped, word-never-loaded and word-switch-stuck.
   * - S3
     - Headroom was checked only at the LO crossing. At the LO peak the on
       switch's source rises with its gate, and at ff_hot the switch enters
       triode.
     - high
     - Held for the first cut: 0.064 V of Vds at the LO peak at ff_hot
       (``bench/switching_quad_tb.sp``, hand run). LO swing at the gate,
       switch width and vg were chosen together. The whole mixer now keeps
       0.28 V at ff_hot and 0.44 V at tt.
     - Row quad_peak_vds (conversion.quad_vds_peak_v at least 0.15 V, the
       switch's Vdsat at full current with 50 mV of margin) at every corner.
   * - T1
     - The run-time script failed CI when a transient took more than 120 s
       of CPU per 250 ns, so a loaded or slower machine failed with the
       design unchanged, and the sign-off was held to five simulations at
       once.
     - high
     - Transient times are printed as a benchmark and gate nothing. The
       sign-off uses every core, and ``.ci/run`` prints the CPU minutes of
       the whole ``make test`` against a budget of 180, with eleven
       transients a trim sample, thirteen where the second pass finds a new
       code and two more for the floor check of sample 1 (design notes, 5.3
       and 12.6).
     - ``.ci/run`` output: CPU and wall minutes of ``make test``, and the
       transient table of ``tcl/run_times.tcl``.
   * - T2
     - The tail runs below its knee (51 ohm at the tail node from 5 to
       35 MHz), so the pair's common-mode second-order current reaches the
       load nearly unopposed.
     - high
     - The replica tail stays, because a saturated mirror needs 0.30 to
       0.37 V that the quad's LO-peak headroom at ff_hot does not have. The
       load term stays as large as it is, about 1 to 1.5 uA of common-mode
       IMD2 current (design notes, 1.5).
     - Figures ``tail_node_10mhz_ohm``, ``tail_rout_ohm``,
       ``icm_imd2_5mhz_ua`` and ``icm_imd2_35mhz_ua`` of ``make
       core-probes`` on the core's schematic (samples 1 and 2), since the
       trim bench's extracted core keeps none of those node names (design
       notes, 12.4). The fitted ``icm_model_*_ua`` of every trim sample.
   * - T3
     - The pair's drain target was a current into a res_high_po resistor,
       so it fell to 0.32 V at ss_hot, the pair left saturation and the gain
       was 6.82 dB.
     - high
     - The switch replica stands on a low-vt follower of the pair's gate
       bias, so the target tracks the pair's threshold and Vdsat. The pair
       is 56 um wide. 9.00 dB at ss_hot (design notes, 1.3).
     - Rows gain and function at every corner.
   * - T4
     - The r code moved R_out by -0.22% to +0.44%, short of the three-sigma
       RL imbalance, and its step run sat near the bins' numerical floor.
     - high
     - A fifth of the output conductance in the trim branch, the load DAC
       on its own trim-nfet reference and a graded string (design notes,
       3.1). The r step runs to code 0. The search prints each code's
       distance from the end of its range and what the model would gain a
       quarter range beyond every end.
     - Trim bench figures ``r_range_code0_pct``, ``r_range_code63_pct``,
       ``code_*_from_end`` and ``model_beyond_gain_db``. Crossing rows
       r_range_low and r_range_high. With the offset-binary DAC the r code
       sat at an end in five samples where the model gained 1.5 to 3.8 dB
       beyond it (design notes, 6.7). The sign-magnitude DAC of finding V4
       leaves one such sample, which is listed.
   * - T5
     - The vbp reference starved at ss_cold, and the load DAC's current
       source left saturation at 1.62 V.
     - medium
     - The vbp pfets run at L = 0.5 um, which closes the first case. The
       second was only narrowed here (design notes, 3.2) and is closed by
       the load DAC's own string reference of finding V5.
     - Crossing row string_source. ss_cold rows of the sign-off.
   * - T6
     - Six hand benches carried their own model lines and pulse LOs, and
       nothing ran them.
     - low
     - They are the crossing runs' benches, run by ``make crossings`` from a
       configuration outside CI.
     - dobber-quad crossing runs.
   * - T7
     - An asymmetric word leaves IF DC offset, because the r code moves the
       DC current of one trim branch.
     - low
     - The trim bench prints the IF offset at each sample's trimmed code.
       The datasheet will list it.
     - Trim bench figure ``if_offset_mv``.

3 Findings after the first sign-off
===================================

The signed-off IP (commit f89b326) was run on a clean clone and read as
netlists, layout, model and measurements, which gave fourteen cases (V1 to
V14), and a reading of the plan's sign-magnitude DACs, tester trim and
power-down gave five more (W1 to W5). The table below keeps the cases that
the sign-magnitude DACs and the measurement repairs answer. Sign-off figures
come from the run of ``make test`` named in the results table of the project
overview, crossing figures from the crossing run of 2026-12-21 12:30 UTC
(dobber-quad crossing runs, Section 5), and the other figures from the hand
runs named in the design notes, Section 11.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The mid-code 35 MHz IMD2 was the mean of two runs whose 2.485 GHz
       tone differs by 90 degrees, but f3 - f1 turns with that tone, so the
       figure read 1/sqrt(2) of the bin and every untrimmed 35 MHz figure
       3 dB high, and the fit's anchor was wrong.
     - high
     - The 35 MHz bin is taken from the 0 degree run, against which the
       step runs are read, and the fit and search run on it (design notes,
       11.4). The 90 degree run's bin, turned back, is printed as the
       pair's disagreement.
     - Replaced by the 180 degree pairs of finding V6, which turn the
       2.450 GHz tone and so both IMD2 products, and leave the 2.485 GHz
       tone in place. ``tests/trim.test`` (pairs with unequal products at
       5 and 35 MHz, in both orders). Trim bench figures ``imd2_*_uv``.
   * - V2
     - Three one-line mutations of the measurement code passed tcltest: the
       35 MHz mid mean times 2, the two phase runs swapped, and the 5 and
       35 MHz gain tones swapped. trim::block_figures and trim::gains had no
       case, and datasheet.test failed in a clone whose path held the word
       "model".
     - high
     - Known-answer cases for trim::block_figures (a full synthetic sample
       folder with AC records), trim::gains in both orders, the fifth-order
       sign and the worst IF in both orders, and missing or garbled records.
       The datasheet test counts the model curve's titles instead of
       matching a word in the plot script, which holds the output path.
     - ``tests/trim.test`` and ``tests/datasheet.test``. On scratch copies
       of the pair reading, its IMD2 doubled, its two runs swapped and the
       gain tones swapped fail 9, 5 and 6 cases, a step read without the
       mid half-sum 2, and the floor check without the square of its tone
       ratio 1.
   * - V4
     - The r code moved R_out by only +-0.5%, and the search put r at an
       end in 5 of 8 samples with 1.5 to 4.5 dB more beyond it.
     - high
     - Sign-magnitude DACs. At the mid code both trim gates sit on vrq and a
       code raises one side over every second tap of the graded string. The
       r code moves the load imbalance by +1.06% and -1.05% at tt, and at
       least +-0.82% at every locked corner and crossing, with Vds/Vov at
       most 0.256. In the sign-off run the search put r at an end where the
       model gains 1 dB or more beyond it in one sample of eight (sample 5,
       r 63, 1.04 dB beyond), which stays listed.
     - Crossing rows r_range_low, r_range_high (0.8%) and r_range_*_tt
       (1.0%). Trim bench figures ``r_range_code0_pct``,
       ``r_range_code63_pct``, ``code_*_from_end`` and
       ``model_beyond_gain_db``. Pending row trim:r_code_at_end.
   * - V5
     - The load DAC's string source was 58 to 128 mV inside triode at
       ss_cold, ss_hot and ff_hot, with 17 to 21% less current.
     - high
     - The source is a 240/1 um pfet on a low-density reference of its own,
       whose current rises with the supply (design notes, 11.2). In the
       sign-off run it keeps 269, 175, 121, 95 and 455 mV of Vsd - Vdsat at
       tt, ss_cold, ss_hot, ff_hot and ff_cold, and 80 mV at fs_hot_1v62 in
       the crossing run.
     - Row string_source (``conversion.string_source_v`` at least 0.05 V) at
       every corner. Crossing row load_string_source.
   * - V10
     - dobber_quad had no wiring estimates for the core-to-buffer route,
       vbp, vgq, vrq and ibias, and the DAC trees' inner nodes had none.
     - medium
     - Estimates from the drawn core's size at the top level (10 fF on each
       output and on vgq and vrq, 20 fF on vbp and ibias) and 1 to 5 fF on
       each tree and copy-path node, until those blocks are drawn.
     - Rows gain, bandwidth, function and word_at_core at every corner.
   * - V11
     - The pair's Vds - Vdsat at rest read 0.061 V at ss_hot and 0.093 V at
       ss_cold, while the pending list said the row was met at the five
       sign-off corners.
     - medium
     - The crossings configuration holds the five locked corners, so the
       row is read the same way everywhere. The 20 um follower gives
       0.090 V at ss_hot and breaks drain_high at ff_hot, so it is not
       taken (design notes, 1.7).
     - Crossing row pair_headroom: 0.061 V at ss_hot and 0.071 V at
       fs_hot_1v62, listed in signoff/pending.
   * - V12
     - The trim nfet's overdrive row missed at ss_cold, a locked corner not
       listed, while Vds/Vov is what matters.
     - low
     - The crossing rows on the overdrive are replaced by Vds/Vov at most
       0.3 on the worse nfet at r 0, 32 and 63. The ratio peaks at the mid
       code, 0.256 at tt_rc_low.
     - Crossing rows trim_triode_r0, trim_triode_r32 and trim_triode_r63.
   * - V13
     - The load DAC's settling contradicted its own table (slow pfets faster
       than fast ones), and the bench stepped only 0 to 63.
     - low
     - The bench steps 0 to 63 and 63 to 0 and judges the worse. The cause
       is the base side: at 1.98 V and -40 C the switches pass vrq with
       less Vsg than their threshold with body effect. Low-vt switches
       settle the load DAC within 81 ns at every corner (design notes,
       11.3).
     - Crossing rows gate_dac_settling and load_dac_settling.
   * - W1
     - With the code map in the port, the benches still wrote plain binary
       onto the DAC pins, so the r step to code 0 read no step and the word
       check expected the old taps.
     - high
     - The map is written once for the logic (``rtl/trim_map.sv``, used by
       the port, the model, the search and the port bench) and once for the
       benches (``tcl/trim_map.tcl``, used by the fit, the word check and
       the generator of ``bench/trim_map.inc``, which ``bench/trim_code.inc``
       and the crossing DAC bench take), and a test holds the two equal over
       every code.
     - ``tests/map.test`` (all 64 codes, codes 0, 31, 32 and 63 by known
       answer, both generated includes, an ngspice run of them). The port bench
       at codes 0, 31, 32 and 63. Row gate_trim_gain at codes 0 and 63. Row
       word_at_core at every corner.
   * - W2
     - With the gate DAC's base at tap 0 the quad gates would sit 40 mV
       lower and the ss_hot gain fall by about 0.55 dB.
     - high
     - The gate DAC's base sits 40 mV above vgq through a res_generic_po
       base resistor, where the quad was signed off, and the magnitude adds
       up to 38.75 mV above it.
     - Rows gain and function at ss_hot: 8.55 and 8.61 dB in the sign-off
       run.

4 Findings on the trim as a tester runs it
==========================================

The same reading of the signed-off IP gave four cases on how the trim is
read and fitted (V3, V6, V7, V8), and the reading of the plan gave one on
its run time (W3). The trim bench now answers them. Its figures come from
the sign-off run named in the results table of the project overview, and
the other figures from the hand runs of the design notes, Section 12.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V3
     - The fit had three complex unknowns and exactly three step runs, so
       its residual was about 1e-16 whatever the data, and the r term was
       fitted from r 32 to 0 and used at r 55 to 63, a side never measured.
     - high
     - The fit takes the mid pair and four steps (g 40, r 0, r 63, cp 15)
       against four unknowns at each IF (v_0, a_g, i_r, i_cm) by least
       squares and prints its residual. The model's IIP2 at the found code
       is printed beside the pair read there, with their difference. A
       trimmed pair more than 3 dB below the model joins the fit with ten
       times the weight of the steps for a second search, because the gate
       DAC's own step errors move the offset at the found code (design
       notes, 12.2).
     - ``tests/fit.test`` (known terms from five readings, a sixth that
       disagrees by a known phasor, i_r and i_cm in place, four readings
       refused, a weighted reading). Trim bench figures ``fit_residual_*``,
       ``model_iip2_*_dbm``, ``model_error_*_db`` and ``trim_passes``.
   * - V6
     - The IMD2 bins were not settled at 50 ns, and at +55 dBm the IMD2 is
       about 7 uV, the size of a single run's drift, so the floor was the
       figure.
     - medium
     - Every IMD2 reading at the mid and trimmed codes is a pair whose
       second run turns the 2.450 GHz tone by 180 degrees. Half the
       difference is the IMD2, and half the sum is the drift, the IF offset
       and 3f2 - 2f3, which is taken out of each step run. One sample's
       trimmed pair is read again 6 dB lower, and a figure below twice that
       check's IMD2 difference is marked as a floor reading (design notes,
       12.1 and 12.5).
     - ``tests/trim.test`` and ``tests/figures.test`` (synthetic pairs with
       drift, DC, a fifth-order product and known IMD2 at both IFs, in both
       orders; a missing, garbled or unturned run fails). Trim bench figures
       ``stay_*_uv``, ``stay_trimmed_*_uv`` and ``floor_*``.
   * - V7
     - The fit read each sample's load impedances from AC runs of internal
       nodes, which a tester cannot take.
     - medium
     - The load impedances over r and c come from AC runs of the same
       extracted core without mismatch at the sample's corner, which stand
       for the corner's block runs that the model holds. Every other input
       of the fit is an IF reading at a code loaded through the port.
     - ``tests/trim.test`` (the mismatch switch of the header turned off,
       a header without it refused). Trim bench figures ``r_range_*``,
       equal in every sample. Datasheet, Section 5.4.
   * - V8
     - The trim bench added wiring only at d_p, d_n, tail, out_p and out_n,
       while the extraction also puts 12.8 to 14 fF on each quad gate and
       about 45 fF on each pair gate.
     - medium
     - The trim bench lists mixer_core among its cells, so every sample
       simulates the extracted core with its own mismatch, and the hand
       wiring estimates left the bench. With the same seed, the extracted
       core reads 10.7 and 14.2 uV of IMD2 at the mid code without mismatch
       and 65.6 and 62.8 uV with it, and the kit's draw gives finger
       instances the spread of one device of their total width (design
       notes, 12.3).
     - Source column of the iip2 rows in the results table (extracted core
       with mismatch). ``tests/trim.test`` (no hand wiring in the deck).
   * - W3
     - Pairs at every reading would take 14 transients a sample, about 188
       CPU-minutes for the sign-off.
     - medium
     - Pairs at the mid, trimmed and 125 C readings only, each step a
       single run less the mid pair's half-sum: eleven transients a sample,
       thirteen where the second pass finds a new code, and two more for
       the floor check in sample 1. The 125 C pair is the one transient
       over the plan's ten, taken because a single run's 5 MHz bin carries
       the 54 uV half-sum. An extracted trim transient took 21 to 44 s of
       CPU in the sign-off run (design notes, 12.6).
     - ``.ci/run`` CPU figure of ``make test`` and the transient table of
       ``tcl/run_times.tcl``.
   * - X1
     - The trimmed figures came from one transient each, and read again as
       pairs at the same codes the 35 MHz figures fell by up to 12.7 dB,
       since the trimmed IMD2 of 1 to 5 uV lay inside a single run's drift.
     - high
     - Every trimmed figure is read from a 180 degree pair, with its
       half-sum printed, and a figure below twice the floor check's IMD2
       difference is marked as a floor reading (design notes, 12.5).
     - Trim bench figures ``iip2_*_dbm``, ``imd2_trimmed_*_uv``,
       ``stay_trimmed_*_uv`` and ``floor_*``. The (floor) marks of the
       results table and the datasheet, with ``tests/datasheet.test``.
   * - Z3
     - The budget priced an extracted trim transient at the schematic's
       cost, while the extraction costs about 1.35 to 1.46 times more.
     - high
     - One sample was timed on the extracted core before the sign-off ran
       it, and the trim bench stays on the extracted core: 21 to 44 s a
       transient, 70.6 CPU minutes for ``make test`` (design notes, 12.6).
     - ``.ci/run`` CPU figure of ``make test``.
