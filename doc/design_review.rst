Design review
=============

The plan was reviewed before any circuit existed, by reviewers who read only the specification and
the plan and worked each case by hand. A second review of the plan added case S1. The table keeps
every case that held for the plan, how the design answers it, and the test or run that covers it.
Figures quoted here come from the runs named in the last column; the LM sweep, the crossed corners,
the tank match, the pin runs and the design run are make targets that are not part of CI, and their
recorded results are in ``doc/design_notes.md``.

The plan's sections on the drawn cores and the model were reviewed in the same way before they were
built (R10 to R14), and the first cut was reviewed by reading its files, running its CI script and
checking figures with independent decks (F1 to F5). Those cases are in the second table.

The signed-off release with drawn cores and the model was then reviewed by reading the layout
script, the extracted netlists, the model, its fit and its bench, and by running the CI script, the
IP at 60 crossed points and a code-blind copy of the model (L1 to L4, M1 to M5, G1). A review of the
plan that answered it added P2. Those cases are in the third table.

The fit for silicon was reviewed by reading the layout script, both drawn cores, the model, its fit,
its bench and the shipped cards, and by running the CI script, the extracted cores at 60 crossed
points and in mismatch, the shipped cards in plain decks and the kit's stress model on the drawn
mirrors (V1 to V6). A review of the plan that answered it added X4 and X5. Those cases are in the
fourth table, with the runs that answer them on the final cores.

The same reviews raised findings on parts that are not built yet: the power-down and low-gain modes
(G2, G3, P1, P3, P5, X1 to X3) and the model for system use (P4, V7). No test or run covers them yet,
and the fifth table keeps them with the work that will answer them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A compensation coil sized to resonate node S comes out at 15 to 20 nH. It chokes the switch
       branch when the switches are on and traps node A when they are off, so range, carry steps and
       phase spread all fail.
     - row fails
     - LM is a small series coil between S and A, chosen per stage at 2.44 GHz with the real
       neighbours and the full coil model. The design values are LM1 = 0.6 nH and LM2 = 0.4 nH,
       chosen on the final extracted cores over the five locked corners and 56 crossed points. The width law and the carry rule are
       judged on S21 at 2.44 GHz, not on DC fractions.
     - ``make lm-sweep`` (phase spread of each LM pair at all 61 corners); rows gain_step,
       phase_spread, function_codes
   * - R2
     - Pins that drive the switch gates directly leave the G4 gate pole near 3 GHz behind a 1 kohm
       driver. The gate then follows node S, the spread grows to 10 to 19 degrees and the 15 to 16
       step nearly vanishes.
     - row fails
     - Each pin reaches its gate net through 2.4 kohm of res_high_po, with a 1 pF cap_mim_m3_1
       from the gate net to VSS: at least 78 times the gate capacitance of its switch units, and
       2.5 ns (design run).
       Every bench drives the pins from the IP's VDD net through 1 kohm.
     - ``make pins-ideal`` (pins through 1 kohm against ideal pins, within 0.05 dB and 0.3 degrees);
       rows phase_spread, function_codes
   * - R3
     - The on switches' gate follows the pin level while the cascode and dump gates sit at VDD, so
       a pin 30 mV high can erase the 27 to 28 carry step, which is also smaller at 2.44 GHz and in
       mismatch.
     - margin
     - VGA1 has Wc 10 and Wd 1 units. The VGA1 unit is 6 um wide, which holds node A within 22 mV
       over the codes (design run) and keeps VGA1's own range at 2.44 GHz at 0.39 dB, so the 27 to
       28 carry is 0.235 dB at tt (the first cut's ``signoff run``, on the schematics). The port table bounds a high pin to VDD within
       20 mV.
     - ``make pin-level`` (sp and tran_codes with every pin 20 mV above and 20 mV below VDD); rows
       gain_step_mismatch, gain_step_pin_skew, gain_step_pin_skew_mismatch
   * - R4
     - The dump drains return most of VGA2's signal into VDD at low codes. Through the package this
       costs gain and phase at code 0 and closes a loop through the rail near the package resonance,
       which a linear .sp cannot show as instability.
     - row fails
     - Every load and every dump drain returns to its own decoupled branch (about 10 ohm and 10 to
       29 pF of MIM). A 39 pF damping leg with 2.4 ohm brings the package resonance to a Q near 1.
       The cascode and dump gates sit on an RC to VSS, so rail ripple does not reach them. Every
       bench feeds VDD through 1 nH and 0.5 ohm.
     - tran at every corner (its script fails on any line above -70 dBm other than the tone and its
       harmonics, in the tone window and in a tone-off window after power-on) with its tests in
       ``tests/test_meas_tran.py``; sp at every code; rows rollet_k, function
   * - R5
     - A matched common-gate buffer gives no voltage gain, and the constant-gm bias loses about 4 dB
       at ss_hot, so the tabled stage gains leave S21 near 8 to 10 dB.
     - row fails
     - RFIN to VGA2's gate carries about 30 dB over two interstage tanks, for S21 near 20 dB at tt.
       The tank loads are res_high_po, so gm times R holds over the resistor corners.
     - row gain_max at ss_hot; ``make design-run`` prints the voltage at each interstage node
   * - R6
     - Each VGA transconductor's Miller capacitance moves with code because node A's conductance
       does, and it detunes the tank in front of it by 0.3 to 2.9 degrees.
     - margin
     - Each stage's phase share includes its input term. LM2 is chosen with VGA2 loading VGA1's
       tank, so one coil nulls both terms.
     - ``make design-run`` prints each VGA's input capacitance at codes 0 and 31, and so does the
       model bench from its fit at every corner; rows phase_spread, model_agreement and
       model_phase_error
   * - R7
     - A beta multiplier also rests at zero current, and a failed operating point falls back to a
       transient one. With the bias dead the stability, loop and start-up rows read as passes.
     - hides a failure
     - Every .sp, .ac and .noise script reads the IP's supply current at its own operating point
       and prints no figure outside 6.65 to 19.95 mA. The start-up script prints settle_us only
       when the final reference current lies within 20% of the current that the reference's own
       equation gives for the corner's resistor (G1), and has been seen to settle.
     - tests with a zero supply current and with flat start-up traces, which must print nothing;
       the case deck ``tests/cases/startup_case.sp`` run with the start-up device removed, on
       which the start-up bench must print no figure (``tests/test_startup_case.py``)
   * - R8
     - Unwrapping each code's phase along frequency can leave two codes 360 degrees apart, so the
       spread reads about 359 degrees.
     - false failure
     - The spread is taken from angle(S21 of code c / S21 of code 31), wrapped per frequency, then
       the worst over the band.
     - tests with phases at +179.5 and -179.5 degrees (1 degree), the same codes in reverse order,
       and a 5 degree spread, in ``tests/test_meas_sp.py``
   * - R9
     - A coil planted a decade low may pass every row, and a fault aimed at model agreement passes
       because the model is refitted from the faulted circuit.
     - fault not caught
     - The coil fault plants both coils at ten times their values in ``spice/lm.spice`` and is
       named twice, on spec:phase_spread and on the model's own spread row, which the model bench
       prints after refitting from the faulted stages. The uncompensated spread is printed beside
       the compensated one as measured.
     - faults coil_x10_ip and coil_x10_model in ``signoff/aquastep.toml``; row
       phase_spread_uncompensated
   * - S1
     - With G3 to G0 20 mV high and G4 20 mV low, and 0.15 V of switch overdrive, the carry from
       code 15 to 16 can lose about 1.1 dB and fall, and no bench applied such a skew.
     - row fails
     - The project's configuration holds the skew as its own rows at every corner and in 30
       mismatch samples. The VGA2 units run at about 0.16 to 0.19 V of saturation voltage in
       velocity saturation, where gm moves less with the gate voltage than the square law says.
       Under this skew the 15 to 16 step was 0.58 dB at tt and 0.34 dB at ss_cold (the first
       cut's ``signoff run``, on the schematics); with the extracted cores the smallest step
       under the skew is 0.109 dB, at ss_cold.
     - rows gain_step_pin_skew, gain_step_pin_skew_mismatch

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - The model's .sp run would reuse the transistor script, which prints nothing unless the IP
       draws 6.65 to 19.95 mA, and which reads exactly 32 codes against code 31. A stage deck with
       4 or 8 codes, drawing about 9 mA with its neighbours, would crash or print nothing.
     - row fails
     - ``meas/sp.py`` takes the number of codes, the reference code and the bench's own supply
       budget (``--codes``, ``--reference``, ``--idd-ma``), with the same 0.5 to 1.5 window. The
       stage benches use 4 codes against code 3 with 9.8 mA, and 8 codes against code 7 with
       9.3 mA. The model bench reads its figures with the same ``figures()`` of ``meas/sp.py``.
       Its model run draws no current and is guarded by the transistor runs that the same bench
       makes: both stage decks with their own budgets, and the whole IP with the IP's.
     - tests at 4, 8 and 32 codes, a reference other than the highest, a stage read against the
       whole IP's budget, and arguments that do not fit, in ``tests/test_meas_sp.py``; row
       stage_phase_spread in both core configurations
   * - R11
     - A model that ignores the code has no spread and passes a comparison of spreads, and a fault
       named on spec:phase_spread never runs the model.
     - hides a failure
     - The model bench prints the model's own spread and its largest phase error against the
       transistors, held by the project's rows model_phase_spread (6 degrees) and model_phase_error
       (1.5 degrees), and the coil fault has a second entry on the model's spread row.
       spread_error_deg is printed as a magnitude. This was not enough: a code-blind model still
       passed every model row at ff_cold, where the transistors' spread was small, and no row judged
       the model's gain (M1, in the third table, which adds the gain-error rows).
     - rows model_agreement, model_phase_error and model_phase_spread; fault coil_x10_model; tests
       of a model that ignores the code and of both orders in ``tests/test_model_fit.py``
   * - R12
     - With LM only as defaults of the level above, the stage decks and the model fit would keep
       copies, so a retune or the coil fault would change the product but not the stage rows.
     - hides a failure
     - lm1 and lm2 are set once, in ``spice/lm.spice``, which the level above and both stage benches
       include, and the model bench reads them from the same file. The uncompensated bench sets
       them again after it. The LM values chosen on the extracted cores (LM1 0.6 nH, LM2 0.4 nH
       on the final cores) reached every row through that one file.
     - rows phase_spread and stage_phase_spread (both move with ``spice/lm.spice``); faults
       coil_x10_ip and coil_x10_model, which patch that file
   * - R13
     - A 50 ohm port behind the copied tank leaves VGA2's input node near 41 ohm instead of about
       230 ohm, so the Miller term shrinks and the stage deck reads LM2 wrongly.
     - margin
     - Each stage bench drives its copied tank from a kit-device copy of the driving stage's output
       device, biased from the project's own reference as in the chain, with port 1 at that
       device's gate. VGA1's bench copies the LNA cascode, VGA2's copies VGA1's transconductor and
       its units at the highest code. Behind the stage sit its own tank and a copy of the next
       stage's input device.
     - ``make tank-match``: the tank node impedance of each stage bench within 5% of the chain's
       at the stage's lowest and highest codes
   * - R14
     - With the schematic's wire loads gone, the wires from the core's A and S ports to the
       off-core coil are in neither the extraction nor an estimate, and the LM sweep tunes to the
       wrong capacitance.
     - margin
     - ``spice/wires.spice`` gives each A and S wire 2.85 fF, Magic's extraction of 30 um of 2 um
       metal4 over field, the floorplan's wire from the core's A and S ports to the coil, in the
       level above and in both stage benches. The LM sweep ran on the extracted
       cores with these loads in place.
     - ``make lm-sweep``; rows phase_spread and stage_phase_spread
   * - F1
     - About 30 dB of gain sits ahead of VGA2's transconductor, which clips first at every code:
       input P1dB near -34 dBm, and HD2 of -30 dBc at -50 dBm. The specification has no linearity
       row.
     - product gap
     - The datasheet reports input P1dB, HD2 and HD3 at codes 0, 15 and 31 at tt on transistors,
       from ``make linearity``. The gain plan is unchanged.
     - ``make linearity``, recorded in ``doc/design_notes.md``
   * - F2
     - A deck run outside signoff without the kit's ngspice init gives another operating point on
       the same netlist.
     - test hazard
     - The start-up case test writes the kit's init lines into its run folder. Every make target
       runs through ``signoff sim``, and the command benches run under signoff's own init. With the
       init the start-up case's reference ends at 100.97 uA instead of 100.65 uA; the intact
       reference still settles at once and the case without the start-up device still ends at
       0 uA with no figure.
     - ``tests/test_startup_case.py``
   * - F3
     - The locked corners pair each FET corner with one R and C corner, which is the worst for gain
       but not always for phase.
     - robustness
     - ``make cross-corners`` runs sp at every FET corner (sf and fs too) crossed with every R and C
       corner, at -40 and 85 C and at 1.7 and 1.9 V, 56 points beside the five locked corners.
       Every row holds there on the repaired extracted cores; the worst spread is 3.53 degrees at ff
       with high R and C at -40 C and 1.9 V. The 3 degree stretch is missed at seven of the 61
       corners, ss_lowrc_hot among them, written down in ``doc/design_notes.md``. LM was chosen for
       the smallest worst case over all 61.
     - ``make cross-corners``; ``make lm-sweep``
   * - F4
     - The reference resistor is 0.6 squares of res_high_po at a width outside the kit's standard
       set, and the reference was already 29% low at ss_cold against the first cut's 30% guard.
     - margin
     - IREF is not drawn yet. When it is, the resistor becomes several squares of a standard width,
       checked at ss_cold.
     - row startup at every corner, ss_cold included, which now prints no figure when the reference
       ends more than 20% from the current its equation gives for the corner's resistor (G1); the
       resistor change itself is not built, and comes with the drawn reference
   * - F5
     - Rollet K is computed by hand and no Touchstone file is written.
     - ecosystem
     - ``meas/stab.py`` takes K from scikit-rf's own stability, and ``make touchstone`` writes one
       Touchstone file per code at tt, 0.1 to 10 GHz, into ``build/touchstone``.
     - row rollet_k; ``tests/test_meas_stab.py``; ``make touchstone``

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Buses and risers of the drawn cores carried more DC current than the kit's average limits at a
       90 C junction (VGA1's out bus 0.5 um wide with 2.5 mA, VGA2's vdump bus 0.5 um with 2.3 mA,
       out risers of one via1 for up to 0.39 mA). DRC, LVS and a capacitance extraction judge no
       current.
     - silicon
     - ``layout/vga.tcl`` holds one table of each conductor's worst DC current and sizes every bus,
       riser, mcon and via1 count from it with 20% of headroom, against the limits that it reads
       from the kit's technology LEF. The worst conductor is at 2.32 mA/um against 2.8 mA/um, at
       ss_lowrc_hot, where the reference runs highest.
     - ``make current-density``: each conductor's current from the chain's operating point at the
       five locked corners and codes 0 and 31, its width or cut count (cuts counted on the GDS), its
       density and its limit; it fails on any conductor over its limit, any missing current and any
       table value below the simulated worst. ``tests/test_current_density.py``
   * - L2
     - The p-tap ring's metal1 was broken at its four corners, so the MIM bottom plates reached VSS
       through about 300 ohm of li, which moved both stage spreads by as much as LM2 was chosen on.
     - silicon
     - The ring's metal1 is continuous. Every MIM bottom plate has its own metal3 strap onto a metal3
       return (a bar over the plates, a spine down the ring's right side and a bar along the bottom)
       that lands on the VSS bar at both ends.
     - LVS and DRC of both cores (``signoff run`` of each core's configuration); a connectivity probe
       of the GDS on metal1 to metal3 alone, run once and recorded in the design notes
   * - L3
     - Units of different bits sat in strips of different length, and the extraction passes no sa or
       sb, so the kit's stress model is off: VGA1's switches would lose more gm than its Mc units.
     - margin
     - Every unit is a two-finger strip that shares its source, with drains outside: VGA2's 1.4 um
       units pair with a unit of the same gate and source, and each 12 um VGA1 unit is drawn as two
       6 um fingers. Every finger then has a gate on its source side and a drain column facing
       another strip or an end dummy, and sa and sb are 0.29 and 0.73 um on all 80 unit fingers.
       The signed-off netlist still carries no sa or sb, because the kit's extraction passes none.
     - ``make stress``: sa and sb measured on the GDS and set by hand in a copy of each extracted
       netlist, stage bench on both at tt (every step moves by 0.1% or less on the final cores)
   * - L4
     - The signed-off view is capacitance only, and an RC extraction of VGA1 lost 0.8 dB and raised
       its spread from 0.66 to 0.98 degrees with no cause found.
     - hidden
     - The loss is wire resistance, traced by shorting one net's resistance at a time: VGA1's vss,
       transconductor gate and A, and VGA2's S. The transconductor's gate is now strapped at both
       ends, its sources drop into a metal2 plate onto the VSS bar, and every source column keeps
       metal1 up its strip. The rest (about 0.5 dB in VGA1 and 0.7 dB in VGA2 at tt) is accepted and
       written down; the signed-off view stays capacitance only. With the coils chosen on that
       view, VGA2's spread reads 1.57 degrees in the RC view against 0.97, through its A bus's
       resistance; this is written down and left to the rework of the compensation.
     - ``make rc``, recorded in the design notes
   * - M1
     - A code-blind model passed every model row at ff_cold, and no row judged the model's gain,
       which a code-blind model misses by about 18 dB.
     - hides a failure
     - The model bench prints the largest S21 magnitude difference at any code at 2.44 GHz and over
       the band, held by the project's rows model_gain_error (0.5 dB) and model_gain_error_band
       (1.5 dB) at every corner. A planted fault freezes the code inside the model.
     - rows model_gain_error and model_gain_error_band; fault model_code_frozen; the code-blind test
       in ``tests/test_model_fit.py``, which compares with the rows' own limits
   * - M2
     - The model had a DC path: with 50 ohm at each port RFOUT sat at 1.47 V and the model drew 16 to
       18 mA, so an array deck of four would inject DC into the next block.
     - wrong
     - Both ports are AC-coupled inside the model, the supply branches carry no DC, and the IP's
       supply current for the corner is the parameter ``idd``, drawn from VDD.
     - ``tests/test_model_dc.py``: both port voltages at 0 V and the supply current at ``idd``, at
       codes 0 and 31
   * - M3
     - Off the band the model departed fast, its S11 was a constant, and an input constant became a
       negative capacitor.
     - limited
     - The input match (Lg, the input MIM, the input device with its extension, Ls) and the buffer
       are written as their elements, and the fit spans 2.0 to 2.9 GHz.
     - the model bench prints the S21 and S11 errors at codes 0, 15 and 31 over 2.0 to 2.9 GHz;
       recorded in the datasheet
   * - M4
     - No fitted parameter set was shipped, and the model had no supply current, noise or
       compression.
     - ecosystem
     - ``make model-cards`` writes one card per locked corner into ``model/``, each naming the run
       that made it. Noise and compression are not in the model yet; they come with the modes.
     - ``tests/release_model_cards.py``, run by ``make test`` after the release run, fails when a
       committed card differs from the release run's fit; ``tests/test_model_cards.py``
   * - M5
     - Fitted values were not physical: output shares of 1.22 and 1.5, and unit capacitances 36 times
       apart for units 5 times apart.
     - margin
     - The shares are bounded at 1, each unit's pull from the output voltage is a term of its own,
       the units' conductance is fitted from every code of each stage, and the bench prints each
       fitted value beside the operating point's figure. VGA1's node A capacitance still fits
       slightly negative, which is written down as open.
     - the model bench's printed pairs (for example ``vga1_gm_ms`` beside ``vga1_gm_op_ms``); tests
       of a synthetic stage in ``tests/test_model_fit.py``
   * - G1
     - At 60 crossed points the spread reached 3.6 degrees at ss with low R and C at 85 C and at ff
       with high R and C at -40 C. At the first the reference ran about 40% above its design value,
       so the start-up bench's 30% guard printed nothing.
     - robustness
     - A fifth locked corner, ss_lowrc_hot. The start-up guard judges the reference against
       I = n VT ln(K) / R for the corner's resistor, read from a copy of the reference resistor in
       the bench, within 20%. ``make cross-corners`` covers both ends of the supply, and
       ``make lm-sweep`` chooses LM1 and LM2 for the smallest worst case over every crossed point.
     - every row at ss_lowrc_hot; start-up case tests at tt and at ss_lowrc_hot in
       ``tests/test_startup_case.py``; ``make cross-corners`` and ``make lm-sweep``, recorded in the
       design notes
   * - P2
     - A 0.5 dB gain error over the band failed the landed model at every corner, and a 1.0 degree
       phase-error row did not stop a code-blind model.
     - row fails
     - The gain error is held to 0.5 dB at 2.44 GHz and 1.5 dB over the band. The phase-error row
       stays at 1.5 degrees.
     - rows model_gain_error, model_gain_error_band and model_phase_error

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Three shipped cards fitted the LNA gate's shunt conductance negative, so the model's S11
       exceeded 1 below 0.42 GHz and a transient with 50 ohm ports grew to 71 V within 400 ns.
     - wrong result
     - Every conductance and capacitance of the fit is bounded at zero or above in the solve itself,
       and each node whose conductance may sit at zero has 1 nS to VSS. The model bench prints the
       largest \|S11\| or \|S22\| over 0.1 to 10 GHz at every code.
     - row model_reflection (at most 0 dB, every corner); ``tests/test_model_transient.py`` runs each
       committed card 500 ns with 50 ohm ports and a 1 mV tone, and finds the growth of an active
       card kept in ``tests/cases/``
   * - V2
     - The gain-error rows were wider than VGA1's whole range, so a model with G0 and G1 exchanged,
       or with VGA1 frozen, passed every model row.
     - hides a failure
     - The model bench prints the largest error of any of the 31 steps at 2.44 GHz and the model's
       own smallest step, held to 0.1 dB and 0.01 dB. A planted fault exchanges G0 and G1 inside
       the model.
     - rows model_step_error and model_step_min; fault model_g0_g1_exchanged, named on both
   * - V3
     - The staleness test passed a card whose values each moved by 0.95%, which failed
       model_gain_error at 0.67 dB.
     - hides a failure
     - The test compares each committed card's S21 at every code with the release run's fresh card
       over the band, within 0.05 dB and 0.2 degrees.
     - ``tests/release_model_cards.py`` (``make model-cards-check``, run by ``make test`` after the
       release run); a card with fifteen values moved by 0.95% in ``tests/test_model_cards.py``
   * - V4
     - Each VGA transconductor's replica was a lone finger, so with the drawn sa and sb the kit's
       stress model ran the transconductor 43 to 45% above its mirror ratio and pushed VGA1's A bus
       past the kit's current limit.
     - silicon
     - The replica is a finger at the centre of the transconductor's own row of 25 fingers, with a
       dummy at each end and a tap strip beyond each. ``make stress`` sets the drawn sa and sb on
       every transistor of both cores, and the layout's current table takes the larger of the two
       views' currents. With stress the transconductor runs 1.7 to 2.8% below the signed-off view.
     - ``make stress`` and its mirror benches at the five locked corners; ``make current-density``
       (every conductor within the kit's limits), recorded in the design notes
   * - V5
     - A and S were fed from one end of the row, and the compensation was tuned on a view that
       silicon would not reproduce: VGA2's spread read 0.97 degrees capacitance-only and 1.57 in the
       RC view.
     - margin
     - A and S are fed at the row's centre on metal4 straps, over the transconductor. The bus
       resistance was not the cause: the remaining difference lies in the wire resistors at each
       transistor's source and drain, which hold the fingers' contacts (185 ohm a licon in the kit's
       Magic technology) and which the capacitance-only view leaves out.
       VGA1 meets the 0.3 degree target (0.16 degrees), VGA2 misses it (1.03 degrees at ff_cold,
       0.27 with those resistors shorted) after three recorded drawings. No coil pair holds both views
       within 3 degrees, so the coils are chosen on the signed-off view, and both misses are listed
       in ``signoff/pending``.
     - ``make rc`` (each code's phase in both views at the five locked corners), ``make rc-ip``,
       ``make lm-sweep``; ``tests/test_compare_stage.py``
   * - V6
     - VGA1's row was not common-centroid for Md and G0.
     - margin
     - Md is split into two 6 um fingers, each paired with half of an Mc unit either side of the
       row's centre. G0 stays one whole strip beside the centre, 0.725 um from the centroid; its
       step moves by about 1.2e-5 dB for each mV per 100 um of threshold gradient.
     - LVS of VGA1 (``signoff run signoff/vga1.toml``); the gradient estimate in the design notes
   * - X4
     - Agreement of the two views judged on the spread at tt passed cores whose nulls lay on
       opposite sides at other corners.
     - hides a failure
     - Each code's phase against the reference code is compared between the views at every
       frequency of the band and at every locked corner.
     - ``tools/compare_stage.py`` in ``make rc`` and ``make rc-ip``; ``tests/test_compare_stage.py``
   * - X5
     - Half of G0 would be a lone finger with another diffusion context.
     - wrong
     - G0 stays whole beside the centre (V6); every unit finger keeps sa 0.29 um and sb 0.73 um.
     - ``make stress`` (sa and sb measured on the GDS for every finger)

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - G2
     - The IP has no power-down, which a receive element of a time-division radio needs between its slots.
     - product gap
     - Pin EN, with a mirror-gate switch, a start-up kick opened by EN and clamps on every bias line (plan, section Modes). Not built.
     - none yet
   * - G3
     - Input P1dB is -33 to -34 dBm at every code, so lowering the code buys no linearity.
     - product gap
     - Pin LG, a low-gain mode that steers the LNA's cascode current (plan, section Modes). Not built.
     - none yet
   * - P1
     - A low-gain drop of 15 dB leaves the input P1dB near -19 dBm at tt and about -25 dBm at ff_cold at code 31.
     - row fails
     - A drop of at least 21 dB and a compression row at -20 dBm of input in the low-gain mode. Not built.
     - none yet
   * - P3
     - With the mirrors off, the bias lines drain only through the replica diodes, so the supply current falls as 1/t.
     - row fails
     - NMOS clamps on every bias line from one inverter of EN; the off current read 10 us after EN falls. Not built.
     - none yet
   * - P4
     - Noise and a transconductor limit fitted at the ports would follow the low-gain transfer wrongly.
     - wrong
     - Noise sources and limits in the stages where they arise, with a current limit in the buffer. Not built.
     - none yet
   * - P5
     - A start-up pull-up fed from EN would put EN on a junction while the IP's supply is off.
     - silicon
     - EN and LG drive gates only. Not built.
     - none yet
   * - V7
     - Outside 2.0 to 2.9 GHz the model's S21 is far from the IP's, and the valid span is easy to miss.
     - limited
     - The bench prints the S21 error at 0.1 to 10 GHz, and the README gives the valid span. Not built; the README already says that a card matches its own corner only.
     - none yet
   * - X1
     - Counting start-up from the ramp's end misreads a start with EN rising after the ramp.
     - row fails
     - The EN bench counts from the later of the ramp's end and EN's edge. Not built.
     - none yet
   * - X2
     - LG on the dump's gate makes the low-gain share depend on the pin's level.
     - hides a failure
     - A switch through an inverter ties the dump's gate to VSS or to the main part's gate net. Not built.
     - none yet
   * - X3
     - At ff_cold a 21 dB drop leaves no margin on the -20 dBm compression row.
     - row fails
     - The share is sized at ff_cold for a drop of about 24 dB. Not built.
     - none yet
