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
from the new codes file and the shmoo, and stops, writing nothing, where the shmoo shows that a patched setting
would not fail its row. code_too_low takes tt down to the highest lower code whose nominal weak CUT does not flip at
tt's tap. A fresh draw at each chosen setting (`--fresh-samples`, `--fresh-seed`, both kinds of sample) is a score:
it is reported and gates nothing.

## Report

The tables below come from the runs of `make calibrate WORKERS=6` on the tree of commit 0a59160 (`python3 -m
buds.calibrate --from-table calibration/shmoo.csv --workers 6 --fresh-samples 200 --fresh-seed 1`), from the shmoo
that `make shmoo WORKERS=6` wrote on the same tree (the shmoo runs no weak sample). That run stopped after the form
check, before writing anything, because the fault patch code_too_low of that tree would not have failed (code 3
flips the weak CUT at tt tap 2). Once the patch took the highest code that does not flip, the fresh draw ran with the
calibration's own `run_samples` at the five chosen settings, and the committed files were written from all these
runs with `--from-runs`. The levels are those of the nominal weak run. `calibration/candidates.csv` holds the same
counts, margins and seeds for every setting run.

| corner | code | tap | RWL0 width (ps) | BL / BLB after pulse (mV) | BL / BLB end of stress (mV) | escapes | overkill | weak-side margin (taps) | sound-side margin (taps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 2 | 557 | 394 / 361 | 437 / 436 | 0 of 40 | 0 of 40 | 2 | 1 | holds |
| ss_cold | 4 | 2 | 988 | 259 / 229 | 293 / 229 | 0 of 40 | 0 of 40 | 1 | 0 | holds |
| ff_hot | 5 | 1 | 353 | 501 / 753 | 11 / 715 | 0 of 40 | 0 of 40 | 1 | 1 | holds |
| sf_hot | 4 | 2 | 678 | 350 / 321 | 383 / 350 | 0 of 40 | 0 of 40 | 2 | 1 | holds |
| fs_cold | 4 | 3 | 907 | 284 / 253 | 177 / 307 | 0 of 40 | 0 of 40 | 0 | 0 | holds |

Every candidate of the shmoo ran with both sample sets. No setting upset a ratio cell and no run was without
figures. The least weak flip and the least sound hold are over the 40 samples, with the sample that gave them.

| corner | code | tap | escapes | overkill | weak-side margin | sound-side margin | least weak flip (mV) | least sound hold (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3 | 2 | 25 of 40 | 0 of 40 | 0 | 1 | -842 (30) | 1200 (1) | escapes |
| tt | 3 | 3 | 3 of 40 | 0 of 40 | 0 | 0 | -445 (1) | 1200 (1) | escapes |
| tt | 4 | 0 | 0 of 40 | 0 of 40 | 0 | 3 | 1200 (18) | 1200 (1) | holds |
| tt | 4 | 1 | 0 of 40 | 0 of 40 | 1 | 2 | 1200 (1) | 1200 (1) | holds |
| tt | 4 | 2 | 0 of 40 | 0 of 40 | 2 | 1 | 1200 (18) | 1200 (1) | chosen |
| tt | 4 | 3 | 0 of 40 | 0 of 40 | 3 | 0 | 1200 (1) | 1200 (1) | holds |
| tt | 5 | 0 | 0 of 40 | 15 of 40 | 0 | 0 | 1200 (1) | -1200 (1) | overkill |
| ss_cold | 4 | 0 | 5 of 40 | 0 of 40 | 0 | 2 | -82 (18) | 1080 (1) | escapes |
| ss_cold | 4 | 1 | 0 of 40 | 0 of 40 | 0 | 1 | 976 (18) | 1080 (1) | holds |
| ss_cold | 4 | 2 | 0 of 40 | 0 of 40 | 1 | 0 | 905 (39) | 1080 (1) | chosen |
| ss_cold | 4 | 3 | 0 of 40 | 1 of 40 | 2 | 0 | 1080 (1) | -1080 (13) | overkill |
| ff_hot | 4 | 1 | 7 of 40 | 0 of 40 | 0 | 2 | -576 (25) | 1320 (21) | escapes |
| ff_hot | 4 | 2 | 0 of 40 | 0 of 40 | 0 | 1 | 1320 (21) | 1320 (21) | holds |
| ff_hot | 4 | 3 | 0 of 40 | 0 of 40 | 1 | 0 | 1320 (21) | 1320 (21) | holds |
| ff_hot | 5 | 0 | 0 of 40 | 0 of 40 | 0 | 2 | 1320 (21) | 1320 (21) | holds |
| ff_hot | 5 | 1 | 0 of 40 | 0 of 40 | 1 | 1 | 1320 (21) | 1320 (21) | chosen |
| ff_hot | 5 | 2 | 0 of 40 | 0 of 40 | 2 | 0 | 1320 (21) | 1320 (21) | holds |
| ff_hot | 5 | 3 | 0 of 40 | 1 of 40 | 3 | 0 | 1320 (21) | -1320 (33) | overkill |
| ff_hot | 6 | 0 | 0 of 40 | 0 of 40 | 0 | 0 | 1320 (21) | 1320 (21) | holds |
| ff_hot | 6 | 1 | 0 of 40 | 8 of 40 | 1 | 0 | 1320 (21) | -1320 (39) | overkill |
| sf_hot | 3 | 3 | 3 of 40 | 0 of 40 | 0 | 0 | -420 (39) | 1080 (30) | escapes |
| sf_hot | 4 | 0 | 0 of 40 | 0 of 40 | 0 | 3 | 1080 (18) | 1080 (30) | holds |
| sf_hot | 4 | 1 | 0 of 40 | 0 of 40 | 1 | 2 | 1080 (30) | 1080 (30) | holds |
| sf_hot | 4 | 2 | 0 of 40 | 0 of 40 | 2 | 1 | 1080 (30) | 1080 (30) | chosen |
| sf_hot | 4 | 3 | 0 of 40 | 0 of 40 | 3 | 0 | 1080 (39) | 1080 (30) | holds |
| fs_cold | 4 | 1 | 9 of 40 | 0 of 40 | 0 | 2 | -874 (1) | 1080 (1) | escapes |
| fs_cold | 4 | 2 | 4 of 40 | 0 of 40 | 0 | 1 | -528 (39) | 1080 (1) | escapes |
| fs_cold | 4 | 3 | 0 of 40 | 0 of 40 | 0 | 0 | 1080 (1) | 1080 (1) | chosen |
| fs_cold | 5 | 0 | 0 of 40 | 3 of 40 | 0 | 0 | 1080 (18) | -1080 (3) | overkill |
| fs_cold | 5 | 1 | 0 of 40 | 14 of 40 | 1 | 0 | 1080 (1) | -1080 (3) | overkill |

- A margin counts the neighbouring taps of the same code that were run. Tap 0 of code 4 at fs_cold is not a
  candidate (its nominal weak CUT is undecided), so it was not run and gives no margin.
- Every failing sound sample flipped outright (good_hold at minus the supply). The escaping weak samples are
  undecided or did not flip. No weak sample failed its write in the full form.
- At tt and sf_hot, taps 1 and 2 of code 4 tie on both margins (1 and 2) and are equally near the middle of the
  holding run 0 to 3, so the longer tap, 2, is taken. At ss_cold taps 1 and 2 tie the same way on 0 and 1.

### Misses

None: every corner has a setting with no escape, no overkill and no upset in sign-off's 40 samples of each kind.
fs_cold holds with no margin on either side: tap 2 of code 4 lets 4 of 40 weak samples escape, tap 3 is the longest
tap, and code 5 loses 3 sound samples at tap 0. ss_cold holds with no sound-side margin: tap 3 loses one sound
sample (sample 13).

### Form check

At every corner the 40 weak samples of the chosen setting and of its weak-side edge ran in the full form and in
the weak short form of sign-off (20 signoff sim calls, 800 samples). No sample failed its write in the full form,
none was without figures, and no outcome differed. The largest differences, short form minus full form, were
+0.28 mV on pre_stress (ff_hot), 0.02 mV on the bitline levels, +0.43 mV on bl_end and -0.94 mV on blb_end (ff_hot
code 5 tap 0, samples 28 and 39), all within the 2 mV of the check. weak_flip off the rails moved by up to
-1.25 mV (ss_cold code 4 tap 2, sample 39, 905 mV). The short form starts the stress with Q higher by the settle's
residue, so its weak_flip is the lower (`doc/detection.md`, Settle).

### Fresh draw

The same runs went on at each chosen setting with `signoff sim --seed 1 --samples 200` (samples 10001 to 10200),
weak and sound, a score that gates nothing:

| corner | code | tap | escapes | overkill | upsets | score (samples judged right) | failing samples (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 2 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| ss_cold | 4 | 2 | 0 of 200 | 7 of 200 | 0 | 393 of 400 | sound 10018 (-173), 10061 (-1080), 10126 (-198), 10160 (-199), 10185 (-1080), 10191 (-1080), 10200 (-508) |
| ff_hot | 5 | 1 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| sf_hot | 4 | 2 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |
| fs_cold | 4 | 3 | 0 of 200 | 0 of 200 | 0 | 400 of 400 | none |

ss_cold holds sign-off's 40 sound samples at tap 2 and loses one at tap 3, and the fresh draw loses 3.5% of its
sound samples at tap 2: the sound edge there lies close to tap 2, and a sound cell fails the test about once in 30
at ss_cold. Its weak samples are all detected (least 556 mV, sample 10012). The report names the first three
failing samples and counts the rest. The others were read from the fresh draw's values
(`build/calibrate/ss_cold/seed_1_code_4_tap_2`).

### Sign-off at the chosen settings

`signoff run signoff/sram6t.toml -j 2` on the tree of commit 0a59160 with these settings in the codes file passed
every specification row at every corner. weak_detected gave 1079.89 to 1319.9 mV and ratio_upsets 0, all 200 sound
samples of good_held held (least 1079.96 mV, sf_hot sample 30) and all 200 weak samples of weak_detected_mc were
detected (least 905.09 mV, ss_cold sample 39, the one sample off the rail in the calibration's runs too). The
stretch row weak_detected_1meg misses only at ss_cold (-740 mV): a 1 MOhm open lets the CUT hold at the setting
chosen for 10 MOhm there.

## What limits each corner

We count the margin of a setting in taps within its code, on the weak side (shorter taps with no escape) and on the
sound side (longer taps with no overkill and no upset).

- tt (code 4, tap 2): two taps on the weak side and one on the sound side. Every tap of code 4 holds, code 3 lets 3
  of 40 weak samples escape at tap 3, and code 5 loses 15 sound samples at tap 0.
- ss_cold (code 4, tap 2): one tap on the weak side, none on the sound side. Tap 0 lets 5 of 40 weak samples escape
  and tap 3 loses one sound sample (sample 13). Code 3 does not flip the nominal weak CUT and code 5 flips the
  nominal sound CUT at every tap.
- ff_hot (code 5, tap 1): one tap on each side. Tap 3 of code 5 loses one sound sample, and so do 8 of 40 at code 6
  tap 1.
- sf_hot (code 4, tap 2): as tt, two taps on the weak side and one on the sound side. Code 3 lets 3 escape at tap
  3, and code 5 flips the nominal sound CUT at every tap.
- fs_cold (code 4, tap 3): no margin on either side. Tap 2 lets 4 of 40 weak samples escape, tap 1 nine, and tap 3
  is the longest tap. Code 5 loses 3 sound samples at tap 0.

At fs_cold the weak edge lies between taps 2 and 3 of code 4 and the sound edge beyond tap 3, so a longer tap
would give the setting a margin. At ss_cold both edges lie within the four taps of code 4.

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
| tt | 4 / 2 | 39.5 | 842 / 806 | 842 / 839 | 401 | 510 / none |
| ss_cold | 4 / 2 | 23.8 | 876 / 821 | 876 / 851 | 237 | 332 / none |
| ff_hot | 5 / 1 | 53.6 | 925 / 819 | 555 / 567 | -95 | 16 / none |
| sf_hot | 4 / 2 | 29.6 | 795 / 730 | 795 / 759 | 317 | 453 / none |
| fs_cold | 4 / 3 | 24.8 | 821 / 796 | 821 / 827 | 152 | 373 / 389 |

The hand drops lie 2% below to 13% above the simulated ones, mostly above, because the read current falls as the
bitline falls. At ff_hot BL collapses during the stress once the weak CUT has flipped, so the hand end level, which
adds that fall, lies below zero there. At tt, ss_cold, ff_hot and sf_hot every tap of the chosen code flips the
nominal weak CUT, so only the lower bound of its flip level is known. The read currents are those of the iread
bench rounded to 0.1 uA, and the table was computed with them from `calibration/shmoo.csv` and
`calibration/codes.toml` of the tree of commit 0a59160 and its calibration, with the test's own functions.

## Run time

`make calibrate WORKERS=6` on the tree of commit 0a59160 ran the sample runs and the form check in 1 h 1 min 11 s
and 20,774 CPU seconds (20,256 user and 518 system, through `/usr/bin/time`), on 6 of the 8 cores of a machine whose
other cores ran unit tests and extractions for part of the time. The 30 sample runs (2,430 ngspice runs) took
40 minutes, 65 to 93 s a setting, and the form check (20 calls, 820 runs) 22 minutes. The fresh draw (2,005 runs),
run afterwards with the same workers, took 31 min 27 s and 11,110 CPU seconds. The calibration's CPU seconds compare
only on one machine (`doc/detection.md`, Run time). Sign-off runs only the chosen settings, so none of this is in
CI.
