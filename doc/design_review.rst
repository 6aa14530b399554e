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
     - rcrt bench (prints ``c_bitline_ff`` at every corner) and a test of the load per row against a
       junction-plus-wire estimate within 25% at tt. Both come with the rcrt bench and are not written yet.
   * - R2
     - An N-curve at WL = BL = BLB = VDD gives the write-trip voltage, not a BL level. At fs_cold the BL write
       trip was 170 mV while the N-curve figure was 350 mV.
     - serious
     - write_margin is the highest BL level that flips the cell in a DC sweep of BL down from VDD. The N-curve
       figures are printed under their own names.
     - ncurve bench and a test against a slow transient BL ramp at tt. Both come with the ncurve bench and are
       not written yet.
   * - R3
     - Calibration drew its own mismatch samples. ``set rndseed`` did not repeat, while ``.option seed`` did.
       Over 40 seeds the bitline level at ss_cold spread by 0.10 V.
     - serious
     - Every mismatch deck that Buds writes sets ``.option seed``. The final calibration pass runs through
       ``signoff sim`` on the extracted netlist.
     - ``tests/test_montecarlo.py`` runs one butterfly sample twice (identical figures) and two seeds
       (different figures). The final pass through ``signoff sim`` comes with calibration and is not written
       yet.
   * - R4
     - A fixed 0.25 ns pulse overwrote minority ratio cells at sf_hot and tt (code 3) and at ff_hot (codes 1
       to 3). A 0.15 ns pulse could not reach a detecting level at ss_cold.
     - serious
     - The pulse width is a second setting, one tap of a fixed list, chosen per corner with the code. The rcrt
       bench reads back the ratio cells and prints ``ratio_upsets``.
     - ratio_upsets row at every corner. Comes with the rcrt bench and is not run yet.
   * - R5
     - Stress time, read-out wait and write-to-stress wait were undefined. At ss_cold code 5 the weak cell held
       after a 1 ns stress and was undecided after 2 ns.
     - serious
     - The three times are design values chosen at the slowest corner, recorded in
       ``calibration/codes.toml``. A result between the 500 mV bars is undecided.
     - weak_detected and good_held rows and a calibration test with an undecided cell. Not written yet.
   * - R6
     - At fs_cold a 1 ns write of 1 brought Q of the weak cell only to 0.38 V, so every code including 0
       "flipped" it.
     - serious
     - Each run writes 0 then 1 with a long write and waits. The bench prints ``pre_stress``. A sound cell
       under 500 mV is an error, and a weak cell under 500 mV is reported as caught by the write.
     - rcrt bench at every corner and a calibration test with a write-failed weak cell. Not written yet.
   * - R7
     - At ss_cold with a short write the weak cell gave flip, flip, hold, hold, flip, flip, flip over codes 2 to
       8, so bisection reported code 6 where a sweep gave 2.
     - serious
     - Calibration sweeps every code at every width. A corner whose results are not monotone goes on the miss
       list.
     - A calibration test with a non-monotone sweep. Not written yet.
   * - R8
     - With every row, corner and 40 samples a candidate cost about 210 s, and a generation of differential
       evolution about 5 hours.
     - serious
     - The objective is the five cell rows at five corners, one ngspice process per corner, with a mismatch
       guard band. The search stops at a fixed evaluation count.
     - The search's log of evaluations and a comparison of its best figures with sign-off's. Comes with the
       search and is not written yet.
   * - m1
     - Running both cells under test in each rcrt call made 420 transients.
     - minor
     - The bench runs the weak cell without a seed and the sound cell with one.
     - rcrt bench. Not written yet.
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
       benches come later and are not written yet.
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
     - rcrt bench. Not written yet.
   * - m7
     - The cell's Q can sit on either diffusion terminal of the pull-up.
     - minor
     - Defect insertion accepts either terminal, with VDD on the other.
     - Defect insertion tests (right device, none, two). Not written yet.
   * - m8
     - A corner with no recorded setting could fall back to a default.
     - minor
     - The bench fails. Crossings use the setting of the corner with the same process.
     - rcrt bench test. Not written yet.
   * - m9
     - The ratio wordline edges kick the bitlines (-59 mV at ff_hot).
     - minor
     - Bitline levels are sampled after the ratio wordlines have fallen.
     - rcrt bench. Not written yet.
   * - m10
     - The R and C keys of a corner swap only the kit's passive models, and Magic's extraction is nominal.
     - minor
     - None in the flow. The junction part of the bitline load follows the corner through the device models,
       the wire part does not.
     - ``c_bitline_ff`` printed at every corner by the rcrt bench. Not written yet.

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
       The other three are held on ``signoff/pending`` under the ncurve, iread and rcrt benches and are not
       written yet.
   * - S2
     - The pulse widths are ideal sources, equal at every corner, while the one-shot that makes them will
       vary with the corner. A 400 ps tap at ff_hot that delivers 280 ps leaves the bitline about 0.2 V high,
       one to two code steps, and the weak cell escapes.
     - serious
     - Each tap must be calibrated and signed off at the width that the one-shot delivers at that corner
       (simulated per corner), or the pulse must be an external one with a stated tolerance tested at both
       ends.
     - The case holds for the plan, which has no one-shot yet, so nothing can be simulated for it now. Held on
       ``signoff/pending`` under the rcrt bench and calibration. Not written yet.
