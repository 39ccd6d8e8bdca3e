Slices
======

A slice is one bit of one datapath function. Its height is the template pitch
along the bit direction, and its width is whatever its devices need, rounded up
to the template's width grid (0.46 um in ``source``). Every slice of a template
shares the same row structure, so any two slices abut side by side and any two
stack along the bit direction with every odd bit mirrored. Both arrangements
are signed off (see Stacks and Abutment array below). The generator
scripts in ``slices/`` place devices, contacts and wires with
``src/chmig/geometry/draw.py``, and every dimension comes from the rule table
of the template's rule set.

Row structure
-------------

The rows below are those of the ``source`` template (pitch 4.60 um, table
``min_sc``), as ``Row`` computes them from ``build/rules/min_sc.json`` for
``make layouts``. Heights are in um from the bottom of the slice.

.. list-table::
   :header-rows: 1

   * - Part
     - From
     - To
     - Set by
   * - VSS rail (met1 and li, mcon row at minimum pitch)
     - 0.000
     - 0.480
     - template ``rails.width_um``
   * - p-tap row
     - 0.135
     - 0.385
     - half of diff/tap.3 from the edge, licon.1 plus two licon.5a
   * - nMOS row
     - 0.685
     - 1.045
     - poly.6 above the tap, standard-cell transistor width
   * - routing tracks 0 to 5 (li, poly contacts)
     - 1.235
     - 3.105
     - licon.14 above the nMOS row, li.1 high, li.3 apart
   * - NPC stripe
     - 1.135
     - 3.205
     - every track's poly contact cut grown by 0.1 um
   * - n-well
     - 3.270
     - 4.600
     - diff/tap.8 below the pMOS row
   * - pMOS row
     - 3.450
     - 3.870
     - plain transistor width, poly.6 below the n-tap
   * - n-tap row
     - 4.170
     - 4.420
     - diff/tap.10 from the edge
   * - VDD rail (n-well bias)
     - 4.120
     - 4.600
     - template ``rails.width_um``

A track is li at least li.1 high with its poly contact cut centred in it, and
it keeps li.3 from the li over the row contacts. The implants are bands across
the whole slice width: PSDM over the p-tap up to 0.535 um, NSDM over the nMOS
row, PSDM over the pMOS row up to 4.020 um and NSDM over the n-tap. The NPC is
one stripe across the whole width over every track, so the stripes of abutting
slices join and no poly contact sets the slice width. Outside these template
parts every shape keeps half its own spacing rule from the slice boundary, so a
slice is clean next to any other slice and not only next to a copy of itself.
The p-tap row sits half the tap spacing above the edge for the same reason,
because two bits that share a VSS rail face their taps across it.

The rail width must hold the mcon row with its met1.4 enclosure (0.23 um) and
keep li.3 from the li over the nMOS and pMOS contacts (0.53 um with these
rows). A template value outside these limits is refused with the key named.

Template
--------

Every key of a template is either drawn as stated or refused by
``load_template`` or the drawing library with the key named. Unknown keys are
refused too.

.. list-table::
   :header-rows: 1

   * - Key
     - Drawn
     - Refused
   * - ``bit_direction``
     - ``y``
     - ``x`` until the pitch fitter rotates slices (``chmig:template:bit_direction_x``)
   * - ``power_clock.layer``
     - ``met2``, or ``met3`` with a met2 pad, via2 and a met3 pad at each tap
     - any other layer
   * - ``power_clock.width_um``
     - at least met2.1 (or met3.1), edges on the 5 nm grid
     - narrower, or edges off the grid
   * - ``power_clock.offset_um``
     - the track at least half of met2.2 (or met3.2) inside the left edge, and
       the slice widened to hold it on the right
     - nearer the edge, or too near for the slice's latch source to sit under it.
       ``chmig retarget`` refuses a track that does not lie inside the source
       slice with half of met2.2 (or met3.2) to each edge
   * - ``rails.layer``, ``rails.vss``, ``rails.vdd``
     - ``met1``, ``bottom``, ``top``
     - any other value
   * - ``rails.width_um``
     - between the limits above
     - outside them
   * - ``routing.met2_pitch_um``, ``routing.met2_offset_um``
     - offset half the pitch, so that a mirrored slice keeps its tracks
     - any other offset
   * - ``slice.width_grid_um``
     - a multiple of the met2 pitch
     - any other value

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - inputs (A, A_N, B, B_N)
     - li1, or met1 where the input's li passes under PC
     - the poly contact of the input gate on a routing track, stretched along
       the track to hold an mcon on a met2 track, or a met1 pad over an mcon
       on that li (B_N of ``pfal_and2``)
   * - outputs (Y, Y_N)
     - met1
     - a column joining the nMOS and pMOS drains, widened where needed to hold
       a via1 on a met2 track
   * - PC
     - met2
     - a track through the whole pitch at the template offset (1.16 um,
       0.30 um wide), never on a rail
   * - VDD, VSS
     - met1
     - the rails

The met2 tracks lie at 0.23 um plus multiples of 0.46 um from the slice's left
edge. Every signal pin offers a via1 landing centred on one of them: the cut
lies on the pin (for an li1 pin, an mcon under it does), the router's met1 and
met2 pads keep met1.2 and met2.2 from every other shape and half of each from
the boundary, and no pin lies under the PC track. ``chmig pins`` finds that
landing from the written GDS for every slice.

The n-well is tied to VDD, never to PC, so no junction is forward-biased while
PC swings between 0 and VDD. VDD must therefore be at its level before the
power clock swings. The pMOS latch source on PC sits directly under the PC
track, where an mcon, a met1 pad and a via1 join it to the track, so a slice
draws no met2 besides the track. In ``pfal_and2`` a met1 column under the track
carries PC down to the nMOS row, a met1 strap along that row reaches the source
of the series tree, and an li track reaches the B_N source at the left end. The
Y column starts at track 0, fed from its drain by li, so that the strap passes
under it.

Slices at the source template
-----------------------------

Widths and areas are from ``make layouts`` and ``signoff run
signoff/slices.toml`` on the commit that changed this table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width (um)
     - Area (um2)
     - Tracks used
   * - ``buf__source``
     - 2 pfet 0.42/0.15, 4 nfet 0.36/0.15
     - 2.30
     - 10.580
     - 0 to 2
   * - ``pfal_and2__source``
     - 2 pfet 0.42/0.15, 10 nfet 0.36/0.15
     - 5.06
     - 23.276
     - 0 to 4

pfets are drawn at the plain transistor width (0.42 um), so no retarget grows
them. nfets are at the standard-cell minimum (0.36 um), which a slice leaving
``areaid.standardc`` must raise to 0.42 um. ``pfal_and2`` needs five tracks,
so ``Row`` gives its least pitch under ``min_sc`` as 4.15 um (3.47 um for the
three tracks of ``buf``) on the commit that added this sentence.

PFAL discharge network
----------------------

A PFAL rail that was high falls with PC only to about the pMOS threshold and
then floats through the wait. When the next pattern asks for the other rail,
nothing in a plain PFAL gate discharges it, and it can win the latch race.
``chmig characterise safe-ramp`` on the extracted eight-device AND2 of commit
f2ae9b6 needed quarters of 9 ns at ss and 100 C, and no quarter up to 102 ns
settled right at ss and -40 C. Every PFAL slice
therefore carries a discharge network: nMOS pull-downs from each rail to VSS,
gated by the inputs of the other rail's function, as in 2N-2N2P. In
``pfal_and2`` these are A_N and B_N in parallel from Y, and A and B in series
from Y_N. During the wait the new inputs discharge the rail that must stay low,
and the PFAL tree of the other rail holds it at PC. The shortest safe quarter
is given in ``reports/characterisation.md``.

The nMOS row of ``pfal_and2`` is, from the left: the B_N tree device with its
PC source, the latch, the discharge pair of Y, the A.B tree, the A_N tree
device and the discharge stack of Y_N. B_N crosses the latch on track 4, so its
pin is a met1 pad right of the latch. The two A gates are joined by a poly
bridge over the A_N gate between them, and the two B gates by a poly strap
above that bridge.

Stacks
------

``chmig stack layout`` tiles the slices that the template's ``[stacks]`` table
lists, bit 0 at the bottom and every odd bit mirrored, so that bits 0 and 1
share a VDD rail and bits 1 and 2 a VSS rail. Every bit is filled to the width
of the widest slice: a narrower bit gets a filler (rails, taps, n-well and
implants, no device and no PC track) on its far side, so a stack is a full
rectangle with no notch in its well and can sit beside another. Port labels are
repeated in the stack's top cell with the bit number appended to signal names
(``A_N2``). ``chmig stack netlist`` writes the stack's netlist from the slices'
schematic netlists, never from a layout. The rail pieces of a stack are
separate, so VDD and VSS are joined ports in sign-off and have one LEF
``PORT`` per piece. ``mixed__source`` (pfal_and2, buf, pfal_and2, buf) is
signed off in ``signoff/stacks.toml``, with the bench
``benches/stack_fourphase.sp`` (generated by ``benches/stack_fourphase.py``).
It runs all four bits on one four-phase clock of 4 ns quarters with 3 fF on
every output, each bit through every change of its input pattern, and counts
an output pair as wrong when a rail lies more than 10% of the supply from the
level its function asks for at mid-hold. The swing is the lowest high level
less the highest low level at those samples, as a share of the supply. The
spec rows ask for no error and a swing of at least 90% at tt, ss and ff.

Abutment array
--------------

``abut__source`` is signed off in ``signoff/stacks.toml`` so that every
side-by-side junction of the template stays clean as slices are added. It is a
row of 4-bit columns. The first columns each hold one slice in every bit, plain
or mirrored in x, in a de Bruijn order over the pairs (slice, mirror), so every
ordered pair of slices meets in every combination of mirrors. Each stack of the
template follows twice plain and once mirrored, so two mixed stacks sit side by
side in both ways. With buf and pfal_and2 the array has 20 columns and 80
slices (76.36 um by 18.40 um in ``make stacks`` on commit 44c8672, which set this
size). Signal ports carry the column and the bit
(``c3_A_N2``), and PC, VDD and VSS are joined ports labelled on every piece.
Its LEF is built for sign-off in ``build/lef/arrays/`` and is not committed.

Columns in a block
------------------

A block places its slices in columns of stacked bits. Two columns either abut,
so that their n-wells join, or stand at least nwell.2a apart (1.27 um under
``min_sc``, 1.295 um under ``relaxed``), because the n-well of every slice runs
to both of its side edges. On the 0.46 um width grid the least such gap is
three met2 tracks (1.38 um).

The li1 input pins of the source slices are one mcon tall, and their centres
lie off the router's tracks. TritonRoute warns DRT-0419 on each of these pins
and still finds an access point for every one.

OpenROAD (global and detailed routing, 2 threads) routed 2-bit and 4-bit
pipelines of the source slices, of the relaxed slices and of ``mixed__source``.
Every pin was reached, and no violation was left after detailed routing.
Magic's full DRC of the merged layout found no error, except where two columns
stood 0.46 um apart, which failed nwell.2a. These routing runs were made on
commit 0732aa3 for a review of the slices and are not kept, and no target of
the flow repeats them.
