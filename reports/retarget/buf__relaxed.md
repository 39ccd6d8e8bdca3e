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

## Contacts

Contacts are kept single; the redundancy pass is not built yet.

Compaction took 3 passes of x then y.
