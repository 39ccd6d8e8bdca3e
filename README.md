# chmig

On a fresh machine, from the root of a clone:

    make -j4      # rule tables, slice layouts, netlists, LEF, Liberty and Verilog on the default templates
    make check    # unit tests, pin access, own rule check, deck cross-check, then signoff run on everything just built

The project needs `signoff`, the sign-off command installed on the machine, and a library is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure stands on the pending list (`signoff/pending`) and is not a sign-off.

chmig retargets pitch-matched adiabatic datapath slices on SKY130 (2N-2N2P, PFAL and ECRL gates driven by a four-phase power clock). A slice is drawn once at minimum standard-cell rules by the project's own klayout.db generator, and chmig moves it to a relaxed drawing with redundant contacts or to another slice pitch. The rule tables are read from the kit's Magic technology file, so no rule value is typed into a generator.

## Requirements

| tool | use |
|---|---|
| Python 3.11 or newer | chmig itself; `make` puts klayout, networkx and pytest from PyPI into `.venv` |
| Magic, Netgen, KLayout, ngspice, xschem | called in batch by the flow and by `signoff` |
| `signoff` | DRC, LVS, extraction, LEF, originality, model and fault checks |
| sky130A under `PDK_ROOT` (default `/opt/pdk`) | Magic technology file, xschem symbols, device models |

`.ci/run` is what CI runs on a clean clone: it installs the Debian and PyPI packages it uses, stops if a machine tool is missing, runs `make check` and prints the time of each stage.

## Flow

| target | writes |
|---|---|
| `make rules` | `build/rules/min_sc.json`, `min.json`, `layermap.json` from `sky130A.tech`, `relaxed.json` from `min.json` and `rules/margins.toml`, and `build/reports/rulesets.md` |
| `make crosscheck` | `build/rules/crosscheck.md`, the tables against the kit's KLayout decks; fails on a differing value or on a report that differs from `reports/crosscheck.md` |
| `make layouts` | `build/gds/SLICE__source.gds` and its port file from `slices/SLICE.py`; `SLICE__relaxed` with its LEF and `build/reports/retarget/SLICE__relaxed.md` by `chmig retarget`; `build/reports/pitch.md` by `chmig min-pitch` |
| `make schematics` | `build/schematic/SLICE__TEMPLATE.spice`, netlisted by xschem from `schematics/SLICE.sch` and sized by `schematics/size.py` |
| `make lef` | `build/lef/SLICE__TEMPLATE.lef` |
| `make test` | pytest over `tests/` |
| `make pins` | `chmig pins` on every slice: a via1 landing on the template's met2 grid for each signal pin |
| `make check-rules` | `chmig check-rules` on every slice: each width, spacing, enclosure, extension, contact-to-gate distance, cut size and area against the slice's own table |
| `make models` | `build/extracted/` by `signoff extract`, the characterisation in `build/char/`, `build/lib/chmig__CORNER.lib`, `build/verilog/SLICE__TEMPLATE.v` and `build/reports/characterisation.md` |
| `make stacks` | `build/gds/STACK__TEMPLATE.gds`, its netlist and LEF, for each stack of the template's `[stacks]` table, and the abutment array `abut__TEMPLATE` |
| `make signoff` | `signoff run` on `signoff/slices.toml` and `signoff/stacks.toml`, then the pending list |

Cell names carry the template (`pfal_and2__source`). The committed views in `lef/`, `lib/`, `verilog/` and `reports/` are written by the flow, and `signoff` compares them with the rebuilt ones. `.ci/run` on a clean clone of commit e92f0ee took 550 s on 8 cores, 252 s of it characterisation of the four slices and 138 s the unit tests.

## Slices built

| slice | function | ports | template |
|---|---|---|---|
| `buf` | 2N-2N2P buffer, Y = A (6 devices) | A A_N Y Y_N PC VDD VSS | source, relaxed |
| `pfal_and2` | PFAL AND2/NAND2 with a discharge network, Y = A & B (12 devices) | A A_N B B_N Y Y_N PC VDD VSS | source, relaxed |

The source slices are drawn by their generators at the `min_sc` rules. The relaxed ones are retargeted from them by `chmig retarget` under the relaxed table, with single contacts until the redundancy pass is built.

Everything else that the requirements name is listed in `signoff/pending` with its reason.

## Documents

`doc/rules.rst` describes the rule tables, margins and cross-check, `doc/slices.rst` the row structure, pins and stacks of a slice, `doc/retarget.rst` the retargeter, compactor and least pitch, `doc/characterisation.rst` the benches, models and operating limits, and `doc/design_review.rst` holds the design review table with the test or run that covers each finding.
