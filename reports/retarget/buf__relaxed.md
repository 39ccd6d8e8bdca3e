# buf__relaxed

Retargeted from buf__source (source template, min_sc rules) by `chmig retarget`.

| | width (um) | height (um) | area (um2) |
|---|---|---|---|
| source | 2.300 | 4.600 | 10.580 |
| retargeted | 2.760 | 4.600 | 12.696 |

## Device changes

| device | rule | before (um) | after (um) |
|---|---|---|---|
| MN1 | diff/tap.2 | 0.360 | 0.420 |
| MN2 | diff/tap.2 | 0.360 | 0.420 |
| MN3 | diff/tap.2 | 0.360 | 0.420 |
| MN4 | diff/tap.2 | 0.360 | 0.420 |
| MN1 | licon.11 | 0.050 | 0.055 |
| MN2 | licon.11 | 0.050 | 0.055 |
| MN3 | licon.11 | 0.050 | 0.055 |
| MN4 | licon.11 | 0.050 | 0.055 |
| MP1 | licon.11 | 0.050 | 0.055 |
| MP2 | licon.11 | 0.050 | 0.055 |

## Displacement

Each edge of a drawn rectangle is compared with its place in the source. Gates are counted apart from the diffusion beside them, and implants, NPC and the marker are not counted.

| layer | rectangles moved | largest edge move (um) | total of edge moves (um) |
|---|---|---|---|
| CONT | 20 | 0.345 | 3.870 |
| DIFF | 8 | 0.205 | 2.520 |
| LI | 14 | 0.460 | 3.060 |
| MCON | 3 | 0.070 | 0.310 |
| MET1 | 6 | 0.460 | 1.110 |
| MET2 | 0 | 0.000 | 0.000 |
| NWELL | 1 | 0.460 | 0.515 |
| POLY | 8 | 0.355 | 2.970 |
| TAP | 2 | 0.445 | 0.535 |
| VIA1 | 0 | 0.000 | 0.000 |
| gates | 6 | 0.190 | 2.040 |

## Contacts

Contacts are kept single; the redundancy pass is not built yet.

Compaction took 3 passes of x then y.
