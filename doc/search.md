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

A copy between the 500 mV bars is undecided and counts as no flip. A run where no copy flips, or where the top copy
does, is an error. The held bitline makes the contrast conservative. In the real test the bitline floats, so a
sound cell that holds also pulls its bitline up, while the weak cell cannot.

Candidates are ranked in tiers. Every candidate that meets the cell rows and the contrast beats every one that
misses the contrast, which beats every one that misses a cell row. Within a tier the smallest slack ranks, or the
shortfall of contrast. A candidate whose simulation fails or prints no figure is last, and the search goes on.

### Guard bands

The guard bands come from one 40-sample run (seeds 1 to 40, `.option seed`) of the start point, the first sizing
from the hand equations. For the cell rows they are the nominal figure at tt less the worst sample, and they are
taken off the figure at every corner. For the contrast they are the highest sound flip level over the samples less
the nominal one, at each corner. In one contrast run every copy is its own mismatch sample, so the sound guard band
is the worst of about 3,000 cells near the flip level and errs on the safe side.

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

![convergence of the search](search.png)

The plot shows the smallest slack of each evaluation (grey, blue where the candidate also meets the contrast), the
best feasible slack so far (red) and the least contrast of each evaluation. The dotted lines are the aim of 15%
and the contrast bound of 60 mV.

## Result

Of 300 evaluations, 36 met every cell row and the contrast, the first at evaluation 60. The best is evaluation 222.

| device | W (um) | L (um) |
| --- | --- | --- |
| pull-down | 0.82 | 0.305 |
| access | 0.485 | 0.405 |
| pull-up | 0.445 | 0.43 |

| row | worst figure | corner | limit | guard band | slack |
| --- | --- | --- | --- | --- | --- |
| hold SNM | 406.07 mV | fs_cold | 300 mV | 21.94 mV | 0.280 |
| read SNM | 230.33 mV | sf_hot | 100 mV | 29.15 mV | 1.012 |
| write margin | 238.68 mV | fs_cold | 200 mV | 18.04 mV | 0.103 |
| read current | 22.07 uA | ss_cold | 10 uA | 2.83 uA | 0.924 |
| cell area | 9.06 um2 | | 10 um2 | | 0.094 |

The slack of each row at each corner, from the schematic figures:

| row | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| hold SNM | 0.589 | 0.546 | 0.493 | 0.311 | 0.280 |
| read SNM | 1.781 | 1.496 | 1.471 | 1.012 | 1.834 |
| write margin | 0.846 | 0.445 | 1.227 | 0.958 | 0.103 |
| read current | 2.230 | 0.924 | 3.325 | 1.265 | 1.010 |

| corner | weak flip level | sound flip level | guard band | contrast |
| --- | --- | --- | --- | --- |
| tt | 0.59 V | 0.38 V | 40 mV | 170 mV |
| ss_cold | 0.41 V | 0.30 V | 50 mV | 60 mV |
| ff_hot | 0.78 V | 0.46 V | 40 mV | 280 mV |
| sf_hot | 0.60 V | 0.40 V | 30 mV | 170 mV |
| fs_cold | 0.41 V | 0.23 V | 30 mV | 150 mV |

With 40 mismatch samples at tt the least figures are 483.85 mV of hold SNM (seed 16), 288.50 mV of read SNM
(seed 21), 367.25 mV of write margin (seed 14) and 33.52 uA of read current (seed 14).

The aim of a 15% slack on every row is not reached. The smallest slack is 9.4%, set by the cell area (9.06 um2), with
the write margin at fs_cold next at 10.3%. Both pull against the contrast at ss_cold, which sits at its bound. A
weak cell flips higher when the pull-up on its other side is strong, and a sound cell flips lower when its own
pull-up is strong, so the contrast asks for a strong pull-up. The write margin at fs_cold then needs a long access
device, and a long access device and a wider pull-up widen the cell. The first sizing, with its long, weak pull-up,
had a contrast of only 10 mV at ss_cold after the guard band. No candidate reached 15% even without the contrast.
The best slack among those that met the rows alone was 11.6% (evaluation 214, 8.85 um2, 50 mV of contrast at
ss_cold), and ss_cold was the corner of least contrast in every evaluation that ran.

The chosen pull-up leaks much more than the first sizing's (`doc/bitcell.md`), because the kit's model gives the
0.445/0.43 device a lower threshold. The search does not weigh leakage, which is a stretch row.

## Against sign-off

Sign-off's figures of the same sizing on the extracted cell agree with the search's schematic figures within
2%, except the read current, which extraction raises by 3 to 4%.

| row | search (schematic) | sign-off (extracted) |
| --- | --- | --- |
| hold SNM | 406.07 mV at fs_cold | 405.92 mV at fs_cold |
| read SNM | 230.33 mV at sf_hot | 231.15 mV at sf_hot |
| write margin | 238.68 mV at fs_cold | 235.10 mV at fs_cold |
| read current | 22.07 uA at ss_cold | 22.82 uA at ss_cold |
| cell area | 9.06 um2 | 9.064 um2 |
| write margin, 40 samples at tt | 367.25 mV | 349.23 mV |

The mismatch figures differ more, because the extracted devices come in another order and draw other samples for
the same seed.

## Benchmark

Plain random sampling over the same bounds, with the same seed, count and start point, stands as the baseline.

| method | evaluations to the first feasible sizing | feasible sizings | best smallest slack |
| --- | --- | --- | --- |
| differential evolution | 60 | 36 | 0.094 |
| random sampling | RANDOM_FIRST | RANDOM_COUNT | RANDOM_BEST |

## Runs

Every figure above comes from these runs. The search and the benchmark ran on 8 cores.

| figures | commit | command |
| --- | --- | --- |
| search, guard bands, plot | 4e8862f | `python3 -m buds.search --evaluations 300 --seed 1 --workers 5 --method evolve --write SIZING`, then `python3 -m buds.search --plot build/search/evaluations.csv doc/search.png` (35 minutes) |
| benchmark | 4e8862f | `python3 -m buds.search --evaluations 300 --seed 1 --workers 3 --method random` |
| schematic slack per corner | 8bfff26 | `signoff sim signoff/sram6t.toml BENCH --schematic --samples 0` for butterfly, ncurve and iread |
| sign-off | 8bfff26 | `signoff run signoff/sram6t.toml` |

Both search runs started from the first sizing committed at 4e8862f, which is what `make size` does there. The
result does not depend on the number of workers.
