# Sizing search

The six sizes of the bitcell are chosen by a differential evolution search over batch ngspice runs of the cell
benches (`buds/search.py`, run by `make size`). Each candidate is simulated at schematic level at the five corners of
the specification with the same decks that sign-off runs on the extracted cell (`benches/butterfly.sp`,
`benches/ncurve.sp`, `benches/iread.sp`), plus two detection contrast decks a corner. The search keeps the best
candidate and writes it to `design/sizing.toml`.

## Objective

Every cell row is scored by its normalised slack, the margin to the specification's bound as a share of that
bound, after a mismatch guard band is taken off the figure. The candidate's slack is the smallest over hold SNM,
read SNM, write margin and read current at the five corners, and the cell area. The limits are read from
`signoff/sram6t.limits.toml`, and the area comes from the layout generator's floorplan arithmetic
(`bitcell_area_um2`), which gives the exact bounding box without drawing.

The detection contrast is a constraint. At each corner it is the highest bitline level at which a weak cell flips,
less the highest level at which a sound cell flips and less the sound level's guard band. It must be at least
60 mV at every corner, which leaves room for about two tap settings within a code step of about 120 mV. Each level
comes from one transient deck (`buds/contrast.py`) that holds a row of cells, all storing Q = 1, each with its BL
held at one level of the grid and BLB at VDD:

| design value | value |
| --- | --- |
| level grid | 0 V to 0.8 VDD in 10 mV steps |
| wordline stress | 10 ns, 50 ps edges, after 1 ns |
| read-out | 5 ns after the wordline falls |
| flip | V(QB) - V(Q) of at least 500 mV at the read-out |
| weak cell | the corner's r_open (10 MOhm) between the Q-side pull-up's drain and Q, Q charged to VDD by `.ic` |

A copy between the 500 mV bars is undecided and counts as no flip. A run where no copy flips is an error. Where the
top copy flips, the weak level is taken as the top of the grid, which can only understate the contrast, and a sound
run is an error. We expect the held bitline to understate the contrast, because in the real test the bitline
floats and a sound cell that holds pulls it up, while the weak cell cannot.

Candidates are ranked in tiers. Every candidate that meets the cell rows and the contrast beats every one that
misses the contrast, which beats every one that misses a cell row. Within a tier the smallest slack ranks, or the
shortfall of contrast. A candidate whose simulation fails or prints no figure is last, and the search goes on.

### Guard bands

The guard bands come from one 40-sample run (seeds 1 to 40, `.option seed`) of the start point, the first sizing
from the hand equations, kept in `design/start.toml`. For the cell rows they are the nominal figure at tt less the
worst sample, and they are taken off the figure at every corner. For the contrast they are the highest sound flip
level over the samples less the nominal one, at each corner. In one contrast run every copy is its own mismatch
sample, so the sound guard band is the worst of 3,500 to 4,200 cells and errs on the safe side.

| row | guard band |
| --- | --- |
| hold SNM | 21.94 mV |
| read SNM | 29.15 mV |
| write margin | 18.04 mV |
| read current | 2.83 uA |
| sound flip level | 40 mV at tt, 50 mV at ss_cold, 40 mV at ff_hot, 30 mV at sf_hot, 30 mV at fs_cold |

## Search

scipy's `differential_evolution` runs with a fixed seed on whole grid steps of 5 nm, `best1bin`, a population of 30
(five for each size), mutation 0.5 to 1.0, recombination 0.7, a Latin hypercube start with the start point as one
member, no polishing and no early stop. The count of evaluations is fixed (`SEARCH_EVALUATIONS`, 300 by default, a
multiple of the population), never a time. The lower bounds are the model bins.

| size | pull-down | access | pull-up |
| --- | --- | --- | --- |
| W (um) | 0.42 to 1.50 | 0.42 to 1.00 | 0.42 to 0.80 |
| L (um) | 0.15 to 0.40 | 0.15 to 0.50 | 0.35 to 1.00 |

A candidate takes 25 decks: three cell benches and two contrast decks at five corners. They run one thread a
ngspice process, in one run folder a worker, with the models read by `.include` of the corner's files rather than
by `.lib` (about 0.2 s against 3 s a run). A whole generation goes into one pool. Every evaluation is written to
`build/search/evaluations.csv`.

The contrast deck runs with a 200 ps maximum step at a 20 ps print step (`doc/steps.md`). At ss_cold every copy's
V(QB) - V(Q) stays within 1 mV of a run with a 1 ps maximum step. One evaluation of the committed sizing, its 25
decks, took 48.5 CPU seconds with the contrast decks at their print step and 22.1 CPU seconds with the cap
(`make steps WORKERS=2` at commit cb1a405, beside other runs on the machine). The cap went in only once `make size`
with the default seed and count returned the committed sizing with it (see Runs).

![convergence of the search](search.png)

The plot shows the smallest slack of each evaluation (grey, blue where the candidate also meets the contrast), the
best feasible slack so far (red) and the least contrast of each evaluation. The dotted lines are the aim of 15%
and the contrast bound of 60 mV.

## Result

Of 300 evaluations, 35 met every cell row and the contrast, the first at evaluation 60. The best is evaluation 294.

| device | W (um) | L (um) |
| --- | --- | --- |
| pull-down | 0.85 | 0.155 |
| access | 0.45 | 0.355 |
| pull-up | 0.455 | 0.48 |

| row | worst figure | corner | limit | guard band | slack |
| --- | --- | --- | --- | --- | --- |
| hold SNM | 369.91 mV | fs_cold | 300 mV | 21.94 mV | 0.160 |
| read SNM | 246.01 mV | sf_hot | 100 mV | 29.15 mV | 1.169 |
| write margin | 249.45 mV | fs_cold | 200 mV | 18.04 mV | 0.157 |
| read current | 23.82 uA | ss_cold | 10 uA | 2.83 uA | 1.098 |
| cell area | 8.71 um2 | | 10 um2 | | 0.129 |

The slack of each row at each corner, from the schematic figures:

| row | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| hold SNM | 0.580 | 0.513 | 0.469 | 0.273 | 0.160 |
| read SNM | 1.969 | 1.375 | 1.786 | 1.169 | 1.694 |
| write margin | 0.836 | 0.454 | 1.161 | 0.949 | 0.157 |
| read current | 2.665 | 1.099 | 4.078 | 1.672 | 1.194 |

| corner | weak flip level | sound flip level | guard band | contrast |
| --- | --- | --- | --- | --- |
| tt | 0.60 V | 0.38 V | 40 mV | 180 mV |
| ss_cold | 0.41 V | 0.30 V | 50 mV | 60 mV |
| ff_hot | 0.75 V | 0.45 V | 40 mV | 260 mV |
| sf_hot | 0.61 V | 0.40 V | 30 mV | 180 mV |
| fs_cold | 0.41 V | 0.24 V | 30 mV | 140 mV |

With 40 mismatch samples at tt the least figures are 478.20 mV of hold SNM (seed 24), 301.22 mV of read SNM
(seed 21), 365.21 mV of write margin (seed 14) and 37.45 uA of read current (seed 14).

The aim of a 15% slack on every row is not reached. The smallest slack is 12.9%, set by the cell area (8.71 um2),
with the write margin and hold SNM at fs_cold next at 15.7% and 16.0%. All three pull against the contrast at
ss_cold, which sits at its bound. A weak cell flips higher when the pull-up on its other side is strong, and a sound
cell flips lower when its own pull-up is strong, so the contrast asks for a strong pull-up. The write margin at
fs_cold then needs a long access device, and the long access device widens the cell. The first sizing, with its
long, weak pull-up, had a contrast of only 10 mV at ss_cold after the guard band. ss_cold was the corner of least
contrast in all 300 evaluations, and no evaluation reached a 15% slack even without the contrast. The best
feasible slack was still rising at the last generation, so a larger count of evaluations may find more.

The pull-up of this sizing leaks more than the first sizing's with its gate off (`doc/bitcell.md`). The search does
not weigh leakage, which is a stretch row.

## Against sign-off

Sign-off's figures of the same sizing on the extracted cell agree with the search's schematic figures within 1%,
except the read current, which extraction raises by 4%.

| row | search (schematic) | sign-off (extracted) |
| --- | --- | --- |
| hold SNM | 369.91 mV at fs_cold | 369.85 mV at fs_cold |
| read SNM | 246.01 mV at sf_hot | 247.40 mV at sf_hot |
| write margin | 249.45 mV at fs_cold | 247.65 mV at fs_cold |
| read current | 23.82 uA at ss_cold | 24.74 uA at ss_cold |
| cell area | 8.71 um2 | 8.709 um2 |
| write margin, 40 samples at tt | 365.21 mV | 349.21 mV |

The mismatch figures differ more, because the extracted devices come in another order and draw other samples for
the same seed.

## Benchmark

Plain random sampling over the same bounds, with the same seed, count and start point, stands as the baseline.

| method | evaluations to the first feasible sizing | feasible sizings | best smallest slack |
| --- | --- | --- | --- |
| differential evolution | 60 | 35 | 0.129 |
| random sampling | 151 | 1 | 0.012 |

Random sampling found one feasible sizing in 300, with 1.2% of area left. The feasible region is a thin band
between the contrast at ss_cold on one side and the area and write margin at fs_cold on the other, which evolution
follows and random draws seldom hit.

## Runs

Every figure above comes from these runs. The search and the benchmark ran at the same time on 8 cores.

| figures | commit | command |
| --- | --- | --- |
| search, guard bands, plot | fe134fd | `python3 -m buds.search --evaluations 300 --seed 1 --workers 5 --write SIZING` (33 minutes), then `python3 -m buds.search --plot build/search/evaluations.csv doc/search.png`. This is `make size` with five workers. |
| benchmark | fe134fd | `python3 -m buds.search --evaluations 300 --seed 1 --workers 3 --method random` |
| the same search with the contrast deck capped at 200 ps | 6873737 with `buds/contrast.py` of cb1a405 | `make size WORKERS=5`: 22 minutes 23 seconds on 5 of 8 cores, beside other runs |
| the same, on two cores | cb1a405 | `taskset -c 6,7 make size WORKERS=2` on a clean clone: 52 minutes, the same evaluations and plot |
| schematic slack per corner | fdf415b | `signoff sim signoff/sram6t.toml BENCH --schematic --samples 0` for butterfly, ncurve and iread |
| sign-off | fdf415b | `signoff run signoff/sram6t.toml` |

With the contrast deck capped, `make size` returned the same sizing, evaluation 294 of 300, with the same 35
feasible evaluations, the first at evaluation 60, and the same report to the last digit. The plot differs in one
point of the contrast panel, one evaluation whose least contrast moved by one 10 mV step of the grid, and
`doc/search.png` is that of the capped run. The result does not depend on the number of workers. An earlier run at
commit 4e8862f counted a weak level beyond the grid as a failed run, lost five candidates that way and ended at 9.4%
(evaluation 222).