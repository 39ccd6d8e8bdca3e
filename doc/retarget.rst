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

Passes
------

x is solved first and then y, and the pair is repeated until nothing moves. A
slice still moving after eight passes stops the run, because the last y pass
may have made neighbours that no x pass has seen. An x pass solves for the
least positions, puts each signal pin on a met2 track, rounds the slice width
up to the template's width grid and solves again with that width fixed. A y
pass has both edges fixed by the pitch and the row's parts fixed at the
template's heights, solves, and then spreads every variable within its
feasible interval, so that the slack of the pitch is shared out rather than
left at the top.

The row is fixed because a free one does not abut: with only the rails fixed,
``buf`` and ``pfal_and2`` came out with li rails that differed by up to
0.195 um in height, and a row of eight of them, plain and mirrored, failed
li.3 at two abutments. With the row fixed the same row passed the kit's DRC
(probe runs of ``signoff run --only drc`` that are not kept). Solving all the
slices of a template together with shared row heights also passed, but tied
every slice's drawing to every other slice, so that adding a slice moved the
ones already signed off (design review W1). The spread moves shapes that have only a lower bound on their size as
well as the gaps, so a wire can come out longer than it was drawn. After each
pass every island of a layer with an area rule is measured, and an island below
the rule gets a longer lower bound on its widest rectangle for the next x pass
(design review R7).

A signal pin gets a met1 landing pad that is held clear of other met1 like any
met1 shape but never drawn. It is as large as a via1 or an mcon with its met1
enclosures, its long side across the track, and the pin's own metal must hold
the cut under it. The pad goes on the first met2 track at or right of its
least position on which the graph stays solvable (one Dijkstra search per
trial), passing over tracks whose met2 pad would come within met2 spacing of
a met2 power-clock track, so ``chmig pins`` finds a landing on every relaxed
slice. The template's width grid must be a multiple of its met2 pitch with the
tracks half a pitch from the edge, so that a mirrored slice keeps its pins on
the grid; ``chmig retarget`` refuses any other template.

A positive cycle stops the run with the shortfall in um and the chain of rule
names on the cycle, from the origin round to the template pitch, for example
``short by 0.005 um: origin -> half diff/tap.3 -> psc in psd -> ... ->
diff/tap.10 -> slice edge -> template pitch``.

Derived layers
--------------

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

From ``make layouts`` at commit 2706330 (``reports/pitch.md``):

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
     - 3.955
     - 3.990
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

These are from ``make layouts`` at commit 2706330, where
``chmig retarget`` took 0.34 s (``buf``) and 0.65 s (``pfal_and2``) of
processor time. Both relaxed
slices pass ``signoff run signoff/slices.toml`` with DRC, LVS, extraction, LEF,
logic and arcs, and are characterised like the source ones. Contacts stay
single until the redundancy pass is built.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - ``poly_merge``
     - the compactor leaves poly over a grown gate out of poly.2, so the
       gate poly of ``pfal_and2__relaxed`` runs into the poly of the
       neighbouring inputs
     - LVS
   * - ``standardc_boundary``
     - the rule book keeps the ``min_sc`` device values (0.36 um nfets,
       0.05 um to the gate) outside the marker
     - DRC (diff/tap.2, licon.11)

The compactor refuses shapes of one layer and different nets that touch in its
input, but does not look for them again between passes. The passes keep them
apart by construction, and a bug that lets them merge is left to LVS, which is
what the ``poly_merge`` fault shows.
