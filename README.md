# Buds

Buds sizes a 6T SRAM bitcell on SKY130 for a 1.2 V supply and calibrates a programmable weak-cell test for it.
The cell uses the kit's low-Vt devices (sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt, the pfet at
L >= 0.35 um). The test is the read current ratio technique of "Weak Cell Detection in Deep-Submicron SRAMs: A
Programmable Detection Technique" (Section V), in which eight cells of a column hold k zeros and set the level of
the floating bitlines that are then applied to the cell under test.

The blocks that sign-off judges are the bitcell (`doc/bitcell.md`), the 8-cell ratio group `ratio8`, the 8x8 array
`array8x8`, the RCRT column `rcrt_column` and its ratio wordline driver `rwl_driver` (`doc/arrays.md`), and the
column's test one-shot `oneshot` (`doc/oneshot.md`). The weak-cell test runs on the extracted column in the `rcrt`
bench (`doc/detection.md`), and its ratio code and tap are calibrated per corner (`doc/calibration.md`).

The sizes are kept in `design/sizing.toml`, which the sizing search writes (`doc/search.md`). The schematics are
drawn in xschem, the layouts are drawn by our own klayout.db scripts under the logic rules, and the benches are
ngspice decks. Every block is judged by `signoff` after extraction at the five corners of the specification
(`signoff/sram6t.limits.toml`).

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job: installs the Python packages, runs the sizing search, the shmoo and the calibration (each once in a fresh `build/`), builds the netlists and layouts, extracts them and runs the sign-off |
| `make test` | installs the Python packages, extracts the layouts and runs the tests |

Other targets: `make size` runs the sizing search again and rewrites `design/sizing.toml`, `make netlists`, `make
layout`, `make rules`, `make extract` and `make signoff`. The search takes `SEARCH_EVALUATIONS` (300), `SEARCH_SEED`
(1) and `WORKERS` (all cores) from the command line. It runs 25 ngspice decks an evaluation, 22 CPU seconds for the
committed sizing. On a clean clone with 2 cores (`make size WORKERS=2`) 300 evaluations took 52 minutes at commit
cb1a405, and 22 minutes with five runs at once on an 8-core machine. It starts from `design/start.toml`, the first
sizing from the hand equations, which `make start` writes again. `python3 -m buds.oneshot` runs every ratio code at
every one-shot tap on the schematic column and prints the bitline levels (`doc/oneshot.md`). `make shmoo` runs the
rcrt bench at every code and tap at every corner through `signoff sim` and rewrites `calibration/shmoo.csv`, and
`make calibrate` runs each candidate of that table with the 40 sound samples of sign-off, picks each corner's code
and tap and rewrites `calibration/codes.toml`, which the bench reads, with its report `calibration/report.md`
(`doc/calibration.md`). `FRESH_SAMPLES` (200) and `FRESH_SEED` (1) set the fresh draw that `make calibrate` runs at
the chosen settings as a score. Built files go to `build/`.

## Sign-off

`signoff` is the project's sign-off and must be installed. `signoff run signoff/sram6t.toml` runs DRC and LVS on
every layout, extracts it and simulates the benches on the extracted netlists at every corner and with mismatch.
Only a last line of SIGNOFF PASS is signed off. What is not met or not built yet is listed in `signoff/pending`,
which CI prints.

The kit's rules nsd.5a, nsd.5b, psd.5a, psd.5b (implant enclosure of diffusion and tap) and poly.7 (diffusion
beyond a gate) are not checked by `signoff`. The kit's KLayout deck has none of them, and Magic reads the implants
only as device types. Our own check, `make rules` (`python3 -m buds.layout.drc` on every GDS), holds each layout to
them, and `make` and `make test` run it. A rule that it finds failing is listed under Known issues, by cell and rule,
and not in `signoff/pending`.

CI (`.ci/run`) builds every netlist and layout from source, runs `make test` and `signoff run` whole, and fails when
either fails. It does not run the sizing search, the shmoo or the calibration. On a clean clone of commit dc020f0
with an empty HOME, pinned to 2 cores (`taskset`), it took 32 minutes 7 seconds and 3,600 CPU seconds, 1,612
seconds of it in the spec check. A clean clone of commit 3a07b4e ran at the same time on two other cores of the same
8-core machine and took 33 minutes 1 second and 3,714 CPU seconds, 1,689 seconds in the spec check, so the mended
column costs no more. Commit b294974 took 22 minutes 3 seconds and 2,475 CPU seconds on an earlier run, so CI times
compare only between runs made side by side. The weak samples run in a short form of
the rcrt bench, the sound samples in a shorter one, and the rcrt decks use ngspice's KLU solver (`doc/detection.md`,
Sequence and Run time). Machines of our kind differ up to 3 times in ngspice speed: the slowest one seen took 40
minutes 35 seconds at commit 93ac0eb, which ran in about 0.85 of b294974's time side by side, so that machine would
take about 46 minutes at dc020f0, an estimate and not a run.
`make steps` compares every transient deck with the same deck at a 1 ps maximum step.

## Known issues

`make rules` finds none of its rules failing on the layouts of this tree, and `tests/test_drc.py` holds each of the
six layouts to that in `make test`.

## Tools

| tool | use |
| --- | --- |
| ngspice | every simulation |
| xschem | schematics and their netlists, with `xschem/xschemrc` (the kit's set-up and the project's symbols) |
| KLayout (Python module `klayout`) | layout scripts and pictures |
| Magic, netgen | DRC, LVS and extraction, through `signoff` |
| Python 3.11 with numpy, scipy, tqdm, matplotlib, klayout and pytest | the package and its tests, declared in `pyproject.toml` |

The SKY130 kit must be installed under `$PDK_ROOT` (sky130A). `make` and `make test` install the Python packages
that Buds imports from `pyproject.toml` (not Buds itself, which runs from this folder), and `.ci/run` checks the
rest. Every package that Buds imports is served by PyPI, so none has been replaced.
