# Time steps of the transient decks

Unless `tran` is given a maximum step, ngspice holds its internal step to the print step, so a deck with a 10 or 20
ps print step takes that step through long flat stretches where its edges would allow far longer ones. Every
transient deck of the search, the benches and the ladder now names a maximum step, and each is compared at ss_cold,
where the steps are longest, with the same deck at a 1 ps maximum step. `python3 -m buds.steps` (`make steps`) runs
the comparison, prints each figure beside its tolerance and the CPU seconds of both runs, and exits non-zero when a
figure moves past its tolerance. It builds the benches around the extracted cells of `make extract`, with the models
of `buds/corners.py`, as the search and the tests do.

## Decks

| deck | print step | maximum step | options | what is read |
| --- | --- | --- | --- | --- |
| contrast deck (`buds/contrast.py`, search) | 20 ps | 200 ps (was the print step) | none | V(QB) - V(Q) of each copy at the last point |
| pulse bench (`benches/pulse.sp`) | 10 ps | 200 ps (was the print step) | `chgtol=1e-17 trtol=1 reltol=1e-4` | PULSEB at every computed point, crossings interpolated by `buds/pulse.py` |
| pattern bench (`benches/pattern.sp`) | 5 ps | 700 ps, one cycle (unchanged) | none | bitlines after `linearize` at 5 ps, at set times |
| tap and code ladder (`buds/oneshot.py`) | 10 ps (was 1 ps) | 100 ps (was 1 ps) | `chgtol=1e-17 trtol=1 reltol=1e-4` | `meas` of BL at 2.9 ns and of RWL0's crossings |
| rcrt bench (`buds/rcrt.py`), full and short form | 10 ps | 100 ps | `chgtol=1e-17 trtol=1 reltol=1e-4` | `meas` at set times, RWL0's crossings and the BL driver's charge |

The pulse bench and the ladder need the options, because with a long maximum step the truncation error must shorten
the step at the edges, and ngspice's default charge tolerance (chgtol, 1e-14 C) is larger than the charge on the
one-shot's nodes, so the error estimate never acts. The ladder at ss_cold, code 4 and tap 3, with its `.option` line
taken out, gave 425.15 mV and 755.11 ps against 408.28 mV and 747.61 ps at a 1 ps step; with the options it gives
408.39 mV and 747.57 ps. The issue that asked for the caps measured the pulse bench at ss_cold sample 1 with a plain
100 ps cap: 6 to 9 ps shorter widths. The pulse bench also prints its samples with twelve digits (`set numdgt=12`),
because two steps at an edge can lie under 1 fs apart, and at the default eight digits such a pair printed the same
time in a probe at ss_cold, which `buds/pulse.py` rejects.

The contrast deck reads only the last point, after 5 ns of settling, and needs no options. The pattern bench
already ran at a one-cycle maximum step, and is compared here as it stands.

Left at their fine print step, with no maximum step: the test decks of `tests/test_oneshot.py` (retrigger and RWL
width, 2 ps over 3 to 11 ns), `tests/test_rwl_driver.py` (1 ps over 1.5 ns) and `tests/test_benches.py` (the slow
write ramp, 1/2000 of the ramp). They are short, their print step is the reference step itself, and they check the
cells against hand figures or a second simulation at that step. The read deck of `tests/test_pattern.py` takes the
pattern bench's one-cycle maximum step.

## Comparison at ss_cold

The tolerances are those of `buds/steps.py`: a flip level and a count must not move at all.

| deck | figure | tolerance | as written | 1 ps maximum | difference |
| --- | --- | --- | --- | --- | --- |
| contrast, weak | flip level | 0 | 0.41 V | 0.41 V | 0 |
| contrast, weak | V(QB) - V(Q), worst copy (0.42 V) | 1 mV | -54.61 mV | -55.41 mV | +0.79 mV |
| contrast, sound | flip level | 0 | 0.30 V | 0.30 V | 0 |
| contrast, sound | V(QB) - V(Q), worst copy (0 V) | 1 mV | 1.08001 V | 1.08000 V | +0.01 mV |
| pulse | pulses | 0 | 4 | 4 | 0 |
| pulse | width tap 0 | 1 ps | 917.41 ps | 917.26 ps | +0.15 ps |
| pulse | width tap 1 | 1 ps | 968.85 ps | 968.73 ps | +0.12 ps |
| pulse | width tap 2 | 1 ps | 991.34 ps | 991.21 ps | +0.13 ps |
| pulse | width tap 3 | 1 ps | 1054.18 ps | 1054.08 ps | +0.10 ps |
| pulse | least tap step | 1 ps | 22.49 ps | 22.48 ps | +0.02 ps |
| pulse | largest tap ratio | 0.002 | 1.06339 | 1.06343 | -0.00004 |
| pattern | bits read wrong | 0 | 0 | 0 | 0 |
| pattern | smallest read differential | 1 mV | 117.63 mV | 117.23 mV | +0.40 mV |
| ladder, code 4, tap 3 | BL level | 1 mV | 408.39 mV | 408.47 mV | -0.08 mV |
| ladder, code 4, tap 3 | RWL0 width | 1 ps | 747.57 ps | 747.50 ps | +0.07 ps |

The rcrt bench was added later. Its three forms (`doc/detection.md`, Sequence) ran at ss_cold's setting in
`calibration/codes.toml` (code 4, tap 3) on the tree of commit 234cd82, with the 250 ns settle and KLU. The sound
deck has two `tran` lines, one a pass, and both take the reference step.

| deck | figure | tolerance | as written | 1 ps maximum | difference |
| --- | --- | --- | --- | --- | --- |
| rcrt, weak, full form | weak_flip | 1 mV | 1079.91 mV | 1079.91 mV | 0.00 mV |
| rcrt, weak, full form | pre_stress | 1 mV | 1071.31 mV | 1071.31 mV | 0.00 mV |
| rcrt, weak, full form | bl_level, blb_level | 1 mV | 298.64, 286.19 mV | 298.69, 286.24 mV | -0.05, -0.05 mV |
| rcrt, weak, full form | bl_end, blb_end | 1 mV | 327.70, 233.89 mV | 327.74, 233.85 mV | -0.05, +0.04 mV |
| rcrt, weak, full form | t_pulse_ps | 1 ps | 1054.21 ps | 1054.11 ps | +0.11 ps |
| rcrt, weak, full form | c_bitline_ff | 0.5 fF | 117.14 fF | 117.13 fF | +0.01 fF |
| rcrt, weak, short form | pre_stress | 1 mV | 1071.50 mV | 1071.50 mV | 0.00 mV |
| rcrt, weak, short form | bl_end, blb_end | 1 mV | 327.70, 233.85 mV | 327.75, 233.81 mV | -0.05, +0.05 mV |
| rcrt, weak, short form | t_pulse_ps | 1 ps | 1054.22 ps | 1054.11 ps | +0.11 ps |
| rcrt, sound, short form | good_hold | 1 mV | 1080.00 mV | 1080.00 mV | 0.00 mV |
| rcrt, sound, short form | bl_end, blb_end | 1 mV | 365.57, 4.72 mV | 365.58, 4.73 mV | -0.01, -0.00 mV |
| rcrt, sound, short form | t_pulse_ps | 1 ps | 1054.21 ps | 1054.11 ps | +0.11 ps |

ratio_upsets (0), code and tap were equal, and the other figures moved less than those shown. One run took 9.2
CPU seconds (weak, full form), 2.6 (weak, short form) and 4.6 (sound) as written, against 341.6, 23.8 and 44.3 at
the 1 ps maximum step. The whole comparison took 5 min 43 s and 429 CPU seconds on two workers. Before the weak
short form and KLU (code 4 tap 2, 60 ns settle), the weak run took 9.8 CPU seconds and the sound run 7.1, in a
run on an earlier machine, so the two pairs compare only loosely (machines of our kind differ up to 3 times in
ngspice speed).

CPU seconds of one run, as the decks were before (commit 6873737) and as they are now (commit cb1a405):

| deck | before | now | 1 ps maximum, now |
| --- | --- | --- | --- |
| contrast, weak | 3.5 | 1.7 | 54.3 |
| contrast, sound | 3.5 | 1.5 | 47.9 |
| pulse | 9.5 | 4.3 | 88.0 |
| pattern | 12.7 | 12.3 | 156.5 |
| ladder, one point | 3.5 | 1.8 | 4.3 |

The decks as they were pass the same comparison, with one exception: the contrast deck at its 20 ps print step
left the undecided copy at 0.42 V 1.22 mV from the 1 ps run, past the 1 mV tolerance, where the 200 ps cap leaves
it 0.79 mV away. That copy ends far from both 500 mV bars, so no flip level moved. The pulse widths at the old 10 ps
step were within 0.11 ps of their own 1 ps run.

The whole ladder of `python3 -m buds.oneshot --workers 2 --oneshot build/extracted/oneshot.spice` (seven codes, four
taps, five corners) printed levels and widths before and after the cap that differ by at most one in the last
printed digit (1 mV, 1 ps).

## Tests

Two of the comparisons run in `make test` at one point each: the contrast deck with five weak copies at 0.40 to
0.44 V at ss_cold (`tests/test_steps.py`), and the ladder at ss_cold, code 4 and tap 3 (`tests/test_oneshot.py`),
each against the same deck at a 1 ps maximum step with the tolerances above. The pulse and pattern benches are
compared by the recorded run above and by `make steps`, not in `make test`, because their 1 ps runs take 88 and 157
CPU seconds. `tests/test_steps.py` also runs `buds/pulse.py` on one waveform shape, four pulses of known width with
40 ps edges, at a fine output (every 1 ps) and a coarse one (every 200 ps, and every 10 ps within 100 ps of an
edge, as the capped bench steps at its edges): every figure agrees within its tolerance. The same shape at a plain
100 ps output moves the widths by 6 to 44 ps, and the comparison fails it.

## Sign-off

Every row that passed in `signoff run` still passes, with the same worst figures to within 0.1 ps and 0.0002 of
ratio at every corner. Against the run before the caps, the per-corner figures of `spec/values.csv` moved only in
the pulse rows: tap_order by 0.1 ps at tt, sf_hot and fs_cold, tap_ratio by at most 0.0002 (1.1107 to 1.1109 at
ff_hot, the worst corner), and the pulse_spread stretch row from 0.033176 to 0.033171. Every other figure, the
pattern and cell rows included, is the same, and the three faults are caught as before.

| row | before | now | limit |
| --- | --- | --- | --- |
| pulse_count | 4 at every corner | 4 at every corner | 4 |
| tap_order | 22.5 ps at ss_cold | 22.5 ps at ss_cold | at least 15 ps |
| tap_ratio | 1.1107 at ff_hot | 1.1109 at ff_hot | at most 1.12 |
| pulse_spread (stretch) | 0.033176 | 0.033171 | at most 0.03 |

## Runs

Both comparisons ran at the same time, each on two cores, while a `make size` took two more.

| figures | commit | command |
| --- | --- | --- |
| comparison and CPU, now | cb1a405 | `make steps WORKERS=2` |
| figures and CPU before | 6873737, with `buds/steps.py` and `buds/ngspice.py` of cb1a405 | `python3 -m buds.steps --workers 2 contrast pulse pattern ladder` |
| ladder before and after | 6873737 and cb1a405 | `python3 -m buds.oneshot --workers 2 --oneshot build/extracted/oneshot.spice` |
| ladder without options | cb1a405 | `ngspice.run` of `oneshot.ladder_deck(COLUMN, ss_cold, 4, 3)` with the `.option` line removed |
| sign-off before and after | 6873737 and cb1a405 | `.ci/run` on clean clones, at the same time, on two cores each |
| rcrt comparison | 234cd82 | `python3 -m buds.steps rcrt --workers 2` |
