Design review
=============

The plan and the locked specification were reviewed before design work started, and a second set of cases
was raised later against the plan. Each finding below keeps its failing case, the fix that the plan or the
design now carries, and the test or run that covers it. A cover marked *not written yet* comes with the block
named in it, and its item stays on ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bitline load was taken from capacitor cards alone (about 0.31 fF a row against about 0.58 fF with the
       access drain junction). At tt with a 10 MOhm open the light load calibrated code 3, which lets the weak
       cell escape on a true 128-row column.
     - serious
     - The rcrt bench adds the missing rows as off access devices of the kit model with the extracted W, L, AD
       and PD, plus the wire capacitance of those rows.
     - The rcrt bench prints ``c_bitline_ff`` at every corner (110.6 to 119.2 fF, ``doc/detection.md``).
       ``tests/test_rcrt.py``::test_bitline_load_against_hand_estimate holds it within 25% of the junction-plus-wire estimate
       at tt, and ``tests/test_defects.py`` checks m = 56 and no mult on the load devices.
   * - R2
     - An N-curve at WL = BL = BLB = VDD gives the write-trip voltage, not a BL level. At fs_cold the BL write
       trip was 170 mV while the N-curve figure was 350 mV.
     - serious
     - write_margin is the highest BL level that flips the cell in a DC sweep of BL down from VDD. The N-curve
       figures are printed under their own names.
     - ``benches/ncurve.sp`` prints ``write_margin`` from the DC sweeps of both sides and the N-curve's
       ``wtv``, ``wti``, ``svnm`` and ``sinm`` beside it. ``tests/test_benches.py``:
       ``test_write_margin_against_slow_ramp`` (each side against a 1 us transient BL ramp at tt, within
       10 mV), ``test_sides_are_not_swapped`` (a 10 us ramp of each side at a mismatch seed where the sides
       differ by 6 mV, within 2 mV) and ``test_write_trip_voltage_is_no_bitline_level`` (at fs_cold).
   * - R3
     - Calibration drew its own mismatch samples. ``set rndseed`` did not repeat, while ``.option seed`` did.
       Over 40 seeds the bitline level at ss_cold spread by 0.10 V.
     - serious
     - Every mismatch deck that Buds writes sets ``.option seed``. The final calibration pass runs through
       ``signoff sim`` on the extracted netlist.
     - ``tests/test_montecarlo.py`` runs one butterfly sample twice (identical figures) and two seeds
       (different figures). ``make calibrate`` runs every candidate through ``signoff sim --samples 40`` and
       reads sign-off's samples 1 to 40 back from ``spec/values.csv``. Another set of samples fails the reading
       (``tests/test_runs.py``, ``tests/test_calibrate.py::test_sample_runs_of_another_draw_fail``).
   * - R4
     - A fixed 0.25 ns pulse overwrote minority ratio cells at sf_hot and tt (code 3) and at ff_hot (codes 1
       to 3). A 0.15 ns pulse could not reach a detecting level at ss_cold.
     - serious
     - The pulse width is a second setting, one tap of a fixed list, chosen per corner with the code. The rcrt
       bench reads back the ratio cells and prints ``ratio_upsets``.
     - The ratio_upsets row at every corner (0 bits at the chosen settings). The shmoo rejects every setting
       with an upset (``tests/test_calibrate.py``).
   * - R5
     - Stress time, read-out wait and write-to-stress wait were undefined. At ss_cold code 5 the weak cell held
       after a 1 ns stress and was undecided after 2 ns.
     - serious
     - The three times are design values chosen at the slowest corner, recorded in
       ``calibration/codes.toml``. A result between the 500 mV bars is undecided.
     - The stress sweep in ``doc/detection.md``, the weak_detected and good_held rows, and undecided cells in
       ``tests/test_rcrt.py`` (``test_outcome_against_the_bars``, ``test_undecided_weak_cut``) and ``tests/test_calibrate.py``.
   * - R6
     - At fs_cold a 1 ns write of 1 brought Q of the weak cell only to 0.38 V, so every code including 0
       "flipped" it.
     - serious
     - Each run writes 0 then 1 with a long write and waits. The bench prints ``pre_stress``. A sound cell
       under 500 mV is an error, and a weak cell under 500 mV is reported as caught by the write.
     - The bench's pre_stress at every corner (1030 to 1278 mV for the weak cell over the whole shmoo).
       ``tests/test_rcrt.py``::test_weak_cut_caught_by_the_write_prints_a_failing_flip and
       ``test_sound_cut_not_written_fails``, and a caught cell in ``tests/test_calibrate.py``.
   * - R7
     - At ss_cold with a short write the weak cell gave flip, flip, hold, hold, flip, flip, flip over codes 2 to
       8, so bisection reported code 6 where a sweep gave 2.
     - serious
     - Calibration sweeps every code at every width. A corner whose results are not monotone goes on the miss
       list.
     - ``tests/test_calibrate.py``: results not monotone in the tap go on the miss list. The shmoo runs every
       code at every tap (``make shmoo``).
   * - R8
     - With every row, corner and 40 samples a candidate cost about 210 s, and a generation of differential
       evolution about 5 hours.
     - serious
     - The objective is the five cell rows at five corners, one ngspice process per corner, with a mismatch
       guard band. The search stops at a fixed evaluation count.
     - ``buds/search.py`` stops at a fixed count of evaluations (``SEARCH_EVALUATIONS``, 300) and logs every
       one to ``build/search/evaluations.csv``. 25 decks a candidate (three cell benches and two contrast
       decks at five corners), with the models read by ``.include``, so 300 evaluations took 33 minutes with
       five runs at once. ``doc/search.md`` compares the winner's figures with sign-off's.
       ``tests/test_search.py`` covers the count, the seed and failed candidates.
   * - m1
     - Running both cells under test in each rcrt call made 420 transients.
     - minor
     - The bench runs the weak cell without a seed and the sound cell with one.
     - ``tests/test_rcrt.py``::test_seed_chooses_the_cut. Sign-off makes 210 rcrt runs.
   * - m2
     - The DC run count was given as 300.
     - minor
     - About 260 runs at about 3 s with mismatch models.
     - CI run time of ``signoff run`` (see ``doc/bitcell.md`` for the runs made so far).
   * - m3
     - Read current is lowest at ss, 1.08 V, 125 C (26.6 uA against 29.3 uA at ss_cold), which is no
       sign-off corner.
     - minor
     - ss at 125 C joins the crossings run.
     - Crossings run. Not run yet.
   * - m4
     - ``.op`` ignores ``.ic``. At ss_cold ``.ic`` left the cell metastable (iread 77 pA).
     - minor
     - DC benches set the state with ``.nodeset`` and check it was reached.
     - The butterfly bench forces q or qb with a source and needs no state. The ncurve, iread and leakage
       benches set each side's state with ``.nodeset`` and exit with an error when it was not reached:
       ``test_wrong_start_state_is_an_error`` in ``tests/test_benches.py``, both sides of each bench.
   * - m5
     - A pull-down narrower than 0.42 um has no model, so ngspice stops. That is a crash and not a catch.
     - minor
     - The undersized pull-down fault keeps W and lengthens L. It lands once read_snm passes at every corner.
     - ``weak_pulldown`` fault entry in ``signoff/sram6t.toml``. Its patch lengthens the pull-down to 0.80 um
       at 0.60 um width, and ``signoff run`` catches it by spec:read_snm (81.16 mV at sf_hot, commit f6f7d99).
   * - m6
     - The rcrt command could read a stale netlist from ``build/extracted``.
     - minor
     - It takes the extracted netlist that signoff hands it.
     - ``buds/rcrt.py`` reads ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER`` only.
   * - m7
     - The cell's Q can sit on either diffusion terminal of the pull-up.
     - minor
     - Defect insertion accepts either terminal, with VDD on the other.
     - ``tests/test_defects.py``: Q on the drain and on the source, none, two, and a standalone bitcell that
       would match while the column's cell does not (must fail).
   * - m8
     - A corner with no recorded setting could fall back to a default.
     - minor
     - The bench fails. Crossings use the setting of the corner with the same process.
     - ``tests/test_rcrt.py``::test_corner_absent_from_the_file_fails and ``test_missing_codes_file_fails``.
   * - m9
     - The ratio wordline edges kick the bitlines (-59 mV at ff_hot).
     - minor
     - Bitline levels are sampled after the ratio wordlines have fallen.
     - The bench exits non-zero when an RWL is above 10% of VDD at the sample
       (``tests/test_rcrt.py``::test_ratio_wordline_still_high_fails).
   * - m10
     - The R and C keys of a corner swap only the kit's passive models, and Magic's extraction is nominal.
     - minor
     - None in the flow. The junction part of the bitline load follows the corner through the device models,
       the wire part does not.
     - ``c_bitline_ff`` printed at every corner by the rcrt bench (``doc/detection.md``).

The reviewers also worked cases that held: the cell area closes under periphery rules (covered by the
cell_area row), CI fits its budget, hold and read SNM are lowest at the corners chosen (covered by the
crossings run, not run yet), and the memory per run is small.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Write margin, read current and good_held are taken on one side only. A mismatch sample with a weak AX2
       and a strong PU2 flips from BL at 230 mV but would flip from BLB only at 170 mV, and a weak AX2/PD2 read
       path is never seen.
     - serious
     - The butterfly bench reports the worse of its two lobes. The ncurve and iread benches must sweep both
       sides in every run and print the lower figure, and each sound rcrt sample must run with the code and
       with its inverse and print the lower hold.
     - The case holds. Over the 40 samples at tt the two read lobes of one cell differ by up to 59 mV and the hold
       lobes by up to 42 mV (``signoff sim signoff/sram6t.toml butterfly --schematic``, commit f6f7d99).
       Butterfly: ``tests/test_snm.py`` (unequal lobes in both orders) and the hold_snm_mc and read_snm_mc rows.
       The ncurve and iread benches measure both sides of one sample in one run (``alterparam`` and
       ``reset`` keep the sample) and print the worse: ``test_figure_is_the_worse_side_in_both_orders`` in
       ``tests/test_benches.py`` and the write_margin_mc and read_current_mc rows. good_held is held on
       the rcrt bench's sound samples, both passes, and passes at every corner.
   * - S2
     - The pulse widths are ideal sources, equal at every corner, while the one-shot that makes them will
       vary with the corner. A 400 ps tap at ff_hot that delivers 280 ps leaves the bitline about 0.2 V high,
       one to two code steps, and the weak cell escapes.
     - serious
     - Each tap must be calibrated and signed off at the width that the one-shot delivers at that corner
       (simulated per corner), or the pulse must be an external one with a stated tolerance tested at both
       ends.
     - The case holds for the plan, which had no one-shot then. The shmoo and sign-off run every tap through
       the drawn one-shot at every corner, and the bench prints t_pulse_ps on RWL0 (``doc/detection.md``).

Review of the RCRT periphery change
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The cell under test is always written to Q = 1, so with the inverse code the low bitline faces QB = 0
       and nothing is stressed. At tt with inverse codes 3, 2 and 1 a sound cell and a cell with the open in
       its QB-side pull-up both held 1.2 V, so QB-side mismatch was never judged.
     - serious
     - The inverse pass writes the cell 1 then 0 and takes its figure and the pre-stress check in the
       inverted sense.
     - ``tests/test_rcrt.py``::test_inverse_pass_stresses_the_qb_side (the open in the QB-side pull-up at tt, code 4, tap 3:
       the inverse pass flips the cell and the code pass does not) and
       ``test_sound_hold_is_the_lower_pass_in_both_orders``.
   * - P2
     - With the first sizing at ss_cold the weak cell reached the 500 mV bar at about 300 ps of pulse (BL
       0.358 V), where one sound sample of seeds 1 to 40 flipped at BL 0.345 V. No tap or code could pass
       weak_detected and good_held together.
     - serious
     - The search holds a detection contrast of at least 60 mV at every corner: the highest held BL level at
       which a weak cell flips, less that of a sound cell and its mismatch guard band.
     - ``buds/contrast.py`` and the search's contrast per corner in ``doc/search.md``. The case holds with
       a held bitline: the first sizing flips at 0.40 V weak against 0.34 V sound at ss_cold, 10 mV of
       contrast after the 50 mV guard band. The chosen sizing has 60 mV there and 140 to 260 mV at the
       other corners. ``tests/test_contrast.py`` compares the flip levels with the DC write trip and with
       single-copy transients at tt. weak_detected and good_held pass at every corner on extraction.
   * - P3
     - One full rcrt sequence took 12.7 s of CPU, so 200 sound samples would take 45 to 56 minutes of CI on
       2 cores.
     - serious
     - Sound samples run in a short form (states by ``.ic``, both passes in one process). CI time is
       measured when the bench lands, before the 200 samples are switched on.
     - One sound sample takes 8.4 CPU seconds on average (``doc/detection.md``), and the CI time is in the
       README.
   * - P4
     - Reading back the ratio cells before the stress needs the bitlines precharged or driven, which replaces
       the ratio levels, so weak_detected fails at every corner and good_held passes without meaning.
     - serious
     - ratio_upsets is probed on the ratio cells' internal nodes after the pulse and after the stress.
     - The ratio_upsets row and the bench's bitline figures before the cell's wordline rises.
       ``tests/test_rcrt.py::test_ratio_upsets_after_the_pulse_and_after_the_stress``.
   * - p1
     - Calibration was given as fewer runs than it needs.
     - minor
     - About 1,160 runs with both passes in one process, about 4 CPU-hours, outside CI.
     - The run times in ``doc/calibration.md``: 360 shmoo runs and 1,107 sample runs (27 settings), about
       12,000 CPU seconds in all, and the fresh draw beside them.
   * - p2
     - A setting's verdict changes with the seed set (at ss_cold one flip in seeds 1 to 20, none in 21 to 40).
     - minor
     - Calibration draws exactly sign-off's samples (as R3).
     - The shmoo and the sample runs go through ``signoff sim``, and good_held judges sign-off's own samples.
       The fresh draw in ``doc/calibration.md`` shows how far another seed set moves the verdict.
   * - p3
     - Calibration needs nominal runs of both the weak and the sound cell.
     - minor
     - The cell under test is chosen by an explicit parameter.
     - The parameter ``sound`` of the rcrt bench (``tests/test_rcrt.py::test_seed_chooses_the_cut``).

Cases that held: ``m = 56`` on the kit's nfet_01v8_lvt multiplies its capacitance while ``mult = 56`` does
not (to be caught by the bitline load test of R1), the leakage of the load devices is harmless, the ideal-pulse
widths agree with a low-Vt one-shot's tracking, and one-shot start-up and tap changes cannot glitch.

Review of the column blocks
---------------------------

The detailed design of the ratio group, the array, the RCRT column and the pattern bench was reviewed before the
blocks were signed off, with schematic-level runs of the committed sizing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The ratio wordline OR gate was a NOR2 and an inverter. The pulse passed two stages with a slow series
       pull-up, so a 200 ps pulse came out at 334 ps at tt and 413 ps at ss_cold, and a 100 ps pulse never
       reached half the supply at ss_cold (peak 0.49 V). The eight gates of one column spread by 18 ps (one
       sigma) at ss_cold.
     - serious
     - The driver is one NAND2 of the inverted inputs (cell ``rwl_driver``), RWL = RWLIN or PULSE, with the
       pulse arriving active low on PULSEB and its pull-down next to the output. A small inverter makes the
       inverted RWLIN, which is not timing critical. The column's port is PULSEB.
     - ``tests/test_rwl_driver.py``: a 200 ps pulse comes out within 50 ps at tt, ss_cold and ff_hot (193, 181
       and 197 ps), and a 100 ps pulse crosses half the supply at ss_cold (53 ps).
       ``tests/test_oneshot.py::test_rwl_width_in_the_column_follows_the_bench``: the RWL0 pulse of the column with
       its one-shot is within 8% of the pulse bench's PULSEB width at tt.
   * - B2
     - The 1.0/0.35 precharge pair takes 9.6 ns at ss_cold to bring a 130 fF bitline from 0 V to within 10 mV
       of VDD, and there is no equalizer, so a short precharge leaves the two bitlines apart by more than a
       code step.
     - serious
     - The pair is kept at 1.0/0.35, because a wider pair leaks more into the floating bitlines (b1). The
       precharge time is a design value of at least 13 ns at ss_cold, and the rcrt bench checks that both
       bitlines are within 10 mV of VDD when PREB rises (the plan's figure).
     - The precharge time is 15 ns. ``tests/test_rcrt.py::test_precharge_check_of_both_levels`` (9.9 and
       10.1 mV on either side) and ``test_garbled_codes_file_fails`` (12.99 ns).
   * - B3
     - A sign test with no threshold judged a cell whose access devices never turn on by microvolts of solver
       noise. At ff_hot such a cell read 1 correctly in the all-1 pattern (+0.115 mV), so it failed only one
       of four reads, and at tt its differentials were exactly zero.
     - serious
     - A read counts only at 50 mV or more in the sense of the written bit (``SENSE_V`` in
       ``buds/pattern.py``).
     - ``tests/test_pattern.py``: ``test_sense_threshold`` (49.9 and 50.1 mV) and
       ``test_dead_cell_fails_every_pattern`` (one cell with the reviewer's differentials fails all four
       patterns). The pattern row at every corner.
   * - b1
     - The off precharge pfet leaks 614 nA into a bitline held at 0.3 V at ff_hot, 4.7 mV/ns on 130 fF, and
       a 4 um pair would leak 1.66 uA.
     - minor
     - The pair stays narrow. The leakage is part of the drawn column, so calibration sees it.
     - The rcrt bench prints bl_end and blb_end, and the stress sweep in ``doc/detection.md`` gives the rise
       at ff_hot (12 to 26 mV in the chosen 5 ns).
   * - b2
     - rcrt_column brings the pulse input out as a port, so a bench could drive the test pulse from a source.
     - minor
     - The port gives way to TRIG, T0 and T1 once the one-shot is placed inside. No detection figure is taken
       with the pulse driven by a source.
     - ``tests/test_blocks.py``: rcrt_column's ports are TRIG, T0 and T1 with no pulse port, in its schematic,
       its layout and ``signoff/sram6t.toml``. The rcrt bench takes its pulse from them.

Cases that held: the NOR gate's widening tracked the cell's read current over the corners, input edges of 30 to
100 ps change the width by 16 ps or less, the netlists repeat their instances and carry no ideal element, a 1.5 ns
read wordline disturbs no cell at sf_hot or fs_cold, a cell with Q tied to VDD is caught by the pattern test, and
the pattern bench takes 13 to 14 s of CPU and 223 MB a corner at schematic level.

Review of the one-shot
----------------------

The one-shot's first design was reviewed before it was drawn, by a reviewer who was given the request, the plan and
the circuit. It had a chain of twelve skewed inverters with taps at stages 5, 7, 9 and 11, a two-level
transmission-gate multiplexer, a NAND2 pulse former and a two-inverter driver, and its widths on the column at tt
were 310, 381, 464 and 526 ps on RWL0. The reviewer ran schematic-level cases of that circuit on the column with the
bitlines loaded to 128 rows. Two changes came of it. The taps are now four alike inverters after a two-stage chain,
whose steps are set by nMOS capacitors, and both senses of each select come from local inverters. The cell's port is
PULSEB, active low, because the column's drivers take the pulse active low (B1). O4 was found after the layout was
extracted. The widths and levels quoted under the fixes of O1 to O3 and o1 to o2 are for the drawn circuit on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Counting PULSEB's crossings of half the running supply over the whole run failed a working one-shot. While
       the supply ramps no device conducts, so every node sits near a fixed share of VDD, and PULSEB first rises
       above V(VDD)/2 at 0.41 V of supply at tt and 0.64 V at ss_cold on a 1 us ramp. The count came out at 9 or
       10 crossings for four good pulses, depending on the corner and on the load.
     - serious
     - ``buds/pulse.py`` counts crossings of half the corner's supply, a fixed level. PULSEB starts at 0 with the
       supply, so its first rise is the output coming up and not the end of a pulse. If that rise comes only
       after the supply is within 1% of its value, PULSEB sat low at a working supply, and the power-up counts as
       a pulse. The bench ramps the supply in 100 ns.
     - ``tests/test_pulse.py``: no pulse, one, two, five, a glitch 5 mV short of and 5 mV past half supply, a
       late power-up rise just before and just after the supply is up, a run that starts high and an open pulse.
       ``tests/test_oneshot.py::test_supply_ramp_at_ss_cold``: a 1 ns ramp gives a power-up pulse, a 10 ns ramp
       none. The pulse_count row at every corner on extraction.
   * - O2
     - The tap steps were as large as a code step, so taps and codes landed on the same bitline levels (code 4 tap
       1 at 0.620 V and code 5 tap 0 at 0.624 V at tt). Near the weak-cell flip level the largest gap between
       settings was 76 mV at tt, 90 mV at ff_hot and 96 mV at sf_hot, wider than the 60 mV detection contrast.
     - serious
     - The taps step by 2.3 to 11.1% of the width over the corners on extraction instead of 22%. With code
       steps of 120 to 170 mV at the middle codes, steps of about 7% put the settings most evenly between the
       codes. A span of 0.15 V each side of
       the flip level at code 4, as the one-shot issue asked, needs steps of about 18%, which bring the taps onto
       the levels of neighbouring codes, so the taps now span about 0.12 V at code 4 (0.654 to 0.534 V at tt). The largest gaps are 50 mV at tt,
       40 at ss_cold, 57 at ff_hot, 45 at sf_hot and 38 at fs_cold.
     - The tap_ratio row (neighbouring taps within 1.12 at every corner on extraction). The ladder run
       ``python3 -m buds.oneshot``, whose figures are in ``doc/oneshot.md``, with ``largest_gap`` tested in
       ``tests/test_oneshot.py``.
   * - O3
     - The chain's mismatch spreads the bitline level, and no margin covers it. At ss_cold, code 4, tap 3, 40
       seeds on the column gave RWL0 807 ps with a sigma of 23.8 ps and BL 0.360 V with a sigma of 22.1 mV, of
       which 16.4 mV follows the width. The sound samples of good_held carry this spread and the weak cell does
       not.
     - serious
     - Not fixed in the circuit. The drawn one-shot spreads by 3.3% (sigma/mean of tap 3) at ss_cold on
       extraction, and neighbouring taps swap in some of the 40 samples (least step -55.7 ps), from
       ``signoff run signoff/sram6t.toml`` at commit 98be6e8 (the pulse_spread row and its samples' post logs). The reviewer's
       fourfold scaling of every device of the first design gave 1.4%, at four times the area. The spread must
       enter the margin of the calibration, which runs the sound samples with the whole column's mismatch.
     - The pulse_spread stretch row (sigma/mean of the tap 3 width over 40 samples at ss_cold, aim 3%). The
       rcrt bench's sound samples, which carry the column's mismatch, held at every corner.
   * - o1
     - The skewed chain recovered slowly after TRIG fell, 3.0 to 5.9 ns, so a rising edge 2 to 4 ns after a
       falling one gave no pulse or a short one at ss_cold.
     - minor
     - The new chain has two stages and the tap inverters pull up with 1.26 um, so the selected tap is back
       within 3 ns at ss_cold on the schematic. The bench gives TRIG 10 ns low (o3).
     - ``tests/test_oneshot.py``: at ss_cold on the schematic a second edge after 5 ns low gives the full width
       within 1%, and one after 1 ns low gives no full pulse.
   * - o2
     - The pulse bench loads PULSEB with the drivers' input devices only, and measures PULSEB. The RWL pulse
       that the ratio cells see differs from it by up to 50 ps at fs_cold, so the bench's width and the rcrt
       bench's t_pulse_ps would disagree for one setting.
     - minor
     - The bench stays as the issue gives it. ``doc/oneshot.md`` gives the RWL widths next to the bench's.
     - ``tests/test_oneshot.py::test_rwl_width_in_the_column_follows_the_bench`` (taps 0 and 3 at tt within 8%).
       The rcrt bench prints t_pulse_ps on RWL0.
   * - o3
     - Found on extraction, not by the reviewer. At ss_cold and tap 3, RWL0's pulse after 5 ns of TRIG low was
       2.3% short.
     - minor
     - ``doc/oneshot.md`` gives 10 ns of TRIG low, which gives the full width.
     - ``tests/test_oneshot.py::test_retrigger_on_the_extracted_column``.
   * - O4
     - Found on the first layout, not by the reviewer. Extraction made every pulse longer than on the schematic,
       by 34% at tt (tap 0 480 against 358 ps) and by 51% at ss_cold, whose corner also takes the high wire
       capacitance. The wire on each net is 3 to 6 fF, as much as the gates on it. The two-level multiplexer
       alone took 169 ps at tt, and its first half carried 5.5 fF of wire against 3.5 fF on the second, so tap 2
       came out 15 ps shorter than tap 1 at ss_cold and tap_order failed. With the tap capacitors raised to mend
       the order, the pulses ran to 900 to 1050 ps at ss_cold, a code step there moved the bitline by 200 mV, and
       the largest gap near the flip level on the column with the extracted one-shot was 157 mV at ss_cold and
       137 mV at sf_hot.
     - serious
     - Partly fixed. The tap capacitors were set again on the extracted cell (1.3, 5.4 and 7.7 um), which
       restores the order with steps of 22 to 42 ps and ratios up to 1.111. The widths stay long (479 to 587 ps
       at tt and 917 to 1054 ps at ss_cold), and the largest gaps near the flip level are 64, 157, 70, 137 and
       88 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, at commit 98be6e8. A probe on the extracted netlist
       with one transmission gate a tap and decoded enables took about 110 ps off the tt width, but that layout
       did not close (its met2 lines did not fit in the multiplexer rows at any width up to 12.23 um). Larger
       chain devices shortened the pulses by 9% but pushed the ratio at ff_hot to 1.139. Open for the
       calibration, which must live with these gaps or take the single-level multiplexer.
     - The pulse rows at every corner on extraction. The ladder run on the extracted one-shot,
       ``python3 -m buds.oneshot --oneshot build/signoff/sram6t/netlists/oneshot.spice``, in ``doc/oneshot.md``.

Cases that held: codes 2 to 6 upset no ratio cell at any tap and corner, and none of 80 seeded runs at tt and
ss_cold upset one. Width times read current stayed within 0.87 to 1.07 of tt. There was no pulse on a falling edge
or on a tap change with TRIG low, a 0.5 ns low glitch on TRIG while it is high gave no second pulse, and the width
did not depend on TRIG staying high for 3 to 6 ns.


Review of the detection plan
----------------------------

The detection part of the plan was revised after the one-shot landed: the pick goes by guards within a code, and
t_stress is a swept design value. Its cases were reasoned from the plan's own figures, and no simulation was
run for them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A corner without a holding setting, or a weak cell that fails its write, leaves runs without a figure, and
       ``signoff run`` then voids weak_detected, ratio_upsets and good_held at every corner.
     - serious
     - Every run prints every figure. A miss is recorded in ``calibration/codes.toml`` with its nearest setting
       and the bench runs it. A weak cell caught by the write prints a failing ``weak_flip``. Only a corner
       missing from the file is an error.
     - ``tests/test_rcrt.py``: ``test_one_corner_missing_keeps_the_others`` (``signoff sim`` at tt and fs_cold
       with fs_cold recorded as a miss: both corners keep their weak_detected and ratio_upsets figures),
       ``test_miss_entry_runs_its_nearest_setting`` and
       ``test_weak_cut_caught_by_the_write_prints_a_failing_flip``.
   * - D2
     - At ff_hot the off precharge pair leaks into the floating bitlines, so the level from which the weak cell
       regenerates rises during the stress. A 50 ns stress would detect at no tap of code 4.
     - serious
     - The bench prints bl_end and blb_end. t_stress was swept at ss_cold and ff_hot, and the shortest that
       decides the weak cell at ss_cold, 5 ns, was taken.
     - The sweep in ``doc/detection.md``: at ff_hot code 4 tap 3 flips at 5 and 10 ns and holds at 20 and
       50 ns, and BL rises by 12 to 26 mV in 5 ns where the weak cell holds. The precharge pair was kept.
   * - d1
     - The calibration budget was about half of what the runs need.
     - minor
     - The budget says 7 to 8 CPU-hours.
     - The nominal shmoo took 3,463 CPU seconds and the 40-sample runs 8,535 (``doc/calibration.md``).
   * - d2
     - ``reset`` after ``alterparam`` may read the kit models again, so the short form pays the start-up twice.
     - minor
     - The cost of one sample is measured before the bench lands.
     - 8.4 CPU seconds a sample over the 200 sign-off samples (``doc/detection.md``).
   * - d3
     - The 200 sound samples run in every ``signoff run`` from the day the bench exists.
     - minor
     - Their cost must fit CI at once.
     - The CI time in the README.
   * - d4
     - The hand estimate of the chosen setting must use the weak cell's flip level at the chosen code.
     - minor
     - The estimate takes the flip level from the end-of-stress levels of the shmoo at that code.
     - ``tests/test_rcrt.py::test_nominal_setting_at_tt_against_hand``.
   * - d5
     - A match on bare Q and QB can find the standalone bitcell's pull-up in the netlist that sign-off hands
       over.
     - minor
     - Defect insertion matches the cell's own flattened nets inside rcrt_column only.
     - ``tests/test_defects.py`` with the decoy netlist (``bitcell_decoy``). The netlist that ``signoff sim``
       hands the bench holds only rcrt_column today, so the case is covered by the test alone.


Review of the rcrt bench
------------------------

Before the bench was built, one reviewer who had no part in it was given the requirements and the plan, and worked
cases with schematic-level simulations of trial sizes of its own (``/tmp`` decks, not kept).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A trial short form of 232 devices took 21.8 s of CPU a sample at tt (24.1 s at ff_hot), so 200 samples,
       the 10 full runs and the other benches would come to about 48 minutes on two cores.
     - serious
     - The sample's cost was measured on the extracted column before the bench was switched on: the short form
       is 31 ns a pass with the step capped at 100 ps, and one sample takes 8.4 CPU seconds.
     - ``doc/detection.md`` (run time) and the CI time in the README.
   * - V2
     - The off precharge pair leaks 607 nA at 0.3 V at ff_hot, about 5 mV/ns on 100 fF, so BL rises by 50 to
       250 mV over stresses of 10 to 50 ns, past the plan's 30 mV.
     - serious
     - Not redrawn. The 5 ns stress keeps the rise at 12 to 26 mV on the extracted column where the weak cell
       holds.
     - The stress sweep in ``doc/detection.md`` and bl_end at every corner.
   * - V3
     - ``alterparam`` and ``reset`` keep a mismatch sample only when its seed is ``.option seed``. With
       ``setseed`` or ``set rndseed`` each pass draws a new sample, and a test of one sample run twice still
       passes.
     - serious
     - The bench includes signoff's header, which sets ``.option seed``.
     - ``tests/test_rcrt.py::test_mismatch_sample_is_kept_across_reset`` (a copy of the deck whose second pass
       repeats the first gives equal figures, and another seed a different BL level).
   * - V4
     - The taps at ss_cold step by less than the 6 to 11% stated (917 to 1054 ps over three steps).
     - minor
     - The widths of each corner are tabulated with the settings.
     - ``doc/detection.md``: 915, 968, 991 and 1054 ps at ss_cold, a 2.4% step from tap 1 to tap 2 against a
       3.3% sigma. ss_cold's chosen tap has no weak-side guard.
   * - V5
     - Counting a "none" guard as held makes tap 0 win with no weak-side margin.
     - minor
     - "none" counts as not held. The pick ranks by the number of guards held, then the lower code, then the
       shorter tap.
     - ``tests/test_calibrate.py`` (candidates only at tap 0 and only at tap 3, two guards against a lower
       code with one).
   * - V6
     - One code can give four candidates, so the 40-sample runs may be two to four times the budget.
     - minor
     - Every candidate runs with its 40 samples: 27 settings over the five corners (2 at ss_cold, 8 at
       ff_hot), 1,107 runs and 8,535 CPU seconds, 26 minutes on six cores, outside CI.
     - The run time in ``doc/calibration.md``.
   * - V7
     - The nominal sound cell held at every width at code 4 in the plan's probe, while 2 of 20 seeds flipped
       at ss_cold, so the nominal stand-in says least at code 4.
     - minor
     - The calibration runs every candidate with the 40 sign-off samples, so the code 4 settings no longer
       rest on the nominal sound cell.
     - ``calibration/report.md``: every code 4 candidate held its 40 samples, and six code 5 and code 6
       candidates that held nominally did not. good_held at every corner in sign-off.

Cases that held: the 1.0/0.35 precharge pair charges 130 fF within 10 mV in 9.2 ns at ss_cold, ``m = 56`` on the
kit's nfet scales its current 56 times, the load devices leak 17 nA at ff_hot, a weak cell keeps Q within 5 mV of
VDD through the open at every corner, and ``.ic`` values set by a parameter switch correctly between the passes.


Weak cells under mismatch
-------------------------

The first calibration judged the weak side by one nominal run. A probe run of its settings with the weak cell under
mismatch found the gap that the table below keeps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At the settings of commit 93ac0eb, 13 of sign-off's 40 weak samples escaped at ss_cold (code 4, tap 2,
       weak_flip -465 to 442 mV) and 7 of 40 at fs_cold (code 5, tap 0), and 11 and 4 of 40 with signoff sim
       ``--seed 7101``, while the nominal weak cell flipped at every corner. These are the two corners whose
       shorter guard was missed or did not exist.
     - serious
     - The locked row weak_detected_mc holds the weak side over 40 samples at every corner. The calibration runs
       the 40 weak samples beside the 40 sound samples at every candidate and at every neighbouring tap that a
       margin needs, counts escapes and overkill, and picks by the margins in taps on both sides.
     - weak_detected_mc in every ``signoff run`` (200 weak samples), and ``signoff/pending`` with the escapes per
       corner while it fails. The escape and overkill counts and both margins of every setting run are in
       ``calibration/report.md`` and ``doc/calibration.md``.
   * - M2
     - The first calibration's fresh draw reported ss_cold sample 10023 and fs_cold sample 10098 as caught by the
       write (pre_stress -1080 mV) in the weak short form, which then set both nodes of its weak cell by
       ``.nodeset`` only. Their operating point fell back on gmin stepping and settled with Q low, so two written
       cells read as failed writes.
     - serious
     - The weak short form holds the cell's QB low with ``.ic`` and only guides Q high with ``.nodeset``, so the
       operating point keeps the written state and still holds the drop across the open.
     - ``tests/test_rcrt.py::test_weak_short_form_starts_its_sample_written`` (ss_cold sample 10023 written), and
       the calibration's fresh draw and form check (``calibration/report.md``).
   * - M3
     - A weak sample caught by the write in the form check escapes at every setting of its corner, which takes
       every margin to 0 and can move the pick. A planted catch at tt moved the pick from code 5 tap 2 to tap 1,
       and its edge, tap 0, had not been form-checked, so sign-off's weak samples there rested on an unchecked
       form.
     - minor
     - The form check runs again at a moved pick's setting and edge, leaving out the settings checked already,
       until every corner's pick has been checked (at most one round for each setting of the grid), and the
       report says where the pick moved and whether its setting and edge were checked.
     - ``tests/test_calibrate.py``: ``test_caught_in_the_form_check_is_an_escape_everywhere`` (the pick moves to
       tap 1 and tap 0 is checked), ``test_moved_pick_without_its_form_check_stops`` and
       ``test_form_check_commands``; ``tests/test_report.py::test_report_of_a_moved_pick``.

Review of the coverage and tile plan
------------------------------------

One reviewer was given the requirements and the plan with its Calibration, Coverage over mismatch and Test tile
sections, and worked its cases by reading and arithmetic, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A miss's setting taken by the fewest escapes plus overkill would pick fs_cold code 5 tap 2 (one sound
       sample lost, seed 4) over neighbours with two escapes each, and good_held, met since commit 18ca798,
       would fail in CI. With one escape the sums tie and no rule decided.
     - serious
     - A miss's setting is chosen among the settings with no overkill, no upset and no error, by the fewest
       escapes, then by the margins. Only where none is free of overkill does the fewest overkill decide, and the
       miss list then says that good_held will fail. A final tie goes to the tap nearer the middle of its run.
     - ``tests/test_pick.py``: ``test_miss_never_trades_overkill_for_escapes`` (0 escapes and 1 overkill against 2
       escapes and 0 overkill, in both orders, and with equal sums), ``test_miss_with_fewest_escapes``,
       ``test_miss_where_every_setting_has_overkill``, ``test_two_taps_tied_on_both_margins_take_the_middle`` and
       ``test_two_taps_tied_exactly_take_the_longer``.
   * - C2
     - 200 weak samples in the full sequence at 11 to 14 CPU s would add 18 to 23 minutes on 2 cores to CI, and
       the tile's pattern and rcrt runs would take it to 55 to 70 minutes.
     - serious
     - CI is measured on a clean clone when the weak samples land and before the tile is drawn. The weak
       samples run in a short form whose state and outcome were compared with the full sequence (F1 to F3
       below). The tile's near and far rcrt runs stay outside CI.
     - The README's CI time on 2 cores and the spec check's CPU seconds before and after the weak samples. The
       tile items: *not written yet*, with ``buds:tile16x16``.
   * - C3
     - With sign-off's default extraction every net is one node, so the tile's near and far runs would agree by
       construction. The shared VSS rail of two ratio rows drops 3 to 7 mV at the far column by hand, and a met2
       strap 10 to 43 mV, against a weak-side gap of 7 mV.
     - serious
     - The tile's near and far runs use an extraction with wire resistance, the drop is worked by hand, the ratio
       rows are strapped from both sides, and the far column's rail resistance goes into the slice.
     - *not written yet*, with ``buds:tile16x16``.
   * - C4
     - The bitline load assumed 16 drawn cells, and a tile column has 24, so a tile column would carry 136 rows,
       6.6% too much, and end about 44 mV higher at tt code 4 tap 2.
     - serious
     - The bench counts the drawn cells on the bitline from the extracted netlist and prints the count beside
       c_bitline_ff.
     - *not written yet*, with ``buds:tile16x16``. ``buds/defects.py`` still takes 16 drawn rows.
   * - C5
     - The drawn tile has no weak cell, so a Verilog model whose test never flips a cell, or whose code
       comparison is reversed, would agree with ngspice on every cell.
     - serious
     - The model takes a list of weak cells, and its check inserts the open into the same cells of the extracted
       tile and runs a setting that flips them and one that does not.
     - *not written yet*, with ``buds:verilog``.
   * - c1
     - A weak sample that fails its write would count as nothing at a setting.
     - minor
     - It counts as an escape at every setting of its corner and is reported as caught by the write, with its
       pre_stress.
     - ``tests/test_pick.py``: ``test_weak_sample_caught_by_the_write_at_the_bar`` and
       ``test_sample_caught_in_the_full_form_escapes_at_every_setting``.
   * - c2
     - The calibration budget was stale.
     - minor
     - The run time of the calibration with the weak samples is measured and written down.
     - ``doc/calibration.md`` (run time).
   * - c3
     - code_too_low and ratio_overwritten patch the generated codes file, so a new calibration can leave them
       without a place to apply or with a setting that no longer fails.
     - minor
     - The calibration writes both patches from the new codes file and stops where the shmoo shows that a
       patched setting would not fail its row.
     - ``tests/test_report.py``: ``test_committed_fault_patches_are_generated``,
       ``test_fault_check_stops_where_the_lower_code_flips`` and
       ``test_fault_check_stops_where_the_ratio_cells_hold``, and both faults in every ``signoff run``.
   * - c4
     - A 16-cell ratio group changes the tile's ratio wordlines from 8 to 16.
     - minor
     - It is one of the allowed attempts at a wider window, and the tile is drawn to match if it is chosen.
     - *not written yet*, with the design change of the next issue.

Cases that held: the new pick keeps the landed settings at tt, sf_hot and ff_hot with a tap of margin on each side,
weak_detected_mc reaches the bench's parameter sound = 0, and the ratio wordline's RC across the tile is about 1 ps.

Review of the weak sample forms
-------------------------------

The 200 weak samples of weak_detected_mc could not fit the CI budget in the full sequence, so a weak short form,
a trimmed sound short form and saving only the measured vectors were proposed. Before they were built, one
reviewer who had no part in them was given the requirements, the plan and the proposal, and ran copies of the
built decks of one ss_cold run with ngspice (``/tmp`` decks, not kept).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - After the full write and the 60 ns settle the weak cell's Q was 1.037 V at the stress at ss_cold,
       because the open's time constant (about 33 ns) had run only about 2.5 times, while the proposed short
       form set Q to VDD. Near the weak-side edge the outcome changed: at ss_cold sample 1, code 4 tap 1, with
       63.6 fF of wire, the full form detected (510 mV) and the short form let the cell escape (332 mV).
     - serious
     - settle_ns is 250 ns, which brings Q within 0.3 mV of its level through the open at every corner, and
       the weak short form holds its cell's QB low with ``.ic`` and guides Q high with ``.nodeset``, so that its
       operating point holds the drop across the open (M2). Every form ends with the same probe, hand-over, pulse, stress and read.
     - ``doc/detection.md`` (Settle, Forms compared): at the setting of commit 93ac0eb and the weak-side edge of
       every corner, 40 samples each, pre_stress within 0.23 mV and the bitline figures within 1.0 mV, with no
       outcome changed. The calibration's form check at every calibration (``calibration/report.md``); at commit
       234cd82, at the chosen setting and the weak-side edge of every corner, pre_stress within 0.30 mV, the
       bitline figures within 0.96 mV, no outcome changed and no sample caught by the write.
   * - F2
     - The short form takes the write out of every weak sample in sign-off. A weak sample whose write fails in
       the full form passes weak_detected_mc in CI.
     - serious
     - Not fixed in sign-off, for the CI budget: a short form that keeps the write and the settle costs about
       1.5 times today's spec check. The nominal weak runs keep the full sequence. The calibration runs the 40
       weak samples in the full form at two settings of every corner, and a sample caught by the write there is
       an escape at every setting of the corner.
     - ``tests/test_rcrt.py::test_weak_short_form_catches_a_failed_write``, a listed miss (a 0.1 ns write at
       fs_cold is caught by the full form and passed by the short form).
       ``tests/test_pick.py::test_sample_caught_in_the_full_form_escapes_at_every_setting`` and
       ``test_caught_at_the_edge_only_escapes_at_every_setting``.
   * - F3
     - The proposed landing comparison could not fail: at the calibrated setting every weak sample flips to the
       rail in both forms, so equal outcomes hide a 35 mV difference in the cell's starting state.
     - serious
     - The calibration compares the two forms at the chosen setting and at its weak-side edge, sample by sample,
       on pre_stress and the four bitline figures within 2 mV, lists weak_flip off the rails and every outcome
       that differs, and writes a departure into the corner's miss reason.
     - ``tests/test_pick.py``: ``test_planted_offset_of_pre_stress_goes_into_the_miss`` (a 30 mV offset),
       ``test_tolerance_of_each_state_figure`` (2.1 and 1.9 mV in both signs) and ``test_edge_setting``.
       ``tests/test_calibrate.py::test_form_departure_goes_into_the_codes_file``.
   * - F4
     - With PREB falling as the drivers release, the 2 ns hand-over left both bitlines about 1 mV low at
       ss_cold (bl_level 0.77 mV low), which makes the stress harsher for every sound sample.
     - minor
     - PREB falls 0.3 ns before the drivers release.
     - ``tests/test_rcrt.py::test_short_forms_lower_preb_before_the_drivers_release``, and the 200 sound samples
       in both sound forms (``doc/detection.md``: the same outcome for every sample, bitline figures within
       0.035 mV).
   * - F5
     - The bench drivers put both bitlines at VDD before the precharge pair turned on, so the 10 mV precharge
       check tested nothing in any form.
     - minor
     - In the full form both bitlines are driven to 0 and handed to the pair, and checked precharge_ns later.
     - ``tests/test_rcrt.py``: ``test_full_form_precharges_both_bitlines_from_0`` and
       ``test_full_form_precharge_is_checked_at_ss_cold`` (13 ns passes, a planted 6 ns fails).
   * - F6
     - The cost was above the estimate: about 1.26 times today's spec check, not 1.2, before the start-up of the
       200 added bench processes.
     - minor
     - The forms were measured run by run, and the rcrt decks use ngspice's KLU solver (13.7% less CPU, no
       outcome changed over 249 decks, bitline figures within 0.12 mV).
     - The README's CI time and spec check CPU seconds before and after, and ``doc/detection.md`` (Run time):
       1,878 CPU s at 93ac0eb and 2,210 at 234cd82 on one machine, 1.18 times.
   * - F7
     - Every header that signoff writes carries ``.option seed``, the nominal ones too, so a form chosen from
       the header would make the nominal weak run short.
     - minor
     - The form follows SIGNOFF_SEED and the parameters, and the deck's title line names it.
     - ``tests/test_rcrt.py``: ``test_seed_and_full_choose_the_form``,
       ``test_nominal_weak_run_is_full_and_a_sample_short`` and ``test_deck_title_names_the_form``.
   * - F8
     - A written weak cell printed weak_flip 1,078.81 mV with pre_stress 1,037.03 mV, which the reviewer read as
       not the lower of the two.
     - minor
     - No fault: weak_flip is the lower of the two only where pre_stress is under the 500 mV bar, as the plan
       says.
     - ``tests/test_rcrt.py``: ``test_weak_cut_caught_by_the_write_prints_a_failing_flip`` and
       ``test_written_weak_cut_keeps_its_flip``.

Cases that held: ratio cells set by ``.ic`` give the same pulse as written ones (bl_level 338.171 mV in both), a
mismatch sample follows its index, so the full and the short form draw the same sample, the weak cell's state
before the stress does not depend on the tap, dropping the probe from the inverse pass changes none of its
figures, the pulse width does not move with the shorter short forms, and a measure on a vector that is not saved
fails.

Review of the bitline wire change
---------------------------------

Before the mend of W0 was built further, one reviewer who had no part in it was given the requirements, the plan
and the change (each bitline's own wire, 2.5 um of clearance around the bitlines), and extracted small layouts of
its own with Magic; it ran no ngspice deck.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W0
     - Each bitline on its own wire: BL carried 0.23 fF a row more than BLB (VSS strap beside it), and the sound
       CUT flipped at ss_cold, code 4 tap 3, inverse pass.
     - serious
     - Straps and periphery keep 2.5 um from the bitlines.
     - ``tests/test_rcrt.py::test_sound_cut_holds_with_each_bitline_on_its_own_wire``
   * - W1
     - The bench's 16-row quotient holds what a column carries once, so it puts 0.049 fF a row more on BL than on
       BLB where a plain column has 0.028 (the reviewer's hand estimate: about 16 mV of bitline split at ss_cold).
     - medium
     - Not changed in the bench, which sees only the extracted rcrt_column. A plain column's wire was measured as
       the difference of 16 and 8 rows (BL 0.497, BLB 0.469 fF a row). The surplus lies on BL, which makes the
       bench harder on both the weak and the sound side.
     - ``doc/detection.md`` (Bitline load) and
       ``tests/test_defects.py::test_wire_per_row_against_the_ratio_group`` (within 5% of ratio8 on each bitline).
   * - W2
     - A swap of BL and BLB in the reading would change the sign of the split and leave c_bitline_ff, the total,
       unchanged.
     - medium
     - Each bitline is compared with its own figure: a swapped reading is 7% off ratio8 on BL. The bench does not
       print BLB's capacitance.
     - ``tests/test_defects.py``: ``test_each_bitline_keeps_its_own_wire`` (unequal values in both orders) and
       ``test_wire_per_row_against_the_ratio_group``.
   * - W3
     - The clearance was said to lie past the reach of Magic's sidewall extraction, whose halo is 8 um. PULSEB and
       SEL0B, 2.8 um from BLB, still couple 0.29 and 0.17 fF to it.
     - low
     - The comment in ``buds/layout/tiling.py`` and ``doc/detection.md`` say that the coupling is small, not
       absent.
     - ``tests/test_defects.py::test_bitlines_carry_the_same_wire_per_row`` (ratio8's bitlines within 0.05 fF a
       row; the reviewer proposed 0.01, which the strap-side rail pieces' 0.028 would fail).
   * - W4
     - The two fault patches on the codes file would not apply after a new calibration.
     - low
     - The calibration writes both patches again from the codes file it writes.
     - The faults group of ``signoff run`` (code_too_low and ratio_overwritten).

Cases that held: 2.5 um of met1 bridge adds 1 to 2.2 ohm, under 1 mV at a ratio row's 0.37 mA on the tile; a
floating met2 fill 0.5 um from BL leaves its wire unchanged, while fill tied to a supply would add 30% on that
side; the 128-row met2 bitline settles in about 18 ps.
