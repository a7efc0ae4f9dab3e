Device primitives
=================

Besides the line, the VCO is built from seven primitives, each a Rust description that writes a schematic, a
GDS and a LEF. The devices in them come from the kit's SG13_dev PCells: ``spirelay pcells`` lists the device
cells that the described primitives need, ``pcells/devices.py`` (run by ``klayout -zz`` with the kit's
klayout folder on KLAYOUT_PATH) writes each as a flat GDS cell into ``build/pcells``, and ``spirelay build``
places those cells and draws every connection, ring and port itself. Nothing of the kit's GDS is committed.

Every primitive's ``validate`` refuses out-of-range, non-finite or off-grid sizes, zero counts and ratios
that aren't whole, and serde refuses missing fields and unknown keys; the unit tests hold each limit just
past its bound. Each sweep takes the ends of every range and one interior point, and every cell of it is a
cell of ``signoff run signoff/primitives.toml``, where Magic's own extraction serves it.

Primitives
----------

==============  ==============================  =============================================================
primitive       ports                           drawing
==============  ==============================  =============================================================
guard_ring      SUB                             closed ptap ring with Metal1 and contacts around a box
hbt_pair        C1 B1 E1 C2 B2 E2 SUB           two npn13G2, mirrored about the centre line or in common
                                                centroid (Q1 Q2 Q2 Q1 of half the emitters each), with tied-off
                                                dummies; each terminal on its own Metal2 column to a Metal3
                                                track a net, the same for both devices
varactor_array  TANK VTUNE VVAR SUB             single-finger sg13_lv_nmos in rows, gates through C_S
                                                (cap_cmim, TANK on its top plate) and a gate-bias rppd, S/D on
                                                VTUNE, inside a ptap ring within the LU.b reach of 20 um
varactor_pair   TANKP TANKN VVAR VTUNE SUB      the differential bank: both halves' fingers in row pairs about
                                                one shared tune bar, each half's gates through its own C_S
                                                and gate-bias rppd, inside one ptap ring
tail_mirror     REF OUT GND                     diode-connected reference in the middle of its copies, each
                                                with its own optional rppd degeneration, in a ptap ring
pmos_mirror     G S D1 .. Dn SUB                sg13_hv_pmos devices in one row on a common gate and source,
                                                each drain on its own Metal3 column, shorted dummies at the
                                                ends, an ntap ring in one NWell and a ptap ring around it
mim_bypass      PLUS MINUS                      cap_cmim units in rows and columns under one TopMetal1 and
                                                one Metal5 plate
rppd_bias       A B SUB                         rppd segments in series, folded side by side, with a ptap bar
==============  ==============================  =============================================================

The bypass and bias cells are described in more detail in the bypass and bias notes
(``doc/bias_primitives.rst``).

Notes from the drawing and sign-off:

- The npn13G2 PCell passes the kit's DRC deck as drawn once its own TEXT (63/0) labels stay with it,
  because the deck recognises the device by them; nothing of ``sg13g2_pr.gds`` is read.
- LVS drops shorted dummies on both sides (a schematic one dummy short still matched) and merges a
  common-centroid device's halves into one npn13G2 of all its emitters. Swapping B1 and E1 or a wrong Nx
  fails it. The PMOS mirror's dummies are dropped too: pmos_d6_vco matched a schematic without them.
- SG13_dev's ``pmos`` PCell always draws the thin-oxide device. The thick-oxide sg13_hv_pmos is the
  separate ``pmosHV`` PCell, which adds ThickGateOx (44/0) and keeps NWell 0.62 um past the Activ (NW.c1);
  its smallest finger is 0.3 x 0.4 um.
- The kit's cmim PCell draws its TopMetal1 plate narrower than TM1.a below a 2.5 um side, so C_S starts at
  2.5 um; 75 um is MIM.g's largest area.
- Finger widths and lengths are whole multiples of 10 nm, because the PCells draw off-grid narrow fingers
  without contacts.
- The device cells' own pin shapes are dropped where the primitive places them, so only the primitive's
  ports are pins.

Sweep
-----

``signoff run signoff/primitives.toml --only drc,lvs,pex,lef`` (signoff 1.6c, kit 0.3.0) gave:

============================  ========  =======================================  ================
cell                          DRC       LVS                                      wiring (fF)
============================  ========  =======================================  ================
ring_w03_10x10                clean     tool: no device in the schematic         Magic's count
ring_w1_60x30                 clean     tool: no device in the schematic         Magic's count
ring_w2_300x300               clean     tool: no device in the schematic         Magic's count
hbt_pair_nx1_mirrored         clean     2 devices and 7 ports match              12.85
hbt_pair_nx4_centroid_d2      clean     6 devices and 7 ports match              40.06
hbt_pair_nx10_mirrored_d1     clean     4 devices and 7 ports match              71.48
varactor_4x1_w015             clean     6 devices and 4 ports match              5.23
varactor_32x4_l05             clean     34 devices and 4 ports match             44.03
varactor_128x8                clean     130 devices and 4 ports match            62.88
varactor_256x16_w10           clean     258 devices and 4 ports match            875.9
varactor_pair_4x1_w015        clean     12 devices and 5 ports match             11.44
varactor_pair_256x8           clean     516 devices and 5 ports match            198.3
varactor_pair_32x4_w10        clean     68 devices and 5 ports match             748.1
tail_r1_min                   clean     4 devices and 3 ports match              2.61
tail_r80_vco                  clean     81 devices and 3 ports match             310.6
tail_r8_w100_ng20             clean     18 devices match                         290.8
tail_r128_l10                 clean     258 devices and 3 ports match            7224
pmos_d1_min                   clean     1 devices and 4 ports match              1.825
pmos_d6_vco                   clean     8 devices and 9 ports match              35.15
pmos_d2_w50                   clean     2 devices and 5 ports match              59.67
mim_u10_1x1                   clean     matched                                  5.8
mim_u20_2x3                   clean     matched                                  50.2
mim_u30_4x4                   clean     matched                                  202.3
rppd_w05_l2_s1                clean     matched                                  0.6
rppd_w1_l10_s2                clean     matched                                  4.4
rppd_w2_l20_s5                clean     matched                                  29.4
============================  ========  =======================================  ================

varactor_128x8 was the VCO's bank before the topology change (the VCO now draws 256 fingers, a 42.4 um C_S and
a 16-row array, inside the 256-finger end of the sweep), and tail_r80_vco is its tail (80 copies of 20 um /
0.13 um in four fingers; the tail mirror takes up to 128 copies, the other end of the sweep). The tail rows
of the table come from a later ``signoff run signoff/primitives.toml`` with the renamed cells, and the
varactor rows from the run after the bank's spine straps (below); the straps added 5 to 8 % to their wiring. pmos_d6_vco holds the six PTAT
sources of the VCO's bias (20 um / 0.5 um in four fingers) with one dummy at each end. A lone ptap ring
holds no device, so signoff's LVS refuses it; ``checks/guard_ring.py`` holds each ring closed instead, and its tests cut the ring
and its Metal1 (``primitives:lvs:ring_*`` in ``signoff/pending``).

signoff's LVS doesn't compare a resistor's substrate terminal: an rppd schematic whose bodies went to another
net than SUB still matched. ``checks/rppd_bias.py`` holds the rppd_bias cells' tie (a contacted ptap under
the SUB label, no body over NWell), with its tests and the [[fault]] ``rppd_untied``. The rppd inside the
varactor array and the tail mirror have no such check in the sweep; in the VCO the rppd item of
``checks/vco_layout.py`` holds the bank's gate resistor.

Each varactor bank straps its spines so that no row's current runs along them to one end: Metal2 to Metal4
over the gate spine with a via stack at every row, a Metal5 sheet from C_S's bottom plate along the whole gate
spine, and Metal2 over the tune spine with Via1 at every row. The cell gives the pieces that carry the tank
current (each row's gate and tune bar, the tune spine, the sheet) to the block that places it, which counts
them in its lead table (``doc/vco_layout.rst``, Leads).

The varactor pair is the VCO's bank (varactor_pair_256x8 at its size). Each row pair holds the P row over a
Metal1 tune bar and the N row, the P row's mirror image, under it, so P finger k sits over N finger k and
every source and drain strip of the P row meets the tune bar where the matching N strip does. In the
differential mode the tank current crosses each tune bar along its 0.6 um side from the P fingers into the N
fingers, and no tank current runs along VTUNE metal. The P gate bars reach the P gate spine at the left end, the
N gate bars the N gate spine at the right end; each spine carries the same straps, stacks and Metal5 sheet
from its own C_S as the single bank's gate spine. A Metal2 strap on the centre line takes the tune voltage to
every tune bar through Via1 and carries no tank current, so it is not given to the block. The pair rows of the
sweep table come from ``signoff run signoff/primitives.toml`` on commit 8912dac.

PMOS mirror
-----------

The pmosHV devices sit in one row, 1 um apart at the Activ, with every finger's source and drain strip as
the PCell draws it. A GatPoly bar with one contact row joins each device's fingers under its Activ, and one
Metal1 bar joins all the gate bars. Each strip takes a Via1 column: the sources to a Metal2 bus across the
whole row, the drains to a Metal2 bar of their own device above it, which rises through Via2 to a Metal3
column up to the cell's top edge. The VCO wires one drain to G outside the cell to make the diode.

The bus and the bars are at most 2 um high and at least 0.43 um, so that the 0.21 um Metal1 patch under
each Via1 column meets M1.d, with 0.24 um between them. A finger shorter than 1.1 um can't hold both, so
its drain patches reach above the Activ, and Metal1 joins them to the strips where they don't touch. A drain bar over a single strip
is lengthened to meet M2.d.

A 1 um ntap ring surrounds the row, and the source bus ends over its left and right sides with Via1 there,
so the well is tied to S. One NWell and one ThickGateOx rectangle cover the row and the ring, 0.62 um past
the ring (NW.e1 for a tie inside thick oxide). A 1 um ptap ring lies 0.6 um outside the well. ``draw``
refuses a row whose Activ lies more than 20 um from either ring (LU.a, LU.b). A dummy's strips and gate
contacts run down to the ntap ring in Metal1, so all four of its terminals are on S.

=====  ======  ===================================================================
port   metal   drawn
=====  ======  ===================================================================
G      Metal1  bar under the devices, across all gate bars
S      Metal2  source bus across the row and the ntap ring
Dn     Metal3  column over device n, from its drain bar to the top edge, at most 2 um wide
SUB    Metal1  bottom side of the ptap ring
=====  ======  ===================================================================

The schematic holds ``XMPn Dn G S S sg13_hv_pmos w=.. l=.. ng=..`` for every device and
``XMDn S S S S`` for each dummy, with no ``m``. A row holds 1 to 16 devices and 0 to 2 dummies at each
end. Each finger is 0.3 to 10 um wide on the 10 nm grid, with 1 to 20 fingers and at most 100 um in
all, and the channel is 0.4 to 10 um long on the 5 nm grid.

pmos_d6_vco is 46.64 x 14.08 um. Its pins, in um from the lower left corner as ``make build`` writes
them into the LEF:

=====  ======  ===============  ===============
port   metal   x                y
=====  ======  ===============  ===============
G      Metal1  9.70 to 36.94    3.92 to 4.32
S      Metal2  2.32 to 44.32    4.92 to 6.92
D1     Metal3  10.27 to 12.27   7.16 to 14.08
D2     Metal3  15.09 to 17.09   7.16 to 14.08
D3     Metal3  19.91 to 21.91   7.16 to 14.08
D4     Metal3  24.73 to 26.73   7.16 to 14.08
D5     Metal3  29.55 to 31.55   7.16 to 14.08
D6     Metal3  34.37 to 36.37   7.16 to 14.08
SUB    Metal1  0.10 to 46.54    0.10 to 1.10
=====  ======  ===============  ===============
