"""Loop gain by Tian double injection"""

import pathlib
import re
import sys

import numpy as np

from . import measure, raw, simulate


class LoopError(measure.MeasureError):
    pass


class LowGain(LoopError):
    pass


# Each repeat of a stalled settling run: extra options and supply ramp time
SETTLE_ATTEMPTS = (("", 10e-6), (".options method=trap", 10e-6), (".options gmin=1e-11", 13e-6))
SETTLE_END = 400e-6
SETTLE_STEP = 1e-6
STEADY_WINDOW = 50e-6  # s, before the moment that the state is taken at
STEADY_SPREAD = 1e-3   # V, largest move of a watched node over that window
SETTLE_MATCH = 1e-3  # V, operating point against the settled state, node by node
# Each attempt at an operating point: whether the nodesets are kept, extra options, and whether the
# point comes from ngspice's transient operating point. A shunt of 1 TOhm on every node (3 pA at
# 3.3 V) let source stepping pass for the comparator at slow_cold 125 C, where neither a larger
# iteration limit nor a larger gmin did. The comparator's well filter, a string to a node that carries
# only junction leakage, still defeats gmin and source stepping at 125 C, so the last attempt takes
# the end of a transient from zero and holds it to the settled state like any other.
SOLVE_ATTEMPTS = ((True, ".options rshunt=1e12", False), (False, ".options rshunt=1e12", False), (False, "", True))
# Keep ngspice's own transient operating point short where it is not wanted, since a run that falls
# back to it is refused
SHORT_FALLBACK = "optran 1 1 1 20n 1u 0"
TRANSIENT_POINT = "optran 0 0 0 100n 400u 0"
TRANSIENT_DONE = re.compile(r"(?i)transient op finished successfully")
FALLBACK = re.compile(r"(?i)transient op started|starting transient op")
STEPPING = re.compile(r"(?i)(dynamic gmin|true gmin|source) stepping completed")


def combine(tv, iab):
    """Loop gain from the voltage run's -v(return)/v(forward) and the current run's share into the forward side.

    iab is the part of the injected current that flows from the return node into the forward node.
    """
    tv, iab = np.asarray(tv, complex), np.asarray(iab, complex)
    if np.any(iab == 0):
        raise LoopError("no injected current reaches the forward side")
    ti = -(iab - 1) / iab
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, loop):
    """Phase margin in degrees, unity-gain frequency in Hz and gain at the lowest frequency in dB."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise LoopError("frequency and loop gain need equal lengths of three or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies must rise from above zero")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz has phase {phase[0]:.1f} deg, positive feedback")
    if magnitude[0] <= 1:
        raise LowGain(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, never above unity")
    below = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if below.size == 0:
        raise LoopError(f"loop gain never falls to unity up to {frequency[-1]:g} Hz")
    index = below[0]

    # interpolate in log frequency and log magnitude
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    logs = np.log(frequency[index:index + 2])
    unity = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
    phase_at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return {"phase_margin_deg": float(180.0 + phase_at_unity), "unity_hz": unity,
            "dc_gain_db": float(20 * np.log10(magnitude[0]))}


def read_loop(voltage_file, current_file, probe):
    """Frequency and loop gain from the raw files of the voltage and the current injection."""
    forward, back = probe
    for path in (voltage_file, current_file):
        if not pathlib.Path(path).is_file():
            raise LoopError(f"no raw file {path}")
    voltage, current = raw.last(voltage_file), raw.last(current_file)
    try:
        frequency = np.real(voltage["frequency"])
        if not np.array_equal(frequency, np.real(current["frequency"])):
            raise LoopError("the two injections ran at different frequencies")
        ahead, behind, share = voltage[f"v({forward})"], voltage[f"v({back})"], -current["i(vprobe)"]
    except KeyError as missing:
        raise LoopError(f"no vector {missing} in the injection runs") from None
    if np.any(ahead == 0):
        raise LoopError("the voltage injection left the forward node at zero")
    return frequency, combine(-behind / ahead, share)


def final_state(plot, moment=None):
    """Node voltages of a transient at its end or at moment, by node name as ngspice writes it."""
    time = np.asarray(plot.get("time", []), float)
    if time.size < 2:
        raise LoopError("the settling run holds no time points")
    state = {}
    for name, values in plot.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        state[node] = float(values[-1].real) if moment is None else measure.value_at(time, np.real(values), moment)
    if not state:
        raise LoopError("the settling run holds no node voltages")
    return state


def steady(plot, nodes, moment=None):
    """Refuse a settling run whose watched nodes still move before moment (default: its end)."""
    time = np.asarray(plot["time"], float)
    end = time[-1] if moment is None else moment
    window = (time >= end - STEADY_WINDOW) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise LoopError(f"the settling run has too few points before {end * 1e6:g} us")
    for node in nodes:
        values = np.real(plot[f"v({node})"])[window]
        spread = values.max() - values.min()
        if spread > STEADY_SPREAD:
            raise LoopError(f"{node} moves over {values.min():.4f} to {values.max():.4f} V in the {STEADY_WINDOW * 1e6:g} us "
                            f"before {end * 1e6:g} us, so the circuit has not settled")


def probe_lines(probe, volts, amperes):
    """The Tian probe: vprobe from the forward node to the return node, iprobe into the return node."""
    forward, back = probe
    return f"vprobe {forward} {back} dc 0 ac {volts}\niprobe 0 {back} dc 0 ac {amperes}"


def nodesets(state):
    return "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in sorted(state.items()))


def _head(setting, name, includes):
    return "\n".join([f"* {name}", f".include {setting.header}", f".include {setting.netlist}",
                      *(f".include {path}" for path in includes)])


def settle(setting, circuit, name, probe, includes=()):
    """Power the circuit up from zero with a VDDIO ramp and return the transient's plot.

    circuit(supply) returns the deck's lines with supply as the VDDIO source's value, and probe names the
    forward and return nodes that the idle probe joins.
    """
    for attempt, (options, ramp) in enumerate(SETTLE_ATTEMPTS):
        setting.runs += 1
        stem = setting.folder / f"{setting.runs:02d}_{name}_settle"
        rawfile = stem.with_suffix(".raw")
        lines = [_head(setting, f"{name} settling", includes), circuit(f"pwl(0 0 {ramp:.9g} {{vdd}})"),
                 probe_lines(probe, 0, 0)]
        if options:
            lines.append(options)
        lines += [f".tran 0.1u {SETTLE_END:.9g} 0 {SETTLE_STEP:.9g} uic", ".control", "set filetype=binary", "run",
                  f"write {rawfile.name}", ".endc", ".end", ""]
        try:
            simulate.batch(setting.folder, stem, "\n".join(lines))
            return raw.last(rawfile)
        except simulate.SimulationError as error:
            if simulate.STALL not in str(error).lower() or attempt + 1 == len(SETTLE_ATTEMPTS):
                raise
            print(f"{name}: settling stalled; repeating it as attempt {attempt + 1}", flush=True)


def tian(setting, circuit, state, name, operating, probe, includes=(), start=1.0, stop=1e9):
    """Operating point from the settled state, then both injections of the probe vprobe/iprobe.

    probe names the forward node (the + side of vprobe) and the return node, which iprobe feeds.

    The operating point comes from Newton's method with gmin or source stepping, and a run in which
    ngspice fell back to its own short transient is repeated with the next entry of SOLVE_ATTEMPTS,
    the last of which asks for the end of a long transient from zero on purpose. Each node of operating,
    and each top-level node, must lie within SETTLE_MATCH of the settled state whichever way the point
    was found. Returns the nodes of operating and the loop gain over frequency.
    """
    forward, back = probe
    probes = f"v({forward}) v({back}) i(vprobe)"

    # find the operating point alone, so that a refused attempt costs no AC run
    checked = sorted(set(operating) | {node for node in state if "." not in node})
    for attempt, (keep, options, transient) in enumerate(SOLVE_ATTEMPTS):
        setting.runs += 1
        stem = setting.folder / f"{setting.runs:02d}_{name}_op"
        settings = [nodesets(state)] if keep else []
        if options:
            settings.append(options)
        start_point = TRANSIENT_POINT if transient else SHORT_FALLBACK
        pointfile = stem.with_suffix(".raw")
        lines = [_head(setting, f"{name} operating point", includes), circuit("dc {vdd}"), probe_lines(probe, 0, 0),
                 *settings, ".control", "set filetype=binary", start_point, "op",
                 f"write {pointfile.name} " + " ".join(f"v({node})" for node in checked), ".endc", ".end", ""]
        try:
            output = simulate.batch(setting.folder, stem, "\n".join(lines))
        except simulate.SimulationError:
            output = stem.with_suffix(".log").read_text(errors="replace")
            if transient or not FALLBACK.search(output):
                raise
        else:
            if transient and TRANSIENT_DONE.search(output):
                print(f"{name}: the operating point is the end of a {TRANSIENT_POINT.split()[5]} transient from zero",
                      flush=True)
                break
            if not FALLBACK.search(output):
                break
        if attempt + 1 == len(SOLVE_ATTEMPTS):
            raise LoopError(f"{stem.name}: no operating point; see {stem.with_suffix('.log')}")
        keep, options, transient = SOLVE_ATTEMPTS[attempt + 1]
        following = "from a transient" if transient else \
            f"{'with' if keep else 'without'} the nodesets{' and ' + options if options else ''}"
        print(f"{name}: ngspice fell back to a transient operating point; repeating {following}", flush=True)
    for method in sorted({match.group(1).lower() for match in STEPPING.finditer(output)}):
        print(f"{name}: the operating point needed {method} stepping", flush=True)
    point = raw.last(pointfile)
    found = {node: float(np.real(point[f"v({node})"][0])) for node in checked}
    for node, volts in found.items():
        if node in state and abs(volts - state[node]) > SETTLE_MATCH:
            raise LoopError(f"{node} is {volts:.6f} V at the operating point but {state[node]:.6f} V after settling")
    values = {node: found[node] for node in operating}

    # inject a voltage, then a current, each in a run of its own
    # A second AC run in one session starts its operating point from the first one's state, and at
    # 125 C that start made source stepping fail where a fresh run passed.
    files = {}
    for kind, magnitudes in (("voltage", (1, 0)), ("current", (0, 1))):
        setting.runs += 1
        stem = setting.folder / f"{setting.runs:02d}_{name}_{kind}"
        files[kind] = stem.with_suffix(".raw")
        lines = [_head(setting, f"{name} {kind} injection", includes), circuit("dc {vdd}"),
                 probe_lines(probe, *magnitudes), *settings, ".control", "set filetype=binary", start_point,
                 f"ac dec 20 {start:g} {stop:g}", f"write {files[kind].name} {probes}", ".endc", ".end", ""]
        output = simulate.batch(setting.folder, stem, "\n".join(lines))
        if not transient and FALLBACK.search(output):
            raise LoopError(f"{stem.name}: ngspice fell back to a transient operating point in the AC run; "
                            f"see {stem.with_suffix('.log')}")
    frequency, loop = read_loop(files["voltage"], files["current"], probe)
    return values, frequency, loop


def command(name, measurement):
    """Run a measurement at signoff's corner, print its figures as 'name = value', and return the exit code."""
    try:
        setting = simulate.Setting()
        print(f"{name}: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V", flush=True)
        figures = measurement(setting)
    except (simulate.SimulationError, measure.MeasureError, raw.RawError, KeyError) as error:
        print(f"{name}: {error!r}" if isinstance(error, KeyError) else f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
