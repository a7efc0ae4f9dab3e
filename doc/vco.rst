Millimetre-wave VCO
===================

The VCO is a differential negative-resistance oscillator with capacitive degeneration, after the SiGe HBT VCO
of "Fully Integrated Millimeter-Wave VCO with 32% Tuning Range" (sections III and IV). ``designs/vco38.toml``
describes it, ``spirelay build designs/vco38.toml`` writes its schematic ``build/spice/vco.spice``, and the
same description writes the three benches that signoff runs on it. Every figure below is a schematic figure.
The layout, drawn from the same description, is in the layout notes (``doc/vco_layout.rst``); its extraction
is the next step.

Circuit
-------

Each half holds a core npn13G2 (Q1, Q2, 10 emitters) whose base line L_B returns to the bypassed Vb1 node,
a MIM C_BE from base to emitter, and the emitter as the tank node. The tank drives the varactor bank through
the series MIM C_S and returns through the short emitter line L_E to the tail node that both halves share.
The core collector is wired straight to the emitter of the common-base buffer (Q3, Q4). The buffer collector
takes its current from VCC through L_C1, is shunted to ground by a small MIM, and drives the two 50 ohm
ports of its side through L_C2 and L_C3, a coupling MIM and a port line (L_O1, L_O2). The port line is a
14 um TFMSL loop of 52 ohm, so the 50 ohm path that a receiver chip continues starts at the coupling MIM and
the run from the MIM to the pin is part of a line, not a lead.

Two diode-connected npn13G2 of four emitters each sit anti-parallel between the core bases. They carry no
current at start-up and hold the base swing at about one Vbe differential in steady oscillation, so the swing
stops before the core's base-collector junction would clamp it. The tail stays current-limited, so the
collector current, and with it the output power, is set by the tail and not by the swing.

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
VTUNE       tune voltage, 0 to 2.0 V. DC load: the Vvar divider's rppd  {vtune} or 0 and 2.0 V
            (1 um by 9.6 um) to Vvar; the pin sinks or sources some
            tenths of a mA over 0 to 2.0 V and draws current with VCC
            off. The tune ends are held at the pin, so drive it from a
            source that holds them at that load.
OUT1P/N     first output branch, AC-coupled                             50 ohm to ground
OUT2P/N     second output branch, AC-coupled                            50 ohm to ground
==========  ==========================================================  ===========================

Bias
~~~~

A PTAT reference sets every bias current. An npn13G2 pair of one and eight emitters, with an rppd in the
wide device's emitter, is held at equal currents by a PMOS mirror, so I = VT ln 8 / R_P, about 0.23 mA at tt.
A diode in series keeps the wide device's Vce under the hbt_vce limit, and an rppd leak from VCC into the
pair's bases keeps the loop from resting at zero current. PMOS copies of I feed three branches:

- the tail: a diode-connected NMOS unit whose gate drives 80 tail units (20 um by 0.13 um, four fingers
  each), about 8 mA a side at the operating point;
- Vb1: a diode-connected npn13G2 over an rppd, so Vb1 is a Vbe over a PTAT drop and the tank, one core Vbe
  below Vb1, sits at about 0.2 V (op bench: 0.226, 0.194 and 0.201 V at tt, slow_hot and fast_cold);
- Vb2: an rppd divider from VCC to a diode below VCC and on to ground, lifted by two PTAT sources, so Vb2
  sits a fraction of a Vbe under VCC and drops further at the cold corner, where the stack is shortest.

A PTAT tail raises the current where the HBTs are slowest (slow_hot) and lowers it where the stack is shortest
(fast_cold). The low tank gives the core about 0.4 V of reverse base-collector bias at the operating point.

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
op     operating point; then VCC off with the tune port at 2.0 V            vce_max_v, vox_off_v
heat   operating point at Vtune 0, the self-heating rise of every npn13G2   junction_rise_k
       (schematic only: its probes lie inside the kit's devices)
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

The mc bench runs one 2 ns transient at Vtune 0 for each mismatch sample, with the step and kick of tran, and
writes the four port waveforms. Vtune 0 is the lower frequency, where the window fits the record most tightly.
With the same seeds its ports also spread further apart than at 2.0 V (worst 1.03 against 0.81 dB in a scratch run
of 40 samples). A shorter record would leave the extracted netlist's low end, near 28 GHz, too few periods in the
second half.

``benches/vco_mc_post.py`` measures each sample with the tran script's window and spectrum. It prints the greatest
difference in port power over all four ports (imbalance_db), the frequency (f_mc_ghz), the least port power
(pout_mc_dbm) and each port's power. We hold all four ports rather than the P and N of each branch, because the
two branches feed separate loads. In practice the two ports of one side agree within 0.01 dB, so the figure is the
imbalance between the halves. A dead sample prints an imbalance of 200 dB and a power of -200 dBm.

``signoff sim signoff/vco_schematic.toml mc --schematic --samples 40`` (signoff 1.6c, kit mismatch libraries,
seeds 1 to 40, at 1c9573f) gave the following at tt:

- imbalance_db from 0.01 to 1.03 dB, mean 0.32 dB; sample 8 misses the 1 dB stretch row;
- frequency from 34.99 to 35.87 GHz;
- least port power from -4.18 to 0.06 dBm.

The run took 2 min 6 s on three cores.

The kit's HBT mismatch model varies each npn13G2's emitter area by 10 % (one sigma). In a scratch run of the same
seeds at Vtune 2.0 V one sample's least port power fell to -6.29 dBm, under the output_power row, which runs
without samples; mismatch is held by the stretch row alone.

The zin and tran scripts are product code with tests (``make test-benches``), and so is the mc script (equal
ports, ports just over and under 1 dB apart in both orders, a dead sample, missing or garbled files). The tests of
the first two hold a tone on an FFT bin and one half a bin off within 0.1 % and 0.1 dB, a window shorter than a period, harmonics of known level, unequal port powers
and harmonics in both orders, the pole's jump, a positive-R1 zero below a negative one, two common-mode
zeros in both orders, ratios just past 1.2 on each side, and missing, garbled or out-of-order files, which
must fail.

Schematic-level figures
-----------------------

``signoff run signoff/vco_schematic.toml`` on the schematic of ``designs/vco38.toml`` (signoff 1.6c, kit 0.3.0,
each bench at tt, slow_hot and fast_cold, zin and op at both tune ends) gave the figures below, at eaaf4af, the
first commit with the port lines. Without them (5a1d210) the port power read 0.08 to 0.09 dB higher and the
buffer's Vbc 1 to 5 mV lower; every other row read the same to the digits shown.

=====================================  ==============  ==============  ==============  ===============
row (figure)                           tt              slow_hot        fast_cold       limit
=====================================  ==============  ==============  ==============  ===============
startup_margin (Vtune 0 / 2.0 V)       4.31 / 4.83     3.41 / 3.66     5.15 / 5.94     at least 1.2
common_mode_margin (both ends)         0               0               0               at most 1
tuning_range                           15.54 %         16.14 %         14.39 %         at least 12 %
f_lo / f_hi (GHz)                      35.38 / 41.34   34.21 / 40.22   36.78 / 42.48
centre_frequency                       38.36 GHz                                       34 to 42 GHz
output_power (least of 8)              -4.01 dBm       -4.76 dBm       -3.93 dBm       at least -6 dBm
supply_current                         18.1 mA         18.5 mA         17.6 mA         at most 30 mA
hbt_vce                                1.19 V          1.18 V          1.26 V          at most 1.4 V
varactor_oxide                         1.25 V          1.14 V          1.34 V          at most 1.65 V
varactor_oxide_off (own)               1.49 V          1.50 V          1.49 V          at most 1.65 V
core_vbc (own, steady window)          0.260 V         0.148 V         0.250 V         at most 0.3 V
buffer_vbc (own, steady window)        0.242 V         0.170 V         0.274 V         at most 0.3 V
harmonic_2 (stretch)                   -6.5 dBc        -8.8 dBc        -5.0 dBc        at most -30 dBc
harmonic_3 (stretch)                   -17.3 dBc       -24.1 dBc       -13.4 dBc       at most -30 dBc
=====================================  ==============  ==============  ==============  ===============

Every binding row and every own row holds on the schematic at three corners, with at least 14.6 % of tuning
where the plan asks for 14 % before layout. The saturation rows hold with 40 mV (core, tt) and 26 mV
(buffer, fast_cold) to spare. The common mode finds no rising X1 + X2 zero with negative R1 at any
corner, so it can't start. Both harmonic rows miss.

The tran bench prints figures that no row holds. The start-up peak of the core Vbc (vbc_startup_v) is 0.40,
0.27 and 0.43 V, reached while the limiter is still catching the growing swing, and the drift between the
halves of the window is 0.14, 0.05 and 0.26 %. The self-heating rise at the operating point is 10.7, 12.2 and
9.6 K (heat bench, junction_rise_k; op printed it before the extraction), which puts slow_hot junctions near 137 C, past the 125 C to which the HBT
model is stated.

Peak Vce
~~~~~~~~

The core's instantaneous Vce peaks at 1.56, 1.58 and 1.58 V (vce_peak_v) and the buffer's at 1.38, 1.23 and
1.53 V (buffer_vce_peak_v), against a BVceo of 1.4 V minimum and 1.6 V typical and a BVcbo of 3.8 V minimum
in the SG13G2 process specification (section "Bipolar Parameters", npn13g2). BVceo holds with the base open,
where the avalanche current multiplied in the collector junction returns through the emitter as base current
and is amplified. Here neither base is open. The core base sees L_B to the bypassed Vb1 node, the limiter and
C_BE, a few ohms at the frequencies where the peak occurs, and the buffer base sits on the bypassed Vb2 node.
The avalanche current then leaves through the base, and the limit moves from BVceo towards BVcbo. The peak
also falls in the part of the cycle where the device carries little current. We hold no row on it, and
the plan's DC row (hbt_vce, 1.4 V) stays the stress limit.

Saturation
~~~~~~~~~~

The first sized schematic peaked at 0.69 to 0.87 V forward Vbc. Its excess loop gain (start-up ratio 3 to 9)
let the swing grow until the base-collector junction clamped it, and the core collector swung about 0.64 V in
antiphase to the base through L_M and the buffer's emitter. The base swing at the current limit is the
emitter current times the loop's transimpedance, X_LB X_CE' / R2, and does not depend on gm, so lowering the
loop gain alone does not shrink it until the VCO stops at the weakest corner. The repair therefore limits the
swing where it does no harm and gives the core DC room.

The attempts below were run on trial netlists edited from the generated schematic in a scratch folder (the
netlists were not kept), first with ideal Vb1, Vb2 and tail sources and then with the PTAT bias. Their Vbc is
the peak over the last 0.6 ns of a 2 ns run at both tune ends (a scratch measurement, not the bench's
window), at the corner that binds.

==========================================================  =========  ==========  ===========  ==========
attempt                                                     corner     core Vbc    buffer Vbc   least Pout
==========================================================  =========  ==========  ===========  ==========
L_M as a plain wire                                         fast_cold  0.95 V      0.62 V       -4.7 dBm
emitter degeneration of 3, 6 and 10 ohm                     fast_cold  0.86, 0.86  0.54, 0.52   slow_hot
                                                                       and 0.83 V  and 0.49 V   dead at
                                                                                                10 ohm
base limiter of 1 and 4 emitters, L_M kept                  fast_cold  0.82 and    0.53 and     -6.3 and
                                                                       0.77 V      0.54 V       -9.4 dBm
limiter of 2, L_M as a wire                                 fast_cold  0.56 V      0.46 V       -10.0 dBm
limiter of 1, ideal bias for a 0.2 to 0.4 V tank            fast_cold  0.32 V      0.52 V       -7.4 dBm
lower-impedance tank, buffer collector shunt, 15 mA         fast_cold  0.26 V      0.28 V       -5.9 dBm
(ideal bias, best of a 108-point output network grid)
same with the PTAT bias and 80 tail units                   fast_cold  0.250 V     0.269 V      -4.7 dBm
(this design, signoff run above)
==========================================================  =========  ==========  ===========  ==========

The least port power is over the three corners and both tune ends, and in every row but the first it falls
at slow_hot and Vtune 2.0 V.

The L_M wire cut the core collector swing from 0.78 to 0.24 V at tt, but the base then swung further. The
degeneration left the clamped swing nearly unchanged and stopped slow_hot at 10 ohm. The limiter caught the
swing at about one Vbe differential, but with L_M kept the collector still swung against the base. With the
limiter, the wire and a low tank the core came within reach, and the buffer took over as the binding device,
because its collector sits at VCC and its base close to it. The buffer collector's peak carried as much
harmonic as fundamental (0.50 V peak against 0.37 V fundamental at fast_cold), and an 8 um MIM to ground cut
it. The lower-impedance tank raised the collector current that the limited swing carries, and the PTAT tail
put the current where the output power is weakest. Vb2 was then set by the divider and the PTAT sources so
that the two saturation rows share the stack at fast_cold. The PTAT mirror then moved to thick-oxide PMOS,
whose drains sit up to 2.1 V under VCC, and the divider was rebalanced on that run.

Matching line
~~~~~~~~~~~~~

The specification places a matching line L_M between the core collector and the buffer emitter. On the present
design it stays a wire. ``python3 benches/vco_matching_line.py --width W --outer S`` draws it as an inductor2
loop on both halves of the schematic and runs tran, zin and op at three corners through ``signoff sim``. The
runs below were made on the schematic of 24a1e25, which the later commits of this work leave unchanged. Each
cell gives the core Vbc, the buffer Vbc and the least port power, at fast_cold, which binds every attempt.

==============================================  ===============  =========  =========  ==========  ===========
loop (strip, outer side, leads)                 line with leads  L          core Vbc   buffer Vbc  least Pout
==============================================  ===============  =========  =========  ==========  ===========
none (the wire)                                                             0.250 V    0.274 V     -3.93 dBm
5 um, 25 um, 20 um                              115 um           39.8 pH    0.603 V    0.371 V     -3.06 dBm
20 um, 85 um, 20 um                             295 um           73.9 pH    0.701 V    0.378 V     -2.29 dBm
5 um, 60 um, 20 um                              255 um           104.8 pH   0.767 V    0.323 V     -2.10 dBm
2 um, 14 um, 20 um (the least the cell allows)  83 um            30.7 pH    0.513 V    0.344 V     -3.41 dBm
2 um, 14 um, 5 um (a bound, shorter leads)      53 um            21.5 pH    0.398 V    0.322 V     -3.59 dBm
==============================================  ===============  =========  =========  ==========  ===========

L is the closed form of ``spirelay size`` with the loop's own mutual inductance. Every other binding and own
row holds in every attempt, and every loop raises the port power, because the line passes more of the core's
current into the buffer. The common-base buffer's emitter gives the core collector about 1/gm, some 3 ohm at
8 mA a side, and L_M adds its reactance in series: 7.3 ohm at 38 GHz and 14.8 ohm at 76 GHz for the least loop.
The core's collector current is a pulse, and its second harmonic, common-mode on the two collectors, now has
to pass through the line. At fast_cold and Vtune 0 the 25 um loop took the collector's second harmonic from
0.092 to 0.235 V while the limiter held the base near 0.46 V, and the forward Vbc peak followed the collector
(a scratch ngspice run of the tran deck on the schematic before the port lines, its netlist not kept).

An inductor in the same place, run by ``python3 benches/vco_lead_sensitivity.py --tran collector=10p`` and
``=20p``, holds both saturation rows at 10 pH (core 0.259 V and buffer 0.297 V at fast_cold) and misses both at
20 pH (0.353 V and 0.322 V), which is less than the least loop that can be drawn. Vb2 only moves the stack's
room between the core and the buffer, and with the least loop their excesses over 0.3 V add up to 0.26 V at
fast_cold. So L_M stays a wire, and ``vco:topology:matching_line`` in ``signoff/pending`` holds these figures.
The layout's lead limit on that path (c1) is 10 pH for the same reason.

Faults
~~~~~~

Each patch in ``tests/faults`` changes ``designs/vco38.toml`` only. signoff applies it to a copy of the
project, rebuilds the copy with ``make build`` and simulates the entry's row alone on the new schematic. The
figures below are the schematic item of each row at its deciding corner, from one ``signoff run
signoff/vco_schematic.toml`` (signoff 1.6c, kit 0.3.0, then named ``signoff/vco.toml``) on the current description.

==========================  ========================  ================  ====================  ==========
fault                       entry                     row               with fault            result
==========================  ========================  ================  ====================  ==========
varactor 256 to 128         varactor_halved           centre_frequency  44.89 GHz, tt         caught
varactor 256 to 128         varactor_halved_tuning    tuning_range      17.23 %, slow_hot     missed
tail copies 80 to 20        tail_quarter              startup_margin    1.18, slow_hot, 0 V   caught
tail copies 80 to 20        tail_quarter_power        output_power      -25.3 dBm, slow_hot   caught
tail copies 80 to 20        tail_quarter_centre       centre_frequency  37.50 GHz, tt         missed
L_B loop 100 to 85 um       base_line_short           centre_frequency  41.56 GHz, tt         missed
==========================  ========================  ================  ====================  ==========

Without a fault the rows read 38.36 GHz, 14.39 % at fast_cold, a start-up ratio of 3.41 at slow_hot and
-4.76 dBm. The run of eaaf4af gave the same fault figures, but -25.3 dBm for tail_quarter_power. Halving the varactor raises the tuning, as design review R6 expects, so only the centre entry
catches it. The quarter tail leaves the tank and with it the frequency in place, and the start-up and power
entries catch it. L_B can't be drawn 40 % shorter, because at 20 um strip and the 5 um loop gap the side must
be at least 85 um to leave room for the leads. The patch therefore draws that loop, 295.0 um of line against
355.0 um (83 %, where 60 % would be 213.0 um on a 64.5 um side), and the centre moves up by 3.2 GHz but stays
inside the limit. The three misses stand in ``signoff/pending``, and the hand sizing's predictions follow in
the section "Hand sizing".

Post-layout figures
-------------------

``make pex`` writes the extracted netlist ``build/pex/vco.spice``: the schematic's devices (the layout's, by
signoff's LVS, with every varactor finger checked on the kit's unsimplified LVS netlist), each line's counted lead
from the lead table, and klayout-pex's wiring capacitance on the schematic's nets, 1678 fF in 198 capacitors.
signoff's pex item accepts it (1678 fF against half of Magic's 2109 fF), and ``signoff run signoff/vco.toml``
simulates every row on it. The first runs, at d667519 and (hbt_vce, varactor_oxide_off, mc) at 868b923, before any
retune:

=====================================  ==============================  ==============================  ===============
row                                    schematic (tt / slow / fast)    extracted (tt / slow / fast)    limit
=====================================  ==============================  ==============================  ===============
startup_margin (least of both ends)    4.31 / 3.41 / 5.15              2.35 / 1.99 / 2.61              at least 1.2
tuning_range                           15.53 / 16.14 / 14.39 %         10.69 / 10.89 / 10.04 %         at least 12 %
centre_frequency                       38.36 GHz                       29.66 GHz                       34 to 42 GHz
output_power (least of 8)              -4.01 / -4.76 / -3.93 dBm       -7.89 / -8.44 / -8.01 dBm       at least -6 dBm
supply_current                         18.2 / 18.5 / 17.6 mA           18.3 / 18.6 / 17.9 mA           at most 30 mA
varactor_oxide                         1.25 / 1.14 / 1.34 V            1.23 / 1.13 / 1.31 V            at most 1.65 V
core_vbc (own)                         0.260 / 0.148 / 0.250 V         0.258 / 0.148 / 0.249 V         at most 0.3 V
buffer_vbc (own)                       0.242 / 0.170 / 0.274 V         0.119 / 0.078 / 0.130 V         at most 0.3 V
common_mode_margin                     0                               0                               at most 1
hbt_vce                                1.19 / 1.18 / 1.26 V            1.19 / 1.18 / 1.26 V            at most 1.4 V
varactor_oxide_off (own)               1.49 / 1.50 / 1.49 V            1.49 / 1.50 / 1.49 V            at most 1.65 V
amplitude_imbalance (stretch, 40       0.01 to 1.03 dB, mean 0.32      0.50 to 1.71 dB, mean 0.85      at most 1 dB
samples at tt, Vtune 0)
=====================================  ==============================  ==============================  ===============

The centre falls 22.7 %, the tuning range to 10.0 to 10.9 % and the port power by about 3.7 dB, so centre,
tuning and power miss at every corner they are held at. The counted leads alone take the centre to 35.4 GHz
(the forecast in the layout notes); the rest is wiring capacitance on the tank's nets. The extraction puts 73 fF
on each gate node (37 fF to GND, 23 fF to VTUNE), 64 fF on each base and 61 fF on each tank node. At the gate node
it is fixed capacitance beside the varactor's 270 to 510 fF, so the tuning range shrinks as well; whether L_B and
the varactor alone can bring both back is the retune study that the extraction issue holds. The op bench first gave no
value on the extracted netlist, because signoff renames the probe of each HBT's thermal node (``xdut.xq1p.t``) to
a flat name that a netlist of kit subcircuits does not have, which voided the run. Those probes now sit in the
heat bench, which the schematic configuration alone runs (own row junction_rise, at most 25 K: 10.7 K at tt and
12.2 K at slow_hot), and op measures hbt_vce and varactor_oxide_off post-layout too.

Over the 40 mismatch samples the extracted netlist runs from 27.78 to 28.50 GHz at Vtune 0 with the least port
power from -8.47 to -3.82 dBm, and its imbalance never falls under 0.50 dB: L_C2 and L_C3 carry unequal counted
leads (226 and 311 um), so the two branches differ before any mismatch, where the schematic's are alike. The
retune and the other post-layout work (the settling runs, the faults on the extracted netlist) are the extraction
issue's and stand in ``vco:spec:*``.

Retune study
~~~~~~~~~~~~

The work item asks for a retune by L_B and the varactor alone when the centre moves off 38 GHz by more than
2 %. Six candidates were run on their own extractions (``make build pex``, then ``signoff sim signoff/vco.toml
tran`` at three corners, on the description of d688102 with ``base`` and ``fingers`` edited in a scratch work
tree); none is in the description.

======  ===================  =======  =============  =========================  ============================
        L_B strip / side     fingers  centre at tt   tuning tt / slow / fast    least port power tt / slow /
                                                                                fast
======  ===================  =======  =============  =========================  ============================
first   20 / 100 um          256      29.66 GHz      10.69 / 10.90 / 10.04 %    -7.89 / -8.44 / -8.01 dBm
1       20 / 85 um           256      31.68 GHz      9.66 / 10.03 / 8.97 %      -7.63 / -8.00 / -7.79 dBm
2       20 / 85 um           128      35.04 GHz      11.05 / 10.05 / 11.55 %    -10.23 / -11.55 / -9.93 dBm
3       10 / 45 um           128      38.24 GHz      10.37 / 10.07 / 10.07 %    -9.24 / -10.07 / -9.39 dBm
4       10 / 45 um           192      36.13 GHz      9.75 / 9.98 / 9.17 %       -8.10 / -8.53 / -8.30 dBm
5       14 / 61 um           128      36.65 GHz      10.66 / 10.17 / 10.50 %    -9.67 / -10.66 / -9.78 dBm
6       20 / 85 um           96       36.55 GHz      10.56 / 8.64 / 10.72 %     -11.07 / -14.49 / -9.12 dBm
======  ===================  =======  =============  =========================  ============================

No candidate reaches 12 % at every corner. In scratch sweeps at tt the tuning peaks near 128 to 192 fingers at
about 11.3 %, and a shorter L_B raises the centre but lowers the tuning; L_B's 116.6 um of counted lead stays
whatever its side. Fewer fingers cost port power (2.1 to 3.6 dB from 256 to 128). Candidate 6 misses core_vbc at
fast_cold (0.379 V). Candidates 3 to 5 are not valid layouts: at a loop side of 75 um and under the layout code
writes lead rows with NaN inductance on L_C2's lane, and both own layout checks refuse the lead table (design
review L7). With the wiring capacitance taken out of the netlist net by net (scratch runs, netlists not kept),
the gate nodes' 144 fF give back 2.1 points at tt and the tank nodes' 114 fF 1.5 points, but even with the gate
wiring gone and C_S at 60 um slow_hot reaches only 11.85 %, and its port power collapses. So the tuning row
needs less wiring on the gate and tank nodes and a larger C_S, a change to the bank's floorplan and the plate, not
to the two numbers of the description. The description keeps L_B at 100 um and 256 fingers until then.

Hand sizing
-----------

``spirelay size designs/vco38.toml`` sizes the VCO from its description and ``models/devices.toml``, the
device table that ``make devices`` measures with the decks in ``benches/devices`` at the three corners:
npn13G2 per emitter against current (Vbe, the VBIC device's own gm and cbe, re and rb, Cmu, the self-heating
rise), the varactor finger's C and Q against gate voltage with S/D at each tune end, the MIM's area and
perimeter capacitance, the rppd's sheet and contact resistance and the NMOS's Vgs against current density.

- DC: the PTAT current from I_P R_P = VT ln(N (I_P + I_startup) / I_P), the tail as tail_copies of it times
  the table's ratio of a copy at Vds = 0.2 V to the diode (0.69 to 0.75, because the tail units sit at the
  tank voltage and the reference at its Vgs), Vb1 as
  Vbe(I_P) + I_P R_T, the tank, Vb2 by bisection on the current balance at node m, the core collector, every
  Vce and the supply current. The table holds no PMOS, so the PMOS mirror is taken as exact.
- Small signal: a nodal solution of the half circuit at each frequency, with the core as its VBIC device
  inside rb and re, C_BE across the terminals, Cmu to the collector, which sees the buffer's 1/gm + re
  directly, the limiter's zero-bias capacitance at the base (both diodes' base-emitter depletion twice
  against the differential ground, and the anode's collector to substrate), the varactor branch and L_E at the emitter, and L_B at the base, the lines as lossy lines with
  the model's R', L' and C'. It takes Z1 as the zin bench does and the lowest rising X1 + X2 zero with
  negative R1. The common mode loads the far ends of L_B and L_E with twice the loss rppd and bypass.
- Large signal: the emitter fundamental, taken as 1.5 times the side's DC current, drives the passive half
  circuit, so the loop current through C_BE and L_B is counted. Where that would lift the base past the
  limiter, the base stops at half the Vbe of one limiter diode (limiter_emitters) carrying that fundamental,
  and every swing scales down. The row says whether the limiter or the current set the swing.
- Vbc peaks: the core's is the base amplitude plus the collector swing less the collector's DC height over
  Vb1, and the buffer's is its collector swing less VCC - Vb2.
- Output: the same fundamental into the buffer's emitter, and through the common-base buffer into L_C1, the
  collector shunt MIM and the two port branches, which gives the core and buffer collector swings, the
  buffer's headroom and the port power of the weaker branch.
- The planted faults of the plan: varactor fingers halved (128), tail at one quarter (tail_copies 20), and
  L_B at the shortest loop that the description accepts at or above 60 % of today's 355 um of line. 60 %
  would be a 64.5 um loop, which 20 um leads and the 5 um gap refuse, so the sizing takes the 85 um loop
  (295 um, 83 %) that the fault patch draws.

It gave, for the current description (``spirelay size designs/vco38.toml``):

==========  ==========  =========  ========  ==========  ===========  ===========  ============  =========
corner      Vtune (V)   zero GHz   start-up  base (V)    vox (V)      core Vbc     buffer Vbc    tuning
==========  ==========  =========  ========  ==========  ===========  ===========  ============  =========
tt          0 / 2.0     35.23 /    3.51 /    0.29 /      1.03 /       -0.04 /      0.00 /        13.89 %
                        40.49      3.62      0.45        0.90         0.13         -0.02
slow_hot    0 / 2.0     33.88 /    2.96 /    0.38 /      1.04 /       0.04 /       0.16 /        13.94 %
                        38.95      2.94      0.45        0.95         0.10         0.14
fast_cold   0 / 2.0     36.98 /    4.19 /    0.22 /      1.04 /       -0.13 /      -0.11 /       13.79 %
                        42.46      4.39      0.32        0.76         -0.03        -0.12
==========  ==========  =========  ========  ==========  ===========  ===========  ============  =========

The run that we compare with is the ``signoff run signoff/vco_schematic.toml`` of the figures above. At tt the hand DC
point puts the tank at 0.218 V and the supply at 13.2 mA, against 0.216 V and 15.0 mA from the op bench, and
the hand zero at 35.23 GHz with a start-up ratio of 3.51, against 35.77 GHz and 4.31 from the zin bench. The
hand PTAT current (0.192 mA) reads about 13 % under ngspice's, because the table holds no PMOS and the
sizing takes the mirror as exact, while the thick-oxide pair runs at about 1.7 and 1.2 V. The hand swing
follows that current: only slow_hot at Vtune = 2.0 V reaches the limiter, the oxide peak of 0.76 to 1.04 V
reads low against 1.14 to 1.34 V, the core Vbc of 0.10 to 0.13 V against 0.15 to 0.26 V, and the buffer Vbc,
which misses the harmonics of the collector peak as well, far lower. The hand tuning of 13.8 to 13.9 % is
under the 14.4 to 16.1 % of the transient, because its zero runs 1 to 4 % low at Vtune = 2.0 V. The zero needed
the limiter's capacitance, about 70 fF a base, without which it read 10 % high.

``make signoff-vco`` holds six figures at tt, Vtune = 0 after each run: the tank to 10 %, the supply to 15 %,
the zero to 10 %, the start-up ratio to a factor of 2, the oxide to 15 % and the power to a factor of 2
(3 dB), each tight enough to catch a factor of 2 in a voltage or a swapped sign. On the run above five pass
(tank +1.2 %, supply -11.8 %, zero -1.5 %, start-up 0.81 times, power 0.8 times) and the oxide misses at
-17.7 %. That miss is listed in ``tests/misses`` (``hand vox_max_v``) with its reason, the PMOS mirror, and does
not fail the run. The core and buffer Vbc are printed beside the transient's and held to nothing.

The faults, at tt: halving the varactor moves the centre to 43.2 GHz with 14.5 % of tuning. A tail at one
quarter leaves the least start-up ratio at 0.85 at slow_hot; at tt and fast_cold its core current per emitter
falls under the device table, and the sizing says so instead of guessing. L_B at 85 um moves the centre to 40.95 GHz with 13.2 % of tuning, inside the 42 GHz limit, as the signoff entry found.

Open items
----------

- Post-layout, the centre, the tuning range and the port power miss before any retune (Post-layout figures).
- H2 and H3 (stretch rows) are -5.0 to -24.1 dBc on the schematic and -0.7 to -21.1 dBc post-layout against
  -30 dBc; no harmonic filter is designed beyond the buffer collector shunt.
- Both saturation rows hold on the schematic with 26 to 40 mV to spare and post-layout with more; a scratch run
  of the schematic at the corner crossings found them failing at low supply (``crossings:vco``).
- On the extracted netlist, hbt_vce fails at slow transistors, 125 C and 2.625 V (both core HBTs, both tune
  ends), and output power and tuning range fall further below their limits at slow and cold with 2.375 V than
  at the three corners (``crossings:vco``).
- L_M stays a wire (Matching line).
- The noise bench and the Verilog-A views follow the order of work in the plan.

Each stands in ``signoff/pending``.
