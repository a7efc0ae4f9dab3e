VCO layout
==========

The top cell is drawn by ``spirelay build designs/vco38.toml`` from the same description as the schematic,
through the primitives' own writers: the hbt pairs, the varactor banks with C_S and their gate resistor, the MIM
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

- The varactor banks sit under the core pair, turned so that the C_S plate is on top. The plate's top right
  corner meets the emitter stack, which collects the core emitter strip through four Metal4 columns.
- C_BE sits left of the core, its bottom plate 2 um from the emitter stack and its top plate under the L_B reach.
- L_B (left and right) has its leads toward the axis: A lands on the base, B runs on TopMetal2 to the axis as
  vb1f, where the two halves' currents meet.
- L_E sits under its bank with its leads up. A climbs over the varactors to the plate's lower edge, and B joins
  the tail strap on TopMetal1.
- The collector lines lie in a row at the top, leads down: L_C1 nearest the axis, then L_C2 and L_C3. Each A has
  a TopMetal1 lane of its own from the collector tap. Each output's B drives its coupling MIM, and the port climbs
  on TopMetal2 between the loops to the top edge.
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
OUT1P/N   top               TopMetal2, between L_C1 and L_C2 of each side
OUT2P/N   top               TopMetal2, between L_C2 and L_C3
VCC       left and right    TopMetal2, the two ends of the VCC strap
VTUNE     bottom            TopMetal2, on the axis
GND       bottom            TopMetal2 over the ring
========  ================  ===================================================

The block is 644.2 um by 502.2 um, 0.324 mm2 (``spirelay build``). The reference VCO's chip is 893 um by 530 um
with its pads, 0.473 mm2 ("Fully Integrated Millimeter-Wave VCO with 32% Tuning Range", section V, Fig. 6), so the
block takes 68 % of that without pads. The first floorplan that passed DRC and LVS was 655.5 um by 535.1 um.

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
================  ==============  =================  =======

On the first floorplan both sums came from Magic with the same script, run before the make target existed.
signoff's own count, read from probe runs whose extracted netlist held no capacitor, was 2283 fF and 2019 fF. The
lines' plate capacitance is only about 200 fF of the whole. The rest is the bias routing, the pairs' and the
mirrors' wiring, the channels and the straps, which the project's extraction holds too. So the count does not
stop the VCO's pex. A probe netlist with a longer lead= on L_B and 1200 fF of capacitors passed signoff's pex
item on the first floorplan, so signoff accepts that form for the leads. The VCO's pex item stays open until the
extraction issue writes ``build/pex/vco.spice`` (``vco:pex`` in ``signoff/pending``).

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
  Metal3 strip that one tap of the block feeds, and in each varactor bank every row's gate and tune bar and the
  tune spine (Metal1 with the Metal2 strap over it).
- ``pad`` inside a bank: the Metal5 sheet that joins C_S's bottom plate to the gate spine along its whole length.
- ``bias``: VTUNE's metal from the axis to its pin, which carries the tune voltage and no tank current. It is
  recorded so that the whole net is accounted for, and it is left out of the sum.

Inside each bank the gate spine carries Metal2 to Metal5 with a via stack at every row, and the Metal5 sheet
feeds it from the plate, so that no row's current runs along the gate spine. The tune spine carries a Metal2
strap joined to it at every row, and VTUNE leaves it at the end nearest the axis. Before this, the tank current
ran along the gate spine from one stack, along the tune spine to the bank's far end, and back over it on the
block's Metal2 route to the axis.

signoff's pex refuses L elements, and a lead written as a subcircuit would be a device that the schematic lacks.
So only the carried pieces reach the simulation. The rest is held to a limit per net by ``checks/vco_leads.py``
(``make check-vco-leads``). The check estimates each piece with Grover's straight-bar formula. It counts parallel
straps as one bar and the metals of a via stack as one, and a strip inside a pair at a third. The limits come from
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
b1     25 pH   16.7 pH (P), 18.8 pH (N)                     the limiter's clamp, about 0.01 V of core Vbc
e1     2.5 pH  0.7 pH                                       1 % of frequency on the emitter path
c1     20 pH   9.7 pH                                       0.5 % of frequency
c3     20 pH   3.7 pH                                       no frequency shift
o1/o2  20 pH   0                                            output branch
OUT    20 pH   128.6 pH (listed miss)                       the buffer's Vbc at fast_cold (below)
g1     1.8 pH  0                                            1 % of frequency on the varactor branch
VTUNE  3.6 pH  26.95 pH, both banks (listed miss)           1.8 pH a side, as g1
=====  ======  ===========================================  ======================================

VTUNE is one net of both halves, so its limit (``shared_lead_limits_ph`` in the description) holds both banks'
tune sides together. It misses: each bank's tank current runs 39 um along its tune spine (a third of that
counted, since the rows feed it along its length) and 5.6 um of Metal2 to the axis, 13.5 pH a side. That lowers
the zero by about 7.4 % at Vtune 0 (the 13.5 pH run above). The miss is listed in ``tests/misses``, so
``make check-vco-leads`` prints it as MISS without failing. C_S and the array lie side by side, each about
40 um long, so each row's current runs out along the plate and back along the tune spine, about 17 um under
it. Turning the bank so that its tune spine faces the axis would move that run into the plate. The plate's
own spreading current is counted nowhere, so the check would pass and the inductance would stay. A C_S drawn over
the array, feeding every row from above, is the change to try; it is not done here (design review, W4).

The output run is a 5 um TopMetal2 strip over the plane from C_D to the pin on the top edge, about 60 ohm and 15
degrees long at 38 GHz. The OUT limit was first set at 150 pH from that impedance, with no run. A run with an inductor between each
C_D and its 50 ohm port (``python3 benches/vco_lead_sensitivity.py --port L``, tran at three corners) shows that
the port lead tunes out part of C_D's reactance: the power rises, and so does the buffer's Vbc:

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

The buffer_vbc row (at most 0.3 V) misses from 40 pH at fast_cold, so the OUT limit is now 20 pH, and the drawn
128.6 pH is a listed miss on each of the four outputs. C_D retuned with the port lead in the netlist, or pins
nearer the buffer, is the change to try; the extraction issue carries the lead into its netlist.

On the first floorplan the base limit failed
(51 and 54 pH with the limiter over the buffer, its base columns 52 um long), and the emitter limit failed on the
C_BE bridge. Moving the limiter between core and buffer and C_BE beside the emitter stack brought both under.

The carried leads are long, because five loops a side meet at one cluster of pairs:

==========  ===========================================
line        lead counted for lead= (schematic: 40 um)
==========  ===========================================
L_B         116.6 um
L_E         121.5 um
L_C1        219.1 um
L_C2        225.7 um
L_C3        311.05 um
==========  ===========================================

With these leads in the schematic and no other parasitic,
``python3 benches/vco_lead_sensitivity.py --counted layout/vco_leads.csv`` gives:

==========  =========================  ====================  =====================
corner      centre, GHz                tuning range, %       least port power, dBm
==========  =========================  ====================  =====================
tt          38.36 to 35.24             15.54 to 15.59        -3.93 to -4.75
slow_hot    37.21 to 34.18             16.14 to 16.09        -4.67 to -5.47
fast_cold   39.63 to 36.38             14.39 to 14.50        -3.85 to -4.70
==========  =========================  ====================  =====================

This run was made on the lead table of commit 52d9ca1. The later changes inside the banks leave the lines'
counted leads as they were (``make check-vco-leads`` prints the same lengths). It holds no uncounted lead, so
the VTUNE miss above comes on top: about 7 % more.

With every lead of the layout in the schematic, the counted leads on the lines and each path's uncounted figure
from ``make check-vco-leads`` as a series inductor, ``python3 benches/vco_lead_sensitivity.py --counted
layout/vco_leads.csv --add varactor=13.5p --add port=128.6p --add base=18.8p --add collector=9.7p --add
buffer_collector=3.7p --add emitter=0.7p`` gives:

==========  ==============  ==============  ==============  ============  ============  ================================
corner      centre, GHz     tuning, %       port power,     varactor      buffer Vbc,   rows newly missed
                                            dBm             oxide, V      V
==========  ==============  ==============  ==============  ============  ============  ================================
tt          38.36 to 32.73  15.54 to 15.12  -3.93 to -1.18  1.25 to 1.33  0.24 to 0.44  centre_frequency, buffer_vbc
slow_hot    37.21 to 31.93  16.14 to 16.33  -4.67 to -1.88  1.14 to 1.21  0.17 to 0.29  centre_frequency
fast_cold   39.63 to 33.63  14.39 to 12.97  -3.85 to -1.21  1.34 to 1.43  0.27 to 0.50  centre_frequency, core_vbc,
                                                                                        buffer_vbc
==========  ==============  ==============  ==============  ============  ============  ================================

So the block as drawn, with nothing but its leads added, would miss the centre frequency at every corner (under
34 GHz) and the Vbc rows. Wiring capacitance and coupling are not in this run, and the capacitance lowers the
frequency further. It is a scratch forecast on the schematic, not a sign-off: the rows are signed on the extracted
netlist (``vco:spec:*``).

With the counted leads alone the centre falls by about 8 %, mostly from L_B and L_E. The extraction issue retunes it with L_B and the
varactor, as the plan says. The output power falls by about 0.8 dB at slow_hot. With L_C1 outermost, as in the
first floorplan, its 383 um lead alone cost 1.1 dB there, from a scratch run of the same tran bench. So L_C1 now
sits nearest the collector tap, and its supply end meets the other half's on the axis.

Checks
------

- DRC: clean in the kit's KLayout deck (``signoff run signoff/vco.toml``).
- LVS: 141 devices and 7 ports match the schematic ``build/spice/vco.spice``. signoff extracts the block with the
  kit's KLayout deck for its inductor2.
- LEF: size, 7 pins, all metal under a PIN or an OBS.
- ``make check-vco-layout`` (``checks/vco_layout.py``) checks the plane under every line and its own leads, the
  ring and the rppd ties. The plane item asks for Metal1 under each line's TopMetal2 inside its IND marker and
  under its own two leads, grown by 2 um. No slit under them may run across a strip, and each lead counts as a
  strip running away from its marker side. Line metal beyond the leads is not held to the plane. The ring item
  asks for a closed ptap ring, covered by Metal1 and contacted, whose hole holds every cell outline and IND
  marker. The rppd item asks that every rppd body lie off NWell and have a ptap tie inside its cell's outline
  whose Metal1 reaches GND through the metal stack. This covers the gate resistor inside each varactor bank. The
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
strip or an L_B lead, the ring cut, the bank's tie removed or cut off from GND, a body under NWell, a strap drawn
1 % past its recorded length (fails) or 0.5 % short of it (passes), an unrecorded strap, a net's rows or label
missing, a strap drawn over the bank's outline where the bank has no metal of its layer, the shared VTUNE limit
just past and within, the bias rows removed, and missing or garbled GDS, tables, cell metal and design file.

What signoff gave
-----------------

``signoff run signoff/vco.toml`` ends in SIGNOFF OPEN. DRC, LVS, LEF, the committed views and both layout faults
pass. pex and every spec row are open until the extracted netlist exists. The spec rows run on the extracted
netlist, and Magic can't extract the lines. ``signoff run signoff/vco_schematic.toml`` holds every row on the
schematic at three corners, with the schematic faults, as before the layout. Its rows' layout items are listed in
``signoff/pending``.

Not modelled
------------

- Inductive coupling between pieces: the collector lanes pass 20 um from the output loops, and the VCC strap runs
  2.7 um over the edge of the L_B loops.
- The bias nodes' bypass capacitors sit in the corners, 100 to 300 um of route from vb2, vb1f and the tail. The
  halves' differential currents meet on the axis and do not flow there, but common-mode and even-harmonic
  currents do, through route inductance that no extraction holds.
- The output lanes lengthen L_C2 and L_C3 unequally (226 and 311 um of lead), so OUT1 and OUT2 differ. The
  amplitude_imbalance row (stretch) has no mc bench yet.
