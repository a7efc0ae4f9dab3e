Thin-film microstrip line
=========================

Every inductance of the VCO is a TopMetal2 strip over a Metal1 ground plane. We draw the line as a square
one-turn loop inside the kit's IND marker, so that the kit's LVS deck extracts it as an ``inductor2`` device,
and we give that device our own model, a pi ladder from closed-form line values.

Cell
----

The loop has outer side A and strip width w, with a gap g centred on the pin side. The IND marker covers the
loop exactly. The IND pins (27/2, labelled LA and LB) are the two arm ends at the gap, flush on the marker
edge, and the TopMetal2 leads continue from them outside the marker to the ports A and B. The Metal1 plane
reaches the plane margin past the loop on three sides and runs under the leads. A 1 um ptap ring closes
around the plane, and its Metal1 is part of the plane, so the plane, the substrate under the marker (the
device's third terminal) and the port GND are one net. NoRCX and the no-fill layers of Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2 cover the cell, so that chip-level fill does not change the line.

The plane is slotted with 2.8 um x 10 um slits on a 14 um grid. Each slit is turned along the strip nearest
to it, so the return current runs along the slits. Any 30 um square of the plane holds one whole slit, which
keeps Slt.c, and the slit density of 14 % is above the 6 % of Slt.i.

The deck reads the loop as ``w``, ``s = g`` and ``d = A - 2w``, and it reads ``d`` from the pin side only.
A 60 x 100 um loop and a 60 x 60 um loop both read d = 40 um, though their lengths differ by 41 %. The
description therefore refuses every loop that is not square.

==================  ============================================  =====================
rule                drawn                                          source
==================  ============================================  =====================
TM2.a               w >= 2 um                                      validation
TM2.b               g >= 2 um, inner opening >= 2 g                validation
TM2.bR              g >= 5 um where w > 5 um and leads > 50 um     validation
Slt.a, Slt.b        slits 2.8 x 10 um                              drawing
Slt.c               one slit in every 30 um square                 drawing
Slt.f               slits 1 um inside the plane                    drawing
Cnt.a to Cnt.c      0.16 um contacts on a 0.36 um pitch            guard ring
==================  ============================================  =====================

Straight lines are drawn with the pins on two opposite marker edges, but the kit's LVS deck stops on them
(see Sign-off below).

Line values
-----------

Z0 and the effective permittivity follow Hammerstad and Jensen, with Wheeler's effective width for the
3 um strip. The stack comes from the kit's typical interconnect technology file: the plane's top lies
9.73 um under the strip (ox1 to oxTopMetal1 less the Metal1 thickness), with eps_r = 4.1. The nitride and
oxide above the strip are not counted, so eps_eff reads a little low.

R is the skin-effect value at the design frequency. The strip takes the TopMetal2 sheet resistance over
the effective width. The plane takes the Metal1 value, where the skin depth (0.55 um at 38 GHz) exceeds the
0.42 um thickness, over a return-current width of 2 pi h + w/2. That width fits the loss of a uniform strip
current over the plane to within 3 % for strips up to twice h. The unit test ``line_values_match_hand_calculation``
carries the hand calculation at w = 10 um.

``spirelay size primitives/tfmsl.toml`` gives, for the sweep (lengths include both leads):

==============  ======  ==========  ======  =======  ======  ======  =====  ====
cell            w (um)  length (um)  Z0     eps_eff  L (nH)  C (fF)  R      Q
==============  ======  ==========  ======  =======  ======  ======  =====  ====
tfmsl_w5_a60    5       255         81.4    2.936    0.119   17.9    2.95   9.6
tfmsl_w5_a110   5       455         81.4    2.936    0.212   31.9    5.26   9.6
tfmsl_w5_a160   5       655         81.4    2.936    0.305   46.0    7.58   9.6
tfmsl_w10_a60   10      235         63.9    3.035    0.087   21.4    1.86   11.2
tfmsl_w10_a160  10      635         63.9    3.035    0.236   57.7    5.02   11.2
tfmsl_w5_l100   5       140         81.4    2.936    0.065   9.8     1.62   9.6
==============  ======  ==========  ======  =======  ======  ======  =====  ====

No field solver is installed, so none of these values has been compared with one. The Q of about 10 at
38 GHz is set by the 5 um strip, whose skin-effect resistance is two thirds of the total.

Model
-----

``models/inductor2.spice`` is written by ``spirelay model``. Its per-unit-length values are ngspice
parameter expressions of w, so one model serves every width, and the line length is the centre line from
marker edge to marker edge, 4d + 4w - s, which equals the drawn TopMetal2 area inside the marker over w.
A straight line passes its length as ``len``. The extracted netlist adds ``lead``, the drawn length of both
leads outside the marker, so the leads carry their series inductance and resistance as part of the same
ladder. The model holds one turn and ignores ``nr_r``, which the deck reports as 1 for every cell drawn here.

The ladder has 10 pi sections. With plain sections (L'l/10, C'l/10) the ladder missed the 3 % row at the
quarter-wave pole of the shorted L_B-like line. Each section now holds the line's phase at twice the design
frequency: its inductance is scaled by sin(theta)/theta and its half shunts by tan(theta/2)/(theta/2), where
theta is the section's electrical length at 76 GHz. This costs about 0.5 % of inductance in the middle of the
band.

==========================================================  ============  ============
ladder on tfmsl_w5_a160 (655 um), shorted and 50 ohm loaded  10 sections   5 sections
==========================================================  ============  ============
plain sections                                              3.47 %        13.89 %
sections matched at 76 GHz (the model)                      1.28 %        5.03 %
==========================================================  ============  ============

The design review's hand calculation gave 2.2 % for plain sections on 0.6 mm. The chain-matrix calculation
in ``spirelay ladder`` gives 3.79 % on 600 um, and ngspice agrees with it to 0.001 points on 655 um, so the
review's figure was low. Matched at 76 GHz, 600 um gives 0.74 % and 655 um 1.28 %. Five sections miss 3 %
on 655 um, as the review expects, but hold it on 600 um (2.93 %).

.. figure:: tfmsl_ladder_error.svg

   Ladder error against ngspice's LTRA with the same R', L' and C', by chain matrices
   (``spirelay ladder primitives/tfmsl.toml tfmsl_w5_a160 --svg``).

Ladder bench
------------

``benches/tfmsl.sp`` is written by ``spirelay bench``. It drives the extracted cell tfmsl_w5_a160 and an
LTRA line of the same length with 1 A, far end shorted and far end loaded with 50 ohm, from 0.1 to 76 GHz in
0.1 GHz steps, and prints the largest abs(Z_ladder / Z_line - 1). The LTRA takes R', L' and C' computed in
Rust, while the cell's ladder computes its own in ngspice, so a slip in the model's expressions shows as a
large error. A five-section ladder of the same line runs beside it.

``make bench`` runs the deck with the model and the extracted netlist, holds ``ladder_error_pct`` to the
locked 3 % and expects ``ladder5_error_pct`` above 3 %. ``spirelay ladder`` then repeats both figures by
chain matrices and fails if either differs from ngspice by more than 0.1 points.

Extracted netlist
-----------------

``build/pex/CELL.spice`` is written from the drawn geometry. It holds one ``inductor2`` instance with the
values that the deck reads, plus ``lead``. It leaves out:

- the coupling between the two leads across the gap and between opposite arms of the loop,
- the excess capacitance of the corners and of the gap ends,
- the slits, which cut the plane along the current and are taken as solid plane,
- the resistance of the ring between the plane and the substrate taps,
- dispersion of eps_eff, and every process corner (the row names tt only).

Own layout check
----------------

``checks/tfmsl.py`` reads the GDS, the schematic and the extracted netlist of each cell and prints one line
an item:

========  ==========================================================================================
item      holds
========  ==========================================================================================
plane     the TopMetal2 inside every IND marker, grown by 2 um, lies over Metal1
length    the marker is one square, and the drawn length (area over w) is 4d + 4w - s within 1 %
leads     the drawn TopMetal2 outside the marker, over w, equals ``lead`` within 1 %
straight  one TopMetal2 piece from LA to LB under the marker, both leads labelled A and B, length within 1 %
========  ==========================================================================================

Its tests in ``tests/test_tfmsl_check.py`` build the sweep with spirelay and plant faults in copies:
a loop stretched to 160 x 267 um with the same d, the plane removed under the marker, lengths 1.05 % off
(fail) and 0.95 % off (pass) in both directions, a cut straight line, a removed lead label, and missing,
random or cut-off GDS and netlist files. The check treats slits as holes on their own layer, so it does not
see a slit that would cut the plane under the strip.

Sign-off
--------

``signoff run signoff/primitives.toml`` (signoff 1.6c, kit 0.3.0) ends in SIGNOFF OPEN. DRC is clean on all
six cells, LVS matches the five loops, the LEF abstracts and the rebuilt views agree, and the lock holds.
Three items stay open with 'tool:' rows in ``signoff/pending``:

- LVS of the straight line: the kit's deck stops in its inductor extractor. The straight item of the own
  check stands in.
- pex of every cell: signoff wants half of Magic's wiring capacitance as separate capacitors. Magic finds
  2.5 fF on the straight line and 4.5 to 23 fF on the loops, growing with the loop side, outside the NoRCX
  marker, which the line model already holds. The leads item of the own check stands in.
- The tfmsl_ladder row: signoff can't simulate the bench while pex refuses the netlist. ``make bench`` runs
  the same deck on the same files and gives 1.28 %.
