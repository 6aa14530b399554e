# Bitcell layout

![bitcell](bitcell.png)

The cell is drawn in two rows under the logic (periphery) rules by `buds/layout/bitcell.py`. The nMOS row at the
bottom holds AX1, PD1, PD2 and AX2 on one diffusion, with the pull-down sources shared at VSS. The pMOS row at the
top holds PU1 and PU2 in the n-well, with their sources shared at VDD. Each inverter's pull-down and pull-up share
one vertical poly line, and the two lines are aligned on their inner edges so that the shared source contacts sit
in the middle of both rows.

The cross-couple runs in li between the rows. Row A carries QB to the gate contact of PD1/PU1 and row B carries Q
to the gate contact of PD2/PU2, so the two routes pass over each other's gate line without meeting. The wordline
contacts of AX1 and AX2 sit in row B at the ends of the cell, under the WL rail. The substrate tap sits in the lower
left corner under the access diffusion, and the n-well tap stands beside the pMOS row at the right edge. One LVTN
rectangle covers the whole cell.

## Ports

| port | layer | runs |
| --- | --- | --- |
| BL, BLB | met2 | vertically through the cell, over the access devices' outer contacts |
| WL | met1 | horizontally through the cell, over row B |
| VDD | met1 | along the top edge |
| VSS | met1 | along the bottom edge |

Every label is text on the metal's label layer (68/5, 69/5) in the top cell.

## Arrays

- The pitch is the bounding box, `width x height` as printed by `python3 -m buds.layout.bitcell`.
- Rows must alternate between the cell and its mirror in y. Two cells then share the VDD rail and the n-well at
  their top edges and the VSS rail at their bottom edges. A row repeated without the mirror fails DRC, because its
  nMOS diffusion comes within difftap.9 of the next row's n-well.
- Columns may be mirrored in x or repeated. The WL and supply rails, the n-well, the implants, the npc band and
  LVTN reach the side edges and join across them, while the bitlines stay inside.
- 3 x 3 arrays built both ways from five sizings passed the kit's KLayout deck and Magic's full rules.

## Area

`bitcell_area_um2(sizing)` returns the bounding box area from the floorplan arithmetic alone, in about 20 us.

| sizing (W/L in um) | area (um2) |
| --- | --- |
| PD 0.84/0.15, AX 0.42/0.15, PU 0.42/0.35 (design/sizing.toml) | 7.77 |
| every device at its minimum | 7.77 |
| PD 1.2/0.15 | 8.82 |
| PD 1.2/0.15, AX 0.6/0.15, PU 0.5/0.35 | 9.05 |
| PD 0.84/0.5 | 9.45 |
| every length 0.5 at minimum widths | 10.02 |
| PD 1.2/0.5, AX 0.6/0.5, PU 0.5/0.5 | 11.67 |

A pull-down width up to 0.84 um costs nothing at minimum access width, because the substrate tap fills the corner
that the wider pull-down leaves under the access device.
