Retargeting
===========

``chmig retarget`` moves slices from the template they were drawn on to
another template and its rule table. It reads a slice back from its GDS,
grows devices only where the target table forces it, compacts the drawn layers
one axis at a time with a constraint graph, derives the implants, NPC and the
standard-cell marker again, and writes the GDS with its port file, the LEF and
a report for each slice::

    chmig retarget build/gds/pfal_and2__source.gds --from templates/source.toml \
        --to templates/relaxed.toml --rules build/rules -o build/gds \
        --lef-dir build/lef --report-dir build/reports/retarget

Each slice is retargeted on its own, into the target template's row: the met1
rails, the li rails and the n-well edge are fixed at the heights that the
slice generators' ``Row`` gives for that template and table, so that any two
slices of one template abut. A cell name takes the target template's name
(``pfal_and2__relaxed``). The earlier outputs of every slice given are removed
before anything is read, and every file is written under a temporary name and
renamed only when all of them are written, so a failed run leaves no view to
be judged. ``templates/relaxed.toml`` keeps the source pitch, power-clock
track, rails and met2 grid and changes only the rule set, so that relaxed
slices abut and route like the source ones.

Slice model
-----------

The GDS is flattened and every drawn polygon is cut into maximal rectangles
(``src/chmig/geometry/model.py``). Nets come from klayout's
``LayoutToNetlist`` with the kit's connectivity and are named by the port
labels. Diffusion is cut at every gate, so each diffusion rectangle is source
or drain of one net and each gate is a rectangle of its own with its W, L and
direction of current. ``src/chmig/compact/retarget.py`` then gives every
rectangle its Magic type, which is the key the rule table is read with:

.. list-table::
   :header-rows: 1

   * - drawn
     - type
     - from
   * - diff
     - ``ndiff``, ``pdiff``
     - the implant it lies under
   * - gate
     - ``nfet``, ``pfet``
     - the slice model's devices
   * - tap
     - ``psd``, ``nsd``
     - the implant it lies under
   * - licon
     - ``ndc``, ``pdc``, ``psc``, ``nsc``, ``pc``
     - what it lands on
   * - poly, li1, mcon, met1, via1, met2, nwell
     - ``poly``, ``li``, ``mcon``, ``m1``, ``via1``, ``m2``, ``nwell``
     - the layer

The met1 rails, the power-clock track and each signal pin's metal are marked,
and the pieces of one diffusion are grouped, so that no spacing is asked
between the source and drain of one gate. A shape drawn on one slice edge
only, or from edge to edge but not one of the row's parts, stops the run,
because an abutting slice could not know of it. Implants, NPC and the marker
are dropped here and derived again after compaction. A missing label, a shape on a
layer the layer map does not name, a non-rectilinear shape, a vertex off the
5 nm grid, diffusion under no implant and a contact on nothing stop the run
with the layer and place.

Device sizing
-------------

A device keeps its W and L unless the target table asks for more. Leaving
``areaid.standardc`` raises the nfet width from 0.36 to 0.42 um (diff/tap.2)
and the spacing from a diffusion contact to its gate from 0.05 to 0.055 um
(licon.11). The report lists every change with the device, the rule and both
values. The relaxed schematic is sized by ``schematics/size.py`` from the same
table, so LVS compares like with like.

Constraints
-----------

Every rectangle edge is a variable in nm on the 5 nm grid, and each rule is an
edge ``v >= u + d`` of a networkx ``DiGraph`` (``src/chmig/compact/graph.py``).
Rule values come from the target table through
``src/chmig/compact/rulebook.py``, which looks a rule up by name and the Magic
types of the two shapes and takes the greater value where several rules name
the same pair.

.. list-table::
   :header-rows: 1

   * - constraint
     - rules
   * - width
     - diff/tap.1, poly.1a, li.1, met1.1, met2.1, met3.1, nwell.1; cuts at
       their size; gates at their W and L
   * - source and drain beyond a gate
     - poly.7, on the diffusion rectangles on either side along the current
   * - gate end cap
     - poly.8, on the poly over each gate across the current
   * - enclosure
     - licon.5a and .5c, licon.7, licon.8 and .8a, li.5, met1.4 and .5,
       via1 and via2 borders with via.5a, met2.5, via2.4a and met3.4,
       diff/tap.8 and .10 for the n-well
   * - spacing on one layer
     - diff/tap.3, poly.2, li.3, met1.2, met2.2, met3.2, nwell.2a and the
       cut spacings
   * - spacing between layers
     - poly.4, poly.5, licon.14, licon.9 + psdm.5a, licon.11, licon.5b,
       diff/tap.9, diff/tap.11
   * - connection
     - shapes of one net and layer that touch keep touching: equal edges stay
       equal, and an overlap keeps at least the layer width or what it had
   * - area
     - li.6, met1.6, met2.6, met3.6 and the tap areas, after each pass
   * - fixed
     - slice edges, template pitch, template row (rails, li rails, n-well
       edge), power-clock track, pin tracks

An overlap between two rectangles of one net keeps at least the target's width
of the layer, so that no neck of the source's narrower width survives a wider
rule. Each enclosure is kept by one rectangle of the enclosing layer, chosen once
from the source with the greater, directional value on the axis where the
source has more room. A spacing is applied whenever the two shapes are closer
across the axis than the rule, and only to the nearest visible neighbour,
which a sweep finds (``src/chmig/compact/sweep.py``). Shapes of one net that do
not touch are held at spacing. A shape drawn on a slice edge stays on it, and a
shape drawn at or inside half its layer's spacing from an edge is held at
exactly the target's half spacing, so taps and wires that run to the edge in
the source still do and abutting slices keep the whole spacing. The n-well is
compacted as a drawn layer, so the ndiff-to-pdiff distance through the well is
diff/tap.9 plus diff/tap.8 (0.52 um under ``min_sc``, design review R3).

Placement
---------

Every edge is placed as near its present position as the constraints allow.
The least total displacement is a linear programme whose dual is a min-cost
circulation: each constraint ``v >= u + d`` is an uncapacitated arc of cost
``-d``, and each edge is tied to a ground node by a pair of arcs of capacity 1
and cost ``-s`` and ``s`` for its present position ``s``. networkx's
``network_simplex`` finds the flow, and the positions are read back as the
longest paths over its residual arcs (``ConstraintGraph.nearest``). A
shrinking band has many equal optima, and the read-back returns the least of
them, which is unique and does not depend on the solver's node order. Shapes
are numbered in the order of the slice model, which follows the merged
geometry of each layer and not the order of the shapes in the GDS, so a slice
read in another shape order comes out the same.

A drawing that already meets the target table and pitch therefore comes out
unchanged, and a wire drawn longer than its rules need keeps its drawn length.
Every slice retargeted to the template and table it was drawn for gives an
identical GDS, and a relaxed slice retargeted again equals itself
(``tests/test_placement.py``).

Passes
------

x is solved first and then y, and the pair is repeated until nothing moves. A
slice still moving after eight passes stops the run, because the last y pass
may have made neighbours that no x pass has seen. An x pass first finds the
least slice width, takes the greater of that width rounded up to the
template's width grid and the present width, and fixes it. It then places
every edge, puts each signal pin's landing pad on a met2 track and places the
edges again with the pads fixed. A y pass has both edges fixed by the pitch
and the row's parts fixed at the template's heights, and places the edges
within them.

The row is fixed because a free one does not abut: with only the rails fixed,
``buf`` and ``pfal_and2`` came out with li rails that differed by up to
0.195 um in height, and a row of eight of them, plain and mirrored, failed
li.3 at two abutments. With the row fixed the same row passed the kit's DRC
(probe runs of ``signoff run --only drc`` that are not kept). Solving all the
slices of a template together with shared row heights also passed, but tied
every slice's drawing to every other slice, so that adding a slice moved the
ones already signed off (design review W1). After each pass every island of a
layer with an area rule is measured, and an island below the rule gets a
longer lower bound on its widest rectangle for the next x pass (design
review R7).

Pin access
----------

A signal pin gets a met1 landing pad that is held clear of other met1 like any
met1 shape but never drawn. It is as large as a via1 or an mcon with its met1
enclosures, its long side across the track, and one rectangle of the pin's own
piece of metal must hold the cut under it. The pad starts where the drawing
already offers a landing: on a met2 track, with the cut inside a rectangle of
the piece and the pad clear of other met1 by met1.2, the landing nearest the
pin's centre, laid across the track if it fits and else along it, as
``chmig pins`` also tries both. Where the drawing offers none, the pad starts
across the track on the pin's centre. After the x placement each pad is put on
its present track if the graph stays solvable there (one Dijkstra search per
trial), else on the solvable track nearest where the placement put it. Tracks
whose met2 pad would come within met2 spacing of a met2 power-clock track are
passed over. The pads are taken in shape order, and where a pad finds no
track the search goes back to the pads before it and tries their other tracks,
up to 200 tracks tried in all. Where no assignment is found, the slice grows by
one step of its width grid and the search is repeated, at most twice, and the
run then stops with the pin that found no track.

Every li and met1 rectangle of a signal pin's net that lies clear of the
power-clock track in the source is held on its side of the track, so no pin
wire is stretched under it. Before anything is written, ``chmig retarget``
runs the landing check of ``chmig pins`` on the drawing it has made, and a pin
without a via1 landing on the met2 grid stops the run with the pin and the
reason named. The template's width grid must be a multiple of its met2 pitch
with the tracks half a pitch from the edge, so that a mirrored slice keeps its
pins on the grid, and ``chmig retarget`` refuses any other template.

Each port's pin box and label are carried on the rectangle that held the pin
box in the source: an edge that lay on that rectangle's edge stays on it, and
the others keep their distance from its lower edges.

A positive cycle stops the run with the shortfall in um and the chain of rule
names on the cycle, from the origin round to the template pitch, for example
``short by 0.005 um: origin -> half diff/tap.3 -> psc in psd -> ... ->
diff/tap.10 -> slice edge -> template pitch``.

Derived layers
--------------

The implants of the source, as a pair, and its NPC are kept as drawn where
they still pass every check below around the compacted shapes, and where no
shape that they must keep clear of has come nearer to them than the nearest
one was in the source: diffusion and taps of the other type for an implant,
gates and diffusion contacts for NPC. The tables hold no rule between NPC and a
gate or a diffusion contact (npc.4 and licon.13 are rules of the kit's KLayout
deck only), so the source drawing, which passed the kit's DRC, stands in for
them. The full-width implant bands and the NPC stripe of the generators thus
survive a retarget that leaves them valid, and a pitch that brings the device
rows nearer to the stripe has its NPC derived again. Otherwise the layer is
derived again.
``src/chmig/compact/derive.py`` grows nsdm and psdm by 0.125 um around the n
and p diffusion and taps, and NPC by 0.1 um around the poly contacts. Gaps and
notches narrower than the layer's spacing (0.38 um for the implants, 0.27 um
for NPC) are closed, pieces narrower than the width are widened, and a shape
that ends closer to the slice edge than the spacing is carried onto it, so
that a neighbour abutted without mirroring never faces it across less than the
spacing. nsdm and psdm never overlap: a gap between them narrower than the
spacing is split in the middle, and an overlap is split between the two
diffusions as long as each keeps its 0.125 um. The result is checked again for
width, spacing, grid, enclosure and the edge rule, and any fault stops the
run. The standard-cell marker (81/4) covers the whole slice exactly when the
target table is ``min_sc``, whatever devices are found (design review R2).

The derivation does not know the diffusion contacts, so it does not check
licon.4 (NPC 0.09 um from a diffusion contact). An NPC island around a poly
contact is safe, because licon.14 keeps the contact 0.19 um from diffusion, but
a bridge that closes a gap between two islands is not checked against it.
Holes in an implant wider than its spacing are not filled, as Magic's own
output would fill them below 0.265 um2, and a tap butted to diffusion of the
other type is refused.

Least pitch
-----------

``chmig min-pitch`` bisects, on the 5 nm grid, for the least pitch at which
each source slice compacts under each table into the template's row at that
pitch, and writes
``build/reports/pitch.md`` (committed as ``reports/pitch.md``) with the chain
that stops the slice 5 nm below it, or the reason the row cannot be drawn
there. The bisection takes the slice to fit at
every pitch above its least one, which holds because the pitch only bounds the
top edge and the row's heights move up with it. The command fails when the
relaxed least pitch of a slice is above the template pitch (design review R4). The contacts are single, so the relaxed
figure does not yet hold the doubled contacts of the redundancy pass.

The least pitch depends on the x placement, because a spacing in y is asked
only of shapes that overlap in x. With every edge placed nearest its source
place, ``pfal_and2`` keeps more of its drawn x positions and its least pitch
under ``min_sc`` and ``min`` fell by 0.14 um against the compacted x
placement of commit 2706330 (3.955 and 3.990 um then).

From ``make layouts`` at commit 62d6b9f (``reports/pitch.md``):

.. list-table::
   :header-rows: 1

   * - slice
     - min_sc (um)
     - min (um)
     - relaxed (um)
   * - buf
     - 3.135
     - 3.170
     - 3.320
   * - pfal_and2
     - 3.815
     - 3.850
     - 4.060

The source pitch of 4.60 um holds every relaxed slice. It is set by routing
(six tracks for ``pfal_and2`` with its discharge network), not by these
figures, which compact the tracks as tightly as the rules allow.

Relaxed slices
--------------

.. list-table::
   :header-rows: 1

   * - slice
     - source (um)
     - relaxed (um)
     - devices changed
   * - buf
     - 2.30 x 4.60
     - 2.76 x 4.60
     - 4 nfets W 0.36 to 0.42 um, 6 contact-to-gate spacings
   * - pfal_and2
     - 5.06 x 4.60
     - 5.06 x 4.60
     - 10 nfets W 0.36 to 0.42 um, 12 contact-to-gate spacings

These are from ``make layouts`` in ``.ci/run`` on a clean clone of commit
62d6b9f, where ``chmig retarget`` took 0.49 s (``buf``) and 0.95 s
(``pfal_and2``) of processor time, three passes each. The same sizes came
from commit 2706330 in 0.34 s and 0.65 s. Both relaxed slices pass
``signoff run signoff/slices.toml`` with DRC, LVS, extraction, LEF, logic and
arcs, and are characterised like the source ones. Contacts stay single until
the redundancy pass is built.

The placement nearest the source left less wire in the relaxed slices. The
wiring capacitance that ``signoff run signoff/slices.toml`` reports fell from
4.72 to 4.13 fF for ``buf__relaxed`` and from 11.04 to 8.59 fF for
``pfal_and2__relaxed`` (``.ci/run`` on clean clones of commits 0732aa3 and
62d6b9f). The source slices keep 3.71 and 8.23 fF.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - ``poly_merge``
     - the compactor leaves poly over a grown gate out of poly.2 and leaves
       the x edges at their least positions, so the gate poly of
       ``pfal_and2__relaxed`` is pulled into the poly of the neighbouring
       inputs. The placement nearest the source pulls no shape towards
       another, so the first part alone merges nothing.
     - LVS
   * - ``standardc_boundary``
     - the rule book keeps the ``min_sc`` device values (0.36 um nfets,
       0.05 um to the gate) outside the marker
     - DRC (diff/tap.2, licon.11)

The compactor refuses shapes of one layer and different nets that touch in its
input, but does not look for them again between passes. The passes keep them
apart by construction, and a bug that lets them merge is left to LVS, which is
what the ``poly_merge`` fault shows.

Own rule check
--------------

``signoff`` judges a drawing against the kit's minimum rules only, so a
relaxed drawing that fell back to a minimum value would still pass it.
``chmig check-rules`` measures a written GDS against the table it was drawn
for and fails on any shortfall::

    chmig check-rules build/gds/buf__relaxed.gds --table build/rules/relaxed.json \
        --ports build/gds/buf__relaxed.json

``make check-rules`` runs it on every source slice against ``min_sc`` and on
every retargeted slice against the table named by its template's
``rule_set``. The port file is optional and, when given, must name the same
cell and rule set. The check shares no code with the compactor. It flattens
the GDS and derives the Magic types that the table is keyed by from the drawn
layers alone:

.. list-table::
   :header-rows: 1

   * - type
     - drawn as
   * - ``ndiff``, ``pdiff``
     - diff under nsdm or psdm, off poly and licon
   * - ``scnfet``, ``scpfet``
     - poly over diff under nsdm or psdm, inside ``areaid.standardc``
   * - ``nfet``, ``pfet``
     - the same outside ``areaid.standardc``
   * - ``nsd``, ``psd``
     - tap under nsdm or psdm
   * - ``ndc``, ``pdc``, ``nsc``, ``psc``, ``pc``
     - licon, by the diff, tap or poly it lands on
   * - ``poly``, ``li``, ``mcon``, ``m1``, ``via1``, ``m2``, ``via2``,
       ``m3``, ``nwell``
     - the layer

A layer list of a rule stands for the union of the derived types it names.
Among metal types a via counts as its cut grown by the table's via border, as
a Magic via tile does, and alone it counts as its cut. A licon on no diff, tap
or poly or on two of them, diffusion under no implant or under both, and a
shape on a layer that no type comes from stop the check. Labels and pin shapes
are ignored. Every gate must be of the table's transistor types, so a relaxed
drawing that kept the standard-cell marker fails instead of being judged by the
standard-cell values.

Distances are measured with klayout.db region checks in the square metric,
which is how Magic measures a corner, so a diagonal gap counts as the larger of
its two sides.

.. list-table::
   :header-rows: 1

   * - kind
     - measured
   * - width
     - ``width_check`` on the union; a cut (licon.1, mcon.1, via.1a, via2.1a)
       must be a square of exactly its rule, because a larger cut fails the
       kit's deck
   * - spacing
     - ``space_check`` within one list and ``separation_check`` between two;
       under ``touching_illegal`` a touch or overlap fails too, and under
       ``corner_ok`` shapes that meet only at a gate corner pass (poly.4)
   * - enclosure
     - ``enclosing_check`` for rules all round and for the via borders
       (via.4a, met2.4, via2.4); a directional rule takes the better of the
       two pairs of opposite sides, each side measured across the whole cut
   * - extension
     - depth beyond a shared edge: diff past a gate (poly.7), poly past a gate
       (poly.8), a gate from its poly edge (diff/tap.2) and from a butting tap
       to the next gate (poly.6)
   * - contact to gate
     - licon.11, a spacing from ``ndc`` and ``pdc`` to the gates
   * - area
     - every merged island (li.6, met1.6, met2.6, met3.6, nsd.10b, psd.10b)

A via rule in tile form (``via.5a - via.4a``) is checked through the mask value
that the rule reader converted it into. The implant and NPC grows are not rules
of the table and are left to ``signoff``, and so is abutment, which the
abutment array judges.

The rules that are not checked are listed in ``rules/unchecked.toml`` in
groups with their reasons:

.. list-table::
   :header-rows: 1

   * - rules
     - reason
   * - dnwell, nwell.7, photo
     - deep n-well and photodiode are never drawn
   * - the medium-voltage keys of diff/tap, poly, licon, hvntm, lvtn.10 and
       var.4
     - they need HVI
   * - poly.8, licon.11 and diff/tap.2 of the SRAM and SONOS devices
     - these devices exist only in the core area
   * - li.c2
     - its 0.14 um lies below li.3 wherever a contact lies inside its li
   * - licon.1, .5a and .5c of the diode contacts
     - they need the diode marker
   * - poly.2 of the precision resistors, poly.3, P+ poly.1a, poly.9, rpm,
       licon.1b, licon.1c, li.7
     - resistors need their markers
   * - var, licon.10, hvtp.4, lvtn.3a, lvtn.3b, lvtn.9, poly.1b
     - they need LVTN or HVTP
   * - capm, cap2m, via3, via4, met4, met5, rdl
     - never drawn, because the power-clock track is met2 or met3

None of these layers can reach the check unnoticed, because a shape on any of
them stops it. A rule of the table that is neither checked nor listed stops
the run, and so does a listed name or key that the table lacks.

Each shortfall is printed on a line of its own with the rule name, what was
measured, the place (the centre of the offending edge pair or shape), the
measured and the required value, for example::

    poly.2 (spacing of poly) at (0.680, 1.490) um: 0.150 um, required 0.210 um

Shortfalls are ordered by their share of the required value, worst first,
after any gate of the wrong type. The rules not checked follow, one line for
each reason. The command exits with 0 when the drawing meets its table, 1 on a
shortfall and 2 when it cannot judge the drawing (a missing or garbled GDS,
table or list, a layer it does not read, a rule it does not account for).
