Characterisation
================

Every slice is simulated in ngspice on the netlist that ``signoff extract``
writes, with the C-only parasitics that ``signoff/slices.toml`` also uses. The
figures are in ``reports/characterisation.md``, which ``chmig report``
generates from ``build/char`` and which sign-off compares with a fresh build.

Operating model
---------------

A slice works on a four-phase trapezoidal power clock. PC waits low, ramps up
(evaluate), holds high and ramps down (recover). The input rails come from a
stage one phase earlier: one rail of each pair rises while PC waits, holds
while PC evaluates and falls back while PC holds. The output rail that the
function selects follows PC up and holds its level while the inputs fall. While
PC is low both outputs are low, but a rail that was high falls only to about
the pMOS threshold (0.74 V at tt in the design review's case V4) and then sinks
slowly. The Liberty and
Verilog models hold one state per output rail (IQ for Y, IQB for Y_N), taken as
PC rises and cleared while PC is low.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - A, B and their complements
     - input
     - dual-rail data, one rail of each pair high while PC rises
   * - PC
     - input, clock
     - power clock, which also supplies the outputs
   * - Y, Y_N
     - output
     - dual-rail result, valid while PC is high
   * - VDD, VSS
     - supply
     - n-well bias and ground

Benches
-------

A bench loads only the FET model files of the kit's combined library for its
corner, found in the corner's ``.lib`` section of ``sky130.lib.spice``. The
test ``test_fet_models_give_the_delay_of_the_whole_library`` in
``tests/test_characterise.py`` runs one inverter transient both ways and
requires the same delay to 0.1%. Each of its two benches, timed three times on
commit 0732aa3, took 6.4 to 6.7 s with the whole section and 0.16 to 0.22 s
with the FET files alone. All points of one cell at one corner run in
one ngspice process with one thread, and the constraint brackets take four
more processes. The integration settings are those of the sign-off's own arc
benches.

In the Liberty tables that ``make models`` wrote on commit e461eb2, the output
trails the 20 ns ramp of the last slew by 0.12 to 3.4 ns, a small share of the
ramp, so its half-rail crossing needs time steps far shorter than the ramp. The
measured PC ramp is therefore drawn as 40 equal straight pieces, and because
ngspice ends a time step at every corner of a PWL source, no step is longer
than a fortieth of the ramp while PC moves. Elsewhere a step is at most the
ramp or a tenth of a vector, whichever is shorter. A run of ``chmig
characterise corner`` with 80 pieces on every cell and corner, beside that
build, moved no delay or transition by more than 0.51% and 19 of the 144 setup
and hold points by one bracket of their search (14 to 22 ps). In
``tests/test_characterise.py`` one point at the 12 ns slew is simulated with
twice the pieces, which must move it by less than 1%, and with no step longer
than a thousandth of the ramp over the whole run, which must agree with the
Liberty delay within 5% or 2 ps.

Each bench replays the cell's sign-off vectors around the measured edge. A
vector lasts ``step_ns`` (50 ns for both slices), unmeasured pins switch in
83 ps, and the measured PC edge is a straight ramp from half a ramp after its
vector to one and a half ramps after it. The sign-off's logic check switches PC
in 83 ps whatever ``step_ns`` is (read in the decks it writes), so ``step_ns``
cannot hold the safe ramp. It is set instead so that the slowest ramp of the
index fits in one vector. The vectors begin with an unjudged
cycle, so that every input pattern is first judged, and first measured, right
after a cycle that raised the other output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - PC at half the rail to the output at half the rail, for the slowest
       input pattern that raises the output
   * - transition
     - 20% to 80% of the output's swing, from its level at the vector to its
       level two ramps into the next vector
   * - pin capacitance
     - charge over swing at every edge of the pin, in a flip sequence with
       1 fF on each output; Liberty holds the geometric middle of the span
   * - setup
     - latest rise of a data rail, from the middle of the PC rise, at which
       the rising output is at most 10% later than with the data in place
       and every output is within 10% of its rail before PC falls
   * - hold
     - earliest fall of a data rail after the middle of the PC rise with the
       same test
   * - safe quarter
     - shortest quarter of the four-phase clock, with ramps that fill their
       quarters and 10 fF on each output, from which every longer quarter
       tried settles every output within 10% of its rail at mid-hold after
       every change of input pattern

Setup and hold are measured only for a rail whose change would change the
outputs, on a flip after the other output's residual, with the largest load,
by bracketing the data edge in four rounds of nine points. A bracket is taken
at the first failure seen from the working end, so noise near the edge can
only lengthen a constraint. The sign-off does not simulate constraints for a
cell with vectors, so ``tests/test_characterise.py`` simulates one setup and
one hold again at the found value (works) and 30% short of it (fails).

Limits
------

The safe quarter is measured at the sign-off corners (tt 1.8 V 25 C, ss 1.6 V
100 C) and at ss, sf and fs at 1.6 V, 100 C and -40 C, with the largest load of
the Liberty index. The first point of each corner's slew index is its safe
quarter taken as a 20 to 80% slew, and the index ends at 12 ns, so that the
tables reach slow power clocks. The loads are 1, 3 and 10 fF. A bench at half
the safe quarter is kept in the tests as a case past the limit, where the
outputs no longer settle.

The energy per cycle and the hold-phase swing are not measured yet, and
``signoff/pending`` holds both. The slices' energy, once measured, is what the
ideal PC sources do not get back, so it will leave out the losses of a real
power-clock generator.

Sign-off
--------

``signoff run signoff/slices.toml`` re-simulates the delays, transitions and
capacitances of the Liberty files at tt and ss, and runs the vectors against
both the Verilog and the Liberty function. ``levels`` states the swing: an
output counts as 0 up to 0.9 V, which covers the residual while PC is low, and
as 1 from 0.2 V below the supply. The residual of a rail that was high is
about 0.74 V at tt and 25 C and 0.67 V at ss and 100 C, but reaches 0.86 to
0.98 V at -40 C (figures of the review case V4 in the design review), so the
stated low level holds for the signed-off corners only
and no cold corner is signed off. The fault ``combinational_model`` in
``tests/faults/`` makes both models forget their state and must fail the logic
check on ``pfal_and2__source``.
