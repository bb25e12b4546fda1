Design review of the plan
=========================

The plan was read by reviewers who had no part in it, given only the
requirements and the plan. Each case below was worked through again and the
plan changed where it held. No limit of the specification was eased. Rows
named in signoff/ikat.toml are run by ``signoff run``; a case whose test is
not built yet is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - npn13G2 area mismatch (10 % per instance) leaves a PTAT residual after a
       27 C trim, 13.5 mV at 3 sigma at 125 C with 4 and 32 instances.
     - serious
     - 8 and 64 unit instances, the residual carried by the model's yield; 16
       and 128 if that yield falls under 99.7 %.
     - The model bench's 1,000-sample yield and trimmed error at every corner
       (model_trim_stretch, a stretch row, not met); make trim-mismatch, 30 samples trimmed at 27 C and held at -40 and 125 C
       over 3.0 to 3.6 V at fast_hot and slow_cold, in doc/trim_mismatch.md
       (commit 511c11c): worst trimmed error -7.75 and -9.48 mV, 3 sigma 9.0
       and 13.5 mV, every sample within ±18 mV.
   * - R2
     - A bandgap set to 1.2 V drifts +0.37 mV/K, +33 mV at 125 C after trim.
     - serious
     - vbg at the npn13G2 zero-TC point, which the card's TNF moves from the
       expected 1.09 V to 1.043 V (R2/R1 of 7.53); vref tapped at 0.5754.
     - trip_after_trim at -40, 27 and 125 C at every corner; the reference
       bench prints vbg and vref at each temperature.
   * - R3
     - ready from vbg > 0.9 V releases reset below the trip while VDDIO rises.
     - serious
     - ready needs VDDIO above 2.6 V with hysteresis, bias current and a settle
       timer, restarted by a VDDIO drop.
     - vddio_sequencing (10 us and 1 ms ramps, a 10 us fall and a sag to
       1.5 V with VCORE at 1.00 V) and ready_after_settle, at every corner.
       The first cut failed vddio_sequencing, because a fast VDDIO fall pulled
       vref down before ready fell; the amplifier's indirect Miller
       compensation and a faster lockout fixed it.
   * - R4
     - A cross-coupled up shifter has no defined state without VCORE, so FORCE
       can replace the tap while VCORE rises.
     - serious
     - Single-ended up shift: force_hv is low whenever VCORE or force_en is
       low.
     - vcore_sequencing (1 ms VCORE ramp, FORCE at 0.7 V) at every corner.
   * - R5
     - Leaving test mode with FORCE below the threshold reset the die.
     - serious
     - Handled in ikat_ctrl by the rule of S1, which replaces the 128-clock
       blanking.
     - Logic bench case of a trip in test mode with FORCE under the
       threshold; logic_testmode_exit, the whole monitor with ikat_ctrl in
       d_cosim leaving test mode after FORCE is raised, at every corner.
   * - R6
     - An rhigh bias resistor gives 0.32 to 0.53 of the typical current at
       slow_cold, so the reset delay reaches 2.8 us.
     - serious
     - rppd resistor in a weak-inversion multiplier; 2 uA comparator pair
       sized for 0.5 us at typical.
     - reset_delay at every corner; response runs at ss 125 C and ff -40 C
       outside CI (make review, in doc/review_runs.md).
   * - R7
     - A strong-inversion multiplier with an rhigh hysteresis resistor spans
       12.8 to 43 mV of hysteresis.
     - serious
     - Weak-inversion pair and multiplier; hysteresis current vref over an
       rppd Rh built from the unit of Rb.
     - hysteresis at -40, 27 and 125 C at every corner.
   * - R8
     - A 0.5 um rhigh divider has a 0.34 % ratio sigma (3.7 mV).
     - minor
     - Divider at 1 um width.
     - untrimmed_spread; the model bench's divider-only mismatch run of 31
       instances (divider_ratio_sigma_ppm).
   * - R9
     - FORCE switch leakage at 125 C moves the trip by 2 mV per um of width.
     - minor
     - 0.3/2 um switch, 0.5 mV in the budget.
     - make review: a fast_hot run with FORCE at 0 V and at VDDIO on the
       switches of T1, in doc/review_runs.md.
   * - R10
     - Ramp lag of 2 to 4 mV at 50 to 200 V/s, and CI time.
     - minor
     - Trips measured in two phases: a bracket, then 10 V/s over a 20 mV
       window; the trim search on the comparator state.
     - Tests of the trip measurement with known crossings; CI time in the
       README; make review compares 10 and 100 V/s at three corners, in
       doc/review_runs.md.
   * - R11
     - Amplifier noise gives 1.1 mV at 3 sigma before resistor noise.
     - minor
     - 5 to 10 pF of cmim on vref, 1.5 mV budgeted.
     - .noise of the reference path and the comparator's input in the model
       bench, after a check that rppd and rhigh make 4kTR noise (noise_mv).
   * - R12
     - Equal tap resistors give steps of 6.0 to 7.2 mV and a bisection a step
       off.
     - minor
     - Graded taps (generated), and a search that measures the last code and
       both neighbours.
     - The divider bench prints the step; tests of the search on a known
       monotonic curve and on an uneven step; the trim bench prints the code.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A blanking state that ignores por_n after test mode wakes at random at
       power-up with CLK stopped, and delays a real brown-out by up to 2.56 us.
     - serious
     - ikat_ctrl gates por_n with TEST_MODE alone, with no blanking counter.
       The tester raises FORCE until CMP_OUT is high before it ends test mode.
     - Logic bench cases for power-up with CLK stopped and for a brown-out
       right after test mode; logic_clock_stopped and logic_testmode_exit on
       the whole monitor with ikat_ctrl at every corner.
   * - S2
     - A rail collapsing at 1 V/us to 0.6 V leaves the VCORE inverters below
       threshold, so por_n stays high for tens of microseconds.
     - serious
     - An HV NMOS clamps por_n to VSS, driven at VDDIO levels by the inverse of
       ok_hv; the VCORE inverters remain for a missing VDDIO.
     - collapse_delay at every corner.
   * - S3
     - A FORCE switch that replaces the tap hides the divider from the tester,
       so the trim leaves the divider error (6.9 mV at 3 sigma) uncorrected.
     - serious
     - In test mode FORCE joins the selected tap, which stays on vsense. With
       FORCE undriven the tester sweeps VCORE and reads CMP_OUT.
     - testmode_trip and testmode_step (codes 16 and 20).

Review of the first cut
-----------------------

The first cut of the whole monitor was read again, netlists and testbenches,
with single-testbench runs at one corner. Rows named here are run by
``signoff run``; make targets are run outside CI and write their results
under doc/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - FORCE driven from 100 Ohm through the threshold, VCORE at its start
       value, code 16: the comparator flips with FORCE 5.8 mV below the tap's
       voltage at the normal-mode trip at tt, 22 mV at fast_hot, because the
       single FORCE switch joins a live 300 kOhm tap.
     - serious
     - Force and sense apart: in test mode the tap joins FORCE through one
       switch and FORCE reaches vsense through a second that carries no
       current. FORCE is loaded as a tester's pin (50 pF, 1 nA).
     - force_sense (±0.5 mV), testmode_trip and testmode_step at every
       corner; R9's run on the new switches (make review).
   * - T2
     - The loop testbench finds no operating point at slow_cold 125 C.
     - serious
     - The loop testbench settles a transient from zero and starts its AC
       runs from that state, printing vbg and va - vb there.
     - phase_margin at every corner and temperature.
   * - T3
     - The comparator's replica loop (xmpa, xmpb, xmh, xccomp) is a feedback
       amplifier whose stability is not shown.
     - serious
     - A Tian loop testbench of the replica loop as built.
     - replica_phase_margin (at least 55 degrees) at every corner and
       temperature.
   * - T4
     - A reference that stays at zero leaves vref at zero, and every rail
       reads good, since ready does not look at the reference.
     - serious
     - refok compares the hysteresis current (vref over Rh) with an eighth
       of the bias current and joins the output gate.
     - make deadref: a copy with both start-up aids disabled rests dead at
       tt and slow_cold, where por_n stays at 0 V for 600 us with ready
       high. At fast_hot the patched copy starts by itself. Last run on
       commit 95f765b, on the comparator with a plain inverter.
   * - T5
     - CI took 37.5 minutes on a clean clone.
     - serious
     - Rb and Rh from one 1 x 119 um unit (5 and 56 units); the trim testbench
       makes four runs per point where it made fifteen power-ups. With the
       drawn core, repeats of stalled runs took CI to 48 minutes; the
       comparator's Schmitt trigger, whose edge caused the stalls, is now a
       plain inverter, and the repeats cost about one run each.
     - The time that .ci/run prints, in the README.
   * - T13
     - ±150 mV at 1 MHz on VDDIO resets the monitor with the rail 12 mV above
       its falling trip, at tt, slow_cold and fast_hot.
     - serious
     - The comparator's input wells are fed from a filtered VDDIO and vsense
       has 1 pF, cutting vsense's ripple from 56 to 8.3 mV peak to peak.
     - vddio_ripple at 100 kHz, 1 MHz and 10 MHz at every corner; the disturb
       testbench prints vsense and vref peak to peak at 1 MHz.
   * - T6
     - A slow ramp that chattered would pass, since the trip takes the first
       crossing.
     - minor
     - The whole testbench counts por_n's edges in its slow-ramp run.
     - single_edges at every corner and temperature.
   * - T7
     - A 1 us VDDIO step moves vsense and vref together by about 9 mV; after
       a trip a step from 3.0 to 3.6 V released por_n 6 mV below the rising
       trip at tt.
     - minor
     - The hysteresis switch and the release of ok_hv slew on 44 nA, so a
       glitch of good under about 6 us changes neither.
     - vddio_step_good and vddio_step_reset at every corner.
   * - T8
     - The input pair kicks vref when it decides and releases.
     - minor
     - None needed; the kick recovers in a few microseconds.
     - The response testbench prints vref_kick_reset_mv and
       vref_kick_release_mv.
   * - T9
     - Test mode read the falling trip 0.70 to 0.88 mV above normal mode.
     - minor
     - After T1 the comparator flips at the same vsense - vref in both modes.
       With FORCE loaded as a tester's pin, test mode reads lower by the
       tester's 1 nA on the tap (0.45 mV at vsense at slow_cold, 0.8 mV of
       rail); the test-mode runs measure under 2.5 V/s so the pin's 50 pF
       does not add a lag. The same test-mode deck moved by 0.94 mV with the
       simulator's node shunt (1e12 against 1e11 Ohm), of the size of the
       former offset; its node was not found (note on the test-mode offset).
     - testmode_trip at every corner.
   * - T10
     - ``make whole`` ran four whole runs.
     - minor
     - It runs tt at 27 C alone.
     - The Makefile.
   * - T11
     - A run that passed on a repeat with other integration settings said so
       only in its log.
     - minor
     - Every command testbench prints the repeat used as the figure attempt.
     - The report of every run.
   * - T12
     - The README's table named an older commit and called ikat_bgcore
       hand-written.
     - minor
     - The table names the final run; generated netlists are named as such.
     - The README.
   * - T14
     - With VCORE at 1.090 V while VDDIO ramps in 10 us, por_n ends high at
       tt, slow_cold and fast_hot: release depends on the order of the rails.
     - minor
     - The hysteresis stays on until good, ready and refok are all high.
     - rail_order at every corner; the disturb testbench prints the highest
       por_n while VDDIO ramps with the rail 20 mV below the falling trip.
