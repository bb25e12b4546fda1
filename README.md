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

The figures of signoff/ikat.toml below come from one run of `.ci/run` (`make check`, which runs `signoff run` on each configuration) on a clean clone of commit 9d91629 with an empty HOME, on 2026-12-25; it finished in 1,212 s by its own count. The rows core_vbg and ea_offset and the DRC, LVS and area figures come from signoff/ikat_core.toml in the same run. The bandgap core and its amplifier (ikat_bgcore, ikat_ea) are simulated from their drawn layout, extracted with capacitance only (signoff's report calls every row "met on the schematic", since the other four blocks are simulated from their schematics with estimated wire loads). "Corners" means tt, slow_cold (ss, 3.0 V, wcs passives) and fast_hot (ff, 3.6 V, bcs passives), each at -40, 27 and 125 C where the row asks. Every one of the 67 command-bench runs that simulate the monitor took its figures on the first attempt. The rows that the earlier runs on commits 551713e and bf71fdf also measured gave the same figures there. A second run of `.ci/run` on a clean clone of commit 026c51e, whose changes since 9d91629 share the layout-picture code and the command wrapper and add documents, gave the same figures, verdicts and first attempts in 1,171 s. The datasheet (doc/datasheet.md) has every row with its minimum, typical and maximum, and its plots, from the same run.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| monitor_typical, falling trip at code 16 | 1005 to 1155 mV | 1080.0 mV | tt, 27 C | met |
| monitor_corners, falling trip at code 16 | 985 to 1175 mV | 1073.7 to 1085.9 mV | corners | met |
| trip_after_trim, error from 1.080 V over 3.0 to 3.6 V | ±18 mV | -3.14 to +3.17 mV | corners | met |
| supply_shift over 3.0 to 3.6 V | at most 6 mV | 0.0002 to 0.009 mV | corners | met |
| untrimmed_spread, one sigma, 30 mismatch samples | at most 25 mV | 11.2 mV (30 samples, 1052.9 to 1105.0 mV) | tt | met (also the 16.67 mV stretch) |
| hysteresis at the rail | 15 to 35 mV | 25.1 to 26.2 mV | corners | met |
| reset_delay, rail 50 mV under the trip | at most 2 us | 0.56 to 1.29 us | corners | met |
| phase_margin, bandgap loop, Tian double injection | at least 55 deg | 82.6 to 84.7 deg | corners | met |
| phase_margin_mismatch, 30 samples | every sample at least 55 deg | 83.5 to 84.8 deg | tt | met |
| replica_phase_margin, comparator replica loop | at least 55 deg | 68.5 to 71.8 deg | corners | met |
| startup, bias and vref settled after a 10 us ramp | at most 50 us | 19.6 to 27.9 us | corners | met |
| ready_after_settle | at least 0 us | 60.1 to 145.9 us | corners | met |
| supply_current from VDDIO | at most 40 uA | 16.5 uA | tt | met |
| saturation_margin, least Vds - Vdsat or Vce - Vce,sat | at least 50 mV | 113.3 to 208.1 mV | corners | met |
| vddio_sequencing, por_n high with VCORE at 1.00 V | 0 us | 0 us | corners | met |
| vcore_sequencing, por_n high below 1.062 V, FORCE at 0.7 V | 0 us | 0 us | corners | met |
| collapse_delay, rail collapsing to 0.6 V at 1 V/us | at most 2 us | 0.52 to 1.01 us | corners | met |
| testmode_trip, CMP_OUT trip minus normal trip, FORCE as a tester's pin | ±1 mV | -0.81 to -0.36 mV | corners | met |
| testmode_step, step per code in test mode | 5.5 to 7.5 mV | 6.71 to 6.90 mV | corners | met |
| force_sense, FORCE driven from 100 Ohm at the flip minus vsense at the normal trip | ±0.5 mV | -0.076 to -0.059 mV | corners | met |
| single_edges, por_n edges in the slow-ramp run | exactly 2 | 2 | corners | met |
| vddio_step_good, vddio_step_reset, 3.0 to 3.6 V steps in 1 us | 0 us | 0 us | corners | met |
| vddio_ripple, 150 mV at 100 kHz, 1 MHz and 10 MHz | 0 us | 0 us | corners | met |
| rail_order, VDDIO ramped with the rail between its trips | 0 us | 0 us | corners | met |
| core_vbg, drawn core (signoff/ikat_core.toml) | 1.025 to 1.060 V | 1.0358 to 1.0452 V | corners | met |
| ea_offset, drawn amplifier (signoff/ikat_core.toml) | ±2 mV | 0.00013 mV or less | corners | met |
| model_agreement, model minus transistor falling trip at code 16 | ±4 mV | -0.14 to -0.02 mV | corners | met |
| model_trim_stretch, model's trimmed error, worst of 1,000 samples | ±10 mV (stretch) | -15.8 to +11.5 mV | corners | missed, a stretch row |
| divider_mid_trip, trip at code 16 from the divider's ratio | 1.075 to 1.085 V | 1.0800 to 1.0802 V | corners | met |
| logic_bench, logic_reset_known, ikat_ctrl in Icarus | 0 failures, 0 unknown | 0, 0 (8 cases) | RTL | met |
| flow_routed, stock OpenROAD flow | 0 violations | 0 | routed | met |
| flow_setup_slow, flow_hold_slow (1.08 V, 125 C, 5 % derate) | at least 0 ns | 11.49 ns, 0.374 ns | routed | met |
| flow_setup_fast, flow_hold_fast (1.32 V, -40 C, 5 % derate) | at least 0 ns | 11.78 ns, 0.128 ns | routed | met |
| logic_brownout_delay, with ikat_ctrl in d_cosim | at most 2 us | 0.56 to 1.26 us | corners | met |
| logic_release, logic_power_up_release, CLK edges from por_n to RST_N | 65 to 67 | 66 | corners | met |
| logic_clock_stopped, RST_N high with CLK stopped | 0 us | 0 us | corners | met |
| logic_testmode_exit, RST_N low through test mode and its exit | 0 us | 0 us | corners | met |

Printed figures without a row, from the same run: vsense and vref move 7.5 to 8.6 mV and 3.8 to 4.9 mV peak to peak under 150 mV of 1 MHz ripple on VDDIO; the comparator kicks vref by -2.9 to -4.0 mV when it decides and +4.1 to +5.5 mV when it releases; with the rail 20 mV under its falling trip, por_n peaks at 16 uV or less while VDDIO ramps. The model bench gives a yield of 100 % of 1,000 trimmed samples inside ±18 mV at every corner, and a noise estimate of 0.20 to 1.04 mV at 3 sigma at the rail from .noise.

flow.violations adds the detailed router's violations, the platform's KLayout DRC deck, antenna nets from check_antennas and slew, capacitance and fanout violations at both corners. The deck's 15 global density and coverage rules (Activ, GatPoly and Metal1 to TopMetal2, some over 800 x 800 um windows) are left out of that count and printed by the flow bench: they judge a whole die after its fill, and a 140 um block without fill cannot meet them. DRC and LVS of the routed block by IHP's full decks were not run, since the flow's `make lvs` fails as installed.

The drawn core passes DRC (kit deck, zero errors) and LVS (ikat_bgcore 146 devices, ikat_ea 25) in signoff, and its planted layout fault is refused by LVS. signoff's area figures are 24,696 um² for ikat_bgcore and 18,696 um² for ikat_ea. layout/rules.py finds no LU.b or wide-metal spacing violation; the farthest N+ point from a substrate tie is 5.0 um. The drawn core is shown in doc/core_layout.png.

The verdicts of that run were SIGNOFF PASS for signoff/ikat.toml and for signoff/ikat_core.toml, and every planted fault (the bias string, the divider's top string, the short stretch of ikat_ctrl, and the mirrored layout) was caught. The stretch row model_trim_stretch is missed and printed, as the post-trim budget expected, and gates nothing. The open items, each with its reason, are in signoff/pending, which CI prints at the end of its run. The previous full run, on commit fe39fc7, took about 48 minutes, most of it in repeats of runs that stalled at the comparator's Schmitt trigger, which is now a plain inverter.

Runs outside CI are recorded under doc/, each naming its commit: doc/loop_points.md and doc/saturation_margins.md (fifteen points, every point met), doc/review_runs.md (the review's corner runs and the crossings), and doc/trim_mismatch.md, 30 mismatch samples trimmed at 27 C and held at -40 and 125 C over 3.0 to 3.6 V: worst trimmed error -7.75 mV at fast_hot and -9.48 mV at slow_cold, 3 sigma 9.0 and 13.5 mV, every sample inside ±18 mV.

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
