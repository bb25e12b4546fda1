# IKAT brown-out and power-on-reset monitor

IKAT watches the 1.2 V core rail (VCORE) of a processor or accelerator and holds RST_N low while that rail is below a falling trip of 1.080 V. It is built in IHP SG13G2 and runs from the 3.3 V I/O rail (VDDIO). A one-time 5-bit trim sets the trip to within ±18 mV over process, 3.0 to 3.6 V of VDDIO and -40 to 125 C. A second channel watches VDDIO itself and holds RST_N low while VDDIO is below 2.750 V, set by its own 5-bit trim to within ±55 mV. A test mode lets a production tester read either trip, or the core comparator's threshold alone, without resetting the die.

The trip is an npn13G2 bandgap's 0.600 V reference compared with a tap of an rhigh divider on VCORE. The VDDIO channel compares the same reference with a tap of a second rhigh divider on VDDIO, in a second instance of the same comparator. Each comparator adds its hysteresis on the rising side only, so a falling trip carries nothing but the comparator's offset. Reset asserts asynchronously as soon as the comparator decides. ikat_ctrl, a small block of standard cells on VCORE, releases RST_N 64 clocks of CLK after the rail has recovered, behind a two-flop synchroniser.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDIO | supply | 3.0 to 3.6 V | I/O rail, supplies every analog block |
| VCORE | supply, sensed | 1.2 V (the reset delay is specified from 1.2 V) | monitored core rail, also supplies ikat_ctrl and the down shifters |
| VSS | ground | 0 V | ground and substrate |
| TRIM[4:0] | input, static | VDDIO | trim code of the VCORE trip, 16 for the untrimmed mid point |
| TRIMIO[4:0] | input, static | VDDIO | trim code of the VDDIO trip, 16 for the untrimmed mid point |
| CLK | input | VCORE | reset-stretch clock, 50 MHz nominal; also qualifies entry into test mode |
| TEST_MODE | input | VCORE | high in test mode; drive it, since a floating input leaves the reset state undefined |
| TEST_SEL | input | VCORE | in test mode, low to show the VCORE decision on CMP_OUT, high to show the VDDIO decision |
| FORCE | analog | 0 to VDDIO | in test mode joined to the divider tap and sensed by the comparator on a separate switch |
| RST_N | output | VCORE | reset to the core, low while the rail is bad and for 64 clocks after it recovers |
| CMP_OUT | output | VCORE | raw decision of the channel that TEST_SEL picks, in test mode; low outside test mode |

## Normal operation

When VDDIO comes up, the bias block holds reset until VDDIO is above about 2.6 V, the bias current flows, the reference is alive and a settle timer has run. por_n is then released once VCORE is above its rising trip and VDDIO is above its own (about 2.80 V), whichever rail comes up last. Either channel takes por_n low as soon as its rail falls below its falling trip. por_n reaches ikat_ctrl, whose two synchronising flip-flops and 6-bit counter release RST_N on the 66th rising edge of CLK after por_n rises (2 to synchronise and 64 to stretch). RST_N stays low while CLK is stopped, and it is never released by a counter that wakes in an unknown state, because por_n is low at power-up and clears every register.

A brown-out of either rail takes por_n low within the reset delay in the table below, and ikat_ctrl takes RST_N low at once and clears its counter. The reset_delay and logic_brownout_delay rows are measured with VCORE falling in 1 us from 1.2 V (1.32 V at fast_hot) to 50 mV under its trip. A faster fall, or a fall from a rail above 1.2 V, takes longer. From 1.32 V, a fall within 100 ns at ss, -40 C and 3.6 V of VDDIO asserts reset later than the specification's 2 us. por_n rises again 6 to 10 us after the rail is back above its rising trip. This delay is deliberate, so that a short glitch from a VDDIO step cannot release reset. RST_N then follows 66 clock edges later.

![Brown-out and release](plots/brown_out.png)

![Start-up](plots/start_up.png)

## Electrical characteristics

Each row below is a row of the sign-off configurations, with its minimum and maximum over the corners and temperatures that the row asks for, and its typical figure at tt and 27 C. The corners are tt (27 C, 3.3 V), slow_cold (ss, 3.0 V, passives and bipolars at their worst case, -40 C) and fast_hot (ff, 3.6 V, best case, 125 C), and accuracy rows add -40, 27 and 125 C at every corner. The Source column says whether a figure comes from the model, from the schematic, or from the extracted layout of the drawn core (ikat_bgcore and ikat_ea). Where the core is extracted, the other four analog blocks are simulated from their schematics with estimated wire loads.

<!-- electrical table: written by scripts/datasheet_table.py, do not edit by hand -->

Figures from the run of .ci/run on a clean clone of commit fb57b7c with an empty HOME, on 2026-12-26 (2,409 s by its own count).

| Row | Figure | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| monitor_typical | falling trip, mid trim code, untrimmed | 1080 | 1080 | 1080 | 1005 to 1155 | mV | schematic, core extracted |
| monitor_corners | falling trip, mid trim code, inside the trim range | 1074 | 1080 | 1086 | 985 to 1175 | mV | schematic, core extracted |
| trip_after_trim | falling trip error from 1.080 V after trim, worst over 3.0 to 3.6 V | -3.245 | -0.04762 | 3.232 | ±18 | mV | schematic, core extracted |
| supply_shift | falling trip shift over 3.0 to 3.6 V | 0.0005978 | 0.001377 | 0.007179 | ≤ 6 | mV | schematic, core extracted |
| untrimmed_spread | untrimmed falling trip, one sigma of the mismatch run (3 sigma under 75 mV) | 14.28 |  | 14.28 | ≤ 25 | mV | schematic, core extracted |
| untrimmed_spread_stretch (stretch) | untrimmed falling trip, one sigma (3 sigma under 50 mV) | 14.28 |  | 14.28 | ≤ 16.67 | mV | schematic, core extracted |
| hysteresis | rising minus falling trip, referred to the rail | 25.05 | 25.53 | 26.1 | 15 to 35 | mV | schematic, core extracted |
| reset_delay | rail 50 mV below the falling trip to reset asserted | 0.5249 | 0.7589 | 1.238 | ≤ 2 | us | schematic, core extracted |
| phase_margin | bandgap loop through the error amplifier, Tian double injection | 82.66 | 83.99 | 84.5 | ≥ 55 | deg | schematic, core extracted |
| startup | bias and 0.600 V reference settled after a 10 us I/O-rail ramp | 31.23 | 37.31 | 45.26 | ≤ 50 | us | schematic, core extracted |
| supply_current | current from the 3.3 V rail, idle | 21.68 | 21.68 | 21.68 | ≤ 40 | uA | schematic, core extracted |
| model_agreement | model minus transistor falling trip at the same corner and code | -0.06496 | -0.03362 | -0.003732 | ±4 | mV | model, from block runs with the core extracted |
| model_trim_stretch (stretch) | model trip error after trim, worst over temperature, supply and its mismatch samples | -14.57 | -13.94 | -12.61 | ±10 | mV | model, from block runs with the core extracted |
| logic_bench | failed checks of the self-checking bench | 0 | 0 | 0 | ≤ 0 |  | RTL in Icarus |
| logic_reset_known | outputs unknown after reset in Icarus | 0 | 0 | 0 | ≤ 0 |  | RTL in Icarus |
| flow_routed | routing, DRC and antenna violations of the stock flow | 0 | 0 | 0 | ≤ 0 |  | routed netlist, OpenSTA |
| flow_setup_slow | setup slack at the slow corner with 5% derate | 11.36 | 11.36 | 11.36 | ≥ 0 | ns | routed netlist, OpenSTA |
| flow_hold_slow | hold slack at the slow corner with 5% derate | 0.3703 | 0.3703 | 0.3703 | ≥ 0 | ns | routed netlist, OpenSTA |
| flow_setup_fast | setup slack at the fast corner with 5% derate | 11.74 | 11.74 | 11.74 | ≥ 0 | ns | routed netlist, OpenSTA |
| flow_hold_fast | hold slack at the fast corner with 5% derate | 0.1266 | 0.1266 | 0.1266 | ≥ 0 | ns | routed netlist, OpenSTA |
| vddio_sequencing | por_n high with VCORE at 1.00 V under VDDIO ramps of 10 us and 1 ms and a sag to 1.5 V | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| vcore_sequencing | por_n high below 1.062 V while VCORE ramps over 1 ms with FORCE at 0.7 V | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| ready_after_settle | ready rises after the bias and vref have settled | 49.01 | 83.81 | 129.8 | ≥ 0 | us | schematic, core extracted |
| collapse_delay | reset from the rail passing 1.03 V while it collapses to 0.6 V at 1 V/us | 0.5124 | 0.7234 | 0.9999 | ≤ 2 | us | schematic, core extracted |
| testmode_trip | falling trip read on CMP_OUT in test mode, FORCE undriven, minus the normal-mode trip | -0.7795 | -0.5438 | -0.3421 | ±1 | mV | schematic, core extracted |
| testmode_step | trip step per code read in test mode between codes 16 and 20, 1 nA into FORCE at both | 6.468 | 6.497 | 6.54 | 5.5 to 7.5 | mV | schematic, core extracted |
| force_sense | FORCE driven from 100 Ohm at the cmp_raw flip, minus vsense at the normal-mode falling trip | -0.07614 | -0.0657 | -0.05925 | ±0.5 | mV | schematic, core extracted |
| single_edges | por_n edges in the slow-ramp run, one falling and one rising | 2 | 2 | 2 | 2 |  | schematic, core extracted |
| vddio_step_good | por_n low while VDDIO steps between 3.0 and 3.6 V in 1 us, rail 20 mV above the falling trip | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| vddio_step_reset | por_n high while VDDIO steps between 3.0 and 3.6 V in 1 us after a trip, rail 10 mV below the rising trip | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| vddio_ripple | por_n low under 150 mV of ripple at the VDDIO pin at 100 kHz, 1 MHz and 10 MHz, rail 12 mV above the falling trip | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| rail_order | por_n high while VDDIO ramps up in 10 us with the rail between its falling and rising trips | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted |
| replica_phase_margin | comparator replica loop that forces vref across Rh, Tian double injection, worse of hysteresis on and off | 58.2 | 61.8 | 64.55 | ≥ 55 | deg | schematic, core extracted |
| phase_margin_mismatch | bandgap loop through the error amplifier, every mismatch sample | 83.57 |  | 84.85 | ≥ 55 | deg | schematic, core extracted |
| saturation_margin | least Vds - Vdsat of every MOS and Vce - Vce,sat of every npn13G2 meant to be saturated, idle and balanced | 116 | 206.5 | 206.5 | ≥ 50 | mV | schematic, core extracted |
| startup_vref_dc | settled vref after a 10 us VDDIO ramp minus the DC vref of the reference alone at the corner | 0.02831 | 0.05011 | 0.06486 | ±2 | mV | schematic, core extracted |
| divider_mid_trip | falling trip at code 16 from the divider's tap ratio against an exact 0.600 V, so within a step of 1.080 V | 1.0799 | 1.0800 | 1.0802 | 1.075 to 1.085 | V | schematic |
| logic_brownout_delay | rst_n low after the rail falls 50 mV under its trip, with ikat_ctrl acting | 0.5246 | 0.7521 | 1.208 | ≤ 2 | us | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| logic_release | CLK edges from por_n rising after a brown-out to rst_n rising: 2 synchronising and 64 stretch, one either way for the phase of por_n | 66 | 66 | 66 | 65 to 67 |  | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| logic_power_up_release | CLK edges from por_n rising at power-up to rst_n rising | 66 | 66 | 66 | 65 to 67 |  | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| logic_clock_stopped | rst_n high with CLK stopped, through power-up and a brown-out | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| logic_testmode_exit | rst_n low from entry into test mode to 10 us after its exit, FORCE taken under the threshold and raised, TEST_MODE lowered 1 us after CMP_OUT rises | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| io_divider_mid_trip | VDDIO falling trip at code 16 from ikat_iodiv's tap ratio against an exact 0.600 V, within a step of 2.750 V | 2.7483 | 2.7500 | 2.7510 | 2.736 to 2.764 | V | schematic |
| io_monitor_corners | VDDIO falling trip, mid trim code, untrimmed; the trim range (2544 to 2970 mV) less 4 sigma at io_untrimmed_spread's limit | 2732 | 2750 | 2766 | 2724 to 2790 | mV | schematic, core extracted |
| io_untrimmed_spread | untrimmed VDDIO falling trip, one sigma of the mismatch run, so 4 sigma and the corners lie inside the trim range (2544 to 2970 mV) | 35.82 |  | 35.82 | ≤ 45 | mV | schematic, core extracted |
| io_trip_after_trim | VDDIO falling trip error from 2.750 V after a trim chosen at 27 C on the corner's process | -4.4 | -0.006345 | 3.347 | ±55 | mV | schematic, core extracted |
| io_trip_after_trim_stretch (stretch) | VDDIO falling trip error after trim, within 1 % | -4.4 | -0.006345 | 3.347 | ±27.5 | mV | schematic, core extracted |
| io_hysteresis | VDDIO rising minus falling trip | 49.24 | 49.8 | 50.74 | 30 to 70 | mV | schematic, core extracted |
| io_single_edges | por_n edges while VDDIO ramps slowly through its trips, one falling and one rising | 2 | 2 | 2 | 2 |  | schematic, core extracted |
| io_reset_delay | VDDIO 150 mV under its falling trip, stepped through 1 Ohm, to reset asserted | 0.06707 | 0.4029 | 0.6187 | ≤ 2 | us | schematic, core extracted |
| io_replica_phase_margin | VDDIO comparator's replica loop, its Rh tap open, worse of hysteresis on and off | 55.26 | 59.07 | 62.16 | ≥ 55 | deg | schematic, core extracted |
| power_orders | por_n edges beyond one release and one assertion in each power-up, both rail orders, VDDIO ramped in 10 us and 20 ms | 0 | 0 | 0 | ≤ 0 |  | schematic, core extracted |
| io_power_up | VDDIO at release minus VDDIO at assertion with VCORE up first, so reset waits for VDDIO's rising trip and never releases on the way down | 51.96 | 52.67 | 53.61 | ≥ 0 | mV | schematic, core extracted |
| cross_kick | raw decision edges of one channel while the other rail crosses both its trips, its own rail 12 mV above its falling trip | 0 | 0 | 0 | ≤ 0 |  | schematic, core extracted |
| supply_current_both | current from VDDIO, idle, both channels | 21.68 | 21.68 | 21.68 | ≤ 25 | uA | schematic, core extracted |
| model_agreement_io | model minus transistor VDDIO falling trip at the same corner and code | -0.3898 | -0.2345 | -0.1248 | ±10 | mV | model, from block runs with the core extracted |
| model_io_trim | model VDDIO trip error after trim, worst over temperature and its mismatch samples | -33.17 | -33.17 | -26.04 | ±55 | mV | model, from block runs with the core extracted |
| model_io_trim_stretch (stretch) | model VDDIO trip error after trim, within 1 % | -33.17 | -33.17 | -26.04 | ±27.5 | mV | model, from block runs with the core extracted |
| logic_io_testmode_exit | rst_n low from entry into test mode with TEST_SEL high to 10 us after its exit, VDDIO swept under its trip and back, TEST_MODE lowered 1 us after CMP_OUT rises | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| logic_io_sweep | rst_n low while VDDIO is swept under its trip and back in test mode | 0 | 0 | 0 | ≤ 0 | us | schematic, core extracted, ikat_ctrl RTL in d_cosim |
| io_testmode_trip | VDDIO falling trip read on cmp_io_raw in test mode (CMP_OUT with TEST_SEL high), minus the normal-mode VDDIO trip | -0.01119 | -0.002982 | -0.001592 | ±3 | mV | schematic, core extracted |
| core_vbg | vbg of the drawn core at which va equals vb | 1.0358 | 1.0419 | 1.0452 | 1.025 to 1.06 | V | extracted layout |
| ea_offset | systematic input offset of the drawn amplifier with vbg fed back through 5/7 | -1.104e-06 | -1.104e-06 | 0.0001313 | ±2 | mV | extracted layout |

<!-- end of electrical table -->

![Trip after trim against temperature](plots/trim_temperature.png)

![Bandgap loop gain and phase](plots/loop_gain.png)

## Trim procedure

Trim each die at 27 C and 3.3 V, then hold both codes over temperature and supply. Both channels are read in test mode, so RST_N stays high throughout.

1. Raise TEST_MODE with CLK running, and wait for two rising edges of CLK. RST_N then stays high and CMP_OUT shows the decision that TEST_SEL picks. Leave FORCE undriven (high impedance).
2. VCORE: with TEST_SEL low and TRIM at 16, hold VCORE at 1.2 V, then ramp it down at 10 V/s or slower and note the VCORE at which CMP_OUT falls. This is the falling trip at code 16, divider included.
3. Each code moves the VCORE trip by 6.5 mV, and a higher code raises it. Take the code nearest 16 + (1.080 V - trip) / 6.5 mV, measure it and both its neighbours the same way, and keep the code whose trip lies nearest 1.080 V. Bring VCORE back to 1.2 V.
4. VDDIO: with TEST_SEL high and TRIMIO at 16, hold VCORE at 1.2 V, ramp VDDIO down from 3.3 V at 25 V/s or slower and note the VDDIO at which CMP_OUT falls. Do not take VDDIO below 2.62 V, where the supply lockout may start to fall. Each code moves the VDDIO trip by 13.75 mV, and a higher code raises it. Keep the code nearest 16 + (2.750 V - trip) / 13.75 mV, and check it the same way. Bring VDDIO back to 3.3 V.
5. Before you lower TEST_MODE, check that CMP_OUT is high with TEST_SEL low and with TEST_SEL high. Then lower TEST_MODE.
6. Fix the codes on the TRIM and TRIMIO pins.

With 10 V/s at VCORE (25 V/s at VDDIO) the comparator lags the ramp by well under 0.5 mV at its input. A tester's pin of 50 pF on FORCE, even undriven, loads the core tap, so ramp VCORE at 2.5 V/s or slower while it is connected. A trim reading assumes that the tester's pin on FORCE leaks no more than 1 nA in either direction. That leakage flows through the core tap (about 300 kOhm) and moves the VCORE trip that CMP_OUT shows by 0.37 to 0.81 mV per nA at the rail over the corners, so with 1 nA the test-mode reading stays within the ±1 mV of testmode_trip. The VDDIO channel has no test pin and no such error.

## Test mode: force and sense

Test mode is entered on the second rising edge of CLK after TEST_MODE rises, so a glitch on TEST_MODE shorter than a clock period neither enters test mode nor releases RST_N. It ends as soon as TEST_MODE falls.

In test mode force_en is high, RST_N is held high, CMP_OUT follows the comparator that TEST_SEL picks, and por_n is ignored, so a low por_n neither resets the die nor clears the stretch counter. Neither comparator uses its slow release in test mode, so por_n follows the raw decisions within a gate delay. The core divider's mux output leaves vsense and joins FORCE through one switch, and FORCE joins vsense through a second switch that carries no current. The VDDIO divider is not switched in test mode.

| FORCE | What the tester reads (TEST_SEL low) |
|---|---|
| undriven, VCORE swept | the whole falling trip, divider included, on CMP_OUT |
| driven from a low-impedance source, swept | the comparator's threshold (vref plus offset) on CMP_OUT, since vsense equals FORCE |
| read by a high-impedance meter | the tap voltage of the selected code |

With TEST_SEL high, CMP_OUT shows the VDDIO decision, and a sweep of VDDIO reads the VDDIO trip. RST_N stays high through the sweep.

Before you lower TEST_MODE, make sure that CMP_OUT is high under both settings of TEST_SEL: raise FORCE (or VCORE with FORCE undriven) and VDDIO as needed. por_n is then high when ikat_ctrl stops ignoring it, and RST_N stays high through the exit. If either rail is truly low when TEST_MODE falls, RST_N asserts at once, since there is no blanking after test mode.

## Accuracy model, noise and yield

The model bench predicts each falling trip from block runs that it makes itself at the corner, with the drawn core extracted:

falling trip = vref(T, VDDIO) / ratio(code, T) + (threshold + comparator offset) / ratio - vref / ratio x divider ratio error + (bandgap constant + PTAT x T / 300.15 K) / ratio + amplifier gain x amplifier offset / ratio

The rising trip adds the hysteresis. vref comes from the reference at -40, 27 and 125 C and 3.0, 3.3 and 3.6 V, the ratios from each divider at every code, and the threshold and the hysteresis from each comparator instance alone. The mismatch terms come from separate instances of each block with only that term's devices drawn, each run at -40, 27 and 125 C under one seed, so that a term that drifts keeps its drift after a trim at 27 C: the comparators' falling thresholds, the amplifier's input offset, each divider's ratio error, and the bandgap core's npn13G2 and rppd mismatch. Each sample also takes a noise draw on its trim reading and on every held trip. At code 16 the model agrees with the whole monitor's own falling trips, at both rails (model_agreement and model_agreement_io in the table).

The model trims each of 1,000 samples at 27 C by the tester's search, then holds both codes over -40 to 125 C, and the VCORE trip also over 3.0 to 3.6 V. Every sample lies inside ±18 mV (VCORE) and ±55 mV (VDDIO) at every corner. The worst samples reach 12 to 15 mV at VCORE and 26 to 33 mV at VDDIO, so neither stretch row (±10 mV and ±27.5 mV) is met. The residual is the bandgap's PTAT mismatch (2.9 mV one sigma of drift at the VCORE rail, 2.55 times that at VDDIO) and half a trim step, which a trim at 27 C cannot remove.

The model's 3 sigma is 12 to 13 mV at VCORE at every corner. The 30-sample transistor run in the report "Trimmed trip with mismatch" gave 13.5 mV at slow_cold, in line with the model, and 9.0 mV at fast_hot, which the model does not explain (note "Trimmed trip error of the model against the transistor run"). The transistor run of the VDDIO trip is in the report "Trimmed VDDIO trip with mismatch".

Noise is estimated from .noise: the reference path's noise at vref and each comparator's input noise with its divider, integrated to the comparator's bandwidth and referred to the rail. The 3-sigma estimate is 0.7 to 1.0 mV at VCORE and 1.8 to 2.8 mV at VDDIO. The bench first checks that a lone rppd and a lone rhigh resistor give their 4kTR noise in .noise, and that the amplifier's input pair contributes, since ngspice left it silent from some starting points (note on the reference noise).

## Saturation margins

Every MOS and npn13G2 that is meant to be saturated keeps at least 50 mV of Vds - Vdsat (Vce - Vce,sat for the bipolars) in the idle and the balanced state at all fifteen process and temperature points (tt, ff, ss, fs and sf at -40, 27 and 125 C, code 16, 3.3 V). The least margin is 94.7 mV, at ss and 125 C in the bias block's xq3a, and the most binding device at and below 27 C is the amplifier's x10 (142 to 220 mV). Those points were run before the second channel, and the saturation-margin report under doc/ names its commit. The margin at the three sign-off corners, with both channels and a third state with VDDIO lowered to 2.70 V (under VDDIO's trip, the core rail good), is in the table above (saturation_margin).

## Area

| Block | Area (um²) | Source |
|---|---|---|
| ikat_bgcore (drawn) | 24,696 | signoff, drawn layout |
| ikat_ea (drawn) | 18,696 | signoff, drawn layout |
| ikat_bias, ikat_divider, ikat_iodiv, two ikat_comparator, ikat_levels | about 194,000 | estimate |
| ikat_ctrl | 782 of cells in a 140 x 140 um block | synthesis, and the flow's floorplan |
| Whole macro | about 280,000 (0.28 mm²) | estimate |

The undrawn blocks are estimated from the gate, resistor and capacitor areas (W x L, every segment of a folded resistor counted) in their schematics, 38,900 um² in all, times the ratio of drawn area to the same device area in the drawn core (43,392 um² for 8,660 um², so 5.0). The two comparators' hysteresis, tap and well resistors (about 10,000 um² of rppd each) and the bias block's resistors and capacitors (10,500 um²) make up most of it. The ratio counts the core's npn13G2 units as no device area, so the estimate errs high. The whole-macro figure adds ikat_ctrl's 140 x 140 um block and 10 % for wiring between blocks. It is an estimate, not a drawn figure.

![Drawn bandgap core and amplifier](core_layout.png)

![ikat_ctrl after the stock OpenROAD flow](ctrl_layout.png)
