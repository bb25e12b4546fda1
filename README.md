# IKAT

IKAT is a brown-out and power-on-reset monitor for the 1.2 V core rail (VCORE) of a processor or accelerator. It runs from the 3.3 V I/O rail (VDDIO) on IHP SG13G2 and holds reset low while the core rail is below a falling trip of 1.080 V, which a one-time 5-bit trim sets to within ±18 mV over process, 3.0 to 3.6 V and -40 to 125 C. A test mode lets a production tester read the trip point through the comparator without resetting the die.

The trip is the bandgap's 0.600 V reference compared with a tap of an rhigh divider on VCORE. The comparator adds hysteresis on the rising side only, so the falling trip carries nothing but its offset. The hysteresis current is vref over an rppd resistor built from the same unit as the bias resistor of a weak-inversion beta multiplier, and the comparator's input pair runs in weak inversion from that multiplier. The hysteresis is therefore set by a resistor ratio and stays flat over corners and temperature.

## Block diagram

```
VDDIO ─┬────────────────┬──────────────────────┬───────────────────────┐
  ikat_bias ──ib──► ikat_ea ◄── va, vb ── ikat_bgcore (npn 8:64, rppd,   │
  (beta mult., rppd,  (FC + class-A  ─vbg─►  start-up, vref 0.600 V,   │
   start-up, UVLO,     Miller)                cmim on vref)            │
   settle timer) ─ready──────────────┐        │vref                    │
       │ib                           ▼        ▼                        │
VCORE ─ ikat_divider ──vsense──► ikat_comparator ──ok_hv, cmp_hv───────┤
        (rhigh 1 um, 32 graded taps,   (one-sided hysteresis)           │
         FORCE joins the tap) ◄─force_hv                                │
TRIM[4:0] (VDDIO levels) ──┘                                            │
ikat_levels: ok_hv, cmp_hv ─► por_n, cmp_raw on VCORE; force_en ─► force_hv
```

## Results

Every figure below comes from one run of `.ci/run` (that is `make check`, then `signoff run signoff/ikat.toml`) on a clean clone of commit 451b345, on 2026-12-25, with every block simulated from its schematic netlist with estimated wire loads. No layout is drawn yet. "Corners" means tt, slow_cold (ss, 3.0 V, wcs passives) and fast_hot (ff, 3.6 V, bcs passives), each at -40, 27 and 125 C where the row asks. The run took 33.7 minutes on 8 cores.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| monitor_typical, falling trip at code 16 | 1005 to 1155 mV | 1078.8 mV | tt | met |
| monitor_corners, falling trip at code 16 | 985 to 1175 mV | 1072.8 to 1085.6 mV | corners | met |
| trip_after_trim, error from 1.080 V over 3.0 to 3.6 V | ±18 mV | -4.44 to +1.71 mV at 8 of 9 points | corners | fast_hot -40 C stalled in ngspice, not measured |
| supply_shift over 3.0 to 3.6 V | at most 6 mV | 0.010 to 0.033 mV at 8 of 9 points | corners | as above |
| untrimmed_spread, one sigma, 30 mismatch samples | at most 25 mV | 11.85 mV | tt | met (also the 16.67 mV stretch) |
| hysteresis at the rail | 15 to 35 mV | 25.6 to 26.5 mV | corners | met |
| reset_delay, rail 50 mV under the trip | at most 2 us | 0.094 to 0.174 us | corners | met |
| phase_margin, Tian double injection | at least 55 deg | 83.8 to 85.5 deg at 8 of 9 points | corners | slow_cold 125 C has no operating point, open |
| startup, bias and vref settled after a 10 us ramp | at most 50 us | 19.1 to 24.9 us | corners | met |
| supply_current from VDDIO | at most 40 uA | 16.5 uA | tt | met |
| vddio_sequencing, por_n high with VCORE at 1.00 V | 0 us | 0 us | corners | met |
| vcore_sequencing, por_n high below 1.062 V, FORCE at 0.7 V | 0 us | 0 us | corners | met |
| ready_after_settle | at least 0 us | 60.5 to 148.7 us | corners | met |
| collapse_delay, rail collapsing to 0.6 V at 1 V/us | at most 2 us | 0.16 to 0.27 us | corners | met |
| testmode_trip, trip on CMP_OUT minus normal trip | ±1 mV | 0.70 to 0.79 mV | corners | met |
| testmode_step, step per code in test mode | 5.5 to 7.5 mV | 6.48 to 6.51 mV | corners | met |
| model_agreement, model_trim_stretch | ±4 mV, ±10 mV | none | | model not built, open |
| logic_bench, logic_reset_known, flow rows | 0 | none | | ikat_ctrl not built, open |

The open items, each with its reason, are in signoff/pending, which CI prints at the end of its run. After this run the stalled trim point was traced to a comparator decision that passes with other integration settings, and the repeat of a stalled run now takes those settings in turn, as the design note "Whole-monitor runs stalled at events" describes.

## Ports

The analog top (spice/ikat_top.spice) has these pins. The reset logic that will drive RST_N, CMP_OUT and force_en from CLK and TEST_MODE is not built yet.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vddio | supply | 3.0 to 3.6 V | I/O rail, supplies every analog block |
| vcore | supply, sensed | 1.2 V | monitored core rail, also supplies the VCORE-side shifters |
| vss | ground | 0 V | ground and substrate |
| trim4 to trim0 | input | VDDIO | static trim code, 16 for the untrimmed mid point |
| force | analog | 0 to VDDIO | joined to the divider tap in test mode |
| force_en | input | VCORE | test mode, connects force to the tap |
| por_n | output | VCORE | low while VCORE is below the trip or VDDIO is not ready |
| cmp_raw | output | VCORE | raw comparator decision, for test mode |

## Building and checking

You need ngspice 45, python3 (3.11) and the IHP SG13G2 PDK in $PDK_ROOT. You also need `signoff`, the sign-off command installed on this machine, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make check` | The test command: installs numpy, scipy and pytest into .venv, runs the tests of the measurement code, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make whole` | Runs the whole monitor at typical and prints its falling trip, hysteresis and supply current |
| `make netlists` | Regenerates the divider netlist and the resistor strings typed into the bias and comparator netlists |

`.ci/run` installs what it needs and calls `make check`. The netlists in spice/ are hand-written, except spice/ikat_divider.spice, which scripts/gen_divider.py writes, and the series strings marked as generated, which scripts/gen_strings.py writes.

A single bench can be run at one corner while designing, for example `signoff sim signoff/ikat.toml whole --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file for the six analog blocks, and ikat_top |
| benches/ | ngspice testbench decks |
| ikat/ | trip, trim, reset-delay and test-mode measurements (Python) |
| scripts/ | netlist generators |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | the review table of the plan and notes on design failures |
