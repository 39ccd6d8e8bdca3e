# pfal_and2__relaxed

Retargeted from pfal_and2__source (source template, min_sc rules) by `chmig retarget`.

| | width (um) | height (um) | area (um2) |
|---|---|---|---|
| source | 5.060 | 4.600 | 23.276 |
| retargeted | 5.060 | 4.600 | 23.276 |

## Device changes

| device | rule | before (um) | after (um) |
|---|---|---|---|
| MN1 | diff/tap.2 | 0.360 | 0.420 |
| MN2 | diff/tap.2 | 0.360 | 0.420 |
| MN3 | diff/tap.2 | 0.360 | 0.420 |
| MN4 | diff/tap.2 | 0.360 | 0.420 |
| MN5 | diff/tap.2 | 0.360 | 0.420 |
| MN6 | diff/tap.2 | 0.360 | 0.420 |
| MN7 | diff/tap.2 | 0.360 | 0.420 |
| MN8 | diff/tap.2 | 0.360 | 0.420 |
| MN9 | diff/tap.2 | 0.360 | 0.420 |
| MN10 | diff/tap.2 | 0.360 | 0.420 |
| MN1 | licon.11 | 0.050 | 0.055 |
| MN2 | licon.11 | 0.050 | 0.055 |
| MN3 | licon.11 | 0.050 | 0.055 |
| MN4 | licon.11 | 0.050 | 0.055 |
| MN5 | licon.11 | 0.050 | 0.055 |
| MN6 | licon.11 | 0.050 | 0.055 |
| MN7 | licon.11 | 0.050 | 0.055 |
| MN8 | licon.11 | 0.050 | 0.055 |
| MN9 | licon.11 | 0.050 | 0.055 |
| MN10 | licon.11 | 0.050 | 0.055 |
| MP1 | licon.11 | 0.050 | 0.055 |
| MP2 | licon.11 | 0.050 | 0.055 |

## Displacement

Each edge of a drawn rectangle is compared with its place in the source. Gates are counted apart from the diffusion beside them, and implants, NPC and the marker are not counted.

| layer | rectangles moved | largest edge move (um) | total of edge moves (um) |
|---|---|---|---|
| CONT | 43 | 0.215 | 4.650 |
| DIFF | 14 | 0.185 | 2.900 |
| LI | 19 | 0.225 | 2.200 |
| MCON | 5 | 0.075 | 0.550 |
| MET1 | 8 | 0.085 | 0.370 |
| MET2 | 0 | 0.000 | 0.000 |
| NWELL | 1 | 0.055 | 0.055 |
| POLY | 19 | 0.225 | 5.355 |
| TAP | 2 | 0.055 | 0.130 |
| VIA1 | 0 | 0.000 | 0.000 |
| gates | 12 | 0.180 | 2.520 |

## Contacts

Contacts are kept single; the redundancy pass is not built yet.

Compaction took 3 passes of x then y.
