Design review
=============

The table keeps every fault found in the VCO plan and in the work built from it: the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Rows R1 to R16 come from the
first review of the plan, which was done by reading and hand calculation, with R8 measured on the kit's LVS
deck. Rows S1 to S6 come from a second review of the plan, also by reading. Rows F1 onwards come from the
review of the changes made while building the line primitive. A row whose part is not built yet says so and
names its row in ``signoff/pending``.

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
     - Not built yet (``vco:*``): spec:varactor_oxide at every corner and both tune ends, and the sizing table against the schematic transient.
   * - R2
     - high
     - A DC-coupled varactor at a cold corner moves its C-V step to Vtune = -0.05 V or below, and the ratio over 0 to 2 V falls to about 1.3 (about 7 % tuning).
     - The biased gate of R1 puts the step inside the tune range at every corner.
     - Not built yet (``vco:*``, ``crossings:vco``): spec:tuning_range at fast_cold and the crossing runs.
   * - R3
     - high
     - With a ratio of 1.6, 12 fF fixed at the base and 8 fF at the emitter and no base-emitter capacitor, the best tuning over every varactor size is 8.1 to 11.5 %.
     - Linear C_BE, every fixed capacitance in the sizing, at least 14 % at schematic level at every corner before layout.
     - Not built yet (``vco:*``): schematic tuning at three corners, then spec:tuning_range after extraction.
   * - R4
     - high
     - An L_E stub longer than about 1.1 rad changes its susceptance faster than the varactor and removes tuning; with one tail mirror per side L_E ends in a current source.
     - L_E of 0.6 to 0.9 rad, both L_E ending at one bypassed tail node.
     - Not built yet (``vco:*``): the sizing prints L_E's electrical length; spec:tuning_range.
   * - R5
     - high
     - A start-up margin of 40 to 80 means hard limiting; the buffer collector swing of 0.9 V or more meets a Vce of 0.91 V at slow_hot.
     - Large-signal point in the sizing; tail current from the swing limits.
     - Not built yet (``vco:*``): sizing against transient, spec:hbt_vce and spec:output_power.
   * - R6
     - high
     - Halving the varactor fingers raises the tuning to 16 to 18 %, so the fault entry on spec:tuning_range is not caught.
     - Keep the entry and list its miss; add an entry on spec:centre_frequency. The design is not weakened.
     - Not built yet (``vco:*``): [[fault]] entries and their pending rows.
   * - R7
     - high
     - A tail at one quarter leaves the start-up ratio at 10 to 50, so its entry on spec:startup_margin is not caught.
     - Keep the entry and list its miss; add entries on spec:output_power and spec:centre_frequency.
     - Not built yet (``vco:*``): [[fault]] entries and their pending rows.
   * - R8
     - high
     - The kit deck reads d as the pin-side width less 2w and ignores the depth: 60 x 100 and 60 x 200 um loops both read d = 40 um, so LVS and the model see equal lines whose lengths differ by about 40 %.
     - Square one-turn loops only, pins flush on one marker edge, leads outside; validation refuses other shapes; own check of the drawn length against the model within 1 %.
     - Rust test ``rectangle_is_refused``; own check ``length`` item and its tests ``test_rectangular_loop_fails_length`` and ``test_rectangular_loop_with_model_perimeter_fails``; LVS of the five loops in ``signoff run signoff/primitives.toml``.
   * - R9
     - high
     - Frequency and power from the peak bin of a 1 ns FFT move the tuning figure by up to 2.6 points and read a tone half a bin off 3.9 dB low.
     - Frequency from interpolated zero crossings over 20 to 40 periods; power from a Hann window over whole periods.
     - Not built yet (``vco:*``): the tran measurement and its tests.
   * - R10
     - high
     - L_B is about 1 rad at f_osc with its quarter-wave pole below 2 f_osc, the hardest case for the ladder.
     - Complex error metric; L_B itself is the self-resonance case; the zin zero finder takes the rising crossing, never the pole. Simulation showed the review's hand figure low: plain sections give 3.47 % on 655 um (3.79 % on 600 um, against 2.2 % in the review). Each section now holds the line's phase at 2 f_osc, which gives 1.28 %, with 5.03 % for five sections.
     - ``make bench`` (ladder_error_pct against the locked 3 %, ladder5_error_pct above 3 %) and ``spirelay ladder`` (chain matrices agree with ngspice within 0.1 points). The zin zero finder is not built yet (``vco:*``).
   * - R11
     - high
     - Nothing favours the differential mode: a shared 2 pF bypass adds 4.2 ohm in the common mode.
     - Common-mode loss where the differential current is zero; common-mode drive in zin; tran reports the phase between OUT1+ and OUT1-.
     - Not built yet (``vco:*``): spec:common_mode_margin and tran phase_deg.
   * - R12
     - medium
     - About 70 transients of 10 to 60 s each take 40 to 75 minutes on 2 cores, and a slow bias settling makes each transient minutes long.
     - Preset bias, short fixed stop, primitives at range ends plus one point, one extracted transient timed before layout.
     - ``doc/ci_time.rst``, measured for the steps built so far; the transient timing is not built yet.
   * - R13
     - medium
     - The running frequency sits about 5.5 % above the small-signal zero, past the 5 % acceptance.
     - C_BE reduces the shift; an early transient measures it; a miss stays listed.
     - Not built yet (``vco:*``): the X1 + X2 against transient test.
   * - R14
     - medium
     - A copy that does not oscillate leaves the frequency empty, and a void run is no catch.
     - Benches print failing figures for a dead oscillator.
     - Not built yet (``vco:*``). The bench runner already fails on a missing or unreadable figure (Rust tests ``missing_figure_fails`` and ``garbled_figure_fails``).
   * - R15
     - medium
     - Self-heating of 20 to 25 K at slow_hot puts the junctions near 150 °C, past the 125 °C of the HBT model.
     - None in the design; the op bench reports the largest rise and the datasheet states it.
     - Not built yet (``vco:*``).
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
     - The TopMetal2 leads outside the IND markers get only R and C from extraction, so their inductance is lost and the VCO runs low. On tfmsl_w5_a160, shorted, the 40 um of leads raise X at 38 GHz from 89.9 to 100.2 ohm (ngspice on the line model, lead=0 against lead=40u).
     - The extracted netlist folds the drawn lead length into the line model (``lead=``), so leads carry L, R and C as part of the ladder. The VCO's own routing leads are not built yet.
     - Own check ``leads`` item (drawn against ``lead=`` within 1 %) and its tests; ``vco:pex:rf_leads`` in ``signoff/pending`` for the VCO.
   * - S2
     - high
     - With Vvar preset to 1.0 V and a 10 ns gate-bias time constant, a 2 ns transient reads vox_max_v as 1.49 V while the settled divider gives 1.69 V.
     - Start every transient from its own operating point with no forced node; one long run per corner must agree with the short one.
     - Not built yet: ``vco:spec:settled_bias``.
   * - S3
     - high
     - The tank swing formula leaves out the resonant loop current through C_BE and L_B (four times the transistor current in the example), so the core Vbc heads for 1.2 V forward unseen.
     - Size from abs(R1) = R2 with the loop current; tran prints the peak core Vbc, held to 0.3 V forward.
     - Not built yet: ``vco:spec:core_vbc``.
   * - S4
     - high
     - With VCC off and Vtune held at 2.0 V, the VCC divider pulls the varactor gate to 0 V and the thin oxide carries 2.0 V.
     - A clamp or second bias path that holds the gate within 1.65 V of Vtune, or a binding supply-sequence rule; the oxide bench gains the VCC-off case.
     - Not built yet: ``vco:spec:varactor_oxide_off``.
   * - S5
     - medium
     - The first rising zero of X1 + X2 can sit where R1 is positive (22.5 GHz in the example), which fails the common-mode row falsely and could pass start-up falsely.
     - Count only rising zeros with R1 below zero, report the greatest common-mode ratio, and define the value when none exists.
     - Not built yet: ``vco:spec:zero_choice``.
   * - S6
     - medium
     - Phase noise at the tune ends misses the Kvco peak near Vtune = 0.6 V, where the gate-bias resistors alone give about -86 dBc/Hz at 1 MHz.
     - Report the worst phase noise over the tune range, including the greatest Kvco point at each corner.
     - Not built yet: ``vco:spec:phase_noise_tune``.
