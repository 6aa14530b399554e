# Column blocks

The ratio group, the 8x8 array and the RCRT column are all tiled from the signed-off bitcell (`doc/bitcell.md`).
Rows alternate between the cell and its mirror in y, so neighbouring rows share a VDD or a VSS rail, and every
block has an even row count, so it starts and ends on a VSS edge. The array mirrors its odd columns in x. Each pair
of rows has its own met1 rail pieces, so two met2 straps (VSS next to the cells, VDD outside it) run down the left
side of every block, 2.5 um clear of the cells' met2, and every rail piece is extended to them in met1 with vias. The placement and the straps are
in `buds/layout/tiling.py`, which reads the pitch, the rails and the bitlines from the bitcell's labelled shapes.

The schematics are written by `python3 -m buds.drawing` from the port lists and device sizes in `buds/blocks.py`,
with one instance a cell. `tests/test_blocks.py` checks that every block's netlist and layout have the port list
and the cell count of `buds/blocks.py`, and that `signoff/sram6t.toml` lists each block with those ports.

## Ratio group

![ratio8 layout](ratio8.png)

`ratio8` is one column of eight cells on one bitline pair, with row r on wordline RWLr.

| port | layer | function |
| --- | --- | --- |
| BL, BLB | met2 | the bitline pair |
| RWL0 to RWL7 | met1 | the wordlines of the ratio cells |
| VDD, VSS | met2 | the supply straps |

## Array

![array8x8 layout](array8x8.png)

`array8x8` holds eight rows on wordlines WL0 to WL7 and eight columns on BL0/BLB0 to BL7/BLB7, and its odd columns
are mirrored in x. Neighbouring columns therefore bring BLB0 next to BLB1 and BL1 next to BL2. The ports are the
sixteen bitlines (met2), the eight wordlines (met1) and the supply straps (met2).

## RCRT column

![rcrt_column layout](rcrt_column.png)

`rcrt_column` holds sixteen rows on one bitline pair. The eight column cells (WL0 to WL7) sit at the bottom and the
ratio group above them. The precharge pair is placed under row 0, and one ratio wordline driver stands 2.5 um right
of each ratio row, mirrored with its row. The one-shot (`doc/oneshot.md`) stands the same distance right of the
column cells, and its PULSEB line meets the drivers' PULSEB line by abutment. met1 bridges carry every row's VSS and
VDD rails across the gap, and each ratio row's wordline from its driver, so that no other metal runs beside BLB
(`doc/detection.md`, Bitline load).

| port | layer | function |
| --- | --- | --- |
| BL, BLB | met2 | the bitline pair, for the bench's write drivers and sense |
| WL0 to WL7 | met1 | wordlines of the column cells (the cell under test is one of them) |
| RWLIN0 to RWLIN7 | met1 | wordlines of the ratio cells for normal writes and reads |
| TRIG | met2 | a rising edge starts the test pulse |
| T0, T1 | met2 | one-shot tap select |
| PREB | met1 | precharge, active low |
| VDD, VSS | met2 | the supply straps |

### Ratio wordline driver

![rwl_driver layout](rwl_driver.png)

`rwl_driver` gives RWL = RWLIN or PULSE as one NAND2 of the inverted inputs, so that the test pulse passes a single
stage. The pulse arrives active low on PULSEB, and its pull-down sits next to the output. A small inverter makes
the inverted RWLIN, which is not timing critical. The cell is one bitcell high, its rails and its output meet the
bitcell's rails and wordline at the shared edge, and PULSEB runs the full cell height in met2, so stacked drivers
join it by abutment. It is signed off as a cell of its own.

| device | model | W (um) | L (um) | drawn as |
| --- | --- | --- | --- | --- |
| MP1, MP2 (NAND pull-ups) | pfet_01v8_lvt | 1.65 | 0.35 | two fingers of 0.825 |
| MN2 (PULSEB), MN1 (series) | nfet_01v8_lvt | 1.26 | 0.15 | two fingers of 0.63, the series node strapped |
| MPA, MNA (RWLIN inverter) | pfet / nfet_01v8_lvt | 0.42 | 0.35 / 0.15 | one finger |

A NOR2 and an inverter was drawn first. It widened a 200 ps pulse to 334 ps at tt and swallowed a 100 ps pulse at
ss_cold (`doc/design_review.rst`, B1). The table gives the RWL width of the NAND driver at schematic level for a
pulse on PULSEB with 30 ps edges, RWL loaded by two access gates and 0.3 fF, from the deck of
`tests/test_rwl_driver.py` at commit 323abee.

| corner | 100 ps in (ps) | 200 ps in (ps) | 300 ps in (ps) |
| --- | --- | --- | --- |
| tt | 85 | 193 | 293 |
| ss_cold | 53 | 181 | 285 |
| ff_hot | 93 | 197 | 297 |
| sf_hot | 57 | 175 | 278 |
| fs_cold | 109 | 220 | 321 |

The short pulse is narrowed most at ss_cold and sf_hot, where the slow pull-up lets RWL rise late. The coupling
through the gate-drain overlap of the large devices drives a lightly loaded RWL up to 1.43 V at tt when PULSEB rises.

### Precharge

The precharge pair is two pfet_01v8_lvt of 1.0/0.35, gates on PREB, drains on BL and BLB. It is kept narrow
because the off pair leaks into the floating bitlines during the stress (614 nA at ff_hot for one device). On a
130 fF bitline it needs about 10 ns at ss_cold to come within 10 mV of VDD, so the precharge time of the rcrt bench
must be at least 13 ns (`doc/design_review.rst`, B2).

## Areas

| block | size (um) | area (um2) |
| --- | --- | --- |
| rwl_driver | 4.035 x 2.730 | 11.02 |
| ratio8 | 6.500 x 21.840 | 141.96 |
| array8x8 | 28.830 x 21.840 | 629.65 |
| oneshot | 10.730 x 21.840 | 234.34 |
| rcrt_column | 19.730 x 45.450 | 896.73 |

The areas come from `signoff run signoff/sram6t.toml --only drc,lvs,pex` on the tree of commit 0a59160, in which
signoff's DRC, LVS and extraction passed for all six cells. The one-shot sets the column's width. The supply straps
of ratio8, array8x8 and rcrt_column keep 2.5 um from the bitlines, and so do the one-shot and the drivers in
rcrt_column (`doc/detection.md`, Bitline load), which adds 2.36 um to the width of each of the three blocks and 2.5
um more to rcrt_column's.

## Pattern test

`benches/pattern.sp` writes and reads four patterns into the extracted array: all 0, all 1, checkerboard and
inverse checkerboard, in that order, so that every cell is written both ways. The write drivers and the precharge
are bench sources through 1 kOhm and switches, so the bitlines float during a read. Each row is written in one
700 ps cycle and read in another. A read precharges both bitlines of every column, releases them and raises the
wordline for 60 ps. The deck writes the bitline differential at the end of every write and read, and
`python3 -m buds.pattern` takes the written bit from the first and judges the second.

| design value | ps |
| --- | --- |
| cycle | 700 |
| precharge | 100 |
| write wordline | 400 |
| read wordline | 60 |

- A read counts only at 50 mV or more in the sense of the written bit. A cell whose access devices never turn on
  gives differentials of microvolts, and a sign test alone would pass some of its reads.
- The read wordline is short because a bitline of eight cells carries only about 8 fF after extraction. At ss_cold
  the extracted array reads with 118 mV or more.
- The write wordline gives about twice the write time that the cell needs at fs_cold, where it flips 190 ps after
  the wordline's half-supply crossing on the extracted array.

| corner | failures, extracted (bits) | smallest differential, extracted (mV) | smallest differential, schematic (mV) |
| --- | --- | --- | --- |
| tt | 0 | 194.26 | 899.33 |
| ss_cold | 0 | 117.63 | 532.89 |
| ff_hot | 0 | 264.36 | 1141.6 |
| sf_hot | 0 | 145.50 | 756.58 |
| fs_cold | 0 | 123.59 | 535.01 |

The extracted figures come from `signoff run signoff/sram6t.toml` and the schematic figures from
`signoff sim signoff/sram6t.toml pattern --schematic --samples 0`, both at commit 323abee. The schematic has no
wire, so its bitline is only the eight access drains (2.28 fF) and its read differential is four to five times
larger. On the extracted array the checkerboard patterns give the smallest
differentials, because the mirrored columns place like bitlines side by side and they couple by about 2.3 fF.

`tests/test_pattern.py` compares one read at tt with a hand estimate, dV = I_read t / C_bl, with I_read = 39.48 uA
from the iread bench and C_bl = 2.28 fF of access-drain junction and overlap from the kit's model parameters. The
hand figure is 1039 mV against 900 mV from the same read of the schematic array, within the test's 25% band. The
estimate has no wire term, so it is compared on the schematic only.

The bench runs at a 5 ps print step and a maximum step of one cycle (700 ps), and samples the bitlines after
`linearize`. At ss_cold on the extracted array it gives 0 bits read wrong and 117.63 mV of smallest differential,
against 0 bits and 117.23 mV with a 1 ps maximum step: within the tolerances of 0 bits and 1 mV. One run took 12.3
CPU seconds, and 156.5 with the 1 ps step (`make steps WORKERS=2` at commit cb1a405, `doc/steps.md`). The deck is
the same as before, whose run took 12.7 CPU seconds in the same comparison at commit 6873737.

## Weaknesses

- Each row is read once a pattern, so a read that disturbs a cell after the sample is not seen by the bench.
- The pattern test runs without mismatch.
- The supply straps are on the left side only, so the far column of the array is fed along 27.9 um of met1 rail.
- The bench's wordline and data sources have 10 ps edges.
