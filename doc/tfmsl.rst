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
plane, the substrate under the marker (the device's third terminal) and the port GND are one net. NoRCX
covers the IND marker, and the no-fill layers of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2
cover the whole cell, so that chip-level fill does not change the line.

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

The stack comes from the kit's typical interconnect technology file. The plane's top lies 9.73 um under the
strip (ox1 to oxTopMetal1 less the Metal1 thickness), in oxide of eps_r = 4.1. The oxide beside the 3 um strip
reaches its top (oxTopMetal2), and 0.4 um of nitride (nitTop, eps_r = 6.6) lies over it, with air above.

The closed form splits the strip's capacitance in two:

- The faces take Hammerstad and Jensen's microstrip of zero thickness ("Accurate Models for Microstrip
  Computer-Aided Design", effective dielectric constant), with the nitride as a cover over the air side. The
  cover fills the air side's share of the field, 1 - q with q = (eps_eff - 1)/(eps_r - 1), by
  1 - exp(-2 b/h), as in the embedded microstrip of Brooks ("Signal Integrity Issues and Printed Circuit
  Board Design", embedded microstrip). With a cover of the substrate's permittivity this is Brooks's form.
- The side walls add the air-filled capacitance of Hammerstad and Jensen's thickness widening (same paper,
  strip thickness), C0(w + dw) - C0(w), all of it in oxide.

L' is the air-filled thick-strip value, which the dielectric does not change. Z0 = sqrt(L'/C') and
eps_eff = C'/C0'. The older form put air above the strip's bottom and read C' 12 to 27 % low.

R is the skin-effect value at the design frequency. The strip takes the TopMetal2 sheet resistance over the
air-filled effective width. The plane takes the Metal1 value, where the skin depth (0.55 um at 38 GHz)
exceeds the 0.42 um thickness, over a return-current width of 2 pi h + w/2. That width fits the loss of a
uniform strip current over the plane to within 3 % for strips up to twice h.

In a loop, the opposite arms and the two leads at the gap carry opposite currents, so their mutual
inductance lowers the loop's inductance. We take the mutual inductance of two filaments at the strip centre
height over the plane, by images, mu0/(4 pi) ln(1 + (2 hc / D)^2), over the facing length of each pair, and
spread it over the line. The lead pair, 10 um apart, dominates in small loops.

Field solution
~~~~~~~~~~~~~~

``extract/tfmsl_field.py`` solves the same cross-section in 2D, quasi-statically, with first-order finite
elements (scikit-fem, installed by ``make solver`` into ``build/solver``). It reads the stack from the kit's
typical ITF, takes half the cross-section with a symmetry wall through the strip, grounds the plane and an
outer boundary 60 heights away, and refines the grid toward the strip corners and the layer edges. It solves
once with the dielectrics and once with air everywhere, which gives C', eps_eff, Z0 and L'. Each width
carries its own checks:

- the grid at twice the refinement changes C' by at most 0.5 %,
- the all-air Z0 agrees with Hammerstad and Jensen's air-filled thick strip within 1 %,
- with air from the strip's bottom up, eps_eff agrees with Hammerstad and Jensen's thick strip within 1 %,
- the closed form's Z0 and C' agree with the field solution within 3 %.

``make field`` runs all four widths of the sweep in CI. It gave (fine grid, about 80,000 nodes):

======  =========  ==========  ========  ==========  ===========  =======  =========  ==========
w (um)  Z0 field   Z0 closed   Z0 diff   C' field    C' closed    C' diff  eps field  eps closed
======  =========  ==========  ========  ==========  ===========  =======  =========  ==========
2       89.34      91.05       +1.91 %   68.12 pF/m  66.13 pF/m   -2.92 %  3.329      3.258
5       74.34      75.17       +1.12 %   81.60 pF/m  79.86 pF/m   -2.13 %  3.307      3.238
10      59.57      60.07       +0.84 %   102.12 pF/m 100.37 pF/m  -1.71 %  3.326      3.267
20      43.44      43.64       +0.45 %   141.51 pF/m 139.99 pF/m  -1.07 %  3.396      3.354
======  =========  ==========  ========  ==========  ===========  =======  =========  ==========

Every width holds the 3 % bound, and L' of the closed form lies within 0.9 % of the field's. The closed form
reads C' 1 to 3 % low, most on the narrowest strip. The grids
agree within 0.1 %, the air-filled line within 0.82 % (2 um) and the uncovered line within 0.65 % (2 um).
``tests/test_tfmsl_field.py`` holds the solver to a hand calculation of a wide thin strip in one dielectric,
and checks its reading of the stack, its limits in both directions and its failure on a missing or garbled
ITF or closed-form output.

Sweep
~~~~~

The unit tests ``line_values_match_hand_calculation`` and ``mutual_inductance_matches_image_pair`` carry the
hand calculations. ``spirelay size primitives/tfmsl.toml`` gives, for the sweep (lengths include both leads,
L includes the mutual inductance, ladder is the chain-matrix error of the model), and ``spirelay line
--width W`` prints the per-length values of any width:

==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======
cell            w (um)  length (um)  Z0     eps_eff  L (nH)  mutual  C (fF)  R      Q     ladder
==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======
tfmsl_w2_a110   2       467          91.0   3.258    0.245   4.5 %   30.9    7.68   7.6   0.27 %
tfmsl_w5_a60    5       255          75.2   3.238    0.105   8.9 %   20.4    2.79   9.0   0.08 %
tfmsl_w5_a110   5       455          75.2   3.238    0.196   4.4 %   36.3    4.97   9.4   0.26 %
tfmsl_w5_a160   5       655          75.2   3.238    0.287   2.9 %   52.3    7.15   9.6   0.62 %
tfmsl_w5_a200   5       815          75.2   3.238    0.360   2.2 %   65.1    8.90   9.6   0.61 %
tfmsl_w10_a60   10      235          60.1   3.267    0.077   9.2 %   23.6    1.79   10.3  0.07 %
tfmsl_w10_a200  10      795          60.1   3.267    0.282   2.0 %   79.8    6.06   11.1  0.61 %
tfmsl_w20_a110  20      395          43.6   3.354    0.101   4.0 %   55.3    2.06   11.7  0.20 %
tfmsl_w20_a200  20      755          43.6   3.354    0.198   1.7 %   105.7   3.94   12.0  0.62 %
tfmsl_w5_l100   5       140          75.2   3.238    0.063   0       11.2    1.53   9.9   0.03 %
==============  ======  ===========  =====  =======  ======  ======  ======  =====  ====  ======

The Q of about 10 at 38 GHz is set by the narrow strip, whose skin-effect resistance is two thirds of the
total. The covered line's higher C' moves the quarter-wave pole of the shorted L_B-like loop from 71 to
64.5 GHz.

Model
-----

``models/inductor2.spice`` is written by ``spirelay model``. Its per-unit-length values and the mutual
inductance are ngspice parameter expressions of w, s, d and freq, the same expressions as in Rust, so one
model serves every width and design frequency. The line runs along the centre line from marker edge to
marker edge, 4d + 4w - s, which equals the drawn TopMetal2 area inside the marker over w. A straight line
passes its length as ``len``. ``lead`` is the length of both leads outside the marker, so the leads carry
their series inductance and resistance as part of the same ladder, and ``freq`` is the design frequency. The
kit's deck and signoff compare only w, s, d and nr_r, so these extra parameters stand in the schematic and in
the extracted netlist alike. The model holds one turn and ignores ``nr_r``, which the deck reports as 1 for
every cell drawn here.

The ladder has 10 pi sections. Plain sections (L l/10, C l/10) miss the 3 % row at the quarter-wave pole of
the shorted L_B-like line. Each section therefore holds the line's phase at one frequency: its inductance is
scaled by sin(theta)/theta and its half shunts by tan(theta/2)/(theta/2), where theta is the section's
electrical length there. The match lies at the shorted line's quarter-wave frequency, or at twice the
design frequency where the pole lies above it. The first model matched every line at twice the design
frequency. On the covered values that left the three 200 um loops at 3.3 to 3.6 %, over the row, while the
match at the pole keeps the pole in place and gives 0.62 % at most over the sweep. The match costs about
0.4 % of inductance in the middle of the band.

=========================================  ============  ============
ladder error on tfmsl_w5_a160 (655 um)     10 sections   5 sections
=========================================  ============  ============
plain sections                             3.35 %        13.39 %
sections matched at the pole (64.5 GHz)    0.62 %        2.45 %
=========================================  ============  ============

The figures come from ``spirelay ladder primitives/tfmsl.toml tfmsl_w5_a160``; the 200 um loops at a 76 GHz
match (3.32 % on tfmsl_w5_a200, 3.58 % on tfmsl_w10_a200, 3.45 % on tfmsl_w20_a200) are the refusals that
``spirelay size`` printed for the sweep before the match moved. Validation refuses a line on which the
10-section model misses the locked 3 % by this calculation, and names loops in series as the way out. On
5 um strip a loop of A = 240 um (975 um with leads) holds 1.14 %, and one of A = 260 um (1055 um) misses
at 4.53 %, where the pole falls into the band's lower half (``spirelay size`` on copies of the sweep with
those sides). The sweep keeps its ten cells.

With the match at the pole, five sections hold the L_B-like line to 2.45 %, so the 5-section case no longer
separates a coarse ladder from the model (design review R10). The expectation stays in the bench as a listed
miss.

.. figure:: tfmsl_ladder_error.svg

   Ladder error against ngspice's LTRA with the same R', L' and C', by chain matrices
   (``spirelay ladder primitives/tfmsl.toml tfmsl_w5_a160 --svg``).

Spurious resonance
~~~~~~~~~~~~~~~~~~

The shorted line has a pole at every odd multiple of its quarter-wave frequency and a zero at every even
one. A shorted ladder of N sections has only 2N - 1 of them, all below the cut-off 1/(pi sqrt(L C)) of one
section, and they crowd together toward it. We call a pole or zero of the ladder spurious where the line's
nearest one is of the other kind, that is, where the ladder has drifted by more than half the line's spacing.
``spirelay ladder`` finds both sets by chain matrices, as the peaks and dips of abs(Z_in) from the lossy
values, and prints the first spurious one for ten and five sections. A lossless ladder of identical sections,
whose poles and zeros lie at the cut-off times sin(k pi / 4N), checks the search in the unit tests.

The 5-section ladder resonates lowest on the longest loop, tfmsl_w5_a200 (815 um). Its first spurious
resonance there is a zero at 267.2 GHz, where the line has its third pole (258.4 GHz). This is 3.52 times
2 f_osc (76 GHz). Ten sections put it at 387.2 GHz (5.09 times), and on tfmsl_w5_a160 five sections put it at
333.6 GHz (4.39 times), as ``spirelay ladder primitives/tfmsl.toml CELL`` prints them. Up to 2 f_osc, both
ladders therefore carry only the line's first pole, which the match holds in place, and the 2.45 % of five
sections on tfmsl_w5_a160 is the phase drift of coarse sections, not a resonance. No loop of the sweep can
show the self-resonance case below 2 f_osc with five sections. The frequency scales inversely with the line's
length, so a line would need to be about 3.5 times as long, and validation refuses such a line well before
that. The miss is listed as ``primitives:spec:tfmsl_self_resonance`` in ``signoff/pending``.

.. figure:: tfmsl_ladder_resonance.svg

   Magnitude of the input impedance with the far end shorted, of the lossy line and of the ladders with
   sections matched at its pole, on tfmsl_w5_a200 (generated by ``make views``, which runs
   ``spirelay ladder primitives/tfmsl.toml tfmsl_w5_a200 --resonance``). The dashed lines mark f_osc,
   2 f_osc and the 5-section ladder's first spurious resonance.

Ladder bench
------------

``benches/tfmsl.sp`` is written by ``spirelay bench``. It drives the extracted cell tfmsl_w5_a160 and an
LTRA line of the same length with 1 A, far end shorted and far end loaded with 50 ohm, from 0.1 to 76 GHz in
0.1 GHz steps, and prints the largest abs(Z_ladder / Z_line - 1). The LTRA takes R', L' and C' computed in
Rust, while the cell's ladder computes its own in ngspice, so a slip in the model's expressions shows as a
large error. A five-section ladder of the same line runs beside it.

``make bench`` runs that deck with the model and the extracted netlist, holds ``ladder_error_pct`` to the
locked 3 % and expects ``ladder5_error_pct`` above 3 % (R10 of the design review), which now reads 2.45 % and
is a listed miss in ``tests/misses``. It then writes a deck for every other cell of the sweep and holds each
to 3 %. ``spirelay ladder`` repeats every figure by chain matrices and fails where it differs from ngspice by
more than 0.1 points. On the sweep the largest figure is 0.62 % (tfmsl_w5_a160 and the 200 um loops). The integration test ``bench_worst`` runs the deck once on the cell, where the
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
plane     the TopMetal2 of every marked line and its leads, grown by 2 um, lies over Metal1, and every
          slit under it runs along the strip and is no wider across it than one slit (2.8 um)
ring      the ptap ring (Activ on pSD) is one piece with one hole around the marker and the line, and its
          Metal1 is closed over it, with contacts
length    the marker is one square, and the drawn length (area over w) is 4d + 4w - s within 1 %
leads     the drawn TopMetal2 outside the marker, over w, equals ``lead`` within 1 %
straight  one TopMetal2 piece from LA to LB under the marker, both leads labelled A and B, length within 1 %
========  ==========================================================================================

The plane item cuts the line's TopMetal2 into boxes and takes each box's long axis as the current's
direction. A slit under a box that is longer across the strip than along it cuts the return current. The
ring item is written for any cell and inner region, so the guard-ring primitive can use it.

Its tests in ``tests/test_tfmsl_check.py`` build the sweep with spirelay and plant faults in copies: a loop
stretched to 160 x 267 um with the same d, the plane removed under the marker, lengths 1.05 % off (fail) and
0.95 % off (pass) in both directions, a cut straight line, a removed lead label, and missing, random or
cut-off GDS and netlist files. On tfmsl_w5_a160 they draw a 2.8 x 9 um slit across the left arm (fail), a
slit 2.9 um across and 2.8 um along (fail), a 2.8 um square and a 2.8 x 10 um slit along the arm (pass), a
5 um square (fail), a 10 um cut through the ring's left side on every ring layer (fail), a cut of its Metal1
only (fail) and the ring removed (fail), each beside its passing original. Three [[fault]] entries in
``signoff/primitives.toml`` draw every cell without its plane (``no_plane``), with the slits under the
vertical arms turned across them (``slit_across``), and with the ring's left side 10 um short
(``ring_cut``), and ``make check-layout`` must fail on each.

``make check-capacitance`` extracts each cell with Magic (``extract/magic_cap.tcl``) and holds the model's
capacitance to at least Magic's. Magic ignores both the IND and the NoRCX marker and counts the whole line's
TopMetal2-to-Metal1 plate capacitance, 3.73 aF/um2 over 9.73 um of oxide, less the slits under the strips.
On tfmsl_w5_a160, where only two slits lie under the strip, Magic's count must equal the plate calculation
within 2 % (``--plate``); the unit test ``plate_matches_hand_calculation`` holds the calculation to 12.22 fF.
On the sweep (``make check-capacitance``):

==============  ==============  ==============  ==============  ==========
cell            model C (fF)    Magic C (fF)    plate (fF)      Magic
==============  ==============  ==============  ==============  ==========
tfmsl_w2_a110   30.9            3.4             3.5             -1.9 %
tfmsl_w5_a60    20.4            4.6             4.8             -3.5 %
tfmsl_w5_a110   36.3            8.4             8.5             -1.0 %
tfmsl_w5_a160   52.3            12.2            12.2            -0.4 %
tfmsl_w5_a200   65.1            14.5            15.2            -4.9 %
tfmsl_w10_a60   23.6            8.7             8.8             -1.3 %
tfmsl_w10_a200  79.8            28.9            29.7            -2.5 %
tfmsl_w20_a110  55.3            29.0            29.5            -1.6 %
tfmsl_w20_a200  105.7           54.9            56.3            -2.6 %
tfmsl_w5_l100   11.2            2.5             2.6             -5.4 %
==============  ==============  ==============  ==============  ==========

The model holds 1.9 to 9 times Magic's count, the most on narrow strips, because the fringe field and the
oxide and nitride beside and over the strip are in it and not in a plate count.

Sign-off
--------

``signoff run signoff/primitives.toml`` (signoff 1.6c, kit 0.3.0) ends in SIGNOFF OPEN. DRC is clean on all
ten cells, LVS matches the nine loops, the LEF abstracts and the rebuilt views agree, the lock holds and the
``no_plane``, ``slit_across`` and ``ring_cut`` faults are caught. Three items stay open with 'tool:' rows in
``signoff/pending``:

- LVS of the straight line: the kit's deck stops in its inductor extractor. The straight item of the own
  check stands in.
- pex of every cell: signoff wants half of Magic's wiring capacitance as separate capacitors and refuses L
  elements, while the line model holds the line's capacitance inside the ladder, leads included. Magic's
  count is the plate capacitance of the whole line. ``make check-capacitance`` and the leads item of the own
  check stand in.
- The tfmsl_ladder row: signoff can't simulate the bench while pex refuses the netlist. ``make bench`` runs
  the same deck on the same files, on every cell of the sweep.
