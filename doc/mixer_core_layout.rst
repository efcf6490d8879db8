Mixer core layout
=================

.. image:: mixer_core_layout.png

The drawn core holds the input pair Q1/Q2, C_EE, the coupling capacitors C1/C2, the shunt capacitors C_X and the
switching quad Q3..Q6. It is written by one Magic script (``layout/mixer_core.tcl``), which places the kit's
npn13G2 cell from ``sg13g2_pr.gds`` (read with ``gds readonly true``) and draws the MIM capacitors and every wire in
the top cell. The capacitor sizes are variables at the top of the script. ``make layout`` writes
``build/layout/mixer_core.gds`` and ``make layout-png`` redraws the picture above from it.

Floorplan
---------

The block is 254.4 x 157.6 um (40,081 um2) and is mirrored about its vertical axis.

- The centre column holds the pair array (4 rows of 8 units) with the quad array (2 rows of 8) above it, inside one
  substrate ring with a rung between the two arrays. C_EE sits centred under the pair.
- The left side holds C1 and, above it, the C_X of node x. The right side holds C2 and the C_X of node y, drawn as
  the mirror image.
- A Metal5 spine runs beside the ring on each side. It carries x (y) from the quad's strap to the bottom plate of
  C1 (C2) and, through TopVia1, to the top plate of C_X.
- A Metal1 gnd rail runs across the top. It ties the ring to the bottom plates of both C_X.

Wiring
------

Each unit keeps the kit's cell as drawn. Its collector leaves upwards on Metal1, its emitter upwards on Metal2 from
the cell's emitter pad, and its base downwards on Metal1. Every stub ends on a Metal3 track that runs across the
whole row:

- above a row, from the row outwards: two emitter tracks, two collector tracks and a gnd shield;
- below a row, the two base tracks;
- below the first row of each array, one more gnd shield.

The tracks end on Metal4 straps at both ends of the array, one strap a net and side. From the array outwards the
left side has the order e1 e2 c1 c2 bp bn (pair) and x lo_p op on lo_n y (quad). The right side puts the mirror net
at the mirror place (e2 where the left has e1, and so on), so that C1 and C2, C_X of x and y, and the two plates of
C_EE are fed from mirror-image straps. The LO lines are the exception: lo_p and lo_n keep their places on both
sides. The quad's two halves swap x with y and op with on but share both LO lines, so this is the mirror that
matches the circuit, and it puts each LO line beside op on one side and beside on on the other. The shields are
tied to the ring through Via1 and Via2 at both ends.

Odd rows swap the order of the two tracks of each pair (e1/e2, c1/c2, bp/bn, x/y, op/on, lo_p/lo_n), so that over
the array each line of a pair lies next to each neighbour and each shield equally often. The LO lines therefore
change places between the two quad rows.

Matching
--------

Each unit is one npn13G2 (Nx=1) at a pitch of 7.1 um. Both arrays are common-centroid about the centre of their own
array.

.. list-table:: Pair array, Q1 = A, Q2 = B (row 0 at the bottom)
   :header-rows: 1

   * - Row
     - Columns 0 to 7
   * - 3
     - A B B A A B B A
   * - 2
     - B A A B B A A B
   * - 1
     - B A A B B A A B
   * - 0
     - A B B A A B B A

Every row and every column of the pair holds both devices equally, so the centroids of Q1 and Q2 both fall on the
array centre in x and y.

.. list-table:: Quad array, Q3 = A, Q4 = B, Q5 = C, Q6 = D
   :header-rows: 1

   * - Row
     - Columns 0 to 7
   * - 1
     - D C B A A B C D
   * - 0
     - A B C D D C B A

Each quad device has one unit in each half of each row, at mirror columns, and the second row repeats the first
in reverse, so the four centroids coincide at the array centre.

Capacitors
----------

MIM.g allows at most 5625 um2 for one MIM. C1 and C2 (80 x 80 um) are therefore drawn as two strips of 40 x 80 um,
1.2 um apart, which share both plates. LVS merges parallel capacitors of equal length by summing their widths, so
the pair matches the schematic's one device. Magic gives a MIM its x extent as w, so the split is along x. The script
splits any capacitor this way when its area exceeds the limit.

The top plate is TopMetal1 on the Vmim field and the bottom plate Metal5, which leaves the bottom plates of C1/C2 on
x/y as the schematic has them. C_EE (34 x 34 um) has e1 on its top plate, reached in TopMetal1 from the left e1
strap, and e2 on its bottom plate, reached in Metal5 from the right e2 strap. C_X (36 x 36 um) has x (y) on its top
plate and gnd on its bottom plate.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - bp, bn, c1, c2, e1, e2
     - Metal4
     - ends of the left pair straps, bottom edge
   * - op, on, lo_p, lo_n
     - Metal4
     - ends of the left quad straps, top edge
   * - x, y
     - Metal5
     - lower ends of the spines
   * - gnd
     - Metal1
     - middle of the top rail

The right-hand straps run to the same edges but carry no label.

Results
-------

The last full run was ``signoff run signoff/mixer_core.toml -j 1`` on the layout as committed. Its verdict was
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules are not run by it)
   * - lvs
     - match, 48 npn13G2 and 7 MIM devices (C1 and C2 as two strips each)
   * - pex
     - 869 fF of wiring capacitance, capacitance only
   * - faults
     - pair_emitter_rail caught by lvs
   * - area
     - 40,081 um2

The core's own row is the conversion transconductance at 915 MHz with the quad held (Q3/Q6 on), from the
``core_gm`` bench. The core is driven from 50 ohm per RF pin through rf_input and biased by the bias cell,
core_tail, lo_input and if_filter, with the estimated wire loads of those neighbours. The figure is the differential
output current into op/on (the open-circuit voltage over the impedance seen at op/on, found with a test current in
a second run) per volt between bp and bn.

.. list-table:: core_gm (mS), limit at least 6.4
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 7.59
     - 7.47
   * - slow
     - 8.20
     - 8.13
   * - fast
     - 6.89
     - 6.74
   * - slow_high_supply
     - 8.24
     - 8.16
   * - fast_low_supply
     - 6.87
     - 6.72
   * - slow_devices_fast_passives
     - 6.53
     - 6.41
   * - fast_devices_slow_passives
     - 8.71
     - 8.58

The tt, slow and fast figures of the extracted core come from the sign-off run. The schematic figures come from
``signoff sim signoff/mixer_core.toml core_gm --corner CORNER --schematic``, and the crossings from the same bench
run outside CI on a configuration that adds the corners of the crossings record to this one. The limit is 5% under
the schematic's lowest corner (fast). The extracted core reads 1 to 2% higher than the schematic. We put this down
to the wiring between e1 and e2 (49 fF, 2.8% of C_EE), which adds to the degeneration, but no run has separated it.
The crossing of slow transistors with fast passives stays 2% above
the limit, so a smaller C_EE at that corner is the first thing that would break the row.

Wiring capacitance
------------------

Extraction adds the following capacitance to each net, in the sign-off run of the core at commit 8c407fa. The total
counts every coupling of the net, and the gnd column its part to gnd and the substrate.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Total
     - To gnd
   * - bp / bn
     - 102.4 / 102.5
     - 36.2 / 36.3
   * - c1 / c2
     - 153.3 / 153.2
     - 48.8 / 48.6
   * - e1 / e2
     - 121.9 / 129.5
     - 31.2 / 38.9
   * - x / y
     - 137.9 / 137.8
     - 81.7 / 81.6
   * - op / on
     - 61.7 / 61.6
     - 18.9 / 18.8
   * - lo_p / lo_n
     - 50.8 / 51.0
     - 16.5 / 16.7

The largest couplings are between the two lines of a pair (bp-bn 44 fF, c1-c2 44 fF, e1-e2 49 fF, x-y 17 fF) and
from each collector to the other side's emitter (c1-e2 and c2-e1, 24 fF each). Every term of one half equals its
mirror within 0.2 fF, with lo_p and lo_n as their own mirrors, except e1 and e2 to gnd. That difference (7.7 fF)
is the bottom plate of C_EE and its Metal5 feed, both on e2, and is part of the schematic's device orientation.

These loads are larger than the estimates of 20 to 70 fF a net that the macro's benches used for the core before
it was drawn. The benches now simulate the extracted core instead.

LO-to-IF coupling
-----------------

Any difference between the couplings of an LO line to op and to on reaches the IF outputs as LO feedthrough. We
read it from the extracted netlist that the sign-off run of the core writes:

.. code-block:: none

   signoff run signoff/mixer_core.toml -j 1
   python3 scripts/lo_coupling.py build/signoff/mixer_core/netlists/mixer_core.spice

The script sums the capacitors between each LO line and each output. The differential coupling is
(C(lo_p, op) + C(lo_n, on) - C(lo_p, on) - C(lo_n, op)) / 2, the charge put into op less that put into on by 1 V of
differential LO. Both columns are from the extracted layout (capacitance only).

.. list-table:: LO-to-IF coupling of the extracted core (fF)
   :header-rows: 1

   * - Coupling
     - LO straps mirrored (commit 376e2c8)
     - LO straps in place (commit 8c407fa)
   * - lo_p-op
     - 1.36
     - 4.18
   * - lo_p-on
     - 4.15
     - 4.20
   * - lo_n-op
     - 4.11
     - 4.16
   * - lo_n-on
     - 1.36
     - 4.17
   * - differential
     - -2.77
     - -0.01

With the LO straps mirrored, lo_p lay beside on on the left and lo_n beside op on the right. Each LO line now has
op beside it on one side and on on the other, so both outputs see it alike. The sum of the four couplings rises
from 11 to 17 fF, but it is common to op and on. The new order also puts each LO line beside x or y, which raises
every LO coupling to x and y to 5.3 fF (from 2.5 to 2.7 fF). It lowers x-y from 22.5 to 17.3 fF, lo_p-lo_n from
20.6 to 15.2 fF and op-y and on-x from 12.9 to 10.0 fF. The couplings of x, y and the LO lines to gnd move by
1.5 fF at most, every other term by less than 0.2 fF, and the total stays at 869 fF.

The benches barely see the change. We ran ``signoff sim signoff/mixer.toml gain --corner tt`` and the same with the
rf_port bench at both commits, with the core extracted and every other block from its schematic. The gain went from
8.737 to 8.741 dB, and the least real part at the RF port stayed at 22.25 ohm. core_gm at tt went from 7.589 to
7.592 mS in the sign-off runs of the core.

Design failures met
-------------------

- A Tcl integer division made the number of MIM strips zero for C_EE and C_X and one for C1/C2. LVS reported 2
  capacitors in the layout against 5. The area is now computed in floating point.
- The gnd rail stopped 0.2 um short of the ring's contact strip, so the ring and every npn13G2 substrate formed a
  net of their own (LVS: the substrate untied from gnd). The rail now overlaps the tie by its full width.
- With units at a 7.0 um pitch the pSD rings of neighbouring cells were 0.3 um apart, under pSD.b (0.31 um). The
  pitch is now 7.1 um.
- Magic ends with exit status 0 after an error in the script, so one check ran on the previous GDS. The make rule
  now removes the GDS first and fails when the log holds an error or no GDS was written.
- The first drawing that matched coupled the two halves unequally: bp-c2 23 fF against bn-c1 8 fF, c1-e2 27 fF
  against c2-e1 17 fF, and op-y against on-x. Neighbouring straps and the rows' outer tracks were the cause. The
  mirrored strap order, the gnd shields, the swapped tracks of odd rows and equal strap lengths on both sides
  brought every pair within 0.2 fF.
- Mirroring the LO straps with the rest balanced the halves but not the outputs (see "LO-to-IF coupling" above).

Not done
--------

- Wire resistance is not extracted (``parasitics = "c"``), and the core_gm row runs without mismatch samples.
- The core_gm bench leaves out the post-amplifier at op/on. The figure is a Norton current, so the load moves it
  little.
- Density and antenna rules were not run.

Extracted against schematic
---------------------------

``make extracted-vs-schematic`` ran the gain, iip3, noise and rf_port benches at tt, slow and fast, once with the
core's schematic and once with its extraction, every other block being its schematic in both (the record
extracted-vs-schematic in doc/, commit 2c3333c). The extraction moves the figures as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain (dB)
     - 8.89 to 8.88
     - 9.62 to 9.57
     - 7.76 to 7.79
   * - IIP3 (dBm)
     - -0.26 to -0.49
     - -1.68 to -1.86
     - 1.51 to 1.19
   * - DSB noise figure (dB)
     - 13.58 to 13.53
     - 13.05 to 13.07
     - 14.38 to 14.28
   * - least real part at the RF port (ohm)
     - 23.7 to 22.3
     - 25.7 to 24.1
     - 21.6 to 20.4

The gain moves by 0.05 dB at most, so the 7.5 dB kept on the schematic for the wiring was not needed. The IIP3
loses 0.18 to 0.31 dB, because the wiring capacitance at X/Y adds to C_X, where the distortion arises (design note
"Gain window"). The noise figure is a specification row at tt only. The input stays passive with about 20 ohm to
spare.
