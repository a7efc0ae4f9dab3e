Millimetre-wave VCO
===================

The VCO is a differential negative-resistance oscillator with capacitive degeneration, after the SiGe HBT VCO
of "Fully Integrated Millimeter-Wave VCO with 32% Tuning Range" (sections III and IV). ``designs/vco38.toml``
describes it, ``spirelay build designs/vco38.toml`` writes its schematic ``build/spice/vco.spice``, and the
same description writes the three benches that signoff runs on it. The layout is not built yet, so every
figure below is a schematic figure.

Circuit
-------

Each half holds a core npn13G2 (Q1, Q2) whose base line L_B returns to the bypassed Vb1 node, a MIM C_BE
from base to emitter, and the emitter as the tank node. The tank drives the varactor bank through the series
MIM C_S and returns through the short emitter line L_E to the tail node that both halves share. The core
collector feeds the common-base buffer (Q3, Q4) through L_M. The buffer collector takes its current from VCC
through L_C1 and drives the two 50 ohm ports of its side through L_C2 and L_C3 and a coupling MIM.

The varactor is a bank of single-finger sg13_lv_nmos devices (1 um by 0.13 um, the kit's RF card) with
source and drain on VTUNE, bulk on ground, and the gate AC-coupled to the tank through C_S. One instance a finger keeps the RF
card's per-instance gate resistance apart: in a characterisation of the kit's models at 38 GHz, run before
the device decks of ``benches/devices`` were written and not kept, single fingers held a Q of about 9 in
inversion, where one 8-finger device dropped to about 5. The gate is biased from Vvar through a 0.5 um rppd.

==========  ==========================================================  ===========================
port        function                                                    bench
==========  ==========================================================  ===========================
VCC         supply, 2.5 V +-5 %                                         {vdd}
GND         ground and substrate                                        0
VTUNE       tune voltage, 0 to 2.0 V                                    {vtune} or 0 and 2.0 V
OUT1P/N     first output branch, AC-coupled                             50 ohm to ground
OUT2P/N     second output branch, AC-coupled                            50 ohm to ground
==========  ==========================================================  ===========================

Bias
~~~~

The reference branch stacks an rppd from VCC, a diode-connected npn13G2 and a diode-connected NMOS. Its
top (Vb1) sits one Vbe above the NMOS's Vgs, so the tank, one Vbe below Vb1, sits at the reference Vgs, and
the tail mirror's output runs at the same Vds as its reference. The tail mirror repeats the reference NMOS
20 times. Vb2 comes from an rppd divider close to VCC, which sets the core collector one buffer Vbe below it.

Vvar comes from three rppd: to VCC, to ground and to VTUNE, so Vvar = 0.36 VCC + 0.25 VTUNE. That puts
the gate at 0.9 V at Vtune = 0 and at 1.4 V at Vtune = 2.0 V (op bench at tt: 0.90 and 1.40 V). With VCC off and the tune port at 2.0 V the
gate sits at 0.5 V, 1.5 V across the oxide, where a plain VCC divider would pull it to ground and put 2.0 V
across the oxide (second review case 4).

Vb1, Vb2, Vvar and the tail node are virtual grounds of the differential mode and are bypassed with MIM
units. The common mode meets an rppd between the joined far ends of the L_B lines and the Vb1 bypass, and
another in series with the tail bypass, where the differential current is zero.

Benches
-------

The benches are plain ngspice decks written by ``spirelay bench designs/vco38.toml BENCH``; signoff supplies
the models, the corner, {vdd} and, for zin and op, {vtune}. Two Python scripts measure the runs.

=====  ===================================================================  =============================
bench  what it does                                                         figures
=====  ===================================================================  =============================
zin    AC drive of both bases, differential then common mode, with a lone   startup_ratio, f_zero_ghz,
       L_B whose far end is grounded; Z1 = 1/(Y_node - Y2)                  cm_ratio, r1_ohm, r2_ohm
op     operating point; then VCC off with the tune port at 2.0 V            vce_max_v, junction_rise_k,
                                                                            vox_off_v
tran   2 ns at a fixed 0.5 ps step from the circuit's own operating         f_lo_ghz, f_hi_ghz,
       point, one 1 mA pulse into one tank, at Vtune 0 and 2.0 V            tuning_pct, pout_dbm, h2_dbc,
                                                                            h3_dbc, idd_ma, vox_max_v,
                                                                            vbc_max_v, vbc_startup_v,
                                                                            buffer_vbc_max_v, vce_peak_v,
                                                                            buffer_vce_peak_v, phase_deg,
                                                                            drift_pct
=====  ===================================================================  =============================

``benches/vco_zin_post.py`` takes only rising zeros of X1 + X2 at which R1 is negative, drops a crossing
next to the pole of the shorted L_B (abs(X2) over five times its median), reports the start-up ratio at the
lowest such zero, and the greatest common-mode ratio over all such zeros. With no differential zero it prints
a start-up ratio of 0, and with no common-mode zero a common-mode ratio of 0, which means the common mode
can't start.

``benches/vco_tran_post.py`` takes the frequency from interpolated rising zero crossings of OUT1P - OUT1N
over the last 20 to 40 periods, never from an FFT bin, and the power and harmonics from a Hann-windowed FFT
over a whole number of periods, summing each main lobe. Saturation is a steady-state property, so the peak
forward Vbc of the core HBTs (vbc_max_v) and of the buffer HBTs (buffer_vbc_max_v) is taken over that same
window. The core's peak over the whole record, start-up included, is printed beside it as vbc_startup_v. The
oxide peak (vox_max_v) and the greatest instantaneous Vce of the core and of the buffer (vce_peak_v,
buffer_vce_peak_v) are taken over the whole record, because every peak stresses the device. Each of these is
the greatest over both halves and both tune ends. Only vbc_max_v and vox_max_v are held by rows.

A tune end with less than 1 mV of differential swing in the second half of its record is dead. It prints a
power of -200 dBm and a tuning range of 0 % instead of stopping the run, and its Vbc peaks are taken over the
second half. A tune end that swings but holds fewer than 20 whole periods in the second half has a record too
short for the window, and the script fails.

Both scripts are product code with tests (``make test-benches``): a tone on an FFT bin and one half a bin
off within 0.1 % and 0.1 dB, a window shorter than a period, harmonics of known level, unequal port powers
and harmonics in both orders, the pole's jump, a positive-R1 zero below a negative one, two common-mode
zeros in both orders, ratios just past 1.2 on each side, and missing, garbled or out-of-order files, which
must fail.

Schematic-level figures
-----------------------

``signoff run signoff/vco.toml`` on the schematic of ``designs/vco38.toml`` (signoff 1.6c, kit 0.3.0, each
bench at tt, slow_hot and fast_cold, zin and op at both tune ends) gave:

=====================================  ==============  ==============  ==============  ===============
row (figure)                           tt              slow_hot        fast_cold       limit
=====================================  ==============  ==============  ==============  ===============
startup_margin (Vtune 0 / 2.0 V)       6.07 / 6.09     3.44 / 2.99     9.41 / 9.92     at least 1.2
common_mode_margin (both ends)         0               0               0               at most 1
tuning_range                           19.24 %         18.42 %         19.94 %         at least 12 %
f_lo / f_hi (GHz)                      34.56 / 41.92   34.56 / 41.57   34.39 / 42.01
centre_frequency                       38.24 GHz                                       34 to 42 GHz
output_power (least of 8)              -2.18 dBm       -4.34 dBm       -0.68 dBm       at least -6 dBm
supply_current                         18.9 mA         15.4 mA         24.3 mA         at most 30 mA
hbt_vce                                0.91 V          0.90 V          0.96 V          at most 1.4 V
varactor_oxide                         1.36 V          1.24 V          1.47 V          at most 1.65 V
varactor_oxide_off (own)               1.49 V          1.50 V          1.49 V          at most 1.65 V
core_vbc (own)                         0.81 V          0.69 V          0.87 V          at most 0.3 V
harmonic_2 (stretch)                   -10.1 dBc       -10.5 dBc       -9.1 dBc        at most -30 dBc
harmonic_3 (stretch)                   -7.8 dBc        -14.0 dBc       -5.4 dBc        at most -30 dBc
=====================================  ==============  ==============  ==============  ===============

Every binding row of the specification holds on the schematic at three corners, with at least 18.4 % of
tuning where the plan asks for 14 % before layout. The common mode finds no rising X1 + X2 zero with
negative R1 at any corner, so it can't start. The own core_vbc row misses at every corner, and both
harmonic rows miss. The phase between OUT1P and OUT1N is 180.0 degrees within 0.1 at every corner and the
drift between the halves of the window under 0.05 %. The self-heating rise at the operating point is 13.3 K
at tt, 10.7 K at slow_hot and 17.3 K at fast_cold (op bench, junction_rise_k), which puts slow_hot junctions
near 136 C, past the 125 C to which the HBT model is stated.

The small-signal zero of the zin bench lies 0.9 % and 1.5 % above the transient frequency at tt (34.88 and
42.54 GHz against 34.56 and 41.92 GHz), inside the 5 % that the plan allows. ``make signoff-vco`` holds both ends
to 5 % after the run (``checks/vco_zero.py``, with tests just past the limit at each end and on missing,
garbled or dead figures).

The sizing was found by simulation: the tank at about half the impedance of a first cut (L_B of 20 um strip,
128 varactor fingers, C_BE and C_S larger, core Nx 8), the tail at 20 mirror copies, buffer Nx 10 to keep the
current peaks out of high injection, 7 um coupling MIMs, whose branches tune out L_C1 at f0, and Vvar at
0.9 V at Vtune = 0, where the two tune ends carry about the same oxide voltage. A trial with a MIM from each
buffer collector to ground, resonating L_C1 at f0, improved H2 and H3 at tt to -16.5 and -21.2 dBc at
-2.9 dBm on a netlist edited for the trial; it is not in the description yet.

The core's peak forward Vbc is set by the base-collector junction clamping the tank swing, not by the tail
current. The attempts below were ``signoff sim signoff/vco.toml tran`` runs on trial descriptions in a
scratch clone during the sizing; the descriptions were not kept.

===========================================  =========  ============  =============  ============
attempt                                      corner     Vbc (V)       Pout (dBm)     tuning
===========================================  =========  ============  =============  ============
first cut (core Nx 4, 12 tail copies)        fast_cold  0.84          -7.4           20.1 %
4, 6 and 8 tail copies (3 to 5 mA a side)    tt         0.65 to 0.79  -14.2 to -8.9  about 19.4 %
C_BE 18 um on the first cut, 20 tail copies  tt         0.69          -7.9           20.9 %
Vb2 at the rail, C_BE 22 um, C_S 32 um       fast_cold  0.86          -0.3           21.9 %
Vb2 at the rail, 10 tail copies              fast_cold  0.85          -4.7           21.0 %
===========================================  =========  ============  =============  ============

None comes near 0.3 V, and the ones that lower Vbc give up output power. By the clamp analysis above, the
row needs a topology that raises the core collector against Vb1 or a tank that limits on current. The base swings about 0.7 V around its 1.45 V bias and peaks above the 1.67 V collector bias. Meeting
0.3 V needs a topology that raises the core collector against Vb1 or a tank that limits on current.

Hand sizing
-----------

``spirelay size designs/vco38.toml`` sizes the VCO from its description and ``models/devices.toml``, the
device table that ``make devices`` measures with the decks in ``benches/devices`` at the three corners:
npn13G2 per emitter against current (Vbe, the VBIC device's own gm and cbe, re and rb, Cmu, the self-heating
rise), the varactor finger's C and Q against gate voltage with S/D at each tune end, the MIM's area and
perimeter capacitance, the rppd's sheet and contact resistance and the NMOS's Vgs against current density.

- DC: the reference branch by bisection (rppd, diode npn13G2 and diode NMOS), the tail as its copies,
  Vb1, the tank, Vb2, the core collector, every Vce and the supply current.
- Small signal: a nodal solution of the half circuit at each frequency, with the core as its VBIC device
  inside rb and re, C_BE across the terminals, Cmu to the collector at AC ground, the varactor branch and L_E
  at the emitter, and L_B at the base, the lines as lossy lines with the model's R', L' and C'. It takes Z1
  as the zin bench does and the lowest rising X1 + X2 zero with negative R1. The common mode loads the far
  ends of L_B and L_E with twice the loss rppd and bypass.
- Large signal: the emitter fundamental, taken as 1.5 times the side's DC current, drives the passive half
  circuit, so the loop current through C_BE and L_B is counted. Where that would lift the base more than one
  core Vbe over the collector, the base-collector junction clamps it there and every swing scales down.
- Output: the same fundamental into L_M and the buffer's emitter, and through the common-base buffer into
  L_C1 and the two port branches, which gives the core and buffer collector swings, the buffer's headroom
  and the port power of the weaker branch. The effective Cpi is the core's cbe at its DC current, since
  the diffusion part is linear in current and averages to its value at the mean.
- The planted faults of the plan: varactor fingers halved, tail at one quarter, and L_B 40 % shorter, the
  last as a line-length factor, because a 20 um strip loop that short is no longer drawable.

It also prints the varactor bank with C_S at each corner and tune end, which the sizing reads from the
device table (128 fingers at tt: 356.7 fF at Q 8.8 at Vtune = 0, 169.1 fF at Q 18.0 at 2.0 V, and 282.4 and
150.4 fF in series with the 30 um C_S).

It gave, for the current description:

==========  ==========  =========  ========  ==========  ===========  ===========  ========  =========
corner      Vtune (V)   zero GHz   start-up  tank (V)    base (V)     vox (V)      Vbc (V)   tuning
==========  ==========  =========  ========  ==========  ===========  ===========  ========  =========
tt          0 / 2.0     37.04 /    5.17 /    0.70 /      0.91 /       1.46 /       0.88      19.99 %
                        45.26      5.38      0.79        0.91         1.30
slow_hot    0 / 2.0     36.48 /    3.36 /    0.68 /      0.87 /       1.41 /       0.81      20.13 %
                        44.64      3.45      0.76        0.87         1.33
fast_cold   0 / 2.0     38.06 /    7.48 /    0.75 /      0.98 /       1.52 /       0.93      19.60 %
                        46.33      7.84      0.85        0.98         1.29
==========  ==========  =========  ========  ==========  ===========  ===========  ========  =========

At tt the hand DC point puts the tank at 0.647 V and the supply at 20.5 mA, against 0.631 V and 19.6 mA
from ngspice's operating point, and the hand zero sits at 37.04 GHz with a start-up ratio of 5.17, against
34.88 GHz and 6.07 from the zin bench. Its oxide peak of 1.46 V and least port power of -0.5 dBm compare
with 1.36 V and -2.2 dBm from the transient. ``make signoff-vco`` holds these six after each run: the tank
to 10 %, the supply to 15 %, the zero to 10 %, the start-up ratio to a factor of 2, the oxide to 15 % and
the power to a factor of 2 (3 dB), each tight enough to catch a factor of 2 in a voltage or a swapped sign.
The hand power reads about 2 dB high at every corner (-2.0 to 1.1 dBm against -4.3 to -0.7 dBm, the least
of each corner). The hand zero runs about 6 % high at both tune ends, so the hand model misses
about 12 % of the tank capacitance that ngspice sees. The clamped swings put the oxide at 1.29 to 1.52 V and
the core Vbc at 0.81 to 0.93 V, against 1.24 to 1.47 V and 0.69 to 0.87 V in the transient. L_B is 0.62 rad
and L_E 0.58 rad long at 38 GHz, so L_E sits just under the 0.6 to 0.9 rad that the plan gives.

The faults, at tt: halving the varactor moves the centre to 49.9 GHz with 20.2 % of tuning, so the
centre_frequency entry catches it and the tuning_range entry does not (design review R6). A tail at one
quarter leaves the start-up ratio at 1.85 at tt and 3.54 at fast_cold but takes it to 0.63 at slow_hot, so
in this design the start-up entry is predicted to catch it at slow_hot (R7 expected a miss). A 40 % shorter
L_B moves the centre to 50.5 GHz. No [[fault]] entry exists yet to confirm these.

Open items
----------

- The core saturates at the base peak. The peak forward Vbc of 0.69 to 0.87 V is far past the 0.3 V of
  second review case 3.
- H2 and H3 (stretch rows) are -5 to -14 dBc against -30 dBc; harmonic filtering is not designed yet.
- The hand sizing reads about 6 % high in frequency, and its emitter fundamental is an assumed 1.5 times the
  DC current.
- The noise and mc benches, the faults, the layout and the extraction follow the order of work in the plan.

Each stands in ``signoff/pending``.
