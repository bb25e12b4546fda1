# IKAT

IKAT is a brown-out and power-on-reset monitor for the 1.2 V core rail (VCORE) of a processor or accelerator. It runs from the 3.3 V I/O rail (VDDIO) on IHP SG13G2 and holds reset low while the core rail is below a falling trip of 1.080 V, which a one-time 5-bit trim sets to within ±18 mV over process, 3.0 to 3.6 V and -40 to 125 C. A second channel holds reset low while VDDIO itself is below 2.750 V, set by its own 5-bit trim. A test mode lets a production tester read the trip point through the comparator without resetting the die.

The trip is the bandgap's 0.600 V reference compared with a tap of an rhigh divider on VCORE. The comparator adds hysteresis on the rising side only, so the falling trip carries nothing but its offset. The hysteresis current is vref over an rppd resistor built from the same unit as the bias resistor of a weak-inversion beta multiplier, and the comparator's input pair runs in weak inversion from that multiplier. The hysteresis is therefore set by a resistor ratio and stays flat over corners and temperature.

Reset is released only when the bias and the VDDIO lockout are ready, the reference is alive (vref above about 0.2 V) and both rails are above their rising trips, in whichever order the rails come up. Release follows the decision by 6 to 8 us, so that a short glitch from a VDDIO step cannot release reset. Assertion is immediate.

## Block diagram

```
VDDIO ─┬────────────────┬──────────────────────┬───────────────────────┐
  ikat_bias ──ib──► ikat_ea ◄── va, vb ── ikat_bgcore (npn 8:64, rppd,   │
  (beta mult., rppd,  (FC + class-A  ─vbg─►  start-up, vref 0.600 V,   │
   start-up, UVLO,     Miller)                cmim on vref)            │
   settle timer) ─ready─────────────┐         │vref                    │
       │ib_cmp, ib_io                ▼         ▼                        │
VCORE ─ ikat_divider ──vsense──► ikat_comparator ──ok_hv, cmp_hv───────┤
        (rhigh, 32 graded taps,    (one-sided hysteresis)               │
         FORCE forced and sensed apart) ◄─force_hv                      │
TRIM[4:0] (VDDIO levels) ──┘                                            │
VDDIO ─ ikat_iodiv ──vsense_io──► ikat_comparator ──ok_io_hv, cmp_io_hv─┤
        (rhigh, 32 graded taps)   (Rh tap open: scaled hysteresis)      │
TRIMIO[4:0] (VDDIO levels) ──┘                                          │
ikat_levels: ok_hv, ok_io_hv ─► por_n; cmp_hv, cmp_io_hv ─► cmp_raw, cmp_io_raw
             on VCORE; force_en ─► force_hv
```

## Results

The figures of signoff/ikat.toml below come from one run of `.ci/run` (`make check`, which runs `signoff run` on each configuration) on a clean clone of commit fb57b7c with an empty HOME, on 2026-12-26: SIGNOFF PASS for both configurations, 57 of 57 rows of signoff/ikat.toml, every planted fault caught, in 2,409 s by its own count. The rows core_vbg and ea_offset come from signoff/ikat_core.toml in the same run. The bandgap core and its amplifier (ikat_bgcore, ikat_ea) are simulated from their drawn layout, extracted with capacitance only (signoff's report calls every row "met on the schematic", since the other blocks are simulated from their schematics with estimated wire loads). "Corners" means tt, slow_cold (ss, 3.0 V, wcs passives) and fast_hot (ff, 3.6 V, bcs passives), each at -40, 27 and 125 C where the row asks. Stretch rows gate nothing; the two that are missed stand in signoff/pending with their best figures. That run's CPU time was not counted, because .ci/run took `times` from a subshell and printed 0 core-minutes. A later run of `.ci/run` on a clean clone of commit 08e39aa with an empty HOME, with the same circuits and testbenches, gave each of the 61 worst-case figures in signoff/ikat.toml's report again, to the digits the datasheet prints (the figures of signoff/ikat_core.toml were not compared), SIGNOFF PASS for both configurations, in 3,626 s and 418 core-minutes of CPU by its own count. That is over the budget of 30 minutes and 180 core-minutes (signoff/pending). The datasheet (doc/datasheet.md) has every row with its minimum, typical and maximum, and its plots, from the same run.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| monitor_typical | 1005 to 1155 mV | 1080 mV | tt | met |
| monitor_corners | 985 to 1175 mV | 1074 to 1086 mV | corners | met |
| trip_after_trim | ±18 mV | -3.245 to 3.232 mV | corners | met |
| supply_shift | at most 6 mV | 0.0005978 to 0.007179 mV | corners | met |
| untrimmed_spread | at most 25 mV | 14.28 mV | tt, 30 samples | met |
| untrimmed_spread_stretch | at most 16.67 mV | 14.28 mV | tt, 30 samples | met (stretch) |
| hysteresis | 15 to 35 mV | 25.05 to 26.1 mV | corners | met |
| reset_delay | at most 2 us | 0.5249 to 1.238 us | corners | met |
| phase_margin | at least 55 deg | 82.66 to 84.5 deg | corners | met |
| startup | at most 50 us | 31.23 to 45.26 us | corners | met |
| supply_current | at most 40 uA | 21.68 uA | tt | met |
| model_agreement | ±4 mV | -0.06496 to -0.003732 mV | corners | met |
| model_trim_stretch | ±10 mV | -14.57 to -12.61 mV | corners | missed on the schematic (stretch) |
| logic_bench | at most 0 | 0  | tt | met |
| logic_reset_known | at most 0 | 0  | tt | met |
| flow_routed | at most 0 | 0  | tt | met |
| flow_setup_slow | at least 0 ns | 11.36 ns | tt | met |
| flow_hold_slow | at least 0 ns | 0.3703 ns | tt | met |
| flow_setup_fast | at least 0 ns | 11.74 ns | tt | met |
| flow_hold_fast | at least 0 ns | 0.1266 ns | tt | met |
| vddio_sequencing | at most 0 us | 0 us | corners | met |
| vcore_sequencing | at most 0 us | 0 us | corners | met |
| ready_after_settle | at least 0 us | 49.01 to 129.8 us | corners | met |
| collapse_delay | at most 2 us | 0.5124 to 0.9999 us | corners | met |
| testmode_trip | ±1 mV | -0.7795 to -0.3421 mV | corners | met |
| testmode_step | 5.5 to 7.5 mV | 6.468 to 6.54 mV | corners | met |
| force_sense | ±0.5 mV | -0.07614 to -0.05925 mV | corners | met |
| single_edges | 2 | 2  | corners | met |
| vddio_step_good | at most 0 us | 0 us | corners | met |
| vddio_step_reset | at most 0 us | 0 us | corners | met |
| vddio_ripple | at most 0 us | 0 us | corners | met |
| rail_order | at most 0 us | 0 us | corners | met |
| replica_phase_margin | at least 55 deg | 58.2 to 64.55 deg | corners | met |
| phase_margin_mismatch | at least 55 deg | 83.57 to 84.85 deg | tt, 30 samples | met |
| saturation_margin | at least 50 mV | 116 to 206.5 mV | corners | met |
| startup_vref_dc | ±2 mV | 0.02831 to 0.06486 mV | corners | met |
| divider_mid_trip | 1.075 to 1.085 V | 1.08 to 1.08 V | corners | met |
| logic_brownout_delay | at most 2 us | 0.5246 to 1.208 us | corners | met |
| logic_release | 65 to 67 | 66  | corners | met |
| logic_power_up_release | 65 to 67 | 66  | corners | met |
| logic_clock_stopped | at most 0 us | 0 us | corners | met |
| logic_testmode_exit | at most 0 us | 0 us | corners | met |
| io_divider_mid_trip | 2.736 to 2.764 V | 2.748 to 2.751 V | corners | met |
| io_monitor_corners | 2724 to 2790 mV | 2732 to 2766 mV | corners | met |
| io_untrimmed_spread | at most 45 mV | 35.82 mV | tt, 30 samples | met |
| io_trip_after_trim | ±55 mV | -4.4 to 3.347 mV | corners | met |
| io_trip_after_trim_stretch | ±27.5 mV | -4.4 to 3.347 mV | corners | met (stretch) |
| io_hysteresis | 30 to 70 mV | 49.24 to 50.74 mV | corners | met |
| io_single_edges | 2 | 2  | corners | met |
| io_reset_delay | at most 2 us | 0.06707 to 0.6187 us | corners | met |
| io_replica_phase_margin | at least 55 deg | 55.26 to 62.16 deg | corners | met |
| power_orders | at most 0 | 0  | corners | met |
| io_power_up | at least 0 mV | 51.96 to 53.61 mV | corners | met |
| cross_kick | at most 0 | 0  | corners | met |
| supply_current_both | at most 25 uA | 21.68 uA | tt | met |
| model_agreement_io | ±10 mV | -0.3898 to -0.1248 mV | corners | met |
| model_io_trim | ±55 mV | -33.17 to -26.04 mV | corners | met |
| model_io_trim_stretch | ±27.5 mV | -33.17 to -26.04 mV | corners | missed on the schematic (stretch) |
| logic_io_testmode_exit | at most 0 us | 0 us | corners | met |
| logic_io_sweep | at most 0 us | 0 us | corners | met |
| io_testmode_trip | ±3 mV | -0.01119 to -0.001592 mV | corners | met |
| core_vbg | 1.025 to 1.06 V | 1.036 to 1.045 V | corners | met |
| ea_offset | ±2 mV | -1.104e-06 to 0.0001313 mV | corners | met |

Runs outside CI are recorded under doc/, each naming its commit: doc/loop_points.md and doc/saturation_margins.md (fifteen points, before the second channel), doc/review_runs.md (the review's corner runs and the crossings, before the second channel), doc/trim_mismatch.md (30 mismatch samples trimmed at 27 C and held at -40 and 125 C over 3.0 to 3.6 V, before the second channel: worst trimmed error -7.75 mV at fast_hot and -9.48 mV at slow_cold, every sample inside ±18 mV), and doc/io_trim_mismatch.md (the VDDIO trip of 30 samples trimmed at 27 C and held at -40 and 125 C, commit a65e10a: worst -24.0 mV at fast_hot and +27.5 mV at slow_cold, 3 sigma 33.0 and 38.7 mV, every sample with a figure inside ±55 mV, one run at each corner without a figure). The VDDIO trip's untrimmed sigma of 35.8 mV needs ±143 mV of trim at 4 sigma beside the corners' 2732 to 2766 mV, inside the range of 2544 to 2970 mV. The ripple run with the VDDIO trip trimmed to the top of its window (`scripts/review_runs.py --cases P3`) was not run.

## Ports

The IP's pins, their levels and the trim and test-mode procedures are in the datasheet (doc/datasheet.md). The analog top (spice/ikat_top.spice) and the reset logic (rtl/ikat_ctrl.sv) meet on these nets:

| Net | From | To | Function |
|---|---|---|---|
| por_n | ikat_top | ikat_ctrl | low while either rail is below its trip or VDDIO is not ready, on VCORE levels |
| cmp_raw | ikat_top | ikat_ctrl | raw decision of the VCORE channel, on VCORE levels |
| cmp_io_raw | ikat_top | ikat_ctrl | raw decision of the VDDIO channel, on VCORE levels |
| force_en | ikat_ctrl | ikat_top | test mode: the core tap leaves vsense for FORCE, and neither comparator uses its slow release |

ikat_ctrl takes CLK, TEST_MODE and TEST_SEL from the pins and drives RST_N and CMP_OUT. ikat_top takes TRIM[4:0] and TRIMIO[4:0] from the pins.

## Building and checking

You need ngspice 45 with its d_cosim code model and Icarus Verilog 13 (iverilog, vvp and ngspice's ivlng library), python3 (3.11), KLayout with its Python module (`$PYTHON_EXE`, /opt/eda/bin/python3 here), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow), and the IHP SG13G2 PDK in $PDK_ROOT. `make datasheet` also installs matplotlib into .venv. You also need `signoff`, the sign-off command installed on this machine, which judges every row of the specification, draws nothing and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make check` | The test command: installs numpy, scipy and pytest into .venv, runs the tests, draws the core, checks LU.b and the wide-metal rules on it, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make whole` | Runs the whole monitor at typical and 27 C and prints its falling trip, hysteresis and supply current |
| `make netlists` | Regenerates the generated netlists |
| `make layout`, `make rules`, `make picture` | Draws build/layout/ikat_core.gds, checks it with layout/rules.py, and redraws doc/core_layout.png |
| `make points` | Loop and start-up testbenches at tt, ff, ss, fs and sf and at -40, 27 and 125 C, into doc/loop_points.md |
| `make margins` | Saturation margins at the same fifteen points, into doc/saturation_margins.md |
| `make review` | The review's corner runs, the ripple run with the VDDIO trip trimmed to the top of its window, and each block's shortest testbench at the crossings, into doc/review_runs.md |
| `make deadref` | Powers up a copy whose reference start-up aids are disabled, and checks that reset stays asserted |
| `make logic` | Runs ikat_ctrl's self-checking testbench in Icarus |
| `make flow` | Takes ikat_ctrl through the stock OpenROAD flow for ihp-sg13g2 into build/flow and prints its violations and its slack at the slow and fast corners |
| `make ctrl-picture` | Redraws doc/ctrl_layout.png from the flow's GDS |
| `make datasheet SOURCE="..."` | Redraws the datasheet's plots (doc/plots/) and its electrical table from the last `make check` in build/signoff; SOURCE names that run |
| `make trim-mismatch` | Trims 30 mismatch samples at fast_hot and slow_cold and holds the code at -40 and 125 C, into doc/trim_mismatch.md (about 50 minutes with six jobs) |
| `make io-trim-mismatch` | The same for the VDDIO trip, into doc/io_trim_mismatch.md |

`.ci/run` installs what it needs and calls `make check`. These files are generated, each by the script named in its first lines, and committed beside it: spice/ikat_divider.spice and spice/ikat_iodiv.spice (scripts/gen_divider.py), spice/ikat_bgcore.spice (scripts/gen_bgcore.py), and the documents that the make targets above write. The other netlists in spice/ are hand-written. No GDS, waveform or extracted netlist is committed: CI draws the GDS from layout/ikat_core.py on every run.

A single testbench can be run at one corner while designing, for example `signoff sim signoff/ikat.toml whole --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file for the six analog blocks, and ikat_top |
| rtl/ | ikat_ctrl in SystemVerilog |
| flow/ | the configuration, constraints and scripts of ikat_ctrl's OpenROAD flow |
| benches/ | ngspice testbench decks, ikat_ctrl's Icarus testbench and its d_cosim wrapper |
| ikat/ | the whole-monitor, trim, test-mode, disturbance, loop, saturation-margin, logic and flow measurements and the model (Python) |
| layout/ | the klayout.db script of the drawn core, its own LU.b and wide-metal check, and its picture |
| scripts/ | netlist generators and the scripts of the make targets |
| signoff/ | the sign-off configurations, the locked limits, the planted faults and the list of open items |
| tests/ | tests of the measurement and layout-rule code, with their inputs in tests/cases/ |
| doc/ | the review tables, the generated reports of the make targets, the core's picture and notes on design failures |

## Notes on the tools

- ngspice's adc_bridge reports an unknown level while its input lies between its two thresholds, and a 0 to X to 1 edge clocks a Verilog register twice. The d_cosim wrapper of ikat_ctrl (benches/ikat_ctrl_cosim.sv) holds each input at its last known level (note "ikat_ctrl in d_cosim released reset after half its stretch").
- `signoff extract` writes every npn13G2 of the drawn core without the schematic's `selft=0`, so the kit's default turns self-heating on, which stalled the cold runs. layout/extracted.py takes Magic's netlist, gives those units `selft=0` and changes nothing else, and both configurations sign off on it through their `extracted` key. Its capacitance is Magic's.
- Magic leaves the body of each rppd unit as a node of its own, tied to ground through 1e15 Ohm, and about 580 of the core's 830 fF sit on those nodes. With Sparse 1.3 that fill-in made the monitor's runs up to nine times slower at -40 C, so the runs use KLU below 100 C and Sparse above, where KLU was four times slower.
- ngspice stalled ("timestep too small") at about one comparator decision in four, naming an npn13G2 of the bias block. Each stall inspected came where the comparator's Schmitt trigger flipped: Newton failed on a long step across its regenerative edge, and no shorter step converged. By a reading of ngspice's source, not tested with a changed build, the shorter steps start from the failed iterate, at which the kit's compiled MOS models evaluate. The Schmitt trigger is now a plain inverter (note "The Schmitt trigger after the second stage stalled the simulator"). A run that still stalls is repeated by ikat/monitor.py with a shorter largest step, the other solver, a tighter chgtol, trtol=3 or method=trap in turn, each about the cost of one run, with gmin and the shunt kept the same so that a figure does not move with the attempt; each bench prints the attempt that made its figures as `attempt` (note "Whole-monitor runs stalled at events").
