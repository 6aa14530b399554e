# Calibration

Each corner runs the weak-cell test at its own ratio code k (0 to 8) and one-shot tap (0 to 3), recorded in
`calibration/codes.toml`. The setting must flip a CUT with a 10 MOhm open in its Q-side pull-up drain, hold every
mismatch sample of a sound CUT in both passes and upset no ratio cell. The calibration picks it from the nominal
shmoo (`doc/detection.md`) and from the 40 sound samples that sign-off draws, run at every candidate on the
extracted column.

## How the pick works

1. The shmoo runs the weak CUT and the nominal sound CUT at every code and tap (`make shmoo`,
   `calibration/shmoo.csv`). A setting is a candidate when the weak CUT flips, the nominal sound CUT holds in both
   passes and neither run upsets a ratio cell.
2. `make calibrate` runs every candidate through `signoff sim signoff/sram6t.toml rcrt --samples 40 --at code=K
   --at tap=T --at r_open=10000000.0`, one setting after the other with the runs of each shared among the cores,
   one run folder a run. The corner's own open keeps the stretch row's 1 MOhm run out. So the runs are sign-off's
   own: the same header, the extracted netlist, the short form for the sound samples and samples 1 to 40 (each run
   folder's `header.spice` holds `.option seed=N` for sample N), and the weak CUT's full sequence beside them. The next longer tap of a candidate is run too where its nominal runs hold with no upset,
   because the longer guard needs it.
3. A candidate holds when every sample holds at the 500 mV bar, no sample upsets a ratio cell and the weak CUT
   flips in the same run. The hold of each sample is read from `spec/values.csv` (good_held, in mV, on the layout
   netlist) and its upsets from the sample's `command.log`, whose good_hold must equal the value in the table. A
   values file that can't be read, a figure without a unit, values of another setting or a set of samples other
   than 1 to 40 stops the calibration, and a sample without figures makes its candidate an error, never a hold.
4. Of the candidates that hold, those with both guards held come first, then one, then none, and among equals the
   lower code and then the shorter tap. The shorter guard holds when the nominal weak CUT flips at the next shorter
   tap, and the longer guard when the next longer tap holds all 40 samples with no upset. Tap 0 and tap 3 have no
   guard on one side ("none").
5. A corner without a candidate that holds goes on the miss list, with its nearest settings (the candidates with
   the fewest failing samples), both bitline levels and what failed there, and so does a corner whose nominal
   results are not monotone in the tap at the chosen code. The codes file records the miss with the nearest
   setting, which the bench then runs, so the rows fail there with figures.

The calibration writes `calibration/codes.toml`, `calibration/report.md` (the tables below),
`calibration/candidates.csv` (one line a sample run) and `doc/shmoo.png`, whose cells show the failing samples of each setting
run (M failing/run). A fresh draw at each chosen setting (`--fresh-samples`, `--fresh-seed`) is a score: it is
reported and gates nothing.

## Report

The tables below are `calibration/report.md` as `make calibrate WORKERS=6` wrote it on the tree of commit fe1e755
(`python3 -m buds.calibrate --from-table calibration/shmoo.csv --workers 6 --fresh-samples 200 --fresh-seed 1`),
from the shmoo that `make shmoo WORKERS=6` wrote on the same tree. The levels are those of the nominal weak run. The
plot was drawn again from the same runs, with the failing settings coloured, by `python3 -m buds.calibrate
--from-table calibration/shmoo.csv --from-runs --fresh-samples 200 --fresh-seed 1` with the other outputs sent
elsewhere, which gave the same report and codes file.

| corner | code | tap | RWL0 width (ps) | BL after pulse (mV) | BLB after pulse (mV) | BL end of stress (mV) | BLB end of stress (mV) | shorter guard | longer guard | weak flip (mV) | nominal sound hold (mV) | samples failed | worst sample hold (mV) | worst seed | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 2 | 559 | 486 | 472 | 515 | 313 | held | held | 1200 | 1200 | 0 of 40 | 1200 | 1 | chosen |
| ss_cold | 4 | 2 | 991 | 337 | 324 | 363 | 202 | missed | held | 1080 | 1080 | 0 of 40 | 1080 | 1 | chosen |
| ff_hot | 5 | 2 | 392 | 508 | 805 | 12 | 738 | held | held | 1320 | 1320 | 0 of 40 | 1320 | 28 | chosen |
| sf_hot | 4 | 2 | 681 | 429 | 417 | 454 | 319 | held | held | 1080 | 1080 | 0 of 40 | 1080 | 21 | chosen |
| fs_cold | 5 | 0 | 766 | 342 | 615 | 250 | 388 | none | held | 1080 | 1080 | 0 of 40 | 1080 | 1 | chosen |

No corner is on the miss list. Every candidate ran with its 40 samples, and six of the 27 lost sound samples:

| corner | code | tap | run for | weak flip in the run (mV) | samples failed | worst sample hold (mV) | worst seed | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 1 | candidate | 1200 | 0 of 40 | 1200 | 1 | held |
| tt | 4 | 2 | candidate | 1200 | 0 of 40 | 1200 | 1 | chosen |
| tt | 4 | 3 | candidate | 1200 | 0 of 40 | 1200 | 1 | held |
| tt | 5 | 0 | candidate | 1200 | 0 of 40 | 1200 | 1 | held |
| tt | 5 | 1 | candidate | 1200 | 0 of 40 | 1200 | 1 | held |
| tt | 5 | 2 | candidate | 1200 | 6 of 40 | -1200 | 4 | rejected |
| ss_cold | 4 | 2 | candidate | 1080 | 0 of 40 | 1080 | 1 | chosen |
| ss_cold | 4 | 3 | candidate | 1080 | 0 of 40 | 1080 | 1 | held |
| ff_hot | 4 | 3 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| ff_hot | 5 | 1 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| ff_hot | 5 | 2 | candidate | 1320 | 0 of 40 | 1320 | 28 | chosen |
| ff_hot | 5 | 3 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| ff_hot | 6 | 0 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| ff_hot | 6 | 1 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| ff_hot | 6 | 2 | candidate | 1320 | 2 of 40 | -1320 | 17 | rejected |
| ff_hot | 7 | 0 | candidate | 1320 | 0 of 40 | 1320 | 28 | held |
| sf_hot | 4 | 1 | candidate | 1080 | 0 of 40 | 1080 | 21 | held |
| sf_hot | 4 | 2 | candidate | 1080 | 0 of 40 | 1080 | 21 | chosen |
| sf_hot | 4 | 3 | candidate | 1080 | 0 of 40 | 1080 | 21 | held |
| sf_hot | 5 | 0 | candidate | 1080 | 0 of 40 | 1080 | 21 | held |
| sf_hot | 5 | 1 | candidate | 1080 | 22 of 40 | -1080 | 4 | rejected |
| fs_cold | 4 | 3 | candidate | 1080 | 0 of 40 | 1080 | 1 | held |
| fs_cold | 5 | 0 | candidate | 1080 | 0 of 40 | 1080 | 1 | chosen |
| fs_cold | 5 | 1 | candidate | 1080 | 0 of 40 | 1080 | 1 | held |
| fs_cold | 5 | 2 | candidate | 1080 | 1 of 40 | -1080 | 4 | rejected |
| fs_cold | 5 | 3 | candidate | 1080 | 8 of 40 | -1080 | 4 | rejected |
| fs_cold | 6 | 0 | candidate | 1080 | 11 of 40 | -1080 | 1 | rejected |

Every failing sample flipped outright (good_hold at minus the supply). A sample that holds reads back within
0.3 mV of the supply, so where every sample holds the worst hold and its seed say little. No sample upset a ratio
cell, and the weak CUT flipped in every sample run as it had in the shmoo.

Against the nominal pick of the shmoo alone, fs_cold moves from code 5 tap 1 to code 5 tap 0. Tap 2 of code 5
fails one sample (seed 4), so tap 1 keeps only its shorter guard and tap 0 only its longer one, and the tie goes to
the shorter tap. The other corners keep the settings of the nominal pick.

### Fresh draw

The same command ran each chosen setting again with `signoff sim --seed 1 --samples 200` (samples 10001 to 10200),
a score that gates nothing:

| corner | code | tap | seeds | samples failed | worst sample hold (mV) | worst seed | what failed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 2 | 10001 to 10200 | 0 of 200 | 1200 | 10001 | none |
| ss_cold | 4 | 2 | 10001 to 10200 | 0 of 200 | 1080 | 10001 | none |
| ff_hot | 5 | 2 | 10001 to 10200 | 0 of 200 | 1320 | 10089 | none |
| sf_hot | 4 | 2 | 10001 to 10200 | 0 of 200 | 1080 | 10060 | none |
| fs_cold | 5 | 0 | 10001 to 10200 | 0 of 200 | 1080 | 10001 | none |

### Sign-off at the chosen settings

`signoff run` in CI on a clean clone of commit 18ca798 read these settings from the codes file. weak_detected
gave 1080 to 1320 mV, ratio_upsets 0 at every corner, and every one of the 200 sound samples of good_held held (least
1079.97 mV, sf_hot sample 21).

## What limits each corner

We count the margin of a setting in taps within its code, on the weak side (shorter taps that still flip the
weak CUT) and on the sound side (longer taps that still hold all 40 samples with no upset).

- tt (code 4, tap 2): the weak side limits it. Tap 1 still flips the weak CUT and tap 0 does not (BL 590 mV at the
  end of the stress), so there is one tap of weak-side margin. On the sound side tap 3, the last, holds all 40
  samples, and code 5 loses 6 samples at tap 2.
- ss_cold (code 4, tap 2): the weak side limits it, with no margin. The weak CUT is undecided at tap 1 (365 mV),
  because the taps at ss_cold are only 2.4% apart from tap 1 to tap 2 (968 and 991 ps) against a width spread of
  3.3% (pulse_spread). Tap 3 holds all samples. Code 5 flips the nominal sound CUT at every tap, so ss_cold has
  only two candidates.
- ff_hot (code 5, tap 2): the weak side limits it, by one tap. Tap 1 flips the weak CUT and tap 0 does not, and
  tap 3, the last, holds all samples. Code 6 loses 2 samples at tap 2.
- sf_hot (code 4, tap 2): the weak side limits it, by one tap. Tap 1 flips and tap 0 is undecided. Tap 3 holds all
  samples, while code 5 loses 22 samples at tap 1.
- fs_cold (code 5, tap 0): the sound side limits it, by one tap. Tap 1 holds all 40 samples, tap 2 loses one
  (seed 4) and tap 3 eight. On the weak side tap 0 is the shortest tap, and code 4 flips the weak CUT only at
  tap 3.

At four corners the weak side is the nearer edge, so a shorter pulse or a weaker read current there loses
detection before it loses a sound cell. At fs_cold the sound side is the nearer edge.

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
| tt | 4 / 2 | 39.5 | 773 / 714 | 773 / 728 | 457 | 554 / 590 |
| ss_cold | 4 / 2 | 23.8 | 806 / 743 | 806 / 756 | 300 | 363 / 377 |
| ff_hot | 5 / 2 | 53.6 | 939 / 812 | 563 / 515 | -115 | 19 / 705 |
| sf_hot | 4 / 2 | 29.6 | 728 / 651 | 728 / 663 | 377 | 494 / 534 |
| fs_cold | 5 / 0 | 24.8 | 796 / 738 | 477 / 465 | 192 | 250 / none |

The hand drops are 3 to 16% above the simulated ones, because the read current falls as the bitline falls. At
ff_hot and fs_cold BL collapses during the stress once the weak CUT has flipped, so the hand end level, which adds
that fall, lies below zero at ff_hot. At fs_cold every tap of code 5 flips the weak CUT, so only the lower bound of
its flip level is known.

## Run time

The shmoo (`make shmoo WORKERS=6`) took 615 s and 3,463 CPU seconds. In `make calibrate WORKERS=6` the 27 sample
runs (1,107 ngspice runs) took 26 minutes and 8,535 CPU seconds, 48 to 69 s a setting, and the fresh draw (1,005
runs) 22 minutes and 7,730 CPU seconds, on six cores of an 8-core machine. Sign-off runs only the chosen settings,
so none of this is in CI.
