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

Review of the built specification
---------------------------------

The built monitor, with the drawn core, the logic, the model and the
datasheet, was read again and single testbenches were run at tt, slow_cold
and fast_hot. Each case below has a row or a figure that covers it; figures
are in the README's table, from the final CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - FORCE raised past the threshold, CMP_OUT high, TEST_MODE lowered 1 us
       after FORCE rose, with ikat_ctrl in d_cosim at tt: RST_N low for
       9.9 us. CMP_OUT follows the raw decision at once, while por_n waits on
       the slow release (44 nA into 150 fF), and clear_n = por_n | test_mode
       then clears the stretch.
     - serious
     - In test mode (force_hv high) each comparator's slow release is
       bypassed by a switch across its 44 nA foot (xmnt), so por_n follows
       the raw decision within a gate delay. Outside test mode the slow
       release is unchanged.
     - logic_testmode_exit and io_testmode_exit with TEST_MODE lowered 1 us
       after CMP_OUT rises, at every corner; the logic bench's case with
       cmp_raw rising before por_n; whole_logic prints the lag from cmp_raw
       to por_n in test mode (testmode_lag_us, io_testmode_lag_us).
   * - V2
     - The ripple was applied at the supply's source behind 1 Ohm and 100 nF,
       so the pin saw 150, 127 and 24 mV at 100 kHz, 1 MHz and 10 MHz.
     - serious
     - The tone is a source in series between the decoupled supply and the
       VDDIO pin, so the pin sees all of it. The circuit was not changed.
     - vddio_ripple at every corner; disturb prints the peak-to-peak at the
       pin for each tone (vddio_pp_100k_mv, vddio_pp_1m_mv, vddio_pp_10m_mv,
       300 mV each).
   * - V3
     - startup judged settling against each run's own final value, so a
       reference resting in a wrong state would pass.
     - lesser
     - The settled vref is also compared with the DC vref of a separate run
       of the reference alone at the corner.
     - startup_vref_dc (within ±2 mV) at every corner.
   * - V4
     - The model's yield drew comparator, amplifier and divider offsets at
       one temperature, so the 27 C trim removed them, and left noise out.
     - lesser
     - Offsets are drawn at -40, 27 and 125 C with the same seeds, the core's
       rppd mismatch and a noise draw are added to each sample, and the
       result is compared with the 30-sample transistor run.
     - The model bench's yield and model_trim_stretch at every corner; the
       note "Model yield against the transistor runs".
   * - V5
     - signoff/pending said nothing was open while model_trim_stretch missed.
     - lesser
     - Every missed stretch row has a line in signoff/pending with its best
       figure.
     - signoff/pending, which CI prints.
   * - V6
     - testmode_step fed 1 nA into FORCE at code 16 and drew 1 nA at code 20,
       adding about 0.26 mV per code.
     - lesser
     - The step is measured with the same leakage at both codes; the
       opposite case is printed, and the datasheet states the pin leakage
       that a trim reading assumes.
     - testmode_step at every corner; testmode prints test_step_opposite_mv.
   * - V7
     - rst_n = released | test_mode, so a glitch on TEST_MODE released RST_N
       at once.
     - lesser
     - Test-mode entry is qualified by two CLK edges (a synchroniser on
       TEST_MODE, cleared while TEST_MODE is low); exit is immediate.
     - The logic bench's cases testmode_glitch (a 1 ns pulse during reset
       leaves RST_N low) and testmode_vddio_exit.
   * - V8
     - On a 20 ms VDDIO ramp reset released at 2.50 to 2.77 V, guarded by the
       lockout alone.
     - lesser
     - The second threshold holds reset until VDDIO is above its rising
       trip.
     - io_power_up and power_orders (sequence testbench) at every corner.
   * - V9
     - About 1 us after a 10 us VDDIO ramp vbg fell to 0.13 to 0.24 V below
       ground at tt and slow_cold before it settled.
     - lesser
     - Cause found (note "vbg falls below ground at the end of a 10 us VDDIO
       ramp"): the amplifier's fold node, pulled up while the bias starts,
       pushes vbg through the Miller capacitor past the latch's clearing
       level before the driver conducts. It is harmless (ready is low for
       80 to 174 us) and a fix would change the drawn core, so none is made.
     - startup prints vbg_min_v at every corner.
   * - V10
     - The reset delay's start and fall were unstated. From 1.32 V, a 100 ns
       fall at ss, -40 C and 3.6 V misses 2 us.
     - lesser
     - The datasheet states both and specifies the delay from 1.2 V.
     - reset_delay, logic_brownout_delay

Second threshold
----------------

The VDDIO channel is built as planned in the architecture's section on the
second threshold, with these departures:

- Each comparator keeps its own slow release, and the two ok_hv outputs meet
  in a NAND at VDDIO levels (the por_n clamp) and in a NAND on VCORE. The
  releases run in parallel, so the release lag is the longer of the two,
  not their sum, and no extra gate sits in either decision path.
- The VDDIO instance's hysteresis is scaled by a second tap of Rh: 56 units
  to htap and 18 more to vss. The core instance ties htap to vss; the VDDIO
  instance leaves it open, so its hysteresis current falls to 0.27 uA and
  its hysteresis at VDDIO is about 50 mV.
- ikat_iodiv's tap is filtered by 0.5 pF, against the core tap's 1 pF.
- The trim testbench chooses each code from the trip measured at code 16
  and the step law, where the tester's procedure measures the predicted
  code and its neighbours; the divider testbench holds the step of every
  code.
- The sequencing testbench's 20 ms ramp keeps its slope (165 V/s) from
  2.2 V to the rail and moves as the 10 us ramp does below 2.2 V, where the
  lockout holds ready low (note "Long VDDIO ramps stalled with a large
  step").
- The supply-current testbench meters each block's VDDIO pin and prints
  each channel's share (core_ua, io_ua) beside the shared blocks'
  (shared_ua).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Sharing ib_cmp halves both tails, doubling the core's hysteresis to
       about 53 mV and taking the reset delay past 2 us.
     - serious
     - ikat_bias has a fourth cascoded 1 uA output, ib_io.
     - hysteresis and reset_delay at every corner, with the second channel
       in place; the bias testbench prints ib_io_ua.
   * - P2
     - A VDDIO reading in test mode, left with TEST_MODE lowered 1 us after
       CMP_OUT rises, reset the die through the second instance's slow
       release.
     - serious
     - Neither instance uses its slow release in test mode (V1's switch in
       both); the exit rule asks for CMP_OUT high under both TEST_SEL
       settings.
     - io_testmode_exit and logic_testmode_exit at every corner.
   * - P3
     - The plan moved the ripple row to make room for a 2.800 V trip.
     - serious
     - The ripple rows stay; the trip is 2.750 V.
     - vddio_ripple at every corner; make review runs ripple_top at
       slow_cold with TRIMIO set so that the trip sits at the top of its
       window, ripple on (review runs report).
   * - P4
     - Each decision kicks vref by 3 to 5.5 mV, moving the other channel's
       threshold.
     - lesser
     - None needed.
     - cross_kick at every corner: each channel's raw decision holds while
       the other rail crosses both its trips, its own rail 12 mV above its
       falling trip.
   * - P5
     - The reference and comparators must decide correctly with VDDIO near
       its trip.
     - lesser
     - None needed.
     - saturation_margin adds a low_io state (VDDIO at 2.70 V) at every
       corner; margins prints worst_low_io_mv.
   * - P6
     - The VDDIO replica loop, with Rh's tap open, is not shown stable.
     - lesser
     - None needed.
     - io_replica_phase_margin at every corner and temperature.
   * - P8
     - Found in CI: a 1 us VDDIO step from 3.0 to 3.6 V kicked vref by 7.7 mV
       at fast_hot, through both comparators' filtered wells, and tripped the
       core comparator 20 mV above its trip (vddio_step_good and
       vddio_ripple failed there).
     - serious
     - 10 pF of cmim on vref in ikat_top beside the core's 5 pF (note "A VDDIO
       step tripped the core comparator at fast_hot"). The start-up settling
       at slow_cold rose to 45 us, under its 50 us limit.
     - vddio_step_good and vddio_ripple at every corner; startup.
   * - P9
     - Found in CI: the VDDIO replica loop, with Rh's tap open, had 54.8
       degrees at fast_hot and 125 C.
     - serious
     - 1 pF across the tap resistor (xchtap), which the core instance shorts.
     - io_replica_phase_margin at every corner and temperature.
   * - P7
     - A planted fault in the new channel.
     - lesser
     - signoff/faults/circuit_iodiv_select.patch takes TRIMIO4 inverted in
       the last stage of the tap tree, so code 16 reads the taps of code 0.
     - io_divider_mid_trip, the divider testbench.
