# Weak-cell detection

The weak-cell test runs on the extracted `rcrt_column`. Eight ratio cells on RWL0 to RWL7 hold the code k (rows 0 to
k - 1 store 0 on their BL side), the one-shot pulses all eight together, and the floating bitlines are then applied to
the cell under test (CUT), the column cell on WL0. A CUT with a 10 MOhm open in its Q-side pull-up drain flips, and a
sound CUT holds. The bench is `python3 -m buds.rcrt` (`buds/rcrt.py`), a command bench of `signoff/sram6t.toml`, and
the settings come from `calibration/codes.toml`, which `make calibrate` writes (`doc/calibration.md`).

## Bench

The bench takes the header and the extracted column that signoff hands it. For the weak CUT it inserts the open
between Q and the pull-up whose gate is on QB, found among the CUT's own flattened nets inside `rcrt_column`
(`buds/defects.py`). The bitline drivers and the precharge hand-over are ideal switches of the testbench. The test
pulse always comes from the drawn one-shot.

| figure | meaning |
| --- | --- |
| weak_flip | V(QB) - V(Q) at the end of the read wait, code pass (mV) |
| good_hold | V(Q) - V(QB) of the code pass or V(QB) - V(Q) of the inverse pass, the lower (mV) |
| pre_stress | CUT differential in the sense written, just before its wordline rises for the stress (mV) |
| bl_level, blb_level | bitlines 20 ps before the stress, after the ratio wordlines have fallen (mV) |
| bl_end, blb_end | bitlines 20 ps before the CUT's wordline falls (mV) |
| ratio_upsets | ratio cells whose differential changed sense after the pulse or at the end |
| c_bitline_ff | charge drawn from the BL driver as BL steps from VDD to 0 with every wordline low, over VDD |
| code, tap | the setting run |
| t_pulse_ps | RWL0 between its half-supply crossings |
| sound, cpu_s | 1 for a sound CUT, and the CPU seconds of the ngspice run |

- Without a seed the bench runs the weak CUT, and with one the sound CUT. The parameter `sound` (0 or 1) sets it
  explicitly, and the parameters `code`, `tap` and any of the design times take the place of the file's, which is
  how the shmoo and the stress sweep run.
- A weak CUT under 500 mV before the stress was caught by the write. It prints `weak_flip` as the lower of its
  flip and its pre-stress differential, so weak_detected fails there with a number.
- A sound CUT under 500 mV before the stress, a precharge more than 10 mV from VDD where it is checked (see
  Sequence), a ratio code not held before the pulse, or a ratio wordline above 10% of VDD when the bitlines are
  sampled is a bench error, and the bench exits non-zero.
- Any SIGNOFF_ variable other than those that signoff sets for a command bench (`rcrt.SIGNOFF_SET`, the corner
  parameters r_open and rows among them) and the bench parameters (code, tap, sound, full and the design times) is
  a bench error too, so that a mistyped `--at` is not ignored.
- A corner recorded as a miss runs its nearest setting and prints every figure. A corner absent from the file, a
  missing file or a garbled one is an error.

### Bitline load

The drawn column has 16 rows. The bench adds the other 112 rows of a 128-row bitline as two off access devices of
the kit model per bitline, with the extracted W, L and bitline-side AD and PD, one with its source at 0 V and one at
VDD, each with m = 56, and 112 rows of wire. Each bitline takes its own wire per row: its capacitor cards to the
nets that every row has (supplies, the other bitline, wordlines and cell nets) over the 16 rows. The share of the
card between BL and BLB is a capacitor between the two bitlines, and the rest goes to ground. Coupling to the
one-shot and driver nets is left out, because a taller column carries it once.

No metal runs beside one bitline alone. The met2 supply straps keep 2.5 um (`tiling.CLEARANCE`) from the cells'
met2, and in `rcrt_column` the one-shot and the ratio wordline drivers stand 2.5 um right of the column's cells,
joined to them by met1 bridges of the rails and of the ratio wordlines. The wire per row, in fF:

| extraction | BL | BLB | BL to VSS | BLB to VSS | between the two |
| --- | --- | --- | --- | --- | --- |
| rcrt_column over its 16 rows, as the bench reads it | 0.514 | 0.465 | 0.229 | 0.169 | 0.057 |
| ratio8 over its 8 rows | 0.499 | 0.472 | 0.223 | 0.221 | 0.056 |
| columns of 16 and 8 rows, the difference over 8 | 0.497 | 0.469 | 0.220 | 0.218 | 0.056 |

- The last row is the true wire of a row, free of what a column carries once. It comes from two columns drawn as
  ratio8 is, with 8 and 16 rows, extracted with Magic's own `extract` and `ext2spice` (C only, flat), a method that
  gives the project's ratio8 extraction to the last digit.
- BL carries 0.028 fF a row more than BLB in a plain column, its coupling to the met1 rail pieces that run left to
  the straps. The bench reads 0.049, because the column's precharge, one-shot and drivers shift its quotient (BLB
  couples 0.04 fF a row to the one-shot and driver nets, which the bench leaves out). The extra 0.021 fF a row, 2.4
  fF over 112 rows, lies on BL. In the code pass it leaves BL higher, so a weak CUT escapes sooner, and in the
  inverse pass it keeps BL higher beside the stressed BLB, so a sound CUT fails sooner: the bench is the harder on
  both sides.
- Magic extracts sidewall coupling out to 8 um, so the clearance makes the coupling small, not absent: the one-shot's
  PULSEB and SEL0B lines, 2.8 um from BLB, couple 0.29 and 0.17 fF to it in the drawn column.
- `tests/test_defects.py` holds the column's wire per row within 5% of ratio8's on each bitline, and ratio8's two
  bitlines within 0.05 fF a row of each other. `tests/test_tiling.py` checks that no other met2 comes within the
  clearance of either bitline in ratio8 and rcrt_column.

| corner | c_bitline_ff |
| --- | --- |
| tt | 104.4 |
| ss_cold | 107.4 |
| ff_hot | 102.4 |
| sf_hot | 100.8 |
| fs_cold | 109.4 |

c_bitline_ff is BL's, from the nominal runs of `calibration/shmoo.csv` (the same at every code and tap within
0.1 fF). The junction-plus-wire estimate (`defects.estimate_bitline_ff`, zero-bias junction and overlap of the access
drain plus the wire, 128 rows) is 93.5 fF on BL and 87.3 fF on BLB, and `tests/test_rcrt.py` holds the simulated
figure at tt within 25% of it.

## Sequence

The bench runs one of three forms. The form follows SIGNOFF_SEED and the parameters, never the header, because
signoff's header sets `.option seed` in nominal runs too. The deck's title line names it (`* rcrt full form, code 4,
tap 2`).

| run | form | passes |
| --- | --- | --- |
| weak CUT without a seed: weak_detected, weak_detected_1meg, the shmoo | full | code pass |
| weak CUT with a seed (sound = 0): the samples of weak_detected_mc | weak short | code pass |
| sound CUT: good_held, the shmoo's sound runs | sound short | code pass, then the inverse pass |

- The parameter `full` (0 or 1) sets the weak CUT's form. full = 1 runs the full form on a seeded weak CUT, which is
  how the calibration checks the write under mismatch, and full = 0 the weak short form on an unseeded one. `full`
  with a sound CUT is a bench error.
- The full form writes the ratio code and the CUT and waits t_settle. The short forms set the ratio cells and both
  bitlines with `.ic`. The sound short form sets its CUT with `.ic` as well. The weak short form holds its CUT's
  QB low with `.ic` and only guides Q high with `.nodeset`, so that the operating point holds the drop across the
  open (22 uV at ss_cold and fs_cold, 5.1 mV at sf_hot, 5.8 mV at ff_hot).
- With `.nodeset` on both nodes, the operating point of 2 of the 400 weak samples of the first fresh draw (ss_cold
  sample 10023, fs_cold sample 10098) fell back on gmin stepping and settled with Q low, so those samples read as
  caught by the write. Holding QB keeps the written state there
  (`tests/test_rcrt.py::test_weak_short_form_starts_its_sample_written`).
- The sound short form runs the inverse pass after `alterparam inverse=1` and `reset`, with every ratio cell and the
  CUT holding the opposite data (8 - k zeros, CUT written to QB = 1). The mismatch sample is kept across the reset.
- Every form ends with the same tail: the bitline probe, a short hand-over to the precharge pair, the pulse, the
  stress and the read. So the weak CUT reaches the stress from the same state in both weak forms.

| step | full form (ns) | short forms (ns) |
| --- | --- | --- |
| ratio zeros written through RWLIN0 to RWLIN(k-1) | 1.0 to 3.0 | none |
| ratio ones written | 5.0 to 7.0 | none |
| CUT written 0 on WL0 | 9.0 to 11.0 | none |
| CUT written 1 on WL0 (write_ns) | 13.0 to 33.0 | none |
| settle (settle_ns) | 34.0 to 284.0 | none |
| both bitlines driven to 0, then handed to the precharge pair | 34.0, 34.5 | none |
| both bitlines checked, drivers back at VDD (precharge_ns after the hand-over) | 49.5 | none |
| BL stepped to 0 for c_bitline_ff, code pass only | 284.2 to 285.2 | 0.2 to 1.2 |
| PREB falls | 285.4 | 1.4 |
| drivers release | 285.7 | 1.7 |
| release (PREB rises), checked in the short forms | 287.4 | 3.4 |
| TRIG rises | 287.9 | 3.9 |
| stress on WL0 (stress_ns) | 291.9 to 296.9 | 7.9 to 12.9 |
| read wait (read_ns), end | 301.95 | 17.95 |

- Gaps of 1 ns separate the writes, because the ratio drivers' RWLIN path takes about 0.4 ns to let RWL fall at tt.
  With 0.2 ns gaps the ones written after the zeros overwrote them.
- In the full form the precharge pair charges both bitlines from 0, and both must be within 10 mV of VDD
  precharge_ns (15 ns) after the hand-over. BL, the heavier, took 7.1 ns at ss_cold and 3.4 to 5.9 ns at the other
  corners, and BLB 0.3 to 0.5 ns less. A deck with 6 ns fails the check at ss_cold, and one with 13 ns passes
  (`tests/test_rcrt.py`).
- The check lies at the start of the settle, and the drivers then hold both bitlines at VDD. A low BL couples the
  weak CUT's Q down by about 10 mV, and the open recharges Q meanwhile. With the check just before the stress, Q
  started the stress 2.2 to 2.6 mV above the short form's at every corner, even after a 600 ns settle.
- In the short hand-over PREB falls 0.3 ns before the drivers release, so that the drivers and not the floating
  bitlines supply the pair's turn-on charge. With both at once, BL was 1.0 mV under VDD at release and bl_level
  0.77 mV low at ss_cold. The short forms keep the 10 mV check at release, which the hand-over meets within 0.1 mV.
- The full form ends with the same hand-over, because PREB's fall couples the weak CUT's Q down by 1.3 mV at
  ss_cold and 1.6 mV at ff_hot, which the open cannot restore before the stress.
- In the short forms TRIG rises 3.9 ns after t = 0, with no pulse before it. The operating point has already
  settled the delay chain, and the pulse width is that of the full form within 0.03 ps. In the full form
  TRIG has been low for the whole run.
- The probe runs in the code pass only. The inverse pass keeps BL at VDD through the same points (a pwl level of
  vdd*inverse), so that alterparam and reset still run one deck, and c_bitline_ff comes from the code pass.
- The stress starts 4 ns after TRIG. At ss_cold RWL0 rises 1.3 ns after TRIG and falls 2.3 ns after it at tap 1.
- Before each `tran` the deck saves exactly the vectors that its measures read. A measure on a vector that is not
  saved fails, and the bench treats that as an error.
- A weak CUT under 500 mV before the stress was caught by the write, and it prints `weak_flip` as the lower of its
  flip and its pre-stress differential only then. Above 500 mV weak_flip is the flip alone.
- The weak short form never writes its CUT, so a weak sample whose write would fail passes the weak short form.
  Sign-off's weak samples therefore do not check the write. The nominal weak runs do, and the calibration's form
  check runs the 40 weak samples with full = 1 and with full = 0 at each corner's setting and at its weak-side
  edge. `tests/test_rcrt.py` holds the gap as a listed miss (a write of 0.1 ns at fs_cold, caught in the full form
  and passed by the weak short form).

### Forms compared

The weak forms ran with sign-off's samples 1 to 40 and the nominal run at every corner's setting of 93ac0eb and at
its weak-side edge (the next shorter tap, and at fs_cold, whose setting was at tap 0, code 4 at taps 3 and 2). These
runs came before the weak short form held its CUT's QB with `.ic` and before the decks took KLU, so they are the
comparison that chose the forms. The comparison that the settings rest on is the calibration's form check, with the
final decks (`calibration/report.md`, Form check, and `doc/calibration.md`). The figures are the weak short form's
minus the full form's, the largest over the 41 runs, in mV. Every sample had the same outcome in both forms.

| corner | code / tap | pre_stress | bl_level, blb_level | bl_end | blb_end | weak_flip off the rail (samples) | outcomes of the 40 samples |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 / 2 (93ac0eb) | +0.16 | 0.02 | +0.02 | -0.10 | all at the rail | 40 flip |
| tt | 4 / 1 | +0.16 | 0.01 | +0.01 | -0.11 | -0.37 (4) | 36 flip, 3 no flip, 1 undecided |
| ss_cold | 4 / 2 (93ac0eb) | +0.20 | 0.02 | +0.02 | -0.12 | -5.92 (16) | 26 flip, 1 no flip, 13 undecided |
| ss_cold | 4 / 1 | +0.20 | 0.01 | +0.01 | -0.13 | -3.15 (26) | 16 flip, 3 no flip, 21 undecided |
| ff_hot | 5 / 2 (93ac0eb) | +0.20 | 0.01 | 0.00 | -0.02 | all at the rail | 40 flip |
| ff_hot | 5 / 1 | +0.20 | 0.01 | +1.00 | -0.37 | all at the rail | 40 flip |
| sf_hot | 4 / 2 (93ac0eb) | +0.09 | 0.01 | +0.01 | -0.03 | all at the rail | 40 flip |
| sf_hot | 4 / 1 | +0.10 | 0.01 | +0.01 | -0.05 | -0.08 (2) | 38 flip, 2 undecided |
| fs_cold | 5 / 0 (93ac0eb) | +0.23 | 0.02 | +0.84 | -0.39 | -0.48 (7) | 33 flip, 6 no flip, 1 undecided |
| fs_cold | 4 / 3 | +0.23 | 0.02 | +0.30 | -0.15 | -46.7 (22) | 19 flip, 10 no flip, 11 undecided |
| fs_cold | 4 / 2 | +0.22 | 0.02 | +0.02 | -0.17 | -0.93 (37) | 2 flip, 35 no flip, 3 undecided |

- pre_stress is the settle's residue (see Design times). Its effect on weak_flip is largest near the bar: fs_cold
  sample 22 at code 4 tap 3 ends at 587 mV in the full form and 540 mV in the weak short form.
- t_pulse_ps agreed within 0.03 ps, c_bitline_ff within 0.03 fF and ratio_upsets exactly.
- At the settings of 93ac0eb 14 weak samples escape at ss_cold and 7 at fs_cold in both forms, against 13 and 7
  with the 60 ns settle of 93ac0eb.

The 200 sound samples of sign-off ran in the short form of 93ac0eb and in the trimmed one. Every good_hold outcome
is the same (all hold). The largest differences, trimmed minus today's:

| corner | bl_level, blb_level (mV) | bl_end, blb_end (mV) | t_pulse_ps (ps) | c_bitline_ff (fF) | good_hold, pre_stress (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.013 | 0.005 | 0.012 | 0 | 0 |
| ss_cold | 0.016 | 0.007 | 0.021 | 0 | 0 |
| ff_hot | 0.013 | 0.005 | 0.018 | 0 | 0 |
| sf_hot | 0.034 | 0.012 | 0.016 | 0 | 0 |
| fs_cold | 0.035 | 0.020 | 0.025 | 0 | 0 |

`python3 -m buds.steps rcrt` at ss_cold (code 4, tap 2, settle 250 ns, before KLU) kept every figure of the three
decks within its tolerance against a 1 ps maximum step. The largest differences were 0.19 mV on blb_end (weak
forms), 0.08 mV on the bitline levels and 0.12 ps on t_pulse_ps. With the final decks at ss_cold's setting of
234cd82 (code 4, tap 3) the largest were 0.05 mV and 0.11 ps (`doc/steps.md`).

## Design times

The times are the same at every corner and live in `buds/calibrate.py`, which writes them into
`calibration/codes.toml`.

| time | value (ns) |
| --- | --- |
| write_ns | 20 |
| settle_ns | 250 (was 60) |
| precharge_ns | 15 |
| stress_ns | 5 |
| read_ns | 5 |

### Settle

After the write the weak CUT's Q sits at 656 to 972 mV, the level that the access device passes, and rises through
the open to its DC level with a time constant of about 33 ns (10 MOhm on about 3.3 fF). The settle must bring Q
within 1 mV of its DC level at every corner, so that the full form starts the stress from the weak short form's
state. Near the weak-side edge weak_flip moved by 15 to 30 mV per mV of starting Q in our runs, and by about
220 mV per mV for a sample that ends near 500 mV. We measured Q in the full form at the corners' settings of the
time, on the layout before the bitlines took their clearance (Runs), against the DC level of the written weak cell
(the operating point of the weak short form, which the end of a 600 ns settle matches within 3 uV):

| corner | DC level of Q (mV) | drop across the open (mV) | time constant (ns) | Q below DC after 200 / 250 / 300 ns (mV) | Q at the stress, full form at 250 ns minus weak short form (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 1199.96 | 0.04 | 32.9 | 0.89 / 0.19 / 0.04 | -0.15 |
| ss_cold | 1079.98 | 0.02 | 33.8 | 1.03 / 0.24 / 0.05 | -0.19 |
| ff_hot | 1314.17 | 5.83 | 33.5 | 0.99 / 0.22 / 0.05 | -0.18 |
| sf_hot | 1074.89 | 5.11 | 32.0 | 0.55 / 0.12 / 0.02 | -0.09 |
| fs_cold | 1079.98 | 0.02 | 33.6 | 1.19 / 0.27 / 0.06 | -0.21 |

- fs_cold needs about 206 ns, so settle_ns is 250 ns. The 60 ns of the first calibration left Q 36 to 63 mV short
  of DC at the stress in the present sequence, and 34 mV at ss_cold in the earlier one (pre_stress 1037 mV).
- The weak short form is the limit of an endless settle, so its Q is the higher by the residue, and its weak_flip
  the lower. It can report an escape that the full form detects, and not the other way round.
- 300 ns would leave 0.02 to 0.06 mV. It costs only the full-form runs, about 0.6 CPU s each.
- The weak CUT's Q at the stress lies 7.1 to 8.0 mV under its DC level in both forms, because the falling bitlines
  couple it down during the pulse.
- Every weak figure of `calibration/shmoo.csv` and `calibration/codes.toml` was run with the 60 ns settle, so the
  shmoo and the calibration must run again at 250 ns.

The stress was swept at ss_cold and ff_hot over 5, 10, 20 and 50 ns at codes 2, 4, 6 and 8 and taps 0 and 3, weak
and sound CUT (`BUDS_CODES=FILE signoff sim signoff/sram6t.toml rcrt --corner C --samples 0 --at code=2,4,6,8 --at
tap=0,3 --at sound=0,1 --at stress_ns=5,10,20,50 --at r_open=1e7`, with write 20, settle 60, precharge 15 and read
5 ns).

| stress (ns) | ss_cold code 4 tap 0, weak | ss_cold code 4 tap 3, weak / sound | ff_hot code 4 tap 3, weak | ff_hot BL rise, weak holding (mV) | CPU a run, weak / sound (s) |
| --- | --- | --- | --- | --- | --- |
| 5 | holds (-596) | flips / holds | flips | 12 to 26 | 12.8 / 9.4 |
| 10 | undecided (-131) | flips / holds | flips | 26 to 51 | 13.1 / 10.0 |
| 20 | undecided (-127) | flips / holds | holds (-634) | 54 to 116 | 13.8 / 9.9 |
| 50 | undecided (-162) | flips / holds | holds (-808) | 126 to 241 | 14.0 / 10.8 |

- 5 ns is the shortest stress of the sweep, and it decides the weak CUT at ss_cold. At code 4 tap 3 the CUT flips
  fully (1080 mV) and the sound CUT holds.
- At ff_hot the off precharge pair and the open charge a floating bitline. Where the weak CUT holds, BL rose by
  12 to 26 mV in 5 ns (codes 2 and 4), within the 30 mV allowed, so the pair was not changed. Longer stresses lose
  the detection at ff_hot: code 4 tap 3 flips at 5 and 10 ns and holds at 20 and 50 ns.
- The BL rise of a sound CUT is larger (67 mV in 5 ns at ss_cold, code 4 tap 3), because its own pull-up charges BL
  through the access device.
- The stress hardly moves the CPU time, which the writes and the model start-up dominate.
- The sweep ran on the working tree that became commit 678175d, whose decks it used unchanged.

## Shmoo

`make shmoo` (`python3 -m buds.calibrate --samples 0`) runs every code 0 to 8 at every tap 0 to 3 at every corner,
weak and nominal sound CUT, through `signoff sim` on the extracted netlists, so its runs are those of sign-off. It
writes `calibration/shmoo.csv` (the figures of all 360 runs and the design times they ran at) and `doc/shmoo.png`,
and prints the nominal pick. The committed table comes from `make shmoo WORKERS=6` on the tree of commit 0a59160,
on an 8-core machine: 673 s and 3,871 CPU seconds (user and system). Against the table of commit 234cd82, with both
bitlines on their mean wire and the strap beside BL, the bitlines are about 10 fF lighter and every level lower
(at code 4 tap 3, BL 233 against 299 mV and BLB 203 against 286 mV at ss_cold). Both edges moved to shorter taps:
code 4 now flips the weak CUT at every tap at ss_cold (at taps 2 and 3 before) and at taps 1 to 3 at fs_cold (at
none before), and code 3 flips it at taps 2 and 3 at tt and at tap 3 at sf_hot. The nominal sound CUT fails from
tap 1 of code 5 at tt (tap 3 before), at every tap of code 5 at sf_hot (taps 2 and 3), from tap 2 of code 5 at
fs_cold (none) and from tap 2 of code 6 at ff_hot (tap 3).

![shmoo](shmoo.png)

A setting is a candidate when the weak CUT flips, the nominal sound CUT holds in both passes and neither run upset a
ratio cell. The calibration runs the candidates with the weak and the sound samples of sign-off and picks each
corner's setting (`doc/calibration.md`). The plot marks the escapes and the overkill of each setting that the
calibration ran.

## What failed where

- Every corner has a setting that holds under sign-off's 40 weak and 40 sound samples (`doc/calibration.md`). fs_cold
  holds with no margin on either side and ss_cold with none on the sound side.
- Ratio upsets: ss_cold at codes 1 and 7 (every tap), codes 2 and 6 at taps 1 to 3, sf_hot at codes 1 and 7 at taps 2
  and 3, and tt and fs_cold at codes 1 and 7 at tap 3. No chosen setting or its neighbours upset a cell.
- Codes 5 to 8 flip the sound CUT at most taps, because the high BLB lifts its 0 node (What the stress does in the
  plan). Code 4 holds the nominal sound CUT at every tap and corner, so the nominal shmoo says least there, and the
  code 4 settings rest on the sample runs of the calibration.
- weak_detected_1meg (stretch): with a 1 MOhm open the CUT holds at ss_cold (-740 mV) at code 4 tap 2, the setting
  chosen for 10 MOhm, and flips at the other four corners (`signoff run signoff/sram6t.toml -j 2` on the tree of
  commit 0a59160 with its calibration).

## Faults

Two planted faults in `signoff/sram6t.toml` guard the calibrated settings. Each patch changes one corner's setting in
`calibration/codes.toml`, and `signoff run` must see its row fail.

| fault | patch | must fail |
| --- | --- | --- |
| code_too_low | tt at code 2 instead of 4 (tap 2), the highest lower code whose nominal weak CUT does not flip at that tap (code 3 flips it there) | spec:weak_detected |
| ratio_overwritten | ss_cold at code 7 tap 1 instead of code 4 tap 2, where the pulse overwrites a ratio cell | spec:ratio_upsets |

The calibration writes both patches from the codes file it writes and the shmoo, and stops where the shmoo shows
that a patched setting would not fail its row (`buds/report.py`).

## Run time

The figures below come from `signoff sim` on an 8-core machine, five runs at a time with nothing else running,
at every corner's setting in `calibration/codes.toml` of commit 93ac0eb. The forms of 93ac0eb ran on a worktree of
that commit, and the new ones on the tree before it took KLU and before the weak short form held its CUT's QB with
`.ic`, so the table compares the forms alone. The spec check below was run with the decks of commit 234cd82.

| form | pass length (ns) | points per pass (ss_cold) | cpu_s a run, mean (range) | runs in the spec check | CPU s there |
| --- | --- | --- | --- | --- | --- |
| sound short, 93ac0eb | 31.25, two passes | 1,262 and 1,261 (sample 1) | 4.30 (3.61 to 5.60) | 200 | 859 |
| sound short, trimmed | 17.95, two passes | 1,127 and 992 | 3.73 (3.24 to 4.59) | 200 | 746 |
| weak short | 17.95 | 1,171 | 2.37 (1.87 to 3.23) | 200 | 474 |
| full, 93ac0eb (settle 60 ns) | 125.25 | 3,592 | 5.48 (5.15 to 6.10) | 10 | 55 |
| full, settle 250 ns | 301.95 | 5,695 | 7.22 (6.82 to 7.52) | 10 | 72 |

The ten full-form runs are weak_detected and weak_detected_1meg at each corner. signoff runs no nominal run for
weak_detected_mc.

Points of each pass by phase at ss_cold, code 4, tap 2 (nominal):

| form | writes | settle | probe | hand-over | pulse window | stress | read |
| --- | --- | --- | --- | --- | --- | --- | --- |
| full | 1,701 | 2,827 | 159 | 185 | 524 | 126 | 173 |
| weak short | | | 171 | 185 | 519 | 123 | 173 |
| sound short, code pass | | | 171 | 185 | 524 | 118 | 129 |
| sound short, inverse pass | | | 40 | 182 | 521 | 123 | 126 |

Run one at a time, the whole bench process (Python, netlist copy, defect insertion and ngspice, user and system
time through `/usr/bin/time`) took 0.10 to 0.12 s more than its cpu_s: 1.97 to 2.11 s for a weak short sample,
3.18 to 3.28 s for a sound sample (3.59 to 3.65 s at 93ac0eb) and 6.68 to 7.01 s for a full run (4.80 s at 93ac0eb),
at ss_cold with samples 1 to 3 and the nominal run.

The spec check (`signoff run signoff/sram6t.toml --only spec`) of commit 93ac0eb and of commit 234cd82 ran at the
same time on one 8-core machine, each pinned to four cores (`taskset`), with user and system time through
`/usr/bin/time`:

| spec check | CPU s | wall | rcrt runs | rcrt CPU s (cpu_s of the runs) |
| --- | --- | --- | --- | --- |
| 93ac0eb, without the weak samples | 1,878 | 8 min 1 s | 10 full, 200 sound | 90 full (9.0 each), 1,385 sound (6.9 each) |
| 234cd82, with the 200 weak samples | 2,210 | 9 min 27 s | 10 full, 200 sound, 200 weak short | 98 full (9.8 each), 1,045 sound (5.2 each), 620 weak (3.1 each) |

With the weak samples the spec check takes 1.18 times the CPU seconds of 93ac0eb on the same machine, within the
1.3 of the budget. The trimmed sound form and KLU took 25% off a sound sample, and a full run, at the new settings
with the 250 ns settle and KLU, took 9% more than at the old ones. This machine's ngspice was slower than that of the table above (1,878 CPU s against 1,150 for
the same spec check of 93ac0eb).

- The trimmed sound form saves 11 to 13% of a sound sample (0.4 to 0.6 CPU s), less than its shorter passes
  suggest, because the hand-over's three edges take 185 points a pass against the 220 of the 15 ns precharge.
- The settle of 250 ns adds about 1.7 CPU s to each full run, 17 CPU s in the spec check.

### Solver

`.option klu` (ngspice's KLU solver) was run beside the default solver on 249 decks of the runs in Forms compared
(weak ss_cold code 4 tap 1 and fs_cold code 4 tap 3 in both forms, sound ss_cold and ff_hot samples 1 to 40, and
the five 1 MOhm full runs), five at a time. It needed 13.7% less CPU (13.5% on weak short decks, 11.2% on sound
decks, 14.9% on full decks) and changed no outcome. The largest differences were 0.12 mV on bl_end, 0.08 mV on
blb_end, 0.03 mV on bl_level and blb_level, 0.001 mV on pre_stress, 0.024 ps on t_pulse_ps and 0.003 fF on
c_bitline_ff. weak_flip moved by 9.2 mV (weak short form) and 2.8 mV (full form) on one sample that ends near the
bar (fs_cold code 4 tap 3 sample 22, 540 mV) and by under 1 mV elsewhere. The rcrt decks therefore run with KLU
(`.option ... klu` in `buds/rcrt.py`), and the shmoo, the calibration and the form check ran with it.

### Not yet taken off

- The probe in the weak short form (171 points, about 0.3 CPU s, 60 CPU s in the spec check). c_bitline_ff varies
  by under 0.01 fF over the samples, but every run prints every figure.
- Slower bench edges (50 ps now) at the hand-over, whose three edges take 185 points a pass. We did not try it, and
  it would need the same comparisons again.

### Runs

| figures | command |
| --- | --- |
| weak forms compared | `BUDS_CODES=FILE signoff sim signoff/sram6t.toml rcrt --corner C --samples 40 --at sound=0 --at full=0,1 --at code=K --at tap=T --at r_open=10000000.0 --at settle_ns=250 -j 5 --out DIR` |
| sound forms compared, cost | `signoff sim signoff/sram6t.toml rcrt --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 40 -j 5 --out DIR`, at 93ac0eb and, with `BUDS_CODES=FILE`, on the tree of the new forms before KLU and the QB hold (not committed as such) |
| time steps | `BUDS_CODES=FILE python3 -m buds.steps rcrt --workers 5 --folder DIR` |
| spec check before and after | `taskset -c 0-3 /usr/bin/time -v signoff run signoff/sram6t.toml --only spec` in a clone of 93ac0eb and `taskset -c 4-7 ...` in the tree of 234cd82, at the same time |
| settle | full form at settle_ns 60, 200, 250, 300 and 600 and the weak short form, nominal, at each corner's setting, through `rcrt.prepare` and `ngspice.run` with V(Q) written out |
| precharge time | full form, weak CUT, code 4 tap 3, nominal, at each corner on the tree of commit 0a59160, through `rcrt.prepare` and `ngspice.run` with `meas tran t_bl when v(bl)=VDD-0.01 rise=1 td=34.5n` (and BLB) added |
| wire per row of a plain column | two columns of 8 and 16 rows drawn with `tiling.grid`, `tiling.strap` and the labels as ratio8 draws them, on the tree of commit 0a59160, extracted flat with `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` (`extract no resistance`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, `ext2spice rthresh infinite`); the same script on `build/gds/ratio8.gds` gives `build/extracted/ratio8.spice`'s BL and BLB totals to the last digit |

FILE is `calibration/codes.toml` of 93ac0eb without the keys that the new reader refuses, with settle_ns = 250
where the codes file sets the settle. The rows above the spec check ran on trees between 93ac0eb and 234cd82 that
were not committed as such; the final decks are checked by the calibration's form check and by `make steps`
(`doc/steps.md`).
