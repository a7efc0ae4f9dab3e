VCO layout
==========

The top cell is drawn by ``spirelay build designs/vco38.toml`` from the same description as the schematic,
through the primitives' own writers: the hbt pairs, the differential varactor bank with each half's C_S and gate resistor, the MIM
caps, the tail mirror, the PMOS mirror, the rppd resistors and the TFMSL loops. The code is
``spirelay/src/vco/layout.rs``; the layout section of the description (``[vco.layout]``) holds the spacings and the
lead limits, so another centre frequency rebuilds the block from its own line and varactor numbers. The build
writes ``build/gds/vco.gds``, the LEF ``lef/vco.lef``, the lead table ``layout/vco_leads.csv`` and the cell
outlines ``layout/vco_cells.csv`` (the last three are committed views, checked by ``[[rebuilt]]``).

.. image:: vco_floorplan.png

The picture is drawn from the GDS by ``klayout -zz -r layout/picture.py -rd gds=build/gds/vco.gds -rd
out=doc/vco_floorplan.png`` (Metal1 plane pale blue, Activ green, Metal5 violet, MIM and TopMetal1 orange,
TopMetal2 red, IND markers as outlines).

Floorplan
---------

The two halves are mirror images about the vertical axis. The pairs hold both halves' devices, so they sit on
the axis: the core pair at the bottom, the limiter pair over it and the buffer pair over the limiter. Four
Metal4 columns a side take the core collector through the limiter to the buffer emitter, and two Metal5
columns a side take the base to the limiter's strips.

- One differential varactor bank sits on the axis under the core pair, its array of both halves' fingers on
  the axis, C_S of the P half on its left and C_S of the N half on its right, each reaching over half of the
  array. Each half's emitter stack, which collects the core emitter strip through four Metal4 columns, lands on
  its plate across the stack's whole width.
- C_BE sits left of the core, its bottom plate 2 um from the emitter stack and its top plate under the L_B reach.
- L_B (left and right) has its leads toward the axis: A lands on the base, B runs on TopMetal2 to the axis as
  vb1f, where the two halves' currents meet.
- L_E sits under its plate with its leads up. A climbs to the plate's lower edge, and B joins the tail strap on
  TopMetal1.
- The collector lines lie in a row at the top, leads down: L_C1 nearest the axis, then L_C2 and L_C3. Each A has
  a TopMetal1 lane of its own from the collector tap. Each output's B drives its coupling MIM beside it.
- The port lines L_O1 and L_O2 lie above L_C2 and L_C3, leads facing the column outside the loop below. From
  each coupling MIM a 14 um TopMetal2 run goes out to that column and up to lead A; from lead B the same column
  goes on up to the pin on the top edge.
- VCC crosses the block on TopMetal2 just over the L_B loops. It joins both L_C1 supply ends on the axis and ends
  in a pin on each side.
- The tail mirror lies under the emitter lines' plane, with its ground strip on the plane. Under it the bias row
  (PTAT pairs, the PMOS mirror, the resistors) sits between two routing channels. The bias bypass capacitors
  sit in the corners beside the emitter lines' plane.
- One slotted Metal1 plane, made of abutting rectangles, lies under every line. One ptap ring closes around the
  block.

========  ================  ===================================================
pin       edge              metal
========  ================  ===================================================
OUT1P/N   top               TopMetal2, over L_O1's lead B, between L_C2 and L_C3 of each side
OUT2P/N   top               TopMetal2, over L_O2's lead B, outside L_C3
VCC       left and right    TopMetal2, the two ends of the VCC strap
VTUNE     bottom            TopMetal2, on the axis
GND       bottom            TopMetal2 over the ring
========  ================  ===================================================

The block is 644.2 um by 536.6 um, 0.346 mm2 (``spirelay build``). The reference VCO's chip is 893 um by 530 um
with its pads, 0.473 mm2 ("Fully Integrated Millimeter-Wave VCO with 32% Tuning Range", section V, Fig. 6), so the
block takes 73 % of that without pads. With two single-sided banks and no port lines it was 644.2 um by
502.2 um; the one bank saves 16.6 um of height and the port lines add 51 um. The first floorplan that passed
DRC and LVS was 655.5 um by 535.1 um.

Varactor bank
-------------

Both halves' varactors are in one cell, ``vco_bank`` (the varactor_pair primitive, ``doc/primitives.rst``), 90.5
um by 43.7 um. It holds 256 single-finger sg13_lv_nmos a side in 8 rows of 32, C_S of each half (42.4 um) and
each half's gate-bias rppd. The rows come in pairs about one Metal1 tune bar:

- the P gate bar, the P row, the tune bar, the N row (the P row's mirror image) and the N gate bar, top to
  bottom;
- P finger k sits over N finger k, so every source and drain strip of the P row meets the tune bar at the same
  x as the matching N strip;
- the P gate bars reach the P gate spine at the left end and the N gate bars the N gate spine at the right end.
  Each spine carries Metal2 to Metal5 with a via stack at every gate bar, and its own C_S lies over it, so the
  plate's Metal5 bottom plate, which is the gate node, meets the spine's Metal5 along its whole length;
- every other pair is turned over, so that across each row space a gate bar faces a bar of its own side (P faces
  P, N faces N). With all pairs in one order, the P and N bars faced each other over 17.9 um, about 7.5 fF between
  g1p and g1n. Two facing bars are 0.34 um apart, so their via arrays are pushed apart and kept as separate arrays
  (V1.b1).

In the differential mode the tank current of each half comes down through its plate into its spine, spreads along the gate
bars and crosses each tune bar along its 0.6 um side from the P strips into the N strips, so it never runs along
VTUNE metal. The tune bars take the tune voltage through Via1 from one 1.2 um Metal2 strap on the axis, which
carries DC only in the differential mode and goes on down the axis to the VTUNE pin. The common mode does run
along the strap to the pin, as it ran to the old banks' tune spines.

The array is kept no taller than C_S (8 rows of 32 a side), because the plate feeds a spine only as far as it
reaches; 16 shorter rows a side would feed the lowest rows along the spine, a run that no row of the lead
table would count, and the build refuses such a bank. The ring around the fingers is the bank's only ptap tie, and
the farthest finger lies 10.44 um from it, within the 20 um of LU.b.

We took this form because a bank of one half has to collect its tank current toward the axis along its length.
With two banks of about 40 um each, the tune spines and their routes to the axis came to 13.5 pH a side against
the 1.8 pH that the varactor branch allows (``VTUNE`` below). Turning such a bank so that its tune spine faces the
axis only moves that run into C_S's plate, and a C_S drawn over the array still leaves the run along the tune
side. With both halves in one array the two currents meet at every strip, so the run is gone rather than moved. A
bypass MIM on each single-sided bank's tune spine would not have served: to take the current from the 13.5 pH route
(3.2 ohm at 38 GHz) it would need several pF a side in series with the varactor branch, and the run between the
banks would then lie in the ground between the two bypasses, which nothing counts either.
The schematic is unchanged: it already gives each half its own 256 fingers between its gate node and VTUNE.

VTUNE is bypassed on the axis under the bank by 18 cap_cmim units of 10 um (``tune_bypass_um``,
``tune_bypass_units`` in the description), 2.73 pF at tt, 3.00 pF at slow_hot and 2.46 pF at fast_cold by the MIM
figures of ``models/devices.toml``, because the common mode and the varactors' second harmonic do run along the
tune strap. They sit between the emitter lines, nine on each side of the tail drop. VTUNE's Metal2 spine goes on
down the axis to a Metal5 bus under the tail drop, which meets a TopMetal1 tab on each top plate, and each bottom
plate drops to the emitter lines' plane at its outer end. A column of slits runs up the axis between the two
columns of capacitors (Slt.c). The benches drive VTUNE from an ideal source, so the schematic figures do not
change.

Each C_S plate reaches over its own ring, gate spine and gate resistor and over the near half of the array, up
to a Metal5 lane of 3.3 um that the bank leaves free on the axis for vb1f's spine and its 2 um stack to TopMetal2
(TM1.b between that stack and the top plates, whose TopMetal1 ends 2.66 um from the axis). The kit's MIM rules do
not restrict what lies under a MIM. The emitter stack therefore lands on its plate, and the current crosses only
2.9 um of TopMetal1 from the stack to the plate's top edge. Before this the plates ended 15.4 um from the axis,
beside the array, and the inner emitter columns' current ran 11.9 um along the landing to reach them: 6.8 pH on
e1 by the sheet form. Each plate now lies over the other side's gate bars and the tune bars too, which the
extraction counts (about 23 fF from each gate node to VTUNE and 2.7 fF between the gate nodes). The gate
resistors stay outside the ring, under the plates, so that the ring stays tight around the fingers for LU.b.
L_E sits 3 um nearer the axis than before, so that its climb keeps two TopVia2 on the plate's outer corner.
VVAR joins both resistors on Metal3 under the ring and has its pin on the axis. The ring's
lower side is the bank's SUB pin, which the ground spine up the axis meets. The axis spines cross the bank on
metals it leaves free there: vb2 on Metal4 and vb1f on Metal5. vvar (Metal3) and VTUNE (Metal2) end at the
bank's pins under the ring.

Wiring capacitance
------------------

signoff's pex counts Magic's wiring capacitance of the whole block, lines included, and asks the project's
extracted netlist to hold at least half of it as separate capacitors. The project's extraction leaves the metal of
the lines (under the IND markers, and the lines' own leads) to the line model. ``make vco-capacitance`` runs Magic
with ``extract/magic_cap.tcl`` on the block and on the block without its lines
(``build/magic/vco_wiring/vco_wiring.gds``, which ``spirelay build`` writes), and prints both sums.

================  ==============  =================  =======
layout            Magic, whole    without the lines  share
================  ==============  =================  =======
first floorplan   2283 fF         2085 fF            91.3 %
finished          2019 fF         1842 fF            91.2 %
d667519           2170 fF         1817 fF            83.7 %
================  ==============  =================  =======

On the first floorplan both sums came from Magic with the same script, run before the make target existed.
signoff's own count, read from probe runs whose extracted netlist held no capacitor, was 2283 fF and 2019 fF. The
lines' plate capacitance is only about 200 fF of the whole. The rest is the bias routing, the pairs' and the
mirrors' wiring, the channels and the straps, which the project's extraction holds too. So the count does not
stop the VCO's pex. A probe netlist with a longer lead= on L_B and 1200 fF of capacitors passed signoff's pex
item on the first floorplan, so signoff accepts that form for the leads. The row d667519 is the layout with the
port lines and the differential bank, whose larger metal raises both sums. ``make pex`` now writes the project's
netlist with 1678 fF of klayout-pex's capacitors, 77 % of Magic's whole count there, and signoff's pex item passes
it (the VCO notes, Post-layout figures).

Leads
-----

Every piece of RF wiring outside an IND marker is in ``layout/vco_leads.csv``. Each row gives the net, the metal,
the box, the width and the length, and what carries the piece:

- ``line``: the line's own 20 um leads, which the schematic's lead= already holds.
- ``block`` with a line instance: a strap that continues that line's lead, for the extracted netlist's lead=.
  These are the L_B reach and the vb1f strap, the L_E climb and the tail strap, the collector lanes, and the
  L_C1 drop and VCC strap to the axis.
- ``block`` or ``pad`` with ``-``: a connection that no line carries. A pad's current crosses it along its short
  side.
- ``cell``: a cell's own metal that collects its current along its length: the longest stretch of a pair's
  Metal3 strip that one tap of the block feeds, and in the bank every gate bar (GP as g1p, GN as g1n).
- ``pad`` inside the bank: each tune bar (VTUNE), whose current crosses it.
- ``bias``: all of VTUNE's block metal, from the bank's tune strap down the axis to its pin, which carries the tune
  voltage and no differential tank current. It is recorded so that the whole net is accounted for, and it is
  left out of the sum.

=====================  ============================  ==============  ======================================
bank piece             size                          inductance      as the check counts it
=====================  ============================  ==============  ======================================
tune bar, 8            16.48 um by 0.6 um, Metal1    0.02 pH each    crossed along 0.6 um, 0.16 pH in all
gate bar, 8 a side     17.875 um by 0.26 um, Metal1  16.0 pH each    collected; the eight are parallel
                                                                     within 10 um, so one sheet 17.9 um
                                                                     long at a third: 1.45 pH (P), 1.26 pH (N)
=====================  ============================  ==============  ======================================

The P and N sides group differently, because every other pair is turned over. Taken one by one, a third of each
gate bar's 16.0 pH with eight in parallel is 0.67 pH a side; the sheet form, which holds the bars as one wide
conductor, reads about twice that.

signoff's pex refuses L elements, and a lead written as a subcircuit would be a device that the schematic lacks.
So only the carried pieces reach the simulation. The rest is held to a limit per net by ``checks/vco_leads.py``
(``make check-vco-leads``). The check takes each piece's partial self-inductance as that of a uniform current
sheet as long as the piece and as wide as its width and thickness together, in closed form. Long and thin, that is
Grover's rectangular bar ("Inductance Calculations"), within 0.2 % on 100 um of 5 um strip; short and wide, as a pad
or a group of parallel bars is, it stays finite where the bar formula fails. Until the review of this work the check
used the bar formula and counted a piece no longer than it is wide as nothing, which left out every pad and the
bank's gate bars (review X4); the figures below are from the sheet form. A Python test holds the closed form to a
numerical sum of the sheet's double integral within 1 % on a square, a wide sheet and a long strip. The check counts
parallel straps as one sheet and the metals of a via stack as one, and a strip inside a pair at a third. The limits come from
the schematic with a series inductor on each path, run by ``python3 benches/vco_lead_sensitivity.py`` (tt, zin for
the frequency, tran for the clamp):

==================  ======================================
path                X1 + X2 zero at Vtune 0 and 2.0 V, 10 pH
==================  ======================================
core emitter        -3.75 %, -3.55 %
varactor branch     -5.66 %, -5.27 %
C_BE branch         -1.64 %, -1.64 %
core base           -0.20 %, -0.06 %
core collector      -0.24 %, -0.18 %
buffer collector    none
==================  ======================================

The same script with ``--inductance 13.5p`` gives -7.38 % and -6.98 % on the varactor branch, and with
``--inductance 17p`` -8.99 % and -8.63 %.

40 pH before each limiter diode raises the core's peak Vbc at tt from 0.259 V to 0.278 V (tran, same script).

=====  ======  ===========================================  ======================================
net    limit   finished layout (``make check-vco-leads``)    reason for the limit
=====  ======  ===========================================  ======================================
b1     25 pH   21.2 pH (P), 23.9 pH (N)                     the limiter's clamp, about 0.01 V of core Vbc
e1     2.5 pH  2.0 pH (P), 1.8 pH (N)                       1 % of frequency on the emitter path
c1     10 pH   9.9 pH                                       the saturation rows (below)
c3     20 pH   5.4 pH                                       no frequency shift
o1/o2  20 pH   0                                            output branch
d1/d2  20 pH   4.5 pH                                       the buffer's Vbc at fast_cold (below)
OUT    20 pH   0                                            the same path, after the port line
g1     1.8 pH  1.5 pH (P), 1.3 pH (N)                       1 % of frequency on the varactor branch
VTUNE  3.6 pH  0.16 pH (26.95 pH with two banks)            1.8 pH a side, as g1
=====  ======  ===========================================  ======================================

VTUNE is one net of both halves, so its limit (``shared_lead_limits_ph`` in the description) holds both halves'
tune sides together. With two banks it missed: each bank's tank current ran 39 um along its tune spine (a third
of that counted, since the rows fed it along its length) and 5.6 um of Metal2 to the axis, 13.5 pH a side,
26.95 pH in all. 13.5 pH on the varactor branch lowers the zero by 7.4 % at Vtune 0 (the run above). With the
differential bank the current crosses the tune bars, 0.16 pH in all.

The table's figures are from ``make check-vco-leads`` at d667519 with the sheet form; with the old bar formula
the same layout read less on every net that has pads (b1, e1, c3, d), because it counted each pad as nothing.

The c1 limit was first 20 pH, set from the frequency alone (0.5 %). The L_M runs of the VCO notes showed that an
inductance between the core collector and the buffer emitter raises both saturation figures, so the path was run
for them (``python3 benches/vco_lead_sensitivity.py --tran collector=10p`` and ``=20p``, tran at three corners,
on the schematic of 24a1e25): 10 pH gives core Vbc 0.274, 0.163 and 0.259 V and buffer Vbc 0.260, 0.182 and 0.297 V
at tt, slow_hot and fast_cold, and holds every row; 20 pH gives 0.308, 0.184, 0.353 V and 0.277, 0.195, 0.322 V
and misses core_vbc at tt and fast_cold and buffer_vbc at fast_cold. The limit is now 10 pH, and the drawn
9.7 pH is under it by little. The script's collector case now puts the inductor on the buffer's side of c1, and its
buffer collector case on the loads' side of c3, so that each HBT keeps the node on which the tran bench reads
its Vbc.

The output run was first a 5 um TopMetal2 strip over the plane from C_D to the pin on the top edge, 75 ohm
and about 13 degrees long at 38 GHz (163 um), and nothing carried it: 128.6 pH by the bar formula. The OUT limit was
first set at 150 pH from that impedance, with no run. A run with an inductor between each C_D and its 50 ohm
port (``python3 benches/vco_lead_sensitivity.py --port L`` on the schematic of 5a1d210, before the port lines,
tran at three corners) shows that the port lead tunes out part of C_D's reactance: the power rises, and so
does the buffer's Vbc:

=======  ===========================  ==========================================
L        least port power, dBm        buffer Vbc, V (tt, slow_hot, fast_cold)
         (tt, slow_hot, fast_cold)
=======  ===========================  ==========================================
none     -3.93, -4.67, -3.85          0.237, 0.166, 0.269
20 pH    -3.68, -4.42, -3.62          0.254, 0.177, 0.292
40 pH    -3.43, -4.16, -3.38          0.268, 0.186, 0.312
60 pH    -3.18, -3.90, -3.13          0.277, 0.193, 0.326
90 pH    -2.78, -3.50, -2.76          0.284, 0.199, 0.335
128.6    -2.26, -2.96, -2.26          0.276, 0.197, 0.328
=======  ===========================  ==========================================

The buffer_vbc row (at most 0.3 V) misses from 40 pH at fast_cold, so the limit between C_D and the port is
20 pH. The run is the first stretch of the 50 ohm path that a receiver chip continues, so we draw it as one:
each output now has a port line of the TFMSL primitive, 14 um wide (52 ohm by the closed form), as a 61 um loop
in the schematic and the layout. The runs from C_D to lead A and from lead B to the pin are drawn 14 um wide,
over the plane with the slits along them, and are the line's counted lead (211.6 um, lead table). A line near
50 ohm into the 50 ohm port hands C_D nearly the port's own impedance whatever its length, so the inductance
that tuned out C_D in the table above is not there. What is left uncounted is the Metal5 foot out of each C_D
(3.9 pH on d1 and d2) and nothing on OUT. The schematic with the port lines
(``signoff run signoff/vco_schematic.toml`` at eaaf4af) gives the least port power as -4.01, -4.76 and -3.93 dBm
and the buffer's Vbc as 0.242, 0.170 and 0.274 V at tt, slow_hot and fast_cold, against -3.93, -4.67, -3.85 dBm
and 0.237, 0.166, 0.269 V without them: the line's loss and its 4 % mismatch cost 0.1 dB.

The port line's side is held by the build: it overhangs the 50 um loop under it by 7 um on the column side and 4 um on the other at 61 um,
and a side over 65 um would bring L_O2 within the wide TopMetal2 space (TM2.bR, 5 um) of the OUT1 column, which
``spirelay build`` refuses with a message (Python tests at 65 and 65.5 um).

On the first floorplan the base limit failed
(51 and 54 pH with the limiter over the buffer, its base columns 52 um long), and the emitter limit failed on the
C_BE bridge. Moving the limiter between core and buffer and C_BE beside the emitter stack brought both under.

The carried leads are long, because five loops a side meet at one cluster of pairs:

==========  ===========================================
line        lead counted for lead= (schematic: 40 um)
==========  ===========================================
L_B         116.6 um
L_E         100.71 um
L_C1        219.11 um
L_C2        225.69 um
L_C3        311.05 um
L_O1, L_O2  211.6 um
==========  ===========================================

With these leads in the schematic and no other parasitic,
``python3 benches/vco_lead_sensitivity.py --counted layout/vco_leads.csv`` (on the lead table of d667519) gives:

==========  =========================  ====================  =====================  ===================
corner      centre, GHz                tuning range, %       least port power, dBm  buffer Vbc, V
==========  =========================  ====================  =====================  ===================
tt          38.36 to 35.41             15.53 to 15.89        -4.01 to -5.28         0.242 to 0.216
slow_hot    37.21 to 34.37             16.14 to 16.35        -4.76 to -6.04         0.170 to 0.152
fast_cold   39.63 to 36.52             14.39 to 14.69        -3.93 to -5.22         0.274 to 0.246
==========  =========================  ====================  =====================  ===================

The counted leads lower the centre by 7.7 % and the port power by 1.3 dB; at slow_hot the power falls just under
the -6 dBm row. The output lines carry the longest counted leads (L_C2 226 um and L_C3 311 um against the
schematic's 40 um), and the port lines, 435 um long with their leads, lose about 0.2 dB by their R' of 6.35
ohm/mm into 52 ohm (closed form, ``spirelay line --width 14``); the run does not split the 1.3 dB between them. With L_C1 outermost, as in
the first floorplan, its 383 um lead alone cost 1.1 dB at slow_hot (a scratch run of the same tran bench), which is
why L_C1 sits nearest the collector tap.

With every lead of the layout in the schematic, the counted leads on the lines and each path's uncounted figure
from ``make check-vco-leads`` as a series inductor, ``python3 benches/vco_lead_sensitivity.py --counted
layout/vco_leads.csv --add port=4.5p --add base=7.0p --add limiter=16.9p --add collector=9.9p --add
buffer_collector=5.4p --add emitter=2.0p --add varactor=1.5p`` gives:

==========  ==============  ==============  ==============  ============  ============  ============
corner      centre, GHz     tuning, %       port power,     varactor      core Vbc,     buffer Vbc,
                                            dBm             oxide, V      V             V
==========  ==============  ==============  ==============  ============  ============  ============
tt          38.36 to 35.01  15.53 to 16.21  -4.01 to -4.45  1.25 to 1.28  0.260 to      0.242 to
                                                                          0.264         0.258
slow_hot    37.21 to 34.00  16.14 to 16.77  -4.76 to -5.27  1.14 to 1.16  0.148 to      0.170 to
                                                                          0.158         0.180
fast_cold   39.63 to 36.03  14.39 to 14.97  -3.93 to -4.41  1.34 to 1.38  0.250 to      0.274 to
                                                                          0.272         0.290
==========  ==============  ==============  ==============  ============  ============  ============

b1's 23.9 pH is split by path: 16.9 pH of the limiter's Metal5 columns and strips before the diodes
(``--add limiter``) and 7.0 pH of the base landing, its stack and the core's base strip in series with the base
(``--add base``). The varactor path takes g1's 1.45 pH and half of VTUNE's 0.16 pH. Every row that the transient
holds is met at three corners in this run, the centre at 34.00 GHz at slow_hot just inside 34 GHz and the buffer's
Vbc at fast_cold 10 mV under its limit. The two forecasts before this work, on the two single-sided banks, put the
centre at 31.9 to 33.6 GHz and the buffer's Vbc at up to 0.50 V, with the VTUNE lead on the varactor branch and
all of b1 in the base. It is a scratch forecast on the schematic, not a sign-off: the wiring capacitance is left
out here, and with it the extracted netlist puts the centre at 29.66 GHz (the VCO notes, Post-layout figures).

Checks
------

- DRC: clean in the kit's KLayout deck (``signoff run signoff/vco.toml``).
- pex: the project's netlist (``make pex``) matches the schematic and holds 1678 fF of wiring, over half of Magic's
  count.
- LVS: 163 devices and 7 ports match the schematic ``build/spice/vco.spice`` (141 before the port lines and the
  VTUNE bypass; each half's 256 fingers count as one device after merging). signoff extracts the block with the
  kit's KLayout deck for its inductor2.
- LEF: size, 7 pins, all metal under a PIN or an OBS.
- ``make check-vco-layout`` (``checks/vco_layout.py``) checks the plane under every line and its own leads, the
  ring and the rppd ties. The plane item asks for Metal1 under each line's TopMetal2 inside its IND marker and
  under its own two leads, grown by 2 um. No slit under them may run across a strip, and each lead counts as a
  strip running away from its marker side. The carried item asks the same of every TopMetal2 piece of the block
  that a line's lead= carries on, because the extracted netlist simulates it as more of that line: over Metal1
  grown by 2 um (up to the block's Metal1 edge) with no slit across it. The port lines' runs pass. Three lines'
  carried pieces leave the plane and are listed misses in ``tests/misses``: L_B's 20 um strap to the axis (vb1f)
  runs over the pairs, L_C1's VCC strap to the axis crosses the gap between the base plane and the output row's
  plane with slits across it, and the last 6 um of L_E's climb reach into the bank. Their lead= is therefore a
  line's L' and C' where the metal has no plane under it; the extraction work has to model them apart. The ring item
  asks for a closed ptap ring, covered by Metal1 and contacted, whose hole holds every cell outline and IND
  marker. The rppd item asks that every rppd body lie off NWell and have a ptap tie inside its cell's outline
  whose Metal1 reaches GND through the metal stack. This covers both gate resistors inside the bank. The
  VCO's tail mirror holds no rppd.
- ``make check-vco-leads`` (``checks/vco_leads.py``) checks every RF net's lead rows and label, and every
  recorded piece drawn. Every piece of RF metal that is not a cell's own must be recorded, within 1 % of a
  piece's length, and the limits above must hold. A cell's own metal is read from ``build/layout/vco_cells.gds``,
  which the build writes with the placed cells alone, so block metal drawn over a cell's outline is the block's.
  (The check first took everything inside a cell's outline as the cell's, which let the old VTUNE route over the
  bank go unrecorded.)
- Faults, in ``signoff run signoff/vco.toml``: ``tank_short`` (``tests/faults/vco_tank_short.patch``, the emitter
  strap runs past the axis and shorts e1p to e1n) fails LVS. ``base_plane_removed``
  (``tests/faults/vco_plane_removed.patch``, no plane under XLBP) fails the plane item of ``make
  check-vco-layout``.

The tests of the two checks build the block once and mutate copies: the plane under XLBP removed, a slit across a
strip or an L_B lead, the plane taken from under a port line's run (inside and just outside the margin) or a slit
across it, the ring cut, the bank's tie removed or cut off from GND, a body under NWell, a strap drawn
1 % past its recorded length (fails) or 0.5 % short of it (passes), an unrecorded strap, a net's rows or label
missing, a strap drawn over the bank's outline where the bank has no metal of its layer, the shared VTUNE limit
just past and within, the bias rows removed, and missing or garbled GDS, tables, cell metal and design file.

What signoff gave
-----------------

``signoff run signoff/vco.toml`` at d667519 ends in SIGNOFF OPEN. DRC, LVS (163 devices), LEF, pex, the
committed views and both layout faults pass. The spec rows run on the project's extracted netlist; centre,
tuning and power miss before any retune, and the op bench gives no value there (``vco:spec:*`` in
``signoff/pending``, figures in the VCO notes). ``signoff run signoff/vco_schematic.toml`` holds every binding
and own row on the schematic at three corners, with the schematic faults, as before. Its rows' layout items are
listed in ``signoff/pending``.

Not modelled
------------

- Inductive coupling between pieces: the collector lanes pass 20 um from the output loops, and the VCC strap runs
  2.7 um over the edge of the L_B loops.
- The bias nodes' bypass capacitors sit in the corners, 100 to 300 um of route from vb2, vb1f and the tail. The
  halves' differential currents meet on the axis and do not flow there, but common-mode and even-harmonic
  currents do, through route inductance that no extraction holds.
- The output lanes lengthen L_C2 and L_C3 unequally (226 and 311 um of lead), so OUT1 and OUT2 differ. The
  amplitude_imbalance row (stretch) has no mc bench yet.
- The outer part of each C_S plate's Metal5 lies over the base line's plane, about 390 um2 a side, a capacitance
  from the gate node to ground of about 4 fF by a plate calculation (design review X8), which the extraction now holds.
- The bypass plates of VTUNE sit 4.4 um from the inner strips of the L_E loops, and the bias columns of vb2, vvar,
  VTUNE and vb1f run under their grounded bottom plates.
- The lead check takes each piece's partial self-inductance with no mutual term, so antiparallel pieces (a plate
  over its return) read high and parallel ones low; the b1 figure also lumps the limiter's path with the base's
  (design review L6).
