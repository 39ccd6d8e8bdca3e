Design review
=============

The findings below were raised against the plan before any design work, by
reviewers given only the requirements and the plan. Each gives the failing
case, its severity, the fix taken into the design and the test or run that
covers it.
Where the part is not built yet, the row names the work that will build it and
the pending row that holds it open. Runs named here are ``signoff run
signoff/slices.toml`` and ``make test`` on the commit that adds the row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reader patched to read mcon.2 as 0.17 um is stopped by the deck
       cross-check, so no GDS is drawn and the fault run judges stale GDS.
       A patch on the unused ``squares-grid`` copy changes no drawing.
     - high
     - The cross-check is a target of its own that no drawing waits for. Cut
       arrays take their spacing from the ``drc`` line alone (the drawing
       library reads ``mcon.2``, never the ``squares-grid`` value). The reader,
       the generators and the LEF writer remove their earlier outputs and
       rename new files into place only on success.
     - ``[[fault]] mcon_spacing`` in ``signoff/slices.toml`` rebuilds
       ``buf__source`` alone and must fail ``drc`` on its rail mcon row.
       ``tests/test_rules_reader.py`` and ``tests/test_draw.py`` check that a
       failed run leaves no file. ``make crosscheck`` runs in ``make check``
       and no drawing target depends on it; ``tests/test_crosscheck.py``
       fails it on a deck or table value 5 nm off and on a squares-grid
       spacing that differs from its drc line.
   * - R2
     - A retarget that ignores the boundary keeps 0.36 um nfets and 0.05 um
       contact-to-gate spacing. A marker derived from the devices is written
       again, and DRC accepts both values under it.
     - high
     - The 81/4 marker is drawn over the whole slice exactly when the table is
       ``min_sc``, whatever devices are found.
     - ``Slice.finish`` draws the marker from the table name, and
       ``tests/test_draw.py`` checks it. ``derive_layers`` writes it the same
       way after a retarget (``tests/test_derive.py``), and
       ``tests/test_retarget.py`` finds no marker on ``buf__relaxed`` and the
       whole boundary on a retarget into a ``min_sc`` template.
       ``[[fault]] standardc_boundary`` keeps the ``min_sc`` device values in
       the rule book and must fail ``drc`` on ``pfal_and2__relaxed``.
   * - R3
     - With the n-well derived after compaction, facing n and p drains drawn
       0.52 um apart are pulled to 0.27 um, and the well ends 0.09 um from
       ndiff (diff/tap.9 needs 0.34 um).
     - high
     - The n-well is a drawn layer that the compactor moves with diff/tap.8 to
       .11, nwell.1 and nwell.2a.
     - The generator draws the n-well as a template band and ``Row`` refuses a
       pitch where diff/tap.9 or nwell.1 fails (``tests/test_draw.py``). The
       compactor moves the n-well as a drawn layer:
       ``tests/test_compactor.py`` fits facing ndiff and pdiff at exactly
       diff/tap.9 plus diff/tap.8 (0.52 um under ``min_sc``, 0.545 um under
       ``relaxed``) and fails 5 nm below with both rule names on the chain
       (``test_facing_diffusions_fit_at_well_spacing``,
       ``test_facing_diffusions_one_step_short_name_well_rules``), and keeps
       nwell.1 around a lone pfet
       (``test_well_around_a_lone_pfet_keeps_well_width``).
   * - R4
     - A source drawn with no slack along the bit direction cannot be
       retargeted to ``relaxed`` at the same pitch, nor to ``tight`` one
       track smaller.
     - high
     - ``chmig min-pitch`` gives each slice's least pitch per table, and the
       template pitches follow from it. Tests retarget into the exact least
       pitch and 5 nm less.
     - ``chmig min-pitch`` writes ``reports/pitch.md`` and fails when a
       relaxed least pitch is above the template pitch. With single contacts
       the relaxed least pitches are 3.320 um (``buf``) and 4.060 um
       (``pfal_and2``), below the source pitch of 4.60 um, which routing sets
       (P10). ``tests/test_retarget.py`` retargets ``pfal_and2`` into its
       exact least pitch and 5 nm less, which stops with the chain and leaves
       no file, and runs ``chmig min-pitch`` on a template at that pitch and
       5 nm below it. The least pitch with doubled contacts waits for the
       redundancy pass (``chmig:figure:min_pitch_doubled``).
   * - R5
     - Names with several values (poly.8, licon.11, diff/tap.2) break a
       name-only cross-check, and a cut given a margin trips the deck's
       maximum cut width.
     - medium
     - Rules are keyed by name and layer types. SRAM and core entries are not
       compared. Every cut size has zero margin.
     - ``tests/test_rules_reader.py`` reads licon.11 in both orders of lines
       and resolves each value by its layer types. ``rules/deck_names.toml``
       maps each table key to its deck outputs or gives the reason it is not
       compared (192 compared, 35 not, in ``reports/crosscheck.md``);
       ``tests/test_crosscheck.py`` compares licon.11, poly.8 and diff/tap.2
       in both orders. ``tests/test_relaxed.py`` refuses a margin on any cut
       size or device rule.
   * - R6
     - A PFAL output left high floats near the pMOS threshold through wait,
       and with a fast PC ramp the latch settles the wrong way (PFAL AND2 at
       ss failed for ramps up to 1 ns on a schematic-level run).
     - high
     - The safe PC ramp of each PFAL slice is measured at ss with the
       flip-after-residual pattern, stated as an operating limit and used for
       the first slew index point. On the extracted netlist the plain PFAL
       failed at ss and -40 C for every quarter tried, so PFAL slices now
       carry a discharge network (P10). The sign-off's logic check drives PC
       in 83 ps whatever ``step_ns`` is, which the discharge network also
       survives.
     - ``chmig characterise safe-ramp`` and ``reports/characterisation.md``
       (safe quarters of 0.57 to 1.13 ns for ``pfal_and2``);
       ``tests/test_characterise.py`` keeps the case at half the safe quarter,
       which fails. ``signoff run signoff/slices.toml`` passes logic and arcs
       at tt and ss.
   * - R7
     - A single-mcon met1 pad compacted to its enclosures has 0.0667 um2,
       below met1.6 (0.083 um2), and the reader kept no area lines.
     - high
     - The reader takes ``area`` lines (met1.6, li.6, met2.6), the drawing
       library refuses any met1 or li island below its area rule, and the
       compactor bounds each island's extent after every pass.
     - ``tests/test_draw.py`` writes a 0.0830 um2 met1 pad and refuses a
       0.0825 um2 one (the same for li.6). ``tests/test_compactor.py`` grows a
       single-mcon pad to met1.6 of the target table by less than one grid
       step (``test_single_mcon_pad_grows_to_met1_area``) and leaves a pad
       above the rule at its area
       (``test_pad_above_met1_area_keeps_its_area``).
   * - R8
     - About 4,900 characterisation runs at 6.4 to 8.1 s each (most of it
       loading the combined model library) take about 3 hours on 2 cores.
     - high
     - Benches include only the FET files of the combined library, loop their
       points in one ngspice process per cell and corner, and keep grids to
       what the arcs check and the datasheet need.
     - ``chmig.characterise.models.fet_lines`` picks the FET files from the
       corner's section; ``tests/test_characterise.py`` gives the same delay
       to 0.1% with them and with the whole section. Three slews and three
       loads per corner. ``make -j2 all`` on a clean clone of commit 0732aa3,
       with the Python packages already installed, took 382 s, the
       characterisation of all four slices included.
   * - R9
     - Bellman-Ford takes 1.1 s to find a positive cycle on 362 variables, so
       about 30 failed contact doublings a slice cost 22 minutes a library.
     - high
     - A widening is tested against the last solution's potentials by one
       Dijkstra search, and spacing edges go only to the nearest visible
       neighbour.
     - ``src/chmig/compact/graph.py`` answers a widening by one Dijkstra
       search over reduced costs (``feasible_with``), compared with a full
       solve on 1,000 random systems in ``tests/test_compact_graph.py``, and
       ``sweep.py`` makes spacing edges only to the nearest visible
       neighbour. ``benches/compact_scaling.py`` gave 2.4 pairs per box and
       0.2 to 0.7 ms a trial at slice sizes on the commit that added it. Its
       compaction of synthetic slices of 109, 1,017 and 10,006 rectangles
       under the relaxed table made about 10 graph edges per rectangle on
       each axis and spent 0.25, 0.31 and 0.28 ms a rectangle building
       constraints and 8 s solving the largest, in a run at commit 2706330
       with a sign-off running on the same machine. Profiling the
       10,006-rectangle case found a loop over every gate and diffusion, a
       sweep that scanned every passed box, and a solve order that stalled at
       the zero-weight cycles of touching shapes; mended, that case went from
       163 s to 29 s in runs that are not kept. The redundancy pass itself is
       not built yet (``chmig:part:contacts``).
   * - R10
     - Sign-off of 30 slices and 20 to 30 stacks with faults that rebuild the
       whole library outgrows the 60-minute CI.
     - high
     - Each fault names one cell and a make target that rebuilds that cell's
       chain alone (``make fault-cell CELL=...``). Stacks are tiled only for
       ``relaxed`` and ``tight``. CI prints each stage's time.
     - The mcon fault rebuilds one cell. ``.ci/run`` and ``make check``
       print stage times.

Second review
-------------

These cases were found by reading the plan after the first review. Each held
for the plan as written. S3 was also shown on the first drawings, and the
others wait for parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A relaxed drawing that keeps a kit minimum where the relaxed table
       asks for more (met1 at 0.14 um against 0.16 um) passes every planned
       check, because the kit's DRC knows only the minimum.
     - high
     - An own check measures every written relaxed GDS and its stack against
       the relaxed table, with a planted compactor patch that uses ``min``
       for one spacing.
     - Not built yet (``chmig:check:relaxed_rules``).
   * - S2
     - The safe PC ramp measured at one light load and ss alone can be too
       fast for a user's load or a skewed corner, and sign-off takes its
       edges from the same limit.
     - high
     - The limit is measured at the largest load of the Liberty index, at ss,
       sf and fs, hot and cold, and the worst ramp is stated with that load
       and used for ``step_ns`` and the slew index.
     - ``benches/characterise.toml`` lists ss, sf and fs at 100 C and
       -40 C with the sign-off corners, at the largest load of the index
       (10 fF); the safe quarters are in ``reports/characterisation.md``. Each
       corner's Liberty starts its slew index at that corner's safe quarter.
   * - S3
     - Shapes near the boundary that are legal against a copy of the slice
       (li 0.03 um from one edge and 0.14 um from the other) short or fail
       spacing against another slice.
     - high
     - Every shape outside the template's shared parts (rails, taps, n-well,
       implant bands, PC track) keeps half its spacing rule from the slice
       boundary, in ``chmig min-pitch`` too. One mixed stack with
       ``pc_strap`` is signed off per template.
     - The case held for the first drawings. With buf and pfal_and2 abutted
       side by side and flipped, and stacked with odd bits mirrored, the
       kit's KLayout deck and Magic found the p-taps of two bits that share a
       VSS rail 0.25 um apart (diff/tap.3 needs 0.27 um). The p-tap row now
       keeps half the tap spacing from the edge. The generator keeps the half
       spacing for every shape (``Slice.edge_offsets``,
       ``Slice.content_right``), checked on both slices by
       ``tests/test_draw.py``, and the mixed stack ``mixed__source`` (pfal_and2,
       buf, pfal_and2, buf) passes drc, lvs and lef in
       ``signoff/stacks.toml``. pc_strap is not drawn yet, so the stack lacks
       it (``chmig:stack:mixed``). The compactor holds every shape that is
       not drawn on an edge at least half its spacing from it, in
       ``chmig min-pitch`` too, and the derived implants and NPC are carried
       onto an edge they end closer to than their spacing (C1).
   * - S4
     - The retargeted layout source and the GDS come from two writers, so a
       fault in the source writer is never seen by a check that reads GDS.
     - medium
     - The retargeter writes only the layout source, and the GDS that
       sign-off reads is made by running it.
     - Not built yet (``chmig:view:layout_source``).
   * - S5
     - Setup measured at the middle PC slew alone understates it for slow
       ramps (about 2.5 ns at 10 ns, about 25 ns at 100 ns), and ss is not
       measured.
     - high
     - Setup and hold are measured at the first, middle and last PC slew at
       every corner that has a Liberty file, and written as tables over PC
       slew.
     - Setup and hold are measured at every slew of the index at tt and ss
       (``reports/characterisation.md``) and written as tables over PC slew;
       ``tests/test_characterise.py`` simulates one of each again at the found
       value and 30% short of it.

Review of the first drawings
----------------------------

These faults were found by probing what had landed: the generators run on
altered templates and tables, Magic's full rules run on composed arrangements,
and the LEF writer run on a damaged GDS.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Template values were accepted but not drawn. ``bit_direction = "x"``,
       ``rails.layer = "met2"`` and VSS on top gave the source geometry, a met3
       power clock had no via2, and rail widths of 0.20 um (met1.4) and
       0.70 um (Y shorted to VSS), a PC width of 0.10 um and a PC offset of
       0.10 um were all drawn with exit 0.
     - high
     - Every key is drawn as stated or refused with a ``DrawError`` that names
       it, unknown keys included. A met3 track gets a met2 pad, via2 and a met3
       pad at each tap. Rail width is held between the mcon row's met1.4
       enclosure and li.3 to the row contacts, and the PC width and offset
       against met2.1 (met3.1) and half of met2.2 (met3.2). ``x`` stays
       refused on ``chmig:template:bit_direction_x``.
     - ``tests/test_template.py``, one case per key just past its limit. The
       met3 track and both rail limits (0.23 and 0.53 um) were also drawn for
       buf and pfal_and2 and passed ``signoff run --only drc,lvs`` in a
       scratch copy. That run is not part of CI.
   * - P2
     - Track heights, the li over each diffusion contact and the B contact of
       ``pfal_and2`` used licon.1 where li.1 is the rule, so a table with
       li.1 of 0.20 um gave 18 and 20 li edges under li.1.
     - medium
     - Every li dimension uses li.1. A track is li.1 high with its cut
       centred in it and keeps li.3 from the row contacts' li, and ``Row``
       gives the least pitch from the same values.
     - ``tests/test_template.py``: both slices drawn with li.1 of 0.20 um have
       no li narrower than that, the least pitch grows by 30 nm for each gap
       between tracks, and a raised li.3 keeps the tracks off the row contacts.
   * - P3
     - Side-by-side abutment was claimed but only the mixed stack, which tiles
       along the bit direction, was signed off.
     - medium
     - ``abut__source`` holds every ordered pair of slices side by side in
       both x mirrors, and two mixed stacks side by side.
     - ``abut__source`` in ``signoff/stacks.toml`` (drc, lvs, pex, lef).
   * - P4
     - The buf bits of ``mixed__source`` were a column narrower than its
       pfal_and2 bits. Two such stacks side by side gave nwell.2a and hvi.5
       errors at the notches, while the LEF declared a rectangle.
     - high
     - Every bit of a stack is filled to the stack width with rails, taps,
       wells and implants.
     - ``tests/test_stack.py`` and the mixed stacks of ``abut__source``.
   * - P5
     - The Y column of ``pfal_and2`` lay under the PC track, buf's output
       landings cleared PC by exactly 0.14 um in one orientation, no input
       centre lay on the met2 grid, and a PC met2 stub blocked four tracks.
     - medium
     - The pMOS latch source on PC sits under the track, so no slice draws
       met2 besides the track. Pins are stretched to hold a via1 (or an mcon
       under it) on a met2 track of the template's grid.
     - ``chmig pins`` on every slice in ``make check``, and
       ``tests/test_pins.py`` with a pin under PC and pads 5 nm too close.
   * - P6
     - With the boundary removed and 5.52 um in the port file, the LEF writer
       declared ``SIZE 5.520 BY 4.140`` for a 2.76 um cell.
     - medium
     - A GDS without a boundary shape is an error.
     - ``tests/test_lef.py``, the missing-boundary case.
   * - P7
     - The LEF had no ``ANTENNAGATEAREA`` or ``ANTENNADIFFAREA``.
     - low
     - Both are written for every signal and clock pin from nets extracted
       through diffusion, poly, li and metal.
     - ``tests/test_lef.py`` compares both with a hand calculation on a test
       inverter, with poly splitting the output's diffusion.
   * - P8
     - buf was 2.76 um wide only because the NPC of one poly contact, plus half
       the NPC spacing, ended 0.02 um past its fifth column.
     - low
     - NPC is one stripe across the slice over every track.
     - ``tests/test_template.py`` checks the stripe and the widths (buf
       2.30 um; pfal_and2 was 3.22 um and is 5.06 um with its discharge
       network), and ``signoff run`` the DRC of both and of
       ``abut__source``.
   * - P9
     - The template claimed that ``chmig min-pitch`` checks its pitch, and the
       README said that the stack list comes from the template while the
       Makefile named it.
     - low
     - The template states the pitch as an estimate held on
       ``chmig:figure:min_pitch_doubled``, and the Makefile reads the ``[stacks]``
       table.
     - No test. The template, README and Makefile were corrected.

The PFAL discharge network
--------------------------

P10 was found while characterising ``pfal_and2``. The change it made to the
plan (a discharge network on every PFAL slice and a 4.60 um source pitch) was
then reviewed by one reviewer given only the requirements, the plan and the
change, who reported V1 to V5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P10
     - In ``chmig characterise safe-ramp`` on the extracted eight-device PFAL
       AND2 of commit f2ae9b6, with equal quarters and 10 fF loads, the
       shortest working quarter was 2.26 ns at tt, 9.05 ns at ss
       and 100 C, 36 ns at sf and 72 ns at fs at -40 C, and none up to 102 ns
       at ss and -40 C. A rail that was high floats at its residual and wins
       the next latch race. A flip at the sign-off's 83 ps edges settled one
       way in the sign-off's run and the other way in a project bench that
       differed only in integration settings.
     - high
     - Every PFAL slice carries a discharge network: pull-downs from each
       rail to VSS gated by the inputs of the other rail's function
       (``pfal_and2``: A_N and B_N in parallel from Y, A and B in series from
       Y_N; 12 devices). The source pitch rose to 4.60 um to route it.
     - ``reports/characterisation.md``: safe quarters of 0.57 to 1.13 ns at
       every corner, cold ones included. ``signoff run signoff/slices.toml``
       passes logic, liberty and arcs at tt and ss.
   * - V1
     - The grown PFAL slices cost more transient time. On one 68-cycle bench
       the twelve-device AND2 took 43% longer than the eight-device one, and
       the deeper PFAL slices of later releases will grow more, which may
       break the 60-minute CI budget.
     - medium
     - Characterisation runs three slews by three loads per corner, and CI
       prints its stage time apart. The budget is restated from measured
       stage times before more PFAL slices are added.
     - CI stage ``characterisation``: 171 s for both slices on 8 cores from a
       clean clone on the commit that added this row (``make -j8``). No run
       on 2 cores was made.
   * - V2
     - With the network in place no flip gives the wrong rail, so a safe-ramp
       search that looks for a wrong rail finds no limit, and the half-ramp
       case would not fail for the stated reason.
     - medium
     - The safe quarter is the shortest at which every output settles within
       10% of its rail at mid-hold, so the limit is the swing.
     - ``chmig characterise safe-ramp`` (``constraints.settled_right``);
       ``tests/test_characterise.py`` fails at half the safe quarter.
   * - V3
     - The plan says each slice's ``step_ns`` keeps the PC edge no faster than
       the safe ramp, but the sign-off switches every unmeasured edge in
       83 ps.
     - low
     - ``step_ns`` is 50 ns, so that the slowest ramp of the index fits in a
       vector; a hold of two vectors is far longer than any slice needs to
       settle. ``doc/characterisation.rst`` states the 83 ps edges.
     - ``signoff run signoff/slices.toml`` (logic at tt and ss).
   * - V4
     - The residual exceeds the plan's figures: 0.74 V at tt and 25 C, 0.67 V
       at ss and 100 C, but 0.86 to 0.98 V at -40 C, above the 0.9 V that
       ``levels`` allows for a 0 while PC is low.
     - low
     - The sign-off corners are tt at 25 C and ss at 100 C, where 0.9 V
       covers the residual; no cold corner is signed off, and
       ``doc/characterisation.rst`` says so.
     - ``signoff run signoff/slices.toml`` (logic at tt and ss).
   * - V5
     - Pull-downs gated by the complement function make the slices PFAL with
       a 2N-2N2P discharge network, and every input now drives a discharge
       gate besides its tree gate, so its capacitance grows. In
       ``make -j2 all`` on a clean clone of commit 0732aa3 the inputs of
       ``pfal_and2__source`` take 1.2 to 2.2 fF, against 0.63 to 0.72 fF for
       the one gate of each ``buf__source`` input.
     - low
     - The slices are named PFAL with a discharge network in Slices (PFAL
       discharge network) and the README, and the Liberty carries the new
       capacitances.
     - ``reports/characterisation.md`` (pin capacitance).

Review of the retargeter
------------------------

These faults were found while the compactor and the derived layers were
built, by their tests, by probes on composed arrangements and by planting the
two compactor faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A derived implant or NPC shape that ends at half its spacing from the
       slice edge, as the half-spacing margin allows, faces the carried shape
       of a neighbour abutted without mirroring across half the spacing
       (two nsdm.1 errors of the kit's KLayout deck on a row of retargeted
       ``pfal_and2`` then ``buf``, and npc.2, nsdm.1 and psdm.1 on plain pairs
       of the source slices with derived layers in place of the drawn ones,
       in probe runs that are not kept).
     - high
     - A derived shape is carried onto the edge whenever it ends closer to it
       than the whole spacing.
     - ``tests/test_derive.py`` (``test_plain_abutment_keeps_the_spacing``,
       and shapes 5 nm inside and outside the spacing on every side). No
       relaxed stack or array is tiled yet (``chmig:stack:relaxed``).
   * - C2
     - The compactor refused shapes of one layer and different nets that
       touch in every pass, so a compactor bug that merges two nets stopped
       the build and never reached LVS, and the poly-merge fault was a crash
       rather than a catch.
     - medium
     - Touching shapes of different nets are refused once, on the input. The
       passes keep them apart by construction and a merge is left to LVS.
     - ``[[fault]] poly_merge`` must fail ``lvs`` on ``pfal_and2__relaxed``;
       ``tests/test_compactor.py`` refuses touching li, met1, poly and
       ndiff against pdiff on the input.
   * - C3
     - An unknown kind, a box without area or off the grid, an off-grid
       overlap and a gate without its current direction crashed with an
       unrelated exception or were compacted without a word; a pdiff outside
       every n-well rectangle got no diff/tap.8 constraint.
     - medium
     - ``Compactor`` checks every shape first, and a pdiff, pfet or n-tap in
       no n-well rectangle stops the run like a cut in no enclosing shape.
     - ``tests/test_compactor.py`` (``test_wrong_input_is_refused``).
   * - C4
     - The y pass spreads the slack of a fixed pitch over every variable, so
       a shape with only a lower bound on its size grows as well as its gaps
       (a 0.4 um li became 1.59 um tall in a test at 4.60 um).
     - low
     - The spread is gone. Every edge is placed as near its source place as
       the rules allow (Q1), so a shape grows only where a rule asks it to.
     - ``tests/test_placement.py``
       (``test_a_wire_longer_than_its_rules_keeps_its_length``).
   * - C5
     - The derivation is given no diffusion contacts, so an NPC bridge that
       closes a gap between two poly contacts is not checked against licon.4
       (0.09 um from a diffusion contact), and holes in an implant wider than
       its spacing are not filled as Magic's own output fills them.
     - low
     - None yet. An NPC island around one poly contact keeps licon.14
       (0.19 um) from diffusion, and the kit's DRC judges every written slice.
     - ``signoff run signoff/slices.toml`` (drc on both relaxed slices);
       ``doc/retarget.rst`` states the limit.

Review of the retargeter's changes to the plan
----------------------------------------------

The retargeter as built differs from the plan in how slices share their row,
where the slack of the pitch goes, how the slice edges and pins are held and
how touching shapes are checked. One reviewer given only the requirements,
the plan and a description of these changes (at the point where the slices of
a template were solved together in y) reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With one joint y solve over every slice of a template, adding a slice
       moves the rails and n-well of slices already signed off, a fault
       cannot rebuild one cell alone, and one slice that cannot fit stops
       all of them.
     - high
     - Each slice is retargeted on its own into the template's row: the
       rails, li rails and n-well edge sit at the heights that the slice
       generators' ``Row`` gives for the template and table.
     - ``tests/test_retarget.py`` retargets ``buf`` and ``pfal_and2`` apart
       and finds the same row parts in both
       (``test_slices_retargeted_apart_share_their_row``); each fault
       rebuilds ``pfal_and2__relaxed`` alone.
   * - W2
     - The contact-redundancy pass stretches diffusion by 0.34 um along the
       row, but the width is rounded and the pins are put on tracks in the
       same x pass, so a stretch left of a pad or beyond the rounding slack
       is refused; the relaxed least pitch is quoted with single contacts.
     - high
     - None yet. The redundancy pass must run between the least x solve and
       the rounding and pin placement, and ``chmig min-pitch`` must double
       contacts under ``relaxed``.
     - Open in ``chmig:part:contacts`` and ``chmig:figure:min_pitch_doubled``.
   * - W3
     - The y spread changes the spans that the next x pass sees, and the
       loop accepted a slice still moving at the pass limit, whose last y
       pass no x pass had checked.
     - medium
     - A slice still moving after the stated passes stops the run.
     - ``tests/test_retarget.py``
       (``test_a_slice_that_does_not_settle_is_refused``).
   * - W4
     - A shape drawn on one slice edge, or from edge to edge but not shared
       by every slice, faces a neighbour held only half its spacing away
       (li 0.085 um against li.3 0.17 um), and half of one layer's spacing
       ignores rules between layers across the edge.
     - medium
     - Only the template's row parts may reach a slice edge; any other shape
       there stops the run. Rules between layers across the edge hold
       because the row parts (n-well, li rails) are at the same heights in
       every slice.
     - ``tests/test_retarget.py``
       (``test_a_shape_on_one_slice_edge_is_refused``).
   * - W5
     - Each slice carries its implants onto its own edge, so two slices with
       diffusion at different heights there can meet corner to corner closer
       than nsdm.1 (0.38 um).
     - medium
     - None yet. The implant heights at the edge would have to be part of
       the template's row, as in the source generator.
     - Listed miss ``test_slices_abutted_keep_the_implant_spacing_at_the_edge``
       in ``tests/test_derive.py``; no relaxed array is signed off yet
       (``chmig:stack:relaxed``).
   * - W6
     - A pin pad could land on the PC track or within met2 spacing of it,
       and a mirrored slice keeps its pins on the grid only if the width grid
       is a multiple of the met2 pitch with the tracks half a pitch in.
     - medium
     - Tracks within met2 spacing of a met2 PC track are passed over, and
       ``chmig retarget`` refuses a template whose grid is not symmetric.
       Pads keep their present track where they can (Q1) and search the
       others together (N1).
     - ``tests/test_retarget.py``
       (``test_pin_pads_pass_over_the_power_clock_track``, three PC places).
   * - W7
     - Half of an odd relaxed spacing falls off the grid, and an overlap kept
       at the smaller of its drawn size and the layer width keeps a 0.17 um
       li neck where the relaxed table asks 0.18 um, which the kit's DRC
       accepts.
     - medium
     - Half spacings are rounded up to the grid. An overlap keeps at least
       the target's layer width.
     - ``tests/test_retarget.py`` (``test_an_overlap_keeps_the_target_width``,
       ``test_half_spacing_at_the_edge_is_rounded_up``); ``chmig check-rules``
       measures every relaxed slice against the relaxed table in
       ``make check`` (Q4).
   * - W8
     - A joint y graph over every slice grows with the slice count, and
       every accepted widening re-solves it.
     - medium
     - Slices are solved apart (W1). ``benches/compact_scaling.py`` gives
       about 10 edges and 0.28 ms of constraint building per rectangle at
       10,006 rectangles (R9).
     - ``benches/compact_scaling.py``.
   * - W9
     - With ``bit_direction = "x"`` the pitch runs along x, so "spread y,
       least x" would act on the wrong axes.
     - low
     - The rules hold in the frame of the bit direction; a change of bit
       direction is refused until the pitch fitter rotates slices.
     - ``tests/test_template.py`` refuses ``bit_direction = "x"``
       (``chmig:template:bit_direction_x``).
   * - W10
     - A row of eight slices is not the plan's array of every ordered pair in
       both mirrors.
     - low
     - None yet. The relaxed array comes with the relaxed stacks.
     - Open in ``chmig:stack:relaxed``.
   * - W11
     - The compactor's check for touching shapes of different nets almost
       never fires, because the slice model already puts touching shapes on
       one net.
     - low
     - Kept as a cheap guard for shapes given to the compactor directly; LVS
       is the check that counts, as C2 shows.
     - ``tests/test_compactor.py`` (``test_wrong_input_is_refused``).

Review of the plan's later changes
----------------------------------

After the compactor landed, the plan was changed and reviewed again by one
reviewer given only the requirements and the plan. The findings T1 to T5
are kept here with the work that answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Characterisation took 540 core-seconds for four slices in a timed
       ``make -j8 models``, so thirty slices would need over 40 minutes on
       two cores, and 30 stacks and 3 arrays about 22 minutes more.
     - high
     - None yet. The budget per slice and a timed two-core run of
       ``.ci/run`` come with the next central slices.
     - Open in ``chmig:slice:pfal_ao21`` and the rows of the slices still to
       be drawn.
   * - T2
     - The even spread of the y slack, the pin track at the least position
       and the width rounded up from the least width move a drawing that
       already fits (a relaxed-to-relaxed rerun moved 0.29 um2 of met1 in
       ``pfal_and2`` and 0.52 um2 of NPC in ``buf``).
     - high
     - No spread. Every edge is placed nearest its source place, the pin
       track comes from that placement with the present track first, and the
       width is the greater of the present width and the rounded least width
       (Q1).
     - ``tests/test_placement.py``: every slice retargeted to its own
       template is unchanged, and a relaxed slice retargeted twice equals
       once.
   * - T3
     - Two chains into one template write the same cell, and tight back to
       source writes a second ``pfal_and2__source`` whose 0.42 um nfets fail
       LVS against the 0.36 um schematic.
     - high
     - None yet. One cell name and folder per chain come with the tight
       template.
     - Open in ``chmig:template:tight`` and ``chmig:part:pitch_fitter``.
   * - T4
     - In relaxed ``pfal_and2`` the n row from the slice edge to the PC cut
       has no slack, so 2 of 12 contact sites left of the fixed PC track can
       never be doubled.
     - medium
     - None yet. The PC place of the relaxed and tight templates is chosen
       with the redundancy pass, from ``chmig min-pitch`` with doubled
       contacts.
     - Open in ``chmig:part:contacts`` and
       ``chmig:figure:min_pitch_doubled``.
   * - T5
     - A shrinking band has many equal optima, so different solvers or node
       orders give different drawings.
     - medium
     - The placement reads back the least of the optimal positions, which is
       unique, and shapes are numbered from the merged geometry, not from the
       order of the shapes in the GDS.
     - ``tests/test_compact_graph.py``
       (``test_nearest_is_the_least_optimum_on_random_systems`` against a
       brute-force search), ``tests/test_placement.py``
       (``test_nearest_takes_the_least_of_equal_optima``,
       ``test_a_shuffled_shape_order_gives_the_same_slice``).

Second review of the retargeter
-------------------------------

A review of main at commit 0732aa3 ran ``chmig retarget`` on its own outputs
and on slices it had not been run on, audited the tests of the project's own
checks, and compared chmig with the flows it replaces. It found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A relaxed ``buf`` retargeted to its own template moved 1.449 um2 and
       a third pass 0.443 um2 more, the PC tap's via1 sliding down its track
       while its met1 grew; ``pfal_and2__relaxed`` moved 0.701 um2.
     - high
     - Least total displacement, solved as its dual min-cost flow by
       networkx's ``network_simplex``; pads start on a landing the drawing
       already offers; pin boxes and labels ride on the rectangle that held
       them; the source's implants and NPC are kept where they still hold.
       The report gives the displacement per layer.
     - ``tests/test_placement.py`` (own template unchanged for both slices,
       relaxed twice equals once, shuffled order, a long wire kept, the
       displacement figures against a hand count).
   * - Q2
     - On a new PFAL OR2 slice, input B's li ran under the PC track after a
       retarget to relaxed, and ``chmig pins`` then found no landing; the
       same happened to A_N on the way back to the source template.
     - high
     - li and met1 of a signal pin's net drawn clear of the PC track stay on
       their side, and ``chmig retarget`` runs the landing check before
       anything is written.
     - ``tests/cases/retarget/near_band.py`` (an input wire 5 nm right of
       the track, which the retargeter of 0732aa3 stretched under it) in
       ``tests/test_placement.py``, retargeted there and back; a wire drawn
       under the track stops the run with the pin named.
   * - Q3
     - A wrong ``--from`` template was accepted and reported as such.
     - medium
     - The port file's template and rule set must match ``--from``.
     - ``tests/test_retarget.py``
       (``test_a_slice_of_another_template_is_refused_and_writes_nothing``).
   * - Q4
     - No own check measured a drawing against its own table, so a relaxed
       drawing at minimum values would pass, and the generator's poly.2
       error on an OR2 probe went unseen.
     - high
     - ``chmig check-rules`` measures widths, spacings, enclosures,
       extensions, contact-to-gate distances, cut sizes and areas of the
       written GDS with klayout.db region checks, sharing no code with the
       compactor. Rules it does not measure are listed with their reason in
       ``rules/unchecked.toml``.
     - ``make check-rules`` in ``make check`` on every source slice against
       ``min_sc`` and every relaxed slice against ``relaxed``;
       ``tests/test_check_rules.py`` (each rule met and 5 nm short, worst
       first in both orders, a hand count, the poly.2 case).
   * - Q5
     - The setup and hold re-check shared the characteriser's stimulus and
       judge, so a PC edge taken at the start of its ramp moved buf setup
       from -0.126 to -0.605 ns and passed.
     - medium
     - The test measures the PC and data 50 % crossings in the simulated
       waveforms with its own code and compares their gap with the reported
       value within 2 ps; the edge times of ``constraint_sources`` are
       compared with a hand calculation; the safe-ramp test runs its own
       search instead of reading ``build/``.
     - ``tests/test_characterise.py``
       (``test_constraint_works_at_its_value_and_not_30_percent_short``,
       ``test_constraint_sources_place_the_edges``,
       ``test_safe_ramp_works_and_half_of_it_fails``).
   * - Q6
     - The stack bench's errors and swing were never run on set levels.
     - medium
     - A stub stack of PWL sources drives the outputs 1 mV either side of
       each threshold and to levels whose swing is calculated in the test.
     - ``tests/test_stack_bench.py``.
   * - Q7
     - ``chmig`` with no command exited 0, ``-o`` on a file ended in a
       traceback, a PC offset of 9.0 um failed as a pin-track cycle, a missing
       GDS was named as a missing port file, and a foreign cell was refused
       one layer at a time.
     - low
     - Each is refused with its cause named, a foreign cell with its height
       against the pitch and every unsupported layer in one message.
     - ``tests/test_retarget.py``. A PC track too near the left of ``buf``
       (0.25 to 1.10 um) still stops as a positive cycle through the
       template's power-clock track, or as a pin that reaches no track,
       without naming ``power_clock.offset_um``, a listed miss
       (``test_a_power_clock_with_too_little_room_on_its_left_names_the_offset``).
   * - Q8
     - Pending rows named chmig's own parts ``tool:``, and figures in the
       documents did not name their runs.
     - low
     - chmig's parts are ``chmig:part:*`` rows, and each figure names its
       run.
     - ``signoff/pending``; this document and the characterisation
       document.
   * - Q9
     - Two columns of slices 0.46 um apart failed nwell.2a in a routed
       block.
     - medium
     - The slices document states that columns abut or stand at least
       nwell.2a apart (three met2 tracks).
     - The routing runs of the review are not kept, and no target repeats
       them.

Review of the placement change
------------------------------

The placement of Q1 changes the plan's compaction. One reviewer given only the
requirements, the plan and the change worked cases through it on a copy of the
code and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Pads given tracks one at a time and never revised stopped
       ``pfal_and2`` with the PC track at 1.40 um as a positive cycle,
       although the same pads in reverse order fit.
     - high
     - A pad that finds no track sends the search back to the pads before it
       (200 tracks tried at most), and the slice then grows by up to two
       width steps.
     - ``tests/test_placement.py``
       (``test_pads_that_block_each_other_find_their_tracks_together``),
       ``tests/test_retarget.py``
       (``test_power_clock_moved_within_the_slice_is_retargeted``).
   * - N2
     - The kept NPC stripe covered pMOS diffusion contacts and gates when the
       pitch shrank to 4.14 um, and the kit's DRC failed it on licon.4 (a
       probe run of ``signoff run --only drc`` that is not kept).
     - high
     - A drawn implant or NPC is kept only where nothing it must keep clear of
       came nearer to it than in the source; otherwise it is derived again.
     - ``tests/test_placement.py``
       (``test_a_kept_npc_stripe_is_derived_again_when_gates_come_nearer``).
   * - N3
     - A slice with no signal port (a strap) was refused by the landing
       check.
     - high
     - The landing check is skipped where the port file lists no signal.
     - ``tests/test_placement.py``
       (``test_a_slice_without_signal_ports_is_retargeted``).
   * - N4
     - A pin whose drawing offers a landing only with the pad laid along the
       track moved its neighbours by 25 nm.
     - medium
     - The pad's first place is searched in both orientations.
     - ``tests/test_placement.py``
       (``test_a_landing_along_the_track_holds_the_drawing``).
   * - N5
     - The scaling bench's slices no longer moved, and the least-displacement
       solve grows faster than linearly with the graph.
     - medium
     - The bench draws its chains 15 nm short of the relaxed diff/tap.3 and
       times the placement. ``python benches/compact_scaling.py --sizes 100
       1000 3000`` on commit 62d6b9f gave 0.02, 0.68 and
       6.0 s for the placement of 200, 2,000 and 6,000 edge variables, and
       0.22, 3.8 and 10.4 s of solving for slices of 109, 1,017 and 3,002
       rectangles (times of one run on a machine shared with other jobs). The slices of the library have about 200 rectangles, so
       the growth is accepted for now.
     - ``benches/compact_scaling.py``.
   * - N6
     - The report counted gates as diffusion rectangles and said that every
       derived layer is drawn again.
     - low
     - Gates are a row of their own, and the text names what is not counted.
     - ``tests/test_placement.py``
       (``test_the_report_gives_displacement_per_layer``).

