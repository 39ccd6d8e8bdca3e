Slices
======

A slice is one bit of one datapath function. Its height is the template pitch
along the bit direction, and its width is whatever its devices need, rounded up
to the template's width grid (0.46 um in ``source``). Every slice of a template
shares the same row structure, so any two slices abut side by side and any two
stack along the bit direction with every odd bit mirrored. The generator
scripts in ``slices/`` place devices, contacts and wires with
``src/chmig/geometry/draw.py``, and every dimension comes from the rule table
of the template's rule set.

Row structure
-------------

The rows below are those of the ``source`` template (pitch 4.14 um, table
``min_sc``), as ``Row`` computed them from ``build/rules/min_sc.json`` for
``make layouts`` on the commit that added this page. Heights are in um from the
bottom of the slice.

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
   * - routing tracks 0 to 3 (li, poly contacts)
     - 1.235
     - 2.425
     - licon.14 above the nMOS row, li.3 between tracks
   * - n-well
     - 2.810
     - 4.140
     - diff/tap.8 below the pMOS row
   * - pMOS row
     - 2.990
     - 3.410
     - plain transistor width, poly.6 below the n-tap
   * - n-tap row
     - 3.710
     - 3.960
     - diff/tap.10 from the edge
   * - VDD rail (n-well bias)
     - 3.660
     - 4.140
     - template ``rails.width_um``

The implants are bands across the whole slice width: PSDM over the p-tap up to
0.535 um, NSDM over the nMOS row, PSDM over the pMOS row up to 3.560 um and
NSDM over the n-tap. Outside these template parts every shape keeps half its
own spacing rule from the slice boundary, so a slice is clean next to any other
slice and not only next to a copy of itself. The p-tap row sits half the tap
spacing above the edge for the same reason, because two bits that share a VSS
rail face their taps across it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - inputs (A, A_N, B, B_N)
     - li1
     - the poly contact of the input gate, on a routing track
   * - outputs (Y, Y_N)
     - met1
     - a column joining the nMOS and pMOS drains
   * - PC
     - met2
     - a track through the whole pitch at the template offset (1.16 um,
       0.30 um wide), never on a rail
   * - VDD, VSS
     - met1
     - the rails

The n-well is tied to VDD, never to PC, so no junction is forward-biased while
PC swings. Nets inside the slice use li for the routing tracks and met1 for
the output columns. PC reaches each source through an mcon, a met1 pad and a
via1 under a met2 stub from the track.

Slices at the source template
-----------------------------

Widths and areas are from ``make layouts`` and ``signoff run
signoff/slices.toml`` on the commit that added this page.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width (um)
     - Area (um2)
   * - ``buf__source``
     - 2 pfet 0.42/0.15, 4 nfet 0.36/0.15
     - 2.76
     - 11.426
   * - ``pfal_and2__source``
     - 2 pfet 0.42/0.15, 6 nfet 0.36/0.15
     - 3.22
     - 13.331

pfets are drawn at the plain transistor width (0.42 um), so no retarget grows
them. nfets are at the standard-cell minimum (0.36 um), which a slice leaving
``areaid.standardc`` must raise to 0.42 um.

Stacks
------

``chmig stack layout`` tiles the slices that the template's ``[stacks]`` table
lists, bit 0 at the bottom and every odd bit mirrored, so that bits 0 and 1
share a VDD rail and bits 1 and 2 a VSS rail. Port labels are repeated in the
stack's top cell with the bit number appended to signal names (``A_N2``).
``chmig stack netlist`` writes the stack's netlist from the slices' schematic
netlists, never from a layout. The rail pieces of a stack are separate, so VDD
and VSS are joined ports in sign-off and have one LEF ``PORT`` per piece.
``mixed__source`` (pfal_and2, buf, pfal_and2, buf) is signed off in
``signoff/stacks.toml`` to show that different slices abut cleanly.
