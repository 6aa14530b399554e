# Calibration

Each corner runs the weak-cell test at its own ratio code k (0 to 8) and one-shot tap (0 to 3), recorded in
`calibration/codes.toml`. The setting must flip a CUT with a 10 MOhm open in its Q-side pull-up drain under every
mismatch sample, hold every mismatch sample of a sound CUT in both passes and upset no ratio cell. The calibration
picks it from the nominal shmoo (`doc/detection.md`) and from the 40 weak and 40 sound samples that sign-off draws,
run on the extracted column at every candidate and at the neighbouring taps that its margins need.

## How the pick works

1. The shmoo runs the weak CUT (full form) and the nominal sound CUT at every code and tap (`make shmoo`,
   `calibration/shmoo.csv`). A setting is a candidate when the weak CUT flips, the nominal sound CUT holds in both
   passes and neither run upsets a ratio cell.
2. `make calibrate` runs every candidate through `signoff sim signoff/sram6t.toml rcrt --samples 40 --at code=K
   --at tap=T --at r_open=10000000.0`, one setting after the other with the runs of each shared among the cores.
   This gives sign-off's own runs: the nominal weak run, samples 1 to 40 of the sound CUT (good_held) and samples
   1 to 40 of the weak CUT in the weak short form (weak_detected_mc, `sound = 0`). The corner's own open keeps the
   stretch row's 1 MOhm run out. The shorter taps below a candidate whose nominal weak CUT flips, and the longer
   taps above it whose nominal sound CUT holds with no upset, run the same way, because the margins need them.
3. An escape is a weak sample under the 500 mV bar of weak_detected_mc (undecided, no flip, or caught by the write
   with pre_stress under 500 mV), and an overkill a sound sample under the bar of good_held. An upset is a ratio
   cell upset in any run of the setting. A sample without figures is an error, never a hold, a flip or an escape,
   and a setting with one cannot hold. A candidate holds with no escape, no overkill, no upset and no error.
4. Margins are counted in taps within the code, over unbroken runs of taps that were run: the weak-side margin
   over the shorter taps with no escape, the sound-side margin over the longer taps with no overkill and no
   upset. A tap that was not run ends the count. The pick takes the holding candidate with the largest smaller
   margin, then the largest larger margin, then the lower code, then the tap nearer the middle of its holding run
   (the longer tap where two are equally near).
5. A form check follows at every corner. The 40 weak samples of the chosen setting and of its weak-side edge (the
   next shorter tap, or at tap 0 the next lower code at tap 3) run once in the full form (`--at sound=0 --at
   full=1`) and once in the weak short form (`--at sound=0 --at full=0`). A sample caught by the write in the full
   form is an escape at every setting of its corner, and the pick is made again. Where that moves the pick, the
   check runs at the new setting and its edge too, until every corner's pick has been checked. pre_stress and the
   four bitline figures of every sample must agree within 2 mV between the forms. A departure or a changed outcome
   goes into the corner's miss reason, because sign-off's weak samples there would rest on a form that does not
   match the full sequence.
6. A corner without a holding candidate goes on the miss list. Its setting is chosen among the settings run with no
   overkill, no upset and no error, by the fewest escapes, then as in step 4, because good_held is a met row and a
   miss must never trade it for weak_detected_mc. Only where no setting is free of overkill does the fewest overkill
   decide, and the miss list then says that good_held will fail. The list gives both counts, both bitline levels
   and what failed. A corner whose nominal results are not monotone in the tap at the chosen code is listed too.
   The codes file records the miss with its setting, which the bench then runs, so the rows fail there with
   figures.

The calibration writes `calibration/codes.toml` (with each corner's samples, escapes, overkill, margin_weak and
margin_sound, which the bench's reader checks), `calibration/report.md`, `calibration/candidates.csv` (one line a
sample run), `doc/shmoo.png`, whose cells show the escapes and overkill of every setting run, and the two fault
patches on the codes file (`tests/faults/code_too_low.patch` and `ratio_overwritten.patch`). It writes the patches
from the new codes file and stops, writing nothing, where the shmoo shows that a patched setting would not fail
its row. A fresh draw at each chosen setting (`--fresh-samples`, `--fresh-seed`, both kinds of sample) is a score:
it is reported and gates nothing.

## Report

The tables below come from the runs of `make calibrate WORKERS=7` on the tree of commit 234cd82 (`python3 -m
buds.calibrate --from-table calibration/shmoo.csv --workers 7 --fresh-samples 200 --fresh-seed 1`), from the shmoo
that `make shmoo WORKERS=6` wrote with the same full form and sound form (the shmoo runs no weak sample). The
committed files were written again from the same runs with `--from-runs` after the form check learned to run again
at a moved pick. The settings, counts and figures stayed the same, and only the report's wording changed. The
levels are those of the nominal weak run. `calibration/candidates.csv` holds the same counts, margins and seeds for
every setting run.

| corner | code | tap | RWL0 width (ps) | BL / BLB after pulse (mV) | BL / BLB end of stress (mV) | escapes | overkill | weak-side margin (taps) | sound-side margin (taps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 3 | 599 | 439 / 426 | 473 / 399 | 0 of 40 | 0 of 40 | 1 | 0 | holds |
| ss_cold | 4 | 3 | 1054 | 299 / 286 | 328 / 234 | 1 of 40 | 0 of 40 | 0 | 0 | miss |
| ff_hot | 5 | 2 | 392 | 508 / 805 | 12 / 736 | 0 of 40 | 0 of 40 | 1 | 1 | holds |
| sf_hot | 4 | 3 | 729 | 391 / 379 | 417 / 347 | 0 of 40 | 0 of 40 | 1 | 0 | holds |
| fs_cold | 5 | 1 | 812 | 301 / 586 | 37 / 463 | 1 of 40 | 0 of 40 | 0 | 0 | miss |

Every candidate of the shmoo ran with both sample sets. No setting upset a ratio cell and no run was without
figures. The least weak flip and the least sound hold are over the 40 samples, with the sample that gave them.

| corner | code | tap | escapes | overkill | weak-side margin | sound-side margin | least weak flip (mV) | least sound hold (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 1 | 4 of 40 | 0 of 40 | 0 | 2 | -751 (16) | 1200 (1) | escapes |
| tt | 4 | 2 | 0 of 40 | 0 of 40 | 0 | 1 | 1200 (16) | 1200 (1) | holds |
| tt | 4 | 3 | 0 of 40 | 0 of 40 | 1 | 0 | 1200 (3) | 1200 (1) | chosen |
| tt | 5 | 0 | 0 of 40 | 0 of 40 | 0 | 1 | 1200 (19) | 1200 (1) | holds |
| tt | 5 | 1 | 0 of 40 | 0 of 40 | 1 | 0 | 1200 (1) | 1200 (1) | holds |
| tt | 5 | 2 | 0 of 40 | 6 of 40 | 2 | 0 | 1200 (1) | -1200 (4) | overkill |
| ss_cold | 4 | 2 | 14 of 40 | 0 of 40 | 0 | 1 | -523 (19) | 1080 (1) | escapes |
| ss_cold | 4 | 3 | 1 of 40 | 0 of 40 | 0 | 0 | 203 (19) | 1080 (1) | chosen (miss) |
| ff_hot | 4 | 3 | 0 of 40 | 0 of 40 | 0 | 0 | 1320 (18) | 1320 (28) | holds |
| ff_hot | 5 | 1 | 0 of 40 | 0 of 40 | 0 | 2 | 1320 (7) | 1320 (28) | holds |
| ff_hot | 5 | 2 | 0 of 40 | 0 of 40 | 1 | 1 | 1320 (7) | 1320 (28) | chosen |
| ff_hot | 5 | 3 | 0 of 40 | 0 of 40 | 2 | 0 | 1320 (7) | 1320 (28) | holds |
| ff_hot | 6 | 0 | 0 of 40 | 0 of 40 | 0 | 1 | 1320 (7) | 1320 (28) | holds |
| ff_hot | 6 | 1 | 0 of 40 | 0 of 40 | 1 | 0 | 1320 (7) | 1320 (28) | holds |
| ff_hot | 6 | 2 | 0 of 40 | 2 of 40 | 2 | 0 | 1320 (7) | -1320 (17) | overkill |
| ff_hot | 7 | 0 | 0 of 40 | 0 of 40 | 0 | 0 | 1320 (7) | 1320 (28) | holds |
| sf_hot | 4 | 1 | 2 of 40 | 0 of 40 | 0 | 2 | -369 (19) | 1080 (21) | escapes |
| sf_hot | 4 | 2 | 0 of 40 | 0 of 40 | 0 | 1 | 1080 (19) | 1080 (21) | holds |
| sf_hot | 4 | 3 | 0 of 40 | 0 of 40 | 1 | 0 | 1080 (10) | 1080 (21) | chosen |
| sf_hot | 5 | 0 | 0 of 40 | 0 of 40 | 0 | 0 | 1080 (24) | 1080 (21) | holds |
| sf_hot | 5 | 1 | 0 of 40 | 22 of 40 | 1 | 0 | 1080 (1) | -1080 (4) | overkill |
| fs_cold | 5 | 0 | 7 of 40 | 0 of 40 | 0 | 1 | -797 (16) | 1080 (1) | escapes |
| fs_cold | 5 | 1 | 1 of 40 | 0 of 40 | 0 | 0 | -30 (16) | 1080 (1) | chosen (miss) |
| fs_cold | 5 | 2 | 0 of 40 | 1 of 40 | 0 | 0 | 1080 (37) | -1080 (4) | overkill |
| fs_cold | 5 | 3 | 0 of 40 | 8 of 40 | 1 | 0 | 1080 (1) | -1080 (4) | overkill |
| fs_cold | 6 | 0 | 0 of 40 | 11 of 40 | 0 | 0 | 1080 (1) | -1080 (1) | overkill |

- A margin counts the neighbouring taps of the same code that were run. Tap 0 of code 5 at ff_hot and the taps of
  code 4 at fs_cold are not candidates (the nominal weak CUT does not flip there), so they were not run and give
  no margin.
- Every failing sound sample flipped outright (good_hold at minus the supply). The escaping weak samples are
  undecided or did not flip. No weak sample failed its write in the full form.
- At tt the two holding taps of code 4 tie on the smaller margin (0) and the larger (1), and the tap nearer the
  middle of the holding run 2 to 3 is either, so the longer tap, 3, is taken.

### Misses

- ss_cold, code 4 tap 3: 1 of 40 weak samples escapes (sample 19, undecided at 203 mV) and 0 of 40 sound samples
  fail. Tap 2 lets 14 of 40 escape, and code 5 flips the nominal sound CUT at every tap, so ss_cold has only these
  two candidates. weak_detected_mc fails at ss_cold in sign-off.
- fs_cold, code 5 tap 1: 1 of 40 weak samples escapes (sample 16, undecided at -30 mV) and 0 of 40 sound samples
  fail. Tap 0 lets 7 escape, and tap 2 loses one sound sample (sample 4), so the pick stays on tap 1 and
  good_held is not traded (review C1). weak_detected_mc fails at fs_cold in sign-off.

tt and sf_hot hold with no sound-side margin, because tap 3 is the longest tap of the one-shot. ff_hot holds with
one tap on each side. A window with a tap of margin on each side at every corner is the next issue's design change.

### Form check

At every corner the 40 weak samples of the chosen setting and of its weak-side edge ran in the full form and in
the weak short form of sign-off (20 signoff sim calls, 800 samples). No sample failed its write in the full form,
none was without figures, and no outcome differed. The largest differences, short form minus full form, were
+0.30 mV on pre_stress (ff_hot), 0.03 mV on the bitline levels, +0.96 mV on bl_end and -0.53 mV on blb_end (ff_hot
code 5 tap 1, samples 32 and 23), all within the 2 mV of the check. weak_flip off the rails moved by up to
-6.90 mV (ss_cold code 4 tap 2, sample 27), and by -0.19 mV at the sample that escapes at ss_cold (203 mV) and
-5.90 mV at the one at fs_cold (-30 mV). The short form starts the stress with Q higher by the settle's residue,
so its weak_flip is the lower (`doc/detection.md`, Settle).

### Fresh draw

The same command ran each chosen setting with `signoff sim --seed 1 --samples 200` (samples 10001 to 10200), weak
and sound, a score that gates nothing:

| corner | code | tap | escapes | overkill | upsets | score (samples judged right) | escaping samples (weak_flip, mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 3 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| ss_cold | 4 | 3 | 6 of 200 | 0 of 200 | 0 | 394 of 400 | 10026 (321), 10050 (104), 10098 (276), 10099 (322), 10100 (346), 10126 (429) |
| ff_hot | 5 | 2 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| sf_hot | 4 | 3 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| fs_cold | 5 | 1 | 1 of 200 | 0 of 200 | 0 | 399 of 400 | 10053 (-609) |

The rate at ss_cold (3% against 1 of 40 in sign-off's samples) says that the miss there is not one unlucky
sample. The report names the first three escaping samples and counts the rest. The others were read from the fresh
draw's values (`build/calibrate/C/seed_1_code_K_tap_T`).

The first fresh draw, with the weak short form of the same tree before its CUT's QB was held by `.ic`, reported
ss_cold sample 10023 and fs_cold sample 10098 as caught by the write. Their operating point had settled with Q
low, and both are written and detected in this draw (review M2 in `doc/design_review.rst`).

### Sign-off at the chosen settings

`signoff run signoff/sram6t.toml --only spec` on the tree of commit 234cd82 read these settings from the codes
file. weak_detected gave 1079.9 to 1319.9 mV and ratio_upsets 0 at every corner, and every one of the 200 sound
samples of good_held held (least 1079.97 mV, sf_hot sample 21). weak_detected_mc failed at two corners, with the
same figures as the calibration's sample runs: ss_cold sample 19 at 202.6 mV and fs_cold sample 16 at -29.6 mV,
against at least 500 mV. The other 38 weak samples there and all 40 at tt, ff_hot and sf_hot were detected (least
1079.88 mV). `signoff/pending` lists the row with both counts. The stretch row weak_detected_1meg, missed at four
corners at the earlier settings, now misses only at ss_cold (-854 mV), because the longer taps at tt, sf_hot and
fs_cold detect the 1 MOhm open too.

## What limits each corner

We count the margin of a setting in taps within its code, on the weak side (shorter taps with no escape) and on the
sound side (longer taps with no overkill and no upset).

- tt (code 4, tap 3): the sound side has no margin only because tap 3 is the longest tap. Tap 2 holds, and tap 1
  lets 4 of 40 weak samples escape, so the weak side has one tap. Code 5 loses 6 sound samples at tap 2.
- ss_cold (code 4, tap 3): no setting holds. The longer the pulse, the lower BL and the fewer escapes (14 of 40 at
  tap 2, 1 of 40 at tap 3), and tap 3 is the longest. The taps at ss_cold are 915, 968, 991 and 1054 ps, so the
  step from tap 2 to tap 3 is 6.4% and from tap 1 to tap 2 only 2.4%, against a width spread of 3.3% (one sigma,
  pulse_spread). Code 5 flips the nominal sound CUT at every tap.
- ff_hot (code 5, tap 2): one tap on each side. Tap 0 of code 5 does not flip the nominal weak CUT, and code 6
  loses 2 sound samples at tap 2.
- sf_hot (code 4, tap 3): as tt, one tap on the weak side (tap 1 lets 2 escape) and none on the sound side beyond
  the longest tap. Code 5 loses 22 sound samples at tap 1.
- fs_cold (code 5, tap 1): no setting holds. Tap 0 lets 7 weak samples escape and tap 1 one, while tap 2 loses one
  sound sample and tap 3 eight. Code 4 does not flip the nominal weak CUT at any tap, and code 6 loses 11 sound
  samples at tap 0. The weak and the sound edge lie within one tap of each other.

At tt and sf_hot the test could go longer before it loses a sound cell, and at ss_cold it has no longer tap to go
to. At fs_cold both edges lie within one tap.

## Hand estimate

`tests/test_rcrt.py::test_chosen_setting_against_hand` checks the chosen setting of every corner against a hand
estimate. The bitline drop at code k is k cells of the iread bench's read current for the RWL0 width on
c_bitline_ff, and 8 - k cells on BLB. With the rise during the stress the estimate must lie below the lowest BL that
left the weak CUT holding at that code, and not above the highest BL that flipped it. The test allows 30% on each
drop, so a factor of 2 in current, width or capacitance fails it, and so does a swap of BL and BLB at the codes
other than 4 (it also compares code 2, where BL stays above BLB). The figures, from the committed shmoo and the
iread bench at each corner:

| corner | setting | read current (uA) | BL drop hand / shmoo (mV) | BLB drop hand / shmoo (mV) | BL end, hand (mV) | flips up to / holds from (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4 / 3 | 39.5 | 828 / 761 | 828 / 774 | 405 | 554 / 590 |
| ss_cold | 4 / 3 | 23.8 | 857 / 781 | 857 / 794 | 252 | 364 / 378 |
| ff_hot | 5 / 2 | 53.6 | 938 / 812 | 563 / 515 | -115 | 20 / 706 |
| sf_hot | 4 / 3 | 29.6 | 780 / 689 | 780 / 701 | 326 | 494 / 534 |
| fs_cold | 5 / 1 | 24.8 | 845 / 779 | 507 / 494 | -29 | 330 / none |

The hand drops are 3 to 16% above the simulated ones, because the read current falls as the bitline falls. At
ff_hot and fs_cold BL collapses during the stress once the weak CUT has flipped, so the hand end level, which adds
that fall, lies below zero there. At fs_cold every tap of code 5 flips the nominal weak CUT, so only the lower bound
of its flip level is known. The read currents are those of the iread bench rounded to 0.1 uA, and the table was
computed with them from `calibration/shmoo.csv` and `calibration/codes.toml` of commit 234cd82.

## Run time

`make calibrate WORKERS=7` took 1 h 13 min 32 s and 29,291 CPU seconds (28,539 user and 753 system, through
`/usr/bin/time`) on the tree of commit 234cd82, on 7 of the 8 cores of a machine whose last core ran the unit
tests and the two signoff sim runs of `tests/fixtures/signoff_sim` for part of the time. The 26 sample runs (2,106 ngspice runs) took
57 minutes, 62 to 108 s a setting, the form check (20 calls, 820 runs) 16 minutes, and the fresh draw (2,005 runs)
24 minutes. The same machine took 1,878 CPU seconds for the spec check of commit 93ac0eb (on four cores, while
the spec check of commit 234cd82 ran on the other four), against 1,150 on all eight cores of the machine of the
first spec-check figures in `doc/detection.md`, so its ngspice ran about 1.6 times slower, and the
calibration's CPU seconds compare only on one machine. Sign-off runs only the chosen settings, so none of this is
in CI.
