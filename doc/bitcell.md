# Bitcell

The bitcell is a 6T cell built from the kit's low-Vt devices. The first sizing comes from the square-law relations
in `buds/equations.py`, with device parameters fitted from single-device DC sweeps at each corner, and it is kept
in `design/sizing.toml`.

| device | model | W (um) | L (um) |
| --- | --- | --- | --- |
| pull-down PD1, PD2 | sky130_fd_pr__nfet_01v8_lvt | 0.60 | 0.15 |
| access AX1, AX2 | sky130_fd_pr__nfet_01v8_lvt | 0.60 | 0.25 |
| pull-up PU1, PU2 | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.70 |

The cell ratio is 1.67 and the pull-up ratio 0.25. The write margin at fs_cold sets the shape. There the access
device's threshold limits how far the 1 node can be pulled down, and a 0.25 um access device has a threshold about
100 mV lower than a 0.15 um one. The long pull-up centres the trip point, which raises hold SNM at fs_cold. A longer
access device also weakens the read path, so the pull-down can stay narrow.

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

The bounding box is 3.505 um by 2.845 um, 9.97 um2 against the 10 um2 limit. The lengths of the access device and
the pull-up make the cell wider, so there is almost no room left for a longer device. `bitcell_area_um2(sizing)`
returns the same box from the floorplan arithmetic alone, for the sizing search.

| sizing (W/L in um) | area (um2) |
| --- | --- |
| design/sizing.toml | 9.97 |
| every device at its minimum | 7.77 |
| PD 1.2/0.15, AX 0.6/0.15, PU 0.5/0.35 | 9.05 |
| every length 0.5 at minimum widths | 10.02 |

## Figures

The table gives hold and read SNM from the butterfly bench at every corner. The extracted figures come from
`signoff run signoff/sram6t.toml` at commit f6f7d99 (DRC, LVS and extraction clean), and the schematic figures
from `signoff sim signoff/sram6t.toml butterfly --schematic` at the same commit.

| corner | hold SNM, extracted (mV) | hold SNM, schematic (mV) | read SNM, extracted (mV) | read SNM, schematic (mV) |
| --- | --- | --- | --- | --- |
| tt | 503.81 | 503.58 | 260.01 | 258.78 |
| ss_cold | 484.68 | 484.68 | 238.82 | 238.69 |
| ff_hot | 469.90 | 468.57 | 213.50 | 208.70 |
| sf_hot | 397.45 | 397.14 | 167.46 | 165.51 |
| fs_cold | 380.65 | 380.67 | 291.98 | 291.91 |

With 40 mismatch samples on the extracted cell, the least hold SNM is 479.89 mV and the least read SNM 233.77 mV at
tt. The stretch rows give 349.61 mV of hold SNM at fs_cold (sample 32) and 138.28 mV of read SNM at sf_hot
(sample 5). The two lobes are equal in nominal runs. Under mismatch they differ by up to 42 mV in hold and 59 mV in
read over the 40 samples at tt (schematic), so the bench reports the smaller one.

The write margin and read current rows have no bench yet. The hand equations and the schematic check of
`buds.equations` give the estimates in the next section.

## Hand equations

The read bump on the 0 node is found from the saturated access device against the linear pull-down, and the write
level on the 1 node from the linear access device against the saturated pull-up. The same relations give the trip
point of the opposite inverter, a hand write margin and the read current. Each device's threshold and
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
within 25%.
