Design review
=============

The plan was reviewed before any circuit existed, by reviewers who read only the specification and
the plan and worked each case by hand. A second review of the plan added case S1. The table keeps
every case that held for the plan, how the design answers it, and the test or run that covers it.
Figures quoted here come from the runs named in the last column; the LM sweep, the pin runs and the
design run are make targets that are not part of CI, and their recorded results are in
``doc/design_notes.md``.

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
       neighbours and the full coil model. The design values are LM1 = 1.0 nH and LM2 = 1.0 nH. The
       width law and the carry rule are judged on S21 at 2.44 GHz, not on DC fractions.
     - ``make lm-sweep`` (phase spread, smallest step and gain for each LM pair at tt); rows
       gain_step, phase_spread, function_codes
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
       28 carry is 0.235 dB at tt (``signoff run``). The port table bounds a high pin to VDD within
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
     - ``make design-run`` prints each VGA's input capacitance at codes 0 and 31; row
       phase_spread; row model_agreement once the model exists
   * - R7
     - A beta multiplier also rests at zero current, and a failed operating point falls back to a
       transient one. With the bias dead the stability, loop and start-up rows read as passes.
     - hides a failure
     - Every .sp, .ac and .noise script reads the IP's supply current at its own operating point
       and prints no figure outside 6.65 to 19.95 mA. The start-up script prints settle_us only
       when the final reference current lies within 30% of 100 uA and has been seen to settle.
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
     - The coil fault plants LM at ten times its value and names spec:phase_spread, and the
       model's printed spread must move with it. This comes with the model, which is not built
       yet; the uncompensated spread is printed beside the compensated one as measured.
     - not built yet (listed in ``signoff/pending``); row phase_spread_uncompensated
   * - S1
     - With G3 to G0 20 mV high and G4 20 mV low, and 0.15 V of switch overdrive, the carry from
       code 15 to 16 can lose about 1.1 dB and fall, and no bench applied such a skew.
     - row fails
     - The project's configuration holds the skew as its own rows at every corner and in 30
       mismatch samples. The VGA2 units run at about 0.16 to 0.19 V of saturation voltage in
       velocity saturation, where gm moves less with the gate voltage than the square law says.
       Under this skew the 15 to 16 step is 0.58 dB at tt and 0.34 dB at ss_cold
       (``signoff run``).
     - rows gain_step_pin_skew, gain_step_pin_skew_mismatch
