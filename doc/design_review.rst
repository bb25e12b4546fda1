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
     - Model yield and trimmed error (not built yet, pending); a 30-sample
       mismatch run of the trim bench at 125 C outside CI (pending).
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
     - Logic bench and one whole-circuit exit run (not built yet, pending).
   * - R6
     - An rhigh bias resistor gives 0.32 to 0.53 of the typical current at
       slow_cold, so the reset delay reaches 2.8 us.
     - serious
     - rppd resistor in a weak-inversion multiplier; 2 uA comparator pair
       sized for 0.5 us at typical.
     - reset_delay at every corner; response runs at ss 125 C and ff -40 C
       outside CI (pending).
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
     - untrimmed_spread; a divider-only mismatch run among the model's block
       runs (not built yet, pending).
   * - R9
     - FORCE switch leakage at 125 C moves the trip by 2 mV per um of width.
     - minor
     - 0.3/2 um switch, 0.5 mV in the budget.
     - A fast_hot run with FORCE at 0 V and at VDDIO (pending).
   * - R10
     - Ramp lag of 2 to 4 mV at 50 to 200 V/s, and CI time.
     - minor
     - Trips measured in two phases: a bracket, then 10 V/s over a 20 mV
       window; the trim search on the comparator state.
     - Tests of the trip measurement with known crossings; CI time in the
       README; a two-rate comparison run (pending).
   * - R11
     - Amplifier noise gives 1.1 mV at 3 sigma before resistor noise.
     - minor
     - 5 to 10 pF of cmim on vref, 1.5 mV budgeted.
     - .noise of the reference path in the model bench (not built yet,
       pending).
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
       right after test mode (ikat_ctrl not built yet, pending).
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
