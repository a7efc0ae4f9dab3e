Design review
=============

The table keeps every fault found in the VCO plan and in the work built from it: the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Rows R1 to R16 come from the
first review of the plan, which was done by reading and hand calculation, with R8 measured on the kit's LVS
deck. Rows S1 to S6 come from a second review of the plan, also by reading. Rows F1 onwards come from the
review of the changes made while building the line primitive, and rows T1 to T4 from a review of the landed
line primitive. Later sections hold the reviews of the saturation repair (U), the topology change (V), the
VCO layout (W) and the repair of the leads and the matching line (L and X). A row whose part is not built yet
says so and names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A DC-coupled varactor at Vtune = 2.0 V with the tank at 0.6 V carries 1.4 V plus a 0.4 to 0.55 V swing, 1.8 to 1.95 V against the 1.65 V oxide limit. Raising the tank instead forward-biases the core Vbc at fast_cold.
     - Gate AC-coupled through cap_cmim (at least four times the largest varactor capacitance) and biased near 1.0 V through rppd; the sizing counts the swing.
     - The varactor_array primitive draws the gate through C_S and the gate-bias rppd, LVS-matched in ``signoff run signoff/primitives.toml`` (varactor_128x8 is the VCO's bank); spec:varactor_oxide on the schematic at three corners and both tune ends (``signoff run signoff/vco_schematic.toml``, figures in the VCO notes). ``spirelay size designs/vco38.toml`` prints the oxide peak from the clamped swing at every corner and both tune ends (1.29 to 1.52 V, against 1.24 to 1.47 V in the transient).
   * - R2
     - high
     - A DC-coupled varactor at a cold corner moves its C-V step to Vtune = -0.05 V or below, and the ratio over 0 to 2 V falls to about 1.3 (about 7 % tuning).
     - The biased gate of R1 puts the step inside the tune range at every corner.
     - spec:tuning_range on the schematic at fast_cold (``signoff run signoff/vco_schematic.toml``). The crossing runs are not done (``crossings:vco``).
   * - R3
     - high
     - With a ratio of 1.6, 12 fF fixed at the base and 8 fF at the emitter and no base-emitter capacitor, the best tuning over every varactor size is 8.1 to 11.5 %.
     - Linear C_BE, every fixed capacitance in the sizing, at least 14 % at schematic level at every corner before layout.
     - Schematic tuning at three corners in ``signoff run signoff/vco_schematic.toml``, at least 14 % at each (figures in the VCO notes). spec:tuning_range after extraction is not built yet (``vco:spec:*``).
   * - R4
     - high
     - An L_E stub longer than about 1.1 rad changes its susceptance faster than the varactor and removes tuning; with one tail mirror per side L_E ends in a current source.
     - L_E of 0.6 to 0.9 rad, both L_E ending at one bypassed tail node.
     - L_E is 415 um of 5 um strip, about 0.60 rad at 38 GHz by the closed form, at the short end of the range; both L_E end at one bypassed tail node (``designs/vco38.toml``). ``spirelay size`` prints it (0.58 rad, just under the range).
   * - R5
     - high
     - A start-up margin of 40 to 80 means hard limiting; the buffer collector swing of 0.9 V or more meets a Vce of 0.91 V at slow_hot.
     - Large-signal point in the sizing; tail current from the swing limits.
     - spec:hbt_vce and spec:output_power on the schematic (``signoff run signoff/vco_schematic.toml``); output power held at every corner since the topology change; its layout item waits for the extraction (``vco:spec:*``). ``spirelay size`` prints the large-signal point with the base-collector clamp at every corner; its emitter fundamental is an assumed 1.5 times the DC current.
   * - R6
     - high
     - Halving the varactor fingers raises the tuning to 16 to 18 %, so the fault entry on spec:tuning_range is not caught.
     - Keep the entry and list its miss; add an entry on spec:centre_frequency. The design is not weakened.
     - [[fault]] ``varactor_halved`` catches the fault on spec:centre_frequency and ``varactor_halved_tuning`` misses on spec:tuning_range (tuning rises to 17 to 19 %), listed as ``vco-schematic:faults:varactor_halved_tuning`` (``signoff run signoff/vco_schematic.toml``). ``spirelay size`` predicts 43.2 GHz and 14.5 % at tt.
   * - R7
     - high
     - A tail at one quarter leaves the start-up ratio at 10 to 50, so its entry on spec:startup_margin is not caught.
     - Keep the entry and list its miss; add entries on spec:output_power and spec:centre_frequency.
     - [[fault]] ``tail_quarter`` (start-up 1.18 at slow_hot) and ``tail_quarter_power`` (-25.2 dBm) catch the fault, and ``tail_quarter_centre`` misses (37.50 GHz), listed as ``vco-schematic:faults:tail_quarter_centre`` (``signoff run signoff/vco_schematic.toml``). ``spirelay size`` predicts a start-up ratio of 0.85 at slow_hot.
   * - R8
     - high
     - The kit deck reads d as the pin-side width less 2w and ignores the depth: 60 x 100 and 60 x 200 um loops both read d = 40 um, so LVS and the model see equal lines whose lengths differ by about 40 %.
     - Square one-turn loops only, pins flush on one marker edge, leads outside; validation refuses other shapes; own check of the drawn length against the model within 1 %.
     - Rust test ``rectangle_is_refused``; own check ``length`` item and its tests ``test_rectangular_loop_fails_length`` and ``test_rectangular_loop_with_model_perimeter_fails``; LVS of the five loops in ``signoff run signoff/primitives.toml``.
   * - R9
     - high
     - Frequency and power from the peak bin of a 1 ns FFT move the tuning figure by up to 2.6 points and read a tone half a bin off 3.9 dB low.
     - Frequency from interpolated zero crossings over 20 to 40 periods; power from a Hann window over whole periods.
     - ``benches/vco_tran_post.py`` and ``tests/test_vco_tran_post.py`` (a tone on a bin and half a bin off within 0.1 % and 0.1 dB, a window shorter than a period fails).
   * - R10
     - high
     - L_B is about 1 rad at f_osc with its quarter-wave pole below 2 f_osc, the hardest case for the ladder.
     - Complex error metric; L_B itself is the self-resonance case; the zin zero finder takes the rising crossing, never the pole. Simulation showed the review's hand figure low: plain sections give 3.74 % on 655 um of 5 um strip, against 2.2 % for 0.6 mm in the review. Each section now holds the line's phase at 2 f_osc, which gives 0.80 %, with 3.16 % for five sections, and validation refuses any line on which the model misses 3 %.
     - ``make bench`` (ladder_error_pct against the locked 3 %) and ``spirelay ladder`` (chain matrices agree with ngspice within 0.1 points). Since T1 the sections match at the quarter-wave pole, 0.62 % with ten sections and 2.45 % with five, so the expectation ladder5_error_pct above 3 % is a listed miss in ``tests/misses``. The zin zero finder is not built yet (``vco:*``).
   * - R11
     - high
     - Nothing favours the differential mode: a shared 2 pF bypass adds 4.2 ohm in the common mode.
     - Common-mode loss where the differential current is zero; common-mode drive in zin; tran reports the phase between OUT1+ and OUT1-.
     - spec:common_mode_margin from the zin bench's common-mode drive, and phase_deg from the tran bench's kick on one tank (``signoff run signoff/vco_schematic.toml``).
   * - R12
     - medium
     - About 70 transients of 10 to 60 s each take 40 to 75 minutes on 2 cores, and a slow bias settling makes each transient minutes long.
     - Preset bias, short fixed stop, primitives at range ends plus one point, one extracted transient timed before layout.
     - ``doc/ci_time.rst``, with the VCO's schematic runs; the tran bench starts from its own operating point at a fixed 0.5 ps step and a 2 ns stop. No extracted transient exists yet.
   * - R13
     - medium
     - The running frequency sits about 5.5 % above the small-signal zero, past the 5 % acceptance.
     - C_BE reduces the shift; an early transient measures it; a miss stays listed.
     - ``checks/vco_zero.py`` after ``signoff run signoff/vco_schematic.toml`` in ``make signoff-vco``: the transient lies 0.9 % and 1.5 % below the zero at tt, at the two tune ends, on the schematic; tests ``test_vco_zero``.
   * - R14
     - medium
     - A copy that does not oscillate leaves the frequency empty, and a void run is no catch.
     - Benches print failing figures for a dead oscillator.
     - ``benches/vco_tran_post.py`` prints -200 dBm and 0 % for a dead tune end; test ``test_vco_tran_post`` dead-oscillator case.
   * - R15
     - medium
     - Self-heating of 20 to 25 K at slow_hot puts the junctions near 150 °C, past the 125 °C of the HBT model.
     - None in the design; the op bench reports the largest rise and the datasheet states it.
     - The op bench prints junction_rise_k, the largest self-heating rise of any npn13G2 (13.3 K at tt, 10.7 K at slow_hot at the operating point). The datasheet is not built yet (``vco-reuse:views``).
   * - R16
     - low
     - The own check that stands in for the straight line's LVS could read as a judge of what signoff checks.
     - None: the straight line's LVS item is a 'tool:' row and the smallest own check stands in.
     - ``primitives:lvs:tfmsl_w5_l100`` in ``signoff/pending``; own check ``straight`` item and its tests.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - The TopMetal2 leads outside the IND markers get only R and C from extraction, so their inductance is lost and the VCO runs low. On tfmsl_w5_a160, shorted, the 40 um of leads raise X at 38 GHz from 83.5 to 89.4 ohm (``ngspice -b tests/cases/lead_inductance.sp``, lead=0 against lead=40u on the line model), a shift of about 3.5 % in the oscillation frequency.
     - The extracted netlist folds the drawn lead length into the line model (``lead=``), so leads carry L, R and C as part of the ladder, and the schematic carries the same value (F2). The VCO's own routing leads are not built yet.
     - Own check ``leads`` item (drawn against ``lead=`` within 1 %) and its tests. For the VCO: the lead table ``layout/vco_leads.csv`` and ``make check-vco-leads`` with the tests of ``tests/test_vco_leads_check.py`` (a strap drawn 1 % past its recorded length fails, one within passes, a missing net fails); the extracted netlist that reads the table is the extraction issue's (``vco:pex``).
   * - S2
     - high
     - With Vvar preset to 1.0 V and a 10 ns gate-bias time constant, a 2 ns transient reads vox_max_v as 1.49 V while the settled divider gives 1.69 V.
     - Start every transient from its own operating point with no forced node; one long run per corner must agree with the short one.
     - Every transient starts from the circuit's own operating point with no forced node. The long run per corner is not built yet (extraction issue, ``vco:spec:*``).
   * - S3
     - high
     - The tank swing formula leaves out the resonant loop current through C_BE and L_B (four times the transistor current in the example), so the core Vbc heads for 1.2 V forward unseen.
     - Size from abs(R1) = R2 with the loop current; tran prints the peak core Vbc, held to 0.3 V forward.
     - Own row core_vbc (tran.vbc_max_v at most 0.3 V) in ``signoff/vco.common.toml``; it holds on the schematic since the saturation repair (figures in the VCO notes). ``spirelay size`` counts the loop current through C_BE and L_B by driving the whole passive half circuit with the emitter current (test ``base_collector_clamp_scales_every_swing``).
   * - S4
     - high
     - With VCC off and Vtune held at 2.0 V, the VCC divider pulls the varactor gate to 0 V and the thin oxide carries 2.0 V.
     - A clamp or second bias path that holds the gate within 1.65 V of Vtune, or a binding supply-sequence rule; the oxide bench gains the VCC-off case.
     - Vvar follows the tune port (Vvar = 0.4 VCC + 0.25 VTUNE), so the gate sits at 0.5 V with VCC off; own row varactor_oxide_off (op.vox_off_v at most 1.65 V) holds at 1.49 to 1.50 V at three corners (``signoff run signoff/vco_schematic.toml``).
   * - S5
     - medium
     - The first rising zero of X1 + X2 can sit where R1 is positive (22.5 GHz in the example), which fails the common-mode row falsely and could pass start-up falsely.
     - Count only rising zeros with R1 below zero, report the greatest common-mode ratio, and define the value when none exists.
     - ``benches/vco_zin_post.py`` and ``tests/test_vco_zin_post.py`` (a positive-R1 zero below a negative one, two common-mode zeros in both orders, no zero at all).
   * - S6
     - medium
     - Phase noise at the tune ends misses the Kvco peak near Vtune = 0.6 V, where the gate-bias resistors alone give about -86 dBc/Hz at 1 MHz.
     - Report the worst phase noise over the tune range, including the greatest Kvco point at each corner.
     - Not built yet: the noise bench (the phase-noise issue; phase_noise is a stretch row, listed in ``vco-schematic:spec:*``).

Review of the line primitive
----------------------------

These rows come from one review of the changes made while building the line, given only the requirements
and the plan. It worked by reading, hand calculation and a small two-dimensional field calculation of its
own; each row says which.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - Folding a lead into the line model is right only for a lead of the same width, unbranched, over the same plane. A 100 um base lead 20 um wide moves the X1 + X2 zero by 4 %, and without a plane L' rises by about 66 %. An extractor that also gives the leads their capacitance counts it twice (calculation).
     - The cells draw only same-width leads over the plane, and the plane item of the own check now covers the leads. For the VCO, leads of other widths, branches and via stacks become line elements of their own, and the extractor leaves out the metal that the model holds.
     - Own check ``plane`` and ``leads`` items. For the VCO: ``make check-vco-layout`` (plane under each line and its own leads) and ``make check-vco-leads`` (every piece of RF metal recorded, uncounted inductance under its limit), with their tests.
   * - F2
     - high
     - The schematic had no ``lead=``, so the 40 um of leads put the extracted zero 4 % below the schematic's, which a comparison within one netlist can't see (calculation).
     - The schematic carries ``lead=`` and ``freq=`` as the extracted netlist does; the deck and signoff compare only w, s, d and nr_r, and LVS still matches the nine loops. The zin bench's lone L_B instance must carry the same ``lead=`` (not built yet).
     - Rust tests ``extracted_netlist_measures_both_leads_on_the_drawing`` and ``schematic_carries_the_leads``; LVS in ``signoff run signoff/primitives.toml``.
   * - F3
     - medium
     - L' was about 3 % high: Wheeler's widening in its simple form gave 0.465 pH/um on a 5 um strip, where Hammerstad and Jensen's full thickness form and the review's field calculation give 0.451 (inferred, then confirmed by calculation).
     - Hammerstad and Jensen's thickness form, with separate widenings for the air-filled and the dielectric line; L' = 0.4512 pH/um at 5 um.
     - Rust test ``line_values_match_hand_calculation``, within 0.2 % of the hand values.
   * - F4
     - medium
     - The 3 % row was shown on one length only. At 814 um of 5 um strip and on 10 um strips near X = 170 ohm the model misses it, and lower loss makes it worse (calculation).
     - Validation refuses any line on which the 10-section model misses 3 % by chain matrices and asks for loops in series; the sweep reaches A = 200 um and widths of 2 to 20 um; the bench runs on every cell.
     - ``make bench`` on all ten cells (largest 0.62 % since T1); Rust test ``line_too_long_for_one_model_is_refused``.
   * - F5
     - low
     - Matching each section at 2 f_osc lowers the inductance by 0.5 % in the band the VCO uses and moves the X1 + X2 zero by +0.17 %; a fixed 76 GHz match is wrong for another centre frequency (calculation).
     - The match follows each instance's ``freq`` and, since T1, lies at the shorted line's quarter-wave pole where that is below 2 f_osc, which costs about 0.4 % of inductance in the band. It is shown in the error plot; the hand sizing must take the model's values (not built yet).
     - ``doc/tfmsl_ladder_error.svg``; the sizing against zin comparison of the VCO (not built yet).
   * - F6
     - medium
     - A 20 um plane margin raises L' by 1.3 % on one side and 4.6 % on both, and sends 8 to 16 % of the flux into the substrate (calculation).
     - The plane reaches at least four oxide heights past every strip, 40 um in the sweep, also past the lead ends and on the pin side.
     - Rust test ``plane_margin_under_four_heights_is_refused``; DRC of the sweep.
   * - F7
     - low
     - In a 60 um loop the opposite arms couple and lower the net inductance by up to 2.8 % (calculation).
     - The model subtracts the mutual inductance of the opposite arms and of the lead pair, by images; the arms alone give 2.7 % on tfmsl_w5_a60, and the lead pair brings the total to 8.9 %. No field solver is installed to compare with.
     - Rust tests ``mutual_inductance_matches_image_pair`` and ``mutual_inductance_lowers_small_loops_more``; ``make bench`` compares the cell with an LTRA of the same corrected L'.
   * - F8
     - low
     - A slit under a strip changes L' and C' by about 0.2 %; slits turned toward the nearest strip ran across the current at the lead roots and corners (calculation, and reasoning for the orientation).
     - A slit under a strip runs along it; a slit under two strips at a corner shrinks to a 2.8 um square.
     - Rust test ``no_slit_crosses_a_strip``; DRC of the sweep.
   * - F9
     - medium
     - The 'tool:' rows could hide what a designer needs: the ladder row's one figure covered one length, the VCO will meet the same pex rule on tank-bus and via capacitance, and Magic's reference still holds loop fringe (reasoning).
     - Every cell's ladder figure is printed in CI; the own capacitance check holds the model's capacitance to at least Magic's on every cell; the VCO's extraction must keep tank-bus and via capacitance as separate capacitors and the lines' inside the model. On the VCO's layout Magic counts 2019 fF whole and 1842 fF without the lines (91 %), so the count does not stop its pex.
     - ``make bench``; ``make check-capacitance``; ``make vco-capacitance`` (figures in the layout notes); ``vco:pex`` in ``signoff/pending`` until the extraction issue.

Review of the landed line primitive
-----------------------------------

These rows come from one reader with the requirements, the plan and the landed project. The model finding
was measured with a 2D field solution of the kit's cross-section, the layout findings with a random draw of
four faults on tfmsl_w5_a160 (seed 20261221), and the pex finding with Magic on the built cell.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - The closed form put air above the strip's bottom, but the kit's typical stack has oxide beside the strip up to its top and 0.4 um of nitride over it. Against the field solution of that stack the old closed form read C' 12 to 27 % low and Z0 6 to 18 % high (20 to 2 um), so the L_B-like loop's pole moves from 71 to 64.5 GHz and a VCO sized on the old form would run low.
     - Closed form for the covered strip: Hammerstad and Jensen's faces under the nitride by the embedded microstrip cover term, plus the thickness widening's side-wall capacitance in oxide. The new values left the three 200 um loops at 3.3 to 3.6 % on the ladder row, so each section now matches the line's phase at the quarter-wave pole, which gives 0.62 % at most; the sweep is unchanged.
     - ``make field`` in CI (field solution at 2, 5, 10 and 20 um: grid within 0.5 %, air-filled and uncovered lines within 1 % of Hammerstad and Jensen, closed form within 3 % on Z0 and C', largest 2.92 % on C' at 2 um); ``tests/test_tfmsl_field.py``; Rust tests ``line_values_match_hand_calculation`` and ``sections_match_at_the_lower_of_pole_and_twice_the_frequency``; ``make bench`` on every cell.
   * - T2
     - medium
     - A 2.8 um slit drawn across a strip cuts its return current, and the plane item did not see it, because it ignored the slit layer.
     - The plane item counts slits as holes: a slit under a strip must run along it and be no wider across it than one slit.
     - Tests ``test_slit_across_arm_fails``, ``test_slit_limit`` and ``test_wide_square_slit_fails``; [[fault]] ``slit_across``.
   * - T3
     - medium
     - A 10 um cut through the ptap ring passed every check, while the specification asks for a closed guard ring.
     - A ring item: the ptap is one piece with one hole around the marker and the line, with its Metal1 closed over it. It is written for any inner region, for the guard-ring primitive.
     - Tests ``test_ring_cut_fails``, ``test_ring_metal1_cut_fails`` and ``test_ring_removed_fails``; [[fault]] ``ring_cut``. The guard-ring cells of the sweep use the same function (``checks/guard_ring.py``, tests ``test_guard_ring_check``).
   * - T4
     - low
     - The pex 'tool:' row said that Magic counts capacitance outside the IND and NoRCX marker. Magic ignores both markers and counts the whole line's plate capacitance (12.17 fF on tfmsl_w5_a160 with and without the markers, against 12.2 fF for 3275 um2 at 3.73 aF/um2). The notes also said that NoRCX covers the cell, where it covers the marker.
     - Row, notes and table corrected to what was measured. For the VCO, the separate routing capacitance must reach the lines' plate capacitance or pex refuses the netlist (risk in the plan).
     - ``make check-capacitance --plate`` (Magic within 2 % of the plate calculation on tfmsl_w5_a160, -0.40 %); Rust tests ``plate_matches_hand_calculation`` and ``plate_limit_holds_both_ways``; the VCO floorplan measurement is not built yet (``vco:*``).

Review of the saturation repair
-------------------------------

These rows come from one reader with the requirements, the plan, the schematic-level notes and the next four
work items, by reading and hand calculation. Rows U1 to U3 belong to the layout and extraction work and are
entered with it: U2 with the layout, U1 and U3 with the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The kit's LVS netlist is simplified by default, which combines parallel devices: each half's 256 varactor fingers would become one sg13_lv_nmos of w = 256 um with one gate resistance, and the bank's Q would fall; with rfmode off there is no gate resistance at all.
     - The extracted netlist keeps the schematic's devices and form (each half's fingers as XVP and XVN, m=256, rfmode=1), and ``checks/vco_fingers.py`` counts the fingers on each gate net in the kit deck's unsimplified netlist against the schematic: 256 of W=1u L=0.13u on g1p and on g1n. The same check on a simplified run fails, reporting one merged device a gate.
     - ``make pex`` (fingers/g1p, fingers/g1n); ``tests/test_vco_fingers.py`` (two parallel fingers stay two and pass, the two merged into one of twice the width fail, a finger merged by m=2 fails, a missing or extra finger, a wrong size or terminal, missing or garbled netlists fail).
   * - U3
     - medium
     - 40 mismatch samples, faults, settling runs and the extracted transients could take CI past 60 minutes on 2 cores.
     - The mc bench is one 2 ns transient at Vtune 0 a sample (8.8 s of CPU), in both configurations. With it, the extraction (about 2 minutes on one core) and every post-layout row, ``.ci/run`` on a clean clone of 4f38d88 held to two cores (``taskset -c 6,7``) took 1299 s in all, make test 1245 s. The settling runs and the faults on the extracted netlist are not built yet.
     - The CI time table; ``vco:spec:*``.
   * - U2
     - high
     - A 50 um lead is about 20 pH, 4.4 ohm at 34.6 GHz, against a C_S and varactor branch of about 16 ohm, raising its capacitance about 39 % at Vtune 0. signoff's pex refuses L elements, and a lead as a subcircuit of its own is a device the schematic lacks; only a lead beside a line rides on its lead= parameter.
     - Every RF piece outside an IND marker is in the lead table; straps that continue a line are carried by its lead= in the extracted netlist, and the rest is short and wide and held per net to a limit set from the schematic's sensitivity (emitter 2.5 pH for 1 % of frequency, base 25 pH for the limiter's clamp). On the first floorplan the base (51 and 54 pH) and the emitter failed; the limiter moved between core and buffer and C_BE beside the emitter stack, and both now hold (16.7 and 0.7 pH). A probe showed that signoff's pex accepts a longer lead= on a line, so no 'tool:' row was needed for the leads.
     - ``make check-vco-leads`` and ``tests/test_vco_leads_check.py`` (a strap 1 % past its recorded length fails, 0.5 % short passes, an unrecorded strap fails, a missing net or label fails, limits just over and under, parallel straps and via stacks counted once in every order); ``python3 benches/vco_lead_sensitivity.py`` for the limits and its tests; figures in the layout notes.
   * - U4
     - medium
     - With the core collector near 1.60 V at fast_cold, Vb2 sat within 0.1 V of VCC, and -0.68 dBm a port into about 100 ohm swung the buffer collector about 0.6 V, so the buffer's Vbc peaked near 0.5 V forward while core_vbc covered Q1 and Q2 only.
     - Own row buffer_vbc at 0.3 V over the steady window. The repair moved Vb2 to a divider a fraction of a Vbe under VCC with PTAT sources, and an 8 um MIM from each buffer collector to ground shorts the harmonics that added to its peak.
     - spec:buffer_vbc in ``signoff run signoff/vco_schematic.toml`` (0.261, 0.187 and 0.287 V at tt, slow_hot and fast_cold on the schematic, figures in the VCO notes); figure buffer_vbc_max_v of ``benches/vco_tran_post.py`` with tests ``test_steady_window_edges_in_every_order``, ``test_start_up_overshoot_is_not_the_steady_peak`` and ``test_last_sample_inside_the_window_counts``; ``spirelay size`` prints the hand figure.
   * - U5
     - medium
     - The L_B 40 % shorter fault was a model length factor in the hand sizing, called undrawable; a factor that the drawing lacks is lost in the extracted netlist or trips the loop-length check instead of spec:centre_frequency.
     - The fault patches the loop in the description, so the schematic's inductor2 instance and its model follow it, and the hand sizing takes the same loop. The description refuses a 20 um loop under 85 um (the leads need the room), so the drawn fault is 83 % of the line, not 60 %; at 85 um the centre moves from 38.4 to about 41.7 GHz and stays inside 42 GHz, so the entry misses.
     - [[fault]] ``base_line_short`` (``tests/faults/vco_base_line_short.patch``) in ``signoff run signoff/vco_schematic.toml``, listed as ``vco-schematic:faults:base_line_short`` in ``signoff/pending``; Rust tests ``shorter_base_is_the_shortest_drawable_loop`` and ``shorter_base_line_raises_the_frequency``.

Review of the topology change
-----------------------------

These rows come from one fresh reader given only the requirements, the plan and a note of the topology
change (limiter, L_M as a wire, low tank, PTAT bias, lower-impedance tank, buffer collector shunt), by reading
and hand calculation. Where a row names a run, it was done here afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - The sum of the core and buffer forward Vbc rises one for one as VCC falls, because the tail, the limiter and every Vbe are independent of VCC. The three corners pair cold with 2.625 V and low supply with heat, so a cold or typical corner at 2.375 V is not held.
     - None yet. A scratch transient at the crossings gave 0.50 V core Vbc slow and cold at 2.375 V and 0.36 V at tt models and 2.375 V. An amplitude loop on the tail, or Vb2 at about half of VCC, is the next step.
     - Listed in ``signoff/pending`` (``crossings:vco``) with the figures; not in CI.
   * - V2
     - medium
     - The PTAT tail reads flat over the three corners only because the resistor corner cancels its temperature slope; at the crossings the two add, and slow and cold loses power.
     - None yet; same run as V1: -7.1 and -6.9 dBm slow and cold at 2.375 and 2.625 V.
     - ``crossings:vco`` in ``signoff/pending``.
   * - V3
     - medium
     - The Vbc margins of 12 to 13 mV at fast_cold would be used up by leads, cap corners and mismatch.
     - The PMOS change and the Vb2 divider moved the margins to 50 mV (core) and 31 mV (buffer) at fast_cold. The lead budget and the mc bench follow with the layout and the extraction.
     - ``signoff run signoff/vco_schematic.toml`` (figures in the VCO notes); the layout's rows wait for the extraction (``vco:spec:*``).
   * - V4
     - medium
     - Thin-oxide PMOS mirror drains sat up to 2.1 V under VCC; the PTAT pair's Vce could break hbt_vce; the new devices have no primitive or DRC run.
     - The mirror is sg13_hv_pmos; a diode in the wide device's collector keeps its Vce under 1 V; the op bench scans every npn13G2 of the schematic (11 devices, at most 1.23 V). A PMOS primitive and its DRC and LVS follow with the layout.
     - op bench figure vce_max_v; Rust test ``schematic_holds_kit_devices_and_lines_only``; the layout is drawn (``doc/vco_layout.rst``), its rows wait for the extraction (``vco:spec:*``).
   * - V5
     - medium
     - X_LB is now about 20 to 25 ohm, so each 10 pH of lead moves the frequency about 5 %.
     - The lead budget is the layout's; the zin zero is held to the transient within 5 % by ``checks/vco_zero.py``.
     - ``make signoff-vco``; layout leads: ``make check-vco-leads``.
   * - V6
     - medium
     - The limiter conducts every cycle, a loss and a noise source that a Leeson bench at the operating point does not see.
     - None yet; the noise bench must take the limiter's loss from the transient.
     - Phase noise is not measured yet (``vco-schematic:spec:*``).
   * - V7
     - medium
     - H2 and H3 miss by 5 to 25 dB; 2 f lies in the radar band.
     - None yet; a 2 f trap at the buffer collector is the candidate.
     - Stretch misses in ``vco-schematic:spec:*``.
   * - V8
     - low
     - The PTAT cell has a zero-current state; no bench ramps VCC.
     - The start-up leak removes the zero state from the operating point; a supply ramp is not run.
     - Not run; named in the closing note of this work.
   * - V9
     - low
     - The tail units sit at about 0.2 V against the reference's 0.5 V and carry about 0.72 of its current.
     - The device table now measures that ratio (``copy_ratio``) and the sizing uses it; longer tail units would cut the error.
     - ``make devices``; Rust test ``bias_matches_hand_calculation``.
   * - V10
     - low
     - The 20 um L_B doubles its plate capacitance in Magic's count; L_E is about 0.35 rad, under the plan's 0.6 to 0.9; tuning at fast_cold is 0.4 points over 14 %.
     - Capacitance sums on the first floorplan; the L_E rule is printed by the sizing (0.35 rad) and left as found.
     - Layout in ``doc/vco_layout.rst``; ``spirelay size``.
   * - V11
     - medium
     - The documents hid VTUNE's resistive DC load and did not say that the extracted netlist fails hbt_vce slow, hot and at 2.625 V.
     - The port table gives the load; the notes state the failures.
     - ``crossings:vco``.

Review of the VCO layout
------------------------

These rows come from one fresh reader given only the requirements, the plan and the layout notes
(``doc/vco_layout.rst`` as it stood after the finished floorplan), by reading and hand calculation. Where a row
names a run or a change, it was done here afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The design faults (varactor_halved, tail_quarter, base_line_short) run only on the schematic configuration, so a layout that can't be built for a faulted description, or that hides a fault, is never seen.
     - Every fault of ``signoff/vco_schematic.toml`` builds the whole project, the layout included, so a layout that can't be drawn for a faulted description fails there. That is how CI of 52d9ca1 failed on tail_quarter: the tail taps clashed with a stub of the bias row at 20 tail copies. The tail taps now take the nearest free column. Catching the faults on the layout needs spec items on the extracted netlist, which the extraction issue brings, with the fault entries in ``signoff/vco.toml``.
     - ``signoff run signoff/vco_schematic.toml`` faults group; Rust test ``tail_taps_take_the_nearest_free_column``; the layout's fault entries wait for the extraction (``vco:spec:*``).
   * - W2
     - medium
     - Two configurations for one cell (``vco`` and ``vco-schematic``) could let a row pass in one and be pending in the other.
     - ``signoff lock`` holds both configurations' pending rows against the locked list, and vco-schematic can't pass, since its rows' layout items are unmet by construction ('no layout yet'). Every row is open in ``vco`` until the extraction.
     - ``signoff lock`` (LOCK PASS); ``signoff/pending`` rows ``vco-schematic:spec:*`` and ``vco:spec:*``.
   * - W3
     - high
     - The margins are spent before extraction: the counted leads alone lower the centre by about 8 % and the slow_hot port power to -5.47 dBm against -6 dBm; the OUT limit of 150 pH has no run behind it.
     - The bench now adds the uncounted leads too (``--add``) and puts an inductor between C_D and the port (``--port``). With every lead the centre falls to 31.9 to 33.6 GHz (under 34 GHz at every corner) and the buffer's Vbc reaches 0.44 to 0.50 V at tt and fast_cold. The port lead raises the buffer's Vbc: 40 pH misses buffer_vbc at fast_cold (0.312 V), so the OUT limit went from 150 pH (set from the port line's impedance, with no run) to 20 pH (0.292 V), and the drawn 128.6 pH is a listed miss on each output. The extraction issue retunes L_B, the varactor and C_D with these leads in its netlist.
     - ``python3 benches/vco_lead_sensitivity.py --counted layout/vco_leads.csv --add ...`` and ``--port`` (figures in ``doc/vco_layout.rst``); ``make check-vco-leads`` (limit/OUT* listed misses); rows wait in ``vco:spec:*``.
   * - W4
     - high
     - The varactor banks' own wiring was not counted: the gate current ran along the gate spine from one stack, the tune current along the tune spine to the bank's far end and back over it on the block's Metal2 route, about 20 pH a side by estimate. 10 pH there lowers the zero by 5.7 %.
     - The bank now feeds its gate spine from C_S along its whole length (a Metal5 sheet and a stack at every row) and straps its tune spine on Metal2 at every row; VTUNE leaves at the end nearest the axis. The bank's own metal goes into the lead table (``cell`` and ``pad`` rows) with limits g1 = 1.8 pH and VTUNE = 3.6 pH (both banks), and VTUNE's route to its pin as ``bias``. g1 passes at 0 pH. VTUNE misses at 26.95 pH (13.5 pH a side, about -7.4 % of frequency at tt). Turning the banks so that their tune spines face the axis would only move the run into C_S's plate, whose spreading current nothing counts; a C_S drawn over the array is the fix left, not done.
     - ``make check-vco-leads`` (limit/g1p, limit/g1n pass; limit/VTUNE a listed miss in ``tests/misses``); Python tests of the shared limit and the bias rows in ``tests/test_vco_leads_check.py``; Rust test ``every_row_meets_both_spines_through_vias_and_the_plate_reaches_the_gate_spine``; ``signoff run signoff/primitives.toml`` (DRC of the four varactor cells) and ``signoff/vco.toml`` (DRC, LVS).
   * - W5
     - high
     - Nothing yet checks that the extracted netlist's lead= values are the ones the lead table counts.
     - The extraction issue writes lead= from ``layout/vco_leads.csv``; the check that compares them belongs with it, as the line cells have one (leads item of ``checks/tfmsl.py``).
     - Not built; ``vco:pex`` in ``signoff/pending``.
   * - W6
     - medium
     - lead= extends the line's own cross-section, while the counted straps run on TopMetal1 lanes of other widths and heights over the plane.
     - None yet; the error is in the lead's impedance, not its length. The extraction issue compares a lane's own ladder with lead= on one line.
     - Not run.
   * - W7
     - high
     - Common-mode and even-harmonic currents of vb2, vb1f, the tail and VCC run 100 to 300 um to the bypass capacitors in the corners; no extraction holds that inductance.
     - None yet. The differential current meets on the axis and does not flow there. The H2 row misses on the schematic already (stretch). Local bypass on the axis is the candidate.
     - Named in ``doc/vco_layout.rst`` (Not modelled); H2 in ``vco-schematic:spec:*``.
   * - W8
     - medium
     - The two capacitance sums are Magic's, with and without the lines, and not the project's extraction; a per-net comparison is missing.
     - The sums decide only whether signoff's half-of-Magic count can pass, and at 91 % it can. The per-net comparison comes with the extraction.
     - ``make vco-capacitance``; ``vco:pex``.
   * - W9
     - medium
     - Grover's bar formula ignores via stack height and mutual inductance, and the limits were set at tt only.
     - None yet. The limits come from the tt zero; the corners move the zero's sensitivity by under a tenth (the counted-lead run moves tt, slow_hot and fast_cold alike, 8.1 to 8.2 %).
     - ``benches/vco_lead_sensitivity.py --counted`` at three corners.
   * - W10
     - low
     - Both layout faults must be seen caught in CI, and the plan still shows L_M, which the saturation repair removed.
     - Both are caught in ``signoff run signoff/vco.toml`` (faults 2 of 2). The plan is a shared document that this project does not edit; the VCO notes say L_M is a wire.
     - ``signoff run signoff/vco.toml`` faults group.
   * - W11
     - medium
     - Found while mending W4: the lead check took all metal inside a cell's outline as the cell's own, so a block strap drawn over a cell went unrecorded. The block's old VTUNE route ran 40 um over the bank that way.
     - The build writes the placed cells alone (``build/layout/vco_cells.gds``), and the check takes the block's metal as all metal less that. With it every RF net's block metal grew (e1p from 239 to 382 um2) and all of it was already recorded.
     - Python test ``test_unrecorded_strap_over_a_cell_outline_fails`` (a TopMetal2 stub from the L_E climb into the bank's outline fails counted/e1p), with missing, garbled and wrong-unit cell metal; ``make check-vco-leads``.

Repair of the leads and the matching line
-----------------------------------------

Rows L1 to L3 are the faults that the repair was for, and L4 to L6 were found by reasoning while it was built.
Rows X1 to X10 come from one fresh reader given only the requirements, the plan and a note of the changes (port
lines, the differential bank, L_M as a wire, the forecast), by reading and hand calculation. Where a row names a
run or a change, it was done here afterwards. The lead figures are from ``make check-vco-leads`` with the sheet
form of the partial inductance (X4).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - high
     - Each output's run from C_D to its pin, a 5 um TopMetal2 strip of 75 ohm and 163 um, was carried by nothing: 128.6 pH against 20 pH. 40 pH between C_D and the port raises the buffer's Vbc at fast_cold to 0.312 V.
     - A port line after each C_D (L_O1, L_O2): a 14 um TFMSL loop of 52 ohm, 61 um side, in the schematic and the layout, with the runs from C_D and to the pin drawn at 14 um over the plane as its counted lead (211.6 um). The d nets keep 4.5 pH of Metal5 foot and stack, OUT nothing. On the schematic the least port power is -4.01, -4.76 and -3.93 dBm and the buffer's Vbc 0.242, 0.170 and 0.274 V at tt, slow_hot and fast_cold.
     - ``make check-vco-leads`` (limit/d1*, d2*, OUT*); ``signoff run signoff/vco_schematic.toml`` at eaaf4af; the carried item of ``make check-vco-layout`` (the runs over the plane); Python tests of the widest port line (65 um builds, 65.5 um refused); LVS in ``signoff run signoff/vco.toml``.
   * - L2
     - high
     - Each varactor bank collected its tank current along its tune spine to the axis: 13.5 pH a side, 26.95 pH against VTUNE's 3.6 pH, about -7.4 % of frequency, which the extracted netlist can't carry.
     - One differential bank on the axis (the varactor_pair primitive): rows in pairs mirrored about a shared tune bar, so each P finger's current crosses the bar into its N finger, and VTUNE metal carries no differential current. VTUNE counts 0.16 pH. The schematic is unchanged.
     - ``make check-vco-leads`` (limit/VTUNE); ``signoff run signoff/primitives.toml`` (three varactor_pair cells, DRC and LVS); ``signoff run signoff/vco.toml`` (DRC, LVS of 163 devices, both layout faults); Rust tests of the primitive.
   * - L3
     - medium
     - The specification's L_M is a wire in the design, and the pending list did not say so.
     - None that holds: five loops drawn on the present schematic, from the least the cell allows (30.7 pH) to 104.8 pH, push the core's Vbc at fast_cold to 0.513 to 0.767 V; an inductor of 10 pH holds both saturation rows and 20 pH misses them. L_M stays a wire, with its figures in ``vco:spec:matching_line``.
     - ``python3 benches/vco_matching_line.py`` runs in the VCO notes (Matching line); ``tests/test_vco_matching_line.py``; ``benches/vco_lead_sensitivity.py --tran collector=10p`` and ``=20p``.
   * - L4
     - medium
     - The c1 lead limit (20 pH, core collector to buffer emitter) was set from the frequency alone; 20 pH there misses core_vbc at tt and fast_cold and buffer_vbc at fast_cold.
     - c1 is 10 pH (10 pH holds every row: buffer Vbc 0.297 V at fast_cold). The drawn layout has 9.9 pH on c1.
     - ``--tran collector=10p`` and ``=20p`` (figures in the layout notes); ``make check-vco-leads`` (limit/c1*).
   * - L5
     - low
     - The lead bench's collector case moved the core's collector terminal, and its buffer collector case the buffer's, so the tran bench read each HBT's Vbc on the far side of the added inductor.
     - The HBT keeps its node and the far side moves (the buffer's emitter; the loads of c3).
     - Python test ``test_collector_paths_keep_the_hbt_on_its_node``.
   * - L6
     - high
     - The lead check sums b1 per net, but b1 holds two paths: the limiter columns (about 17 pH, limiter current only) and the base landing, stack and core strip (about 7 pH, in series with the core's base). The every-lead forecast put all of b1 in the base, where 18.8 pH alone raises the buffer's Vbc to 0.348 V at tt and 0.432 V at fast_cold. The b1 limit (25 pH) was set from the limiter path alone.
     - The forecast now splits the two (``--add base=7.0p`` and ``--add limiter=16.9p``). A limit a path rather than a net is not built: the lead table has no path column.
     - ``--tran base=18.8p`` and the split forecast in the layout notes; open.
   * - X1
     - high
     - Every lead at once (the first forecast, all of b1 in the base) missed both Vbc rows, though each lead held its own limit: the limits were set one path at a time.
     - The forecast with b1 split (L6) and every drawn lead holds every row that the transient holds at three corners (buffer Vbc 0.290 V at fast_cold, centre 34.00 GHz at slow_hot). A run with every lead at its limit at once is not done, and the limits are not yet one budget.
     - The every-lead forecast in the layout notes; open in ``vco:spec:*``.
   * - X2
     - high
     - The extracted netlist sees only counted leads; uncounted ones move the port power by about 1 dB and the Vbc by tens of mV, so signoff can pass a row that the silicon misses or fail one that it meets.
     - Left to the extraction work, which can fold each uncounted lead into the lead= of the line beside it (base into L_B, emitter into L_E, the C_D foot into L_O). The counted-leads forecast puts slow_hot's port power at -6.04 dBm, and the first extracted netlist at -8.44 dBm, so the extraction work retunes the output.
     - ``vco:pex`` and ``vco:spec:*``.
   * - X3
     - high
     - The schematic's lines carry 40 um of lead where the layout draws 104 to 311 um; the forecast printed only centre, tuning, power, oxide and Vbc.
     - None here: the plan holds the schematic at its own leads and the extracted netlist at the drawn ones. The extraction work runs every row on that netlist and retunes L_B, the varactor and C_D there.
     - ``vco:spec:*``.
   * - X4
     - high
     - The lead check's bar formula gave nothing for a piece no longer than it is wide, so every pad and the bank's grouped gate bars read 0 pH (a 17.9 um by 29 um sheet is about 4.1 pH).
     - The check and the lead table use the partial inductance of a uniform current sheet in closed form, valid for any aspect ratio. With it the bank as it stood read 6.8 pH on the emitter path (the plate ended 15.4 um from the axis, so the inner columns' current ran 11.9 um along the landing) and 2.0 pH on the gate side, both over their limits; the old two-bank layout would also have read about 3 pH on e1. Each C_S plate now reaches over its spine, ring and gate resistor to a 3.3 um lane on the axis, so the emitter stack lands on the plate and the sheet to the spine is gone: e1 1.97 and 1.76 pH, g1 1.45 and 1.26 pH, under 2.5 and 1.8 pH.
     - Python tests against Grover's bar and a numerical sum of the sheet's integral, and refusal of empty or garbled pieces; Rust test of the lead table's value; ``make check-vco-leads``.
   * - X5
     - medium
     - VTUNE is a virtual ground only in the differential mode; the common mode and the second harmonic ran to the pin through hundreds of um of strap, and the plan's on-chip VTUNE bypass was not built.
     - A VTUNE bypass of 18 cap_cmim units of 10 um (2.73 pF at tt) on the axis under the bank, in the description, the schematic and the layout. A series rppd from the pin was not added, because the Vvar divider takes DC current from VTUNE.
     - LVS of 163 devices in ``signoff run signoff/vco.toml``; Python tests of the bypass at 18 units and refused at 20; Rust tests of the new description fields.
   * - X6
     - medium
     - Every recorded L_M attempt lies above the 20 pH that an ideal inductor already misses, so none could pass.
     - None: the least loop the cell allows is 30.7 pH (21.5 pH with 5 um leads). Attempts that pair a loop with a lower tail, an amplitude loop or a shunt capacitor at the buffer emitter are not run; the L_M analysis in the VCO notes gives the tail's reach as about 0.6 dB.
     - ``vco:spec:matching_line``; not run.
   * - X7
     - medium
     - The port line's counted lead was not held to the plane, which its model assumes.
     - The carried item of ``make check-vco-layout``: every TopMetal2 piece that a line's lead= carries lies over Metal1 with no slit across it. The port lines pass. It found L_B's vb1f strap, L_C1's VCC strap and L_E's climb off the plane; they are listed misses for the extraction work.
     - Python tests of the carried item (off the plane, the margin just inside and outside, a slit, listed and unlisted, a missing or garbled list).
   * - X8
     - low
     - Part of each C_S plate's Metal5 lies over the base line's plane, a gate-node capacitance of about 4 fF a side that no model holds.
     - Left to the extraction, which extracts the plate's metal outside the IND markers.
     - ``vco:pex``.
   * - X9
     - low
     - With every pair in one order, each N gate bar faced the next pair's P gate bar over 17.9 um, about 7.5 fF between g1p and g1n.
     - Every other pair is turned over, so like bars face.
     - Rust test ``neighbouring_gate_bars_of_adjacent_pairs_belong_to_the_same_side``.
   * - X10
     - low
     - Where the bank's ptap ties are, and whether middle rows keep LU.b, was not stated; the reason for the form was not given.
     - The ring around the fingers is the only tie, 10.44 um from the farthest finger at most (a Rust test); the layout notes give the reason for the differential form against a single-sided bank with a bypass on its tune spine.
     - Rust test ``the_vco_bank_keeps_its_middle_rows_within_lu_b``; the layout notes (Varactor bank).
   * - L7
     - medium
     - Found by the retune study: the description accepts an L_B loop of 75 um side or less (at 10 or 14 um strip), but the layout code then draws L_C2's lane with a box of negative width, the lead table gets NaN rows, and both own layout checks refuse it; only the checks catch it, not the build.
     - None yet; the build should refuse such a floorplan with a message. The description keeps its 100 um loop.
     - ``make check-vco-leads`` and ``make check-vco-layout`` refuse the table (by the retune study's runs); no test of the build yet.
   * - L8
     - medium
     - Found by the mc runs: in a scratch run of the 40 mismatch seeds at Vtune 2.0 V on the schematic, one sample's least port power fell to -6.29 dBm, while the output_power row runs without samples.
     - None; the specification holds mismatch by the stretch amplitude row alone. Named in the VCO notes.
     - The mc bench (``signoff run`` of both configurations, 40 samples at Vtune 0).

