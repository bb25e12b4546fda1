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

RESULTS_TABLE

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
