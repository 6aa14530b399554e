# Test one-shot

The one-shot makes the ratio group's test pulse inside `rcrt_column`. A rising edge on TRIG gives one low pulse on
PULSEB, which drives the PULSEB inputs of the eight ratio wordline drivers, so that all eight ratio wordlines rise
together for the width of the pulse. T1 and T0 select one of four widths. The cell is built from the bitcell's own
low-Vt devices, so that its width follows the cell's read current over the corners and the charge that one ratio
cell draws during the pulse changes little.

![oneshot layout](oneshot.png)

| port | function |
| --- | --- |
| TRIG | a rising edge starts one pulse |
| T0, T1 | tap select, tap = 2 T1 + T0, changed only while TRIG is low |
| PULSEB | the pulse, active low, to the eight rwl_driver cells |
| VDD, VSS | supply |

## Circuit

The devices and their sizes are in `buds/blocks.py` (`ONESHOT`), from which `python3 -m buds.drawing` writes
`xschem/oneshot.sch`.

- Two inverters buffer TRIG into START. START feeds one input of the NAND2 pulse former and a chain of two
  inverters, which are skewed for the rising edge of START (nMOS 1.68 um in the first, pMOS 3.78 um in the second).
- The chain drives four alike tap inverters (1.26 um each). Taps 1, 2 and 3 carry nMOS capacitors of 1.3, 5.4 and
  7.7 um by 0.5 um, with drain, source and body at VSS, so each tap falls later than the one before, by 2.3 to
  11.1% of the width over the corners (Widths). The capacitors of taps 2 and 3 were set on the extracted cell,
  because the multiplexer's first half carries more wire than its second. Each tap is an odd number of inversions
  from TRIG, so every tap is high while TRIG is low.
- A two-level transmission-gate multiplexer (1.26 um gates) passes the selected tap to the NAND2. T0 picks within
  each pair of taps and T1 between the pairs, and both senses of each select come from two local inverters. With T0
  itself on one gate of each pair, the steps came out uneven (21, 32 and 19 ps at tt on the schematic).
- The NAND2 output is low from the rise of START until the selected tap falls. Two inverters (0.84/2.1 and
  2.52/6.3 um) drive it onto PULSEB, which carries the eight drivers' PULSEB gates (about 55 fF) and their met2
  line.

While TRIG is low, START is low and the former's output is high whatever the multiplexer passes, so a tap change
cannot make a pulse, and PULSEB is high at power-up. A falling TRIG ends a pulse at once and makes none. A pulse
lasts the selected tap's delay however long TRIG stays high, as long as TRIG stays high past the longest tap.

After TRIG falls, the chain and the taps need time to recover, and a rising edge that comes too soon gives a shorter
pulse. On the extracted rcrt_column at ss_cold and tap 3, the pulse on RWL0 after 5 ns of TRIG low is still shorter
than the first: 1026.1 against 1049.8 ps, 2.3% short, about the step from tap 1 to tap 2 there (Widths). A test
fired that soon runs at a shorter width than the calibrated one. After 10 ns of TRIG low the pulse is the first's
width within 0.1 ps at every corner, and 10 ns is the low time that the pulse bench gives. The run tries no low
time between 5 and 10 ns. The figures are printed by
`python3 -m pytest -s tests/test_oneshot.py -k extracted_column` after `make extract` at commit a3c338f, where
`test_retrigger_on_the_extracted_column` holds the width after 10 ns low to the first within 0.1%.

## Widths

The `pulse` bench (`benches/pulse.sp`, post script `buds/pulse.py`) runs the extracted one-shot with PULSEB loaded
by the eight drivers' PULSEB devices (pfet 1.65/0.35 and nfet 1.26/0.15 each) and 10 fF of wire, about 1.2 fF for
each driver cell in its extraction. In one transient it ramps the supply from 0 in 100 ns with TRIG low, steps the
taps through 11, 10 and 00 with TRIG low, and fires TRIG once for each tap from 0 to 3, each time after 10 ns low.
TRIG stays high for 8 ns at tap 2 and 2 ns at the others, and every TRIG edge falls again.

The post script counts PULSEB's crossings of half the corner's supply. The first rise is the output coming up with
the supply. If it comes only once the supply is within 1% of its value, PULSEB sat low at a working supply, and the
power-up counts as a pulse. `pulses` is the number of low pulses after that, and the widths (ps) go to taps 0 to 3
in order only when there are exactly four.

The widths come from `signoff run signoff/sram6t.toml` at commit 98be6e8 (extracted, and clean in signoff's DRC and
LVS), and the schematic widths from `signoff sim signoff/sram6t.toml pulse --schematic --samples 0` at the same
commit.

| corner | tap 0 (ps) | tap 1 (ps) | tap 2 (ps) | tap 3 (ps) | least step (ps) | largest ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 479.3 / 353.9 | 513.3 / 376.0 | 547.9 / 442.3 | 587.1 / 473.9 | 34.0 | 1.072 |
| ss_cold | 917.3 / 599.2 | 968.8 / 624.3 | 991.3 / 713.9 | 1054.1 / 757.0 | 22.5 | 1.063 |
| ff_hot | 304.3 / 232.1 | 334.4 / 257.8 | 371.5 / 319.7 | 403.7 / 347.4 | 30.1 | 1.111 |
| sf_hot | 605.0 / 457.8 | 647.3 / 486.2 | 691.4 / 567.8 | 738.1 / 605.4 | 42.3 | 1.070 |
| fs_cold | 692.8 / 487.5 | 739.2 / 509.8 | 774.5 / 590.2 | 833.6 / 632.9 | 35.4 | 1.076 |

Each pair is extracted / schematic, and the last two columns are extracted. Every corner gives exactly four pulses.
Extraction lengthens the pulses by 16 to 53%, most at ss_cold, whose corner also takes the high wire capacitance.
The wire on each net of the cell is 3 to 6 fF, as much as the gates on it.

The bench runs at a 10 ps print step with a 200 ps maximum step and `.option chgtol=1e-17 trtol=1 reltol=1e-4`, so
that the steps follow the edges, and writes every computed point (`doc/steps.md`). At ss_cold the widths are within
0.15 ps of the same deck at a 1 ps maximum step, the least step within 0.02 ps and the largest ratio within 0.00004,
against tolerances of 1 ps and 0.002. One run took 4.3 CPU seconds, against 9.5 at the 10 ps step before and 88.0 at
the 1 ps step (`make steps WORKERS=2` at commit cb1a405, and the same comparison at commit 6873737). The sign-off
figures of the table above, from commit 98be6e8, moved by at most 0.1 ps and a ratio of 0.0002 with the cap
(`.ci/run` at commits 6873737 and cb1a405).

The rows of `signoff/sram6t.toml` require exactly four pulses (pulse_count), each tap at least 15 ps wider than the
one before (tap_order) and neighbouring taps within a ratio of 1.12 (tap_ratio), at every corner on extraction.

The ratio cells see the pulse on their wordlines. The drivers narrow it a little at the slow-nMOS corners and widen
it at fs_cold, and the column's PULSEB load is a little lighter than the bench's. The table gives RWL0's width at
code 4 on the schematic column with the extracted one-shot, from
`python3 -m buds.oneshot --workers 8 --oneshot build/signoff/sram6t/netlists/oneshot.spice` at commit 98be6e8.

| corner | tap 0 (ps) | tap 1 (ps) | tap 2 (ps) | tap 3 (ps) |
| --- | --- | --- | --- | --- |
| tt | 483 | 518 | 552 | 592 |
| ss_cold | 901 | 953 | 975 | 1039 |
| ff_hot | 319 | 349 | 387 | 419 |
| sf_hot | 591 | 634 | 679 | 726 |
| fs_cold | 746 | 793 | 828 | 888 |

## Tracking

The charge that one ratio cell draws during the pulse is its read current times the width. The table takes the
read current from the iread bench and the widths from the pulse bench, both extracted, from the same `signoff run`.
The aim is a product within about 25% of tt at every corner and tap.

| corner | read current (uA) | tap 0 (ps) | tap 1 (ps) | tap 2 (ps) | tap 3 (ps) | product / tt, taps 0 to 3 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 41.22 | 479.3 | 513.3 | 547.9 | 587.1 | 1.00, 1.00, 1.00, 1.00 |
| ss_cold | 24.74 | 917.3 | 968.8 | 991.3 | 1054.1 | 1.15, 1.13, 1.09, 1.08 |
| ff_hot | 55.98 | 304.3 | 334.4 | 371.5 | 403.7 | 0.86, 0.88, 0.92, 0.93 |
| sf_hot | 30.53 | 605.0 | 647.3 | 691.4 | 738.1 | 0.93, 0.93, 0.93, 0.93 |
| fs_cold | 25.84 | 692.8 | 739.2 | 774.5 | 833.6 | 0.91, 0.90, 0.89, 0.89 |

Every product is within 15% of tt, so the aim holds at every corner and tap. The figures come from the same run at
commit 98be6e8. The one-shot is a little slow at ss_cold, where the extraction's high wire capacitance adds to the
cell's slow devices, and a little fast at ff_hot, where the low capacitance does the opposite.

## Taps and codes

The tap steps (Circuit) are small, so that the taps fall between the ratio codes. The aim is that the settings
near each corner's weak-cell flip level lie at most 60 mV apart, the detection contrast at ss_cold. Wider tap steps
bring taps onto the levels of neighbouring codes and leave larger gaps (`doc/design_review.rst`, O2).
`python3 -m buds.oneshot` runs every code from 1 to 7 at every tap on the schematic column with the bitlines
loaded to 128 rows, and prints the bitline level after the pulse and the largest gap between neighbouring levels
from 0.1 V above to 0.3 V below the flip level of the search (`doc/search.md`).

The figures below are from `python3 -m buds.oneshot --workers 8 --oneshot
build/signoff/sram6t/netlists/oneshot.spice` at commit 98be6e8, with the extracted one-shot in the schematic column.
Since commit cb1a405 the ladder runs at a 10 ps print step with a 100 ps maximum step and the options of the pulse
bench, in place of a 1 ps step. At ss_cold, code 4 and tap 3, its level and width are within 0.08 mV and 0.07 ps of
a 1 ps maximum step (tolerances 1 mV and 1 ps), at 1.8 against 3.5 CPU seconds a run (`doc/steps.md`), and the whole
ladder prints levels and widths that differ by at most one in the last printed digit.

| corner | flip level (V) | code 4, taps 0 to 3 (V) | largest gap (mV) | between (V) |
| --- | --- | --- | --- | --- |
| tt | 0.60 | 0.473, 0.429, 0.390, 0.352 | 64 | 0.537 and 0.473 |
| ss_cold | 0.41 | 0.297, 0.267, 0.256, 0.234 | 157 | 0.454 and 0.297 |
| ff_hot | 0.75 | 0.680, 0.617, 0.547, 0.495 | 70 | 0.617 and 0.547 |
| sf_hot | 0.61 | 0.409, 0.373, 0.340, 0.313 | 137 | 0.698 and 0.560 |
| fs_cold | 0.41 | 0.392, 0.354, 0.327, 0.287 | 88 | 0.480 and 0.392 |

This misses the aim at every corner, and by far at ss_cold and sf_hot. The code steps grow with the pulses that extraction lengthens,
to about 200 mV at ss_cold, while the four taps together span only about a third of a step there. With the
capacitors first chosen on the schematic (1.3, 3.0 and 4.8 um) the same run on the schematic gave gaps of 38 to
57 mV at every corner (`doc/design_review.rst`, O2). The committed cell on the schematic gives 72 to 90 mV, because
its capacitors are set for the extracted wiring. A probe on the extracted netlist with a single-level multiplexer
and decoded enables took about 110 ps off the tt width, but its layout did not close within this issue
(`doc/design_review.rst`, O4).

## Hand estimate

`buds/oneshot.py` estimates the tap 0 width from the fitted device parameters of `buds/equations.py`. Each edge
crosses half supply after C VDD / (2 I_eff), with I_eff the mean of I(VDD, VDD/2) and I(VDD/2, VDD) of the pulling
device, and C the node's gates, overlaps and junctions. The tap inverter pulls the multiplexer's nodes down with
its tap, the two transmission gates add their Elmore delay, and the output path adds its trailing edge less its
leading edge. At tt it gives 309 ps against 354 ps for tap 0 on the schematic bench, and
`tests/test_oneshot.py` requires them to agree within 30%.

## Limits

- Below about 0.4 V of supply at tt and 0.65 V at ss_cold no device conducts, and PULSEB sits under half the
  supply. A supply that comes up in 1 ns at ss_cold leaves PULSEB low for about 150 ps after VDD arrives, which
  the post script counts as a pulse. From a 10 ns ramp on there is none.
- Mismatch spreads the tap 3 width by 3.3% (sigma/mean of 40 extracted samples) at ss_cold, above the 3% aim of
  the pulse_spread stretch row, and neighbouring taps swap in some samples (least step -55.7 ps), at commit
  98be6e8. The calibration must take this spread into its margin.
- The widths on extraction leave gaps of up to 157 mV between settings near the flip level (see Taps and codes).
- The bench measures PULSEB. The rcrt bench measures the pulse on RWL0 (t_pulse_ps, `doc/detection.md`), which
  at ss_cold is 991 ps at tap 2 against 991.3 ps on PULSEB.
