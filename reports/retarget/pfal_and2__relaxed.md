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

## Contacts

Contacts are kept single; the redundancy pass is not built yet.

Compaction took 3 passes of x then y.
