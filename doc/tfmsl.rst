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
reaches the plane margin (at least four oxide heights, 40 um in the sweep) past the loop on every side, also
past the lead ends. A 1 um ptap ring closes around the plane, and its Metal1 is part of the plane, so the
plane, the substrate under the marker (the device's third terminal) and the port GND are one net. NoRCX and
the no-fill layers of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 cover the cell, so that
chip-level fill does not change the line.

The plane is slotted with 2.8 um x 10 um slits, one in every cell of a 14 um grid, so any 30 um square of the
plane holds one (Slt.c). A slit under a strip runs along it, a slit under two strips that meet at a corner
shrinks to a 2.8 um square, and every other slit runs along the nearest strip, so no slit crosses the return
current.

The deck reads the loop as ``w``, ``s = g`` and ``d = A - 2w``, and it reads ``d`` from the pin side only.
A 60 x 100 um loop and a 60 x 60 um loop both read d = 40 um, though their lengths differ by 41 %. The
description therefore refuses every loop that is not square.

==================  ==================================================  =====================
rule                drawn                                                where
==================  ==================================================  =====================
TM2.a               2 um <= w <= 20 um                                  validation
TM2.b               g >= 2 um, inner opening >= 2 g                     validation
TM2.bR              g >= 5 um where w > 5 um and leads > 50 um          validation
Slt.a, Slt.b        slits 2.8 x 10 um, or 2.8 um squares at corners     drawing
Slt.c               one slit in every 14 um grid cell                   drawing
Slt.f               slits 1 um inside the plane                         drawing
Cnt.a to Cnt.c      0.16 um contacts on a 0.36 um pitch                 guard ring
==================  ==================================================  =====================

Straight lines are drawn with the pins on two opposite marker edges, but the kit's LVS deck stops on them
(see Sign-off below).

Line values
-----------

Z0 and the effective permittivity follow Hammerstad and Jensen, with Wheeler's correction for the 3 um strip
thickness in their form (separate widenings for the air-filled and the dielectric-filled line). The stack
comes from the kit's typical interconnect technology file: the plane's top lies 9.73 um under the strip
(ox1 to oxTopMetal1 less the Metal1 thickness), with eps_r = 4.1. The nitride and oxide above the strip are
not counted, so eps_eff reads a little low.

R is the skin-effect value at the design frequency. The strip takes the TopMetal2 sheet resistance over the
air-filled effective width. The plane takes the Metal1 value, where the skin depth (0.55 um at 38 GHz)
exceeds the 0.42 um thickness, over a return-current width of 2 pi h + w/2. That width fits the loss of a
uniform strip current over the plane to within 3 % for strips up to twice h.

In a loop, the opposite arms and the two leads at the gap carry opposite currents, so their mutual
inductance lowers the loop's inductance. We take the mutual inductance of two filaments at the strip centre
height over the plane, by images, mu0/(4 pi) ln(1 + (2 hc / D)^2), over the facing length of each pair, and
spread it over the line. The lead pair, 10 um apart, dominates in small loops.

The unit tests ``line_values_match_hand_calculation`` and ``mutual_inductance_matches_image_pair`` carry the
hand calculations. ``spirelay size primitives/tfmsl.toml`` gives, for the sweep (lengths include both leads,
L includes the mutual inductance, ladder is the chain-matrix error of the model):

==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======
cell            w (um)  length (um)  Z0     eps_eff  L (nH)  mutual  C (fF)  R      Q     ladder
==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======
tfmsl_w2_a110   2       467          105.2  2.438    0.245   4.5 %   23.1    7.68   7.6   0.20 %
tfmsl_w5_a60    5       255          83.9   2.598    0.105   8.9 %   16.3    2.79   9.0   0.06 %
tfmsl_w5_a110   5       455          83.9   2.598    0.196   4.4 %   29.2    4.97   9.4   0.20 %
tfmsl_w5_a160   5       655          83.9   2.598    0.287   2.9 %   42.0    7.15   9.6   0.80 %
tfmsl_w5_a200   5       815          83.9   2.598    0.360   2.2 %   52.2    8.90   9.6   2.40 %
tfmsl_w10_a60   10      235          65.2   2.773    0.077   9.2 %   20.0    1.79   10.3  0.06 %
tfmsl_w10_a200  10      795          65.2   2.773    0.282   2.0 %   67.7    6.06   11.1  2.80 %
tfmsl_w20_a110  20      395          46.2   2.992    0.101   4.0 %   49.3    2.06   11.7  0.18 %
tfmsl_w20_a200  20      755          46.2   2.992    0.198   1.7 %   94.3    3.94   12.0  2.87 %
tfmsl_w5_l100   5       140          83.9   2.598    0.063   0       9.0     1.53   9.9   0.02 %
==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======

No field solver is installed, so none of these values has been compared with one here. The Q of about 10 at
38 GHz is set by the narrow strip, whose skin-effect resistance is two thirds of the total.

Model
-----

``models/inductor2.spice`` is written by ``spirelay model``. Its per-unit-length values and the mutual
inductance are ngspice parameter expressions of w, s, d and freq, so one model serves every width and design
frequency. The line runs along the centre line from marker edge to marker edge, 4d + 4w - s, which equals
the drawn TopMetal2 area inside the marker over w. A straight line passes its length as ``len``. ``lead`` is
the length of both leads outside the marker, so the leads carry their series inductance and resistance as
part of the same ladder, and ``freq`` is the design frequency. The kit's deck and signoff compare only w, s,
d and nr_r, so these extra parameters stand in the schematic and in the extracted netlist alike. The model
holds one turn and ignores ``nr_r``, which the deck reports as 1 for every cell drawn here.

The ladder has 10 pi sections. With plain sections (L l/10, C l/10) the ladder misses the 3 % row at the
quarter-wave pole of the shorted L_B-like line. Each section now holds the line's phase at twice the design
frequency: its inductance is scaled by sin(theta)/theta and its half shunts by tan(theta/2)/(theta/2), where
theta is the section's electrical length at 2 freq. This costs about 0.5 % of inductance in the middle of
the band, where the plain ladder is 0.1 % off, and it moves the pole of the shorted line back into place.

=========================================  ============  ============
ladder error on tfmsl_w5_a160 (655 um)     10 sections   5 sections
=========================================  ============  ============
plain sections                             3.74 %        14.94 %
sections matched at 76 GHz (the model)     0.80 %        3.16 %
=========================================  ============  ============

The design review's hand calculation gave 2.2 % for plain sections on 0.6 mm of 5 um strip. The chain-matrix
calculation of ``spirelay ladder`` gives 3.74 % on 655 um, and ngspice agrees with it to 0.001 points, so
the review's figure was low. Validation refuses a line on which the 10-section model misses the locked 3 %
by this calculation, and names loops in series as the way out. That bounds one loop at about 815 um of 5 um
strip (A = 200 um, 2.40 %).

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

``make bench`` runs that deck with the model and the extracted netlist, holds ``ladder_error_pct`` to the
locked 3 % and expects ``ladder5_error_pct`` above 3 % (R10 of the design review). It then writes a deck for
every other cell of the sweep and holds each to 3 %. ``spirelay ladder`` repeats every figure by chain
matrices and fails where it differs from ngspice by more than 0.1 points. On the sweep the largest figure is
2.87 % (tfmsl_w20_a200). The integration test ``bench_worst`` runs the deck once on the cell, where the
shorted error is the larger, and once on ``tests/cases/bench/loaded_worse.spice``, where 20 fF at the far end
makes the loaded error the larger, and requires the worst of the two each time.

Extracted netlist
-----------------

``build/pex/CELL.spice`` holds one ``inductor2`` instance with the values that the deck reads, and with
``lead`` measured on the drawn TopMetal2 outside the marker. It leaves out:

- the mutual capacitance of the lead pair across the gap (its mutual inductance is in),
- the excess capacitance of the corners and of the gap ends,
- the slits, which are taken as solid plane,
- the resistance of the ring between the plane and the substrate taps,
- dispersion of eps_eff, and every process corner (the row names tt only).

Folding a lead into the line model holds only for a lead of the same width over the same plane. The VCO's
own routing is not built yet; its leads of other widths, branches and via stacks must become line elements
of their own (``vco:pex:rf_leads`` in ``signoff/pending``).

Own checks
----------

``checks/tfmsl.py`` reads the GDS, the schematic and the extracted netlist of each cell and prints one line
an item:

========  ==========================================================================================
item      holds
========  ==========================================================================================
plane     the TopMetal2 of every marked line and its leads, grown by 2 um, lies over Metal1
length    the marker is one square, and the drawn length (area over w) is 4d + 4w - s within 1 %
leads     the drawn TopMetal2 outside the marker, over w, equals ``lead`` within 1 %
straight  one TopMetal2 piece from LA to LB under the marker, both leads labelled A and B, length within 1 %
========  ==========================================================================================

Its tests in ``tests/test_tfmsl_check.py`` build the sweep with spirelay and plant faults in copies: a loop
stretched to 160 x 267 um with the same d, the plane removed under the marker, lengths 1.05 % off (fail) and
0.95 % off (pass) in both directions, a cut straight line, a removed lead label, and missing, random or
cut-off GDS and netlist files. The check treats slits as holes on their own layer, so it does not see a slit
that would cut the plane under the strip. The [[fault]] ``no_plane`` in ``signoff/primitives.toml`` draws
the cells without their plane, and ``make check-layout`` must fail on it.

``make check-capacitance`` extracts each cell with Magic (``extract/magic_cap.tcl``) and holds the model's
capacitance to at least Magic's. With NoRCX over the marker, Magic finds only the leads and part of the
loops' outer fringe:

==============  ==============  ==============
cell            model C (fF)    Magic C (fF)
==============  ==============  ==============
tfmsl_w2_a110   23.1            3.4
tfmsl_w5_a60    16.3            4.6
tfmsl_w5_a110   29.2            8.4
tfmsl_w5_a160   42.0            12.2
tfmsl_w5_a200   52.2            14.5
tfmsl_w10_a60   20.0            8.6
tfmsl_w10_a200  67.7            28.9
tfmsl_w20_a110  49.3            29.0
tfmsl_w20_a200  94.3            54.9
tfmsl_w5_l100   9.0             2.5
==============  ==============  ==============

Sign-off
--------

``signoff run signoff/primitives.toml`` (signoff 1.6c, kit 0.3.0) ends in SIGNOFF OPEN. DRC is clean on all
ten cells, LVS matches the nine loops, the LEF abstracts and the rebuilt views agree, the lock holds and the
``no_plane`` fault is caught. Three items stay open with 'tool:' rows in ``signoff/pending``:

- LVS of the straight line: the kit's deck stops in its inductor extractor. The straight item of the own
  check stands in.
- pex of every cell: signoff wants half of Magic's wiring capacitance as separate capacitors, while the line
  model holds it inside the ladder, leads included. ``make check-capacitance`` and the leads item of the own
  check stand in.
- The tfmsl_ladder row: signoff can't simulate the bench while pex refuses the netlist. ``make bench`` runs
  the same deck on the same files, on every cell of the sweep.
