Rule tables
===========

``chmig rules`` reads the installed ``sky130A.tech`` into two tables,
``min_sc`` for drawings inside ``areaid.standardc`` and ``min`` for drawings
outside it. They hold the same rules and differ in the transistor types, and so
in the standard-cell values of diff/tap.2 (0.36 um against 0.42 um) and
licon.11 (0.05 um against 0.055 um). ``chmig relax`` builds ``relaxed`` from
``min`` and the margins stated in ``rules/margins.toml``, as a file of its own.
The values a slice is drawn with are listed side by side in
``reports/rulesets.md``, which ``chmig rulesets`` generates.

Margins
-------

A margin is stated per class of rule, in 5 nm steps, with its reason in the
file. Spacings between different nets of one layer get 25 nm, clearances
between two layers 15 nm, enclosures, overhangs and wire widths 10 nm, and
area rules 0.01 um2. Rules that define a device (diff/tap.2, poly.1a as gate
length, licon.11) and every cut size keep a margin of zero, because the kit's
KLayout deck also checks a largest cut (0.17 um for mcon). Cut spacing keeps
zero too, because the cuts of one array belong to one net. A margin off the
grid, a negative one, one for a rule that the table lacks, and one on a cut size
or a device rule stop the build.

The via enclosures taken from the ``squares-grid`` border and the implant and
NPC enclosures taken from ``cifoutput`` are not rules of the table, so the
relaxed table leaves them at their minimum. ``chmig retarget`` derives the
implants and NPC of a relaxed slice with those minimum grows (0.125 um and
0.1 um), and its via pads keep the minimum border, so a relaxed drawing carries
no margin on them.

Cross-check
-----------

``make crosscheck`` compares ``min_sc`` and ``min`` with the kit's KLayout
decks ``sky130A_mr.drc`` and ``sky130A.lydrc`` through
``rules/deck_names.toml``, which maps every table key to its deck outputs or
gives the reason it is not compared. A value differing from either deck, or a
contact whose ``squares-grid`` spacing differs from its drc line, fails the
check. No drawing waits for it, so a wrong table still produces drawings and
the kit's DRC judges them. ``reports/crosscheck.md`` is its report and also
lists the deck rules that the table lacks.
