# Bitcell

The bitcell is a 6T cell built from the kit's low-Vt devices. Its sizes are kept in `design/sizing.toml`, which
the sizing search writes (`doc/search.md`).

| device | model | W (um) | L (um) |
| --- | --- | --- | --- |
| pull-down PD1, PD2 | sky130_fd_pr__nfet_01v8_lvt | 0.85 | 0.155 |
| access AX1, AX2 | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.355 |
| pull-up PU1, PU2 | sky130_fd_pr__pfet_01v8_lvt | 0.455 | 0.48 |

The cell ratio is 4.33 and the pull-up ratio 0.75. Three things set the shape: the write margin at fs_cold, the
cell area, and the detection contrast at ss_cold (the bitline level at which a cell with an open in its pull-up
flips, against that of a sound cell). A long access device keeps the write margin at fs_cold with a pull-up that
is much stronger than the first sizing's, and that pull-up lets a weak cell flip well above the level at which a
sound one does. The long, narrow access device also weakens the read path, so a short pull-down keeps the read SNM
high.

The first sizing (PD 0.60/0.15, AX 0.60/0.25, PU 0.42/0.70) came from the square-law relations in
`buds/equations.py`, with device parameters fitted from single-device DC sweeps at each corner. It is the search's
start point and the source of its mismatch guard bands. It is kept in `design/start.toml`. It met every cell row but
had 0.03 um2 of area left and a detection contrast of 10 mV at ss_cold.

## Layout

![bitcell layout](bitcell.png)

The cell is drawn in two rows under the logic rules by `buds/layout/bitcell.py` from our own primitives in
`buds/layout/primitives.py`. The nMOS row at the bottom holds AX1, PD1, PD2 and AX2 on one diffusion, with the
pull-down sources shared at VSS. The pMOS row at the top holds PU1 and PU2 in the n-well, with their sources shared
at VDD. Each inverter's pull-down and pull-up share one vertical poly line.

The cross-couple runs in li between the rows. One track carries QB to the gate contact of PD1 and PU1, and the other
carries Q to the gate contact of PD2 and PU2. The wordline contacts of AX1 and AX2 sit at the ends of the cell
under the WL rail. The substrate tap is placed in the lower left corner under the access diffusion, and the n-well
tap beside the pMOS row at the right edge. One LVTN rectangle covers the whole cell.

| port | layer | runs |
| --- | --- | --- |
| BL, BLB | met2 | vertically through the cell, over the access devices' outer contacts |
| WL | met1 | horizontally through the cell |
| VDD | met1 | along the top edge |
| VSS | met1 | along the bottom edge |

Arrays are built from the bounding box as pitch:
- Rows must alternate between the cell and its mirror in y. Two cells then share the VDD rail and the n-well at
  their top edges and the VSS rail at their bottom edges. A row repeated without the mirror fails DRC, because its
  nMOS diffusion comes within difftap.9 of the next row's n-well.
- Columns may be mirrored in x or repeated. The WL and supply rails, the n-well, the implants, the npc band and
  LVTN reach the side edges and join across them, while the bitlines stay inside.

The bounding box is 3.190 um by 2.730 um, 8.71 um2 against the 10 um2 limit. The lengths of the access device and
the pull-up make the cell wider. `bitcell_area_um2(sizing)` returns the same box from the floorplan arithmetic
alone, for the sizing search.

| sizing (W/L in um) | area (um2) |
| --- | --- |
| design/sizing.toml | 8.71 |
| first sizing | 9.97 |
| every device at its minimum | 7.77 |
| PD 1.2/0.15, AX 0.6/0.15, PU 0.5/0.35 | 9.05 |
| every length 0.5 at minimum widths | 10.02 |

## Figures

The table gives the cell rows at every corner. The extracted figures come from `signoff run signoff/sram6t.toml`
at commit fdf415b (clean in signoff's DRC, LVS and extraction), and the schematic figures from
`signoff sim signoff/sram6t.toml BENCH --schematic --samples 0` at the same commit.

| corner | hold SNM (mV) | read SNM (mV) | write margin (mV) | read current (uA) | leakage (nA) |
| --- | --- | --- | --- | --- | --- |
| tt | 496.38 / 496.09 | 326.95 / 326.05 | 381.21 / 385.21 | 41.22 / 39.48 | 0.103 |
| ss_cold | 475.71 / 475.70 | 266.68 / 266.69 | 308.80 / 308.82 | 24.74 / 23.82 | 0.005 |
| ff_hot | 464.36 / 462.70 | 311.77 / 307.71 | 443.66 / 450.27 | 55.98 / 53.61 | 96.04 |
| sf_hot | 404.22 / 403.81 | 247.40 / 246.01 | 406.11 / 407.91 | 30.53 / 29.55 | 0.936 |
| fs_cold | 369.85 / 369.91 | 298.61 / 298.55 | 247.65 / 249.45 | 25.84 / 24.77 | 0.251 |

Each pair is extracted / schematic, and leakage is extracted. Extraction lowers the write margin by up to 7 mV and
raises the read current by up to 4.5%.

With 40 mismatch samples on the extracted cell at tt, the least hold SNM is 475.77 mV, the least read SNM
301.73 mV, the least write margin 349.21 mV and the least read current 38.09 uA. The stretch rows give 338.92 mV of
hold SNM at fs_cold, 226.41 mV of read SNM at sf_hot and 213.44 mV of write margin at fs_cold (sample 23). The samples of the extracted netlist are not those of the schematic with the same seed,
because the extracted devices come in another order.

The leakage row is a stretch row and is missed at ff_hot. The pull-up (0.455/0.48) leaks 0.25 nA with its gate off
at fs_cold and 95 nA at ff_hot, against 0.02 nA and 20 nA for the first sizing's 0.42/0.70 device, so the kit's
model gives this pull-up a much lower threshold. The search does not weigh leakage.

The benches print both sides of the cell and take the worse (`benches/ncurve.sp`, `benches/iread.sp`,
`benches/leakage.sp`). Each DC bench sets the state with `.nodeset`, checks it and stops with an error when the cell
sits in the other state. The write margin is the BL level of the flip in a DC sweep of BL down from VDD, and the
N-curve figures (`svnm`, `sinm`, `wtv`, `wti`) are printed beside it. At fs_cold the N-curve's write-trip voltage is
398.21 mV against a write margin of 249.45 mV (schematic), so the two must not be confused.

## Hand equations

The hand equations gave the first sizing, and the table below is for that sizing. The read bump on the 0 node is
found from the saturated access device against the linear pull-down, and the write level on the 1 node from the
linear access device against the saturated pull-up. The same relations give the trip point of the opposite
inverter, a hand write margin and the read current. Each device's threshold and
transconductance factor are fitted per corner in the bias window that each relation uses.

The table compares the hand figures with a schematic-level ngspice run of the same sizing
(`python3 -m buds.equations --workers 4 --sample-corners tt,fs_cold,sf_hot` at commit f6f7d99). The write margin is
the BL level that flips the cell in a DC sweep of BL down from VDD, taken on the BL side only.

| corner | read bump, hand / sim (V) | write level, hand / sim (V) | trip point, hand / sim (V) | write margin, hand / sim (mV) | read current, hand / sim (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.151 / 0.152 | 0.037 / 0.040 | 0.585 / 0.594 | 422 / 468 | 57.8 / 51.5 |
| ss_cold | 0.114 / 0.112 | 0.016 / 0.017 | 0.611 / 0.547 | 310 / 351 | 31.6 / 28.2 |
| ff_hot | 0.191 / 0.195 | 0.069 / 0.072 | 0.560 / 0.581 | 429 / 596 | 83.0 / 73.7 |
| sf_hot | 0.154 / 0.152 | 0.029 / 0.031 | 0.438 / 0.447 | 368 / 490 | 44.1 / 39.9 |
| fs_cold | 0.112 / 0.109 | 0.040 / 0.043 | 0.686 / 0.675 | 241 / 289 | 31.4 / 28.0 |

The hand write margin is low by 40 to 170 mV, most at ff_hot, so it is a safe screen. Over 40 schematic samples
the least write margin is 435.6 mV at tt and 255.6 mV at fs_cold, and the least read current 47.6 uA at tt and
24.6 uA at fs_cold. `tests/test_equations.py` compares the hand read bump and write level with an ngspice run at tt
within 25%, and `tests/test_benches.py` compares the read current bench with the hand read current of the
committed sizing at tt within 25% (39.5 uA against 42.5 uA at commit fdf415b).
