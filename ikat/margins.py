"""Saturation margin of every device"""

import fnmatch
import os
import sys

import numpy as np

from . import measure, monitor, raw, simulate

THRESHOLD_MV = 50.0
IDLE_AT = 400e-6       # s, idle sample, 140 us after the monitor's power-up time
# V above the bracketed falling trip, in turn; the fast ramp reads the trip 3 to 4 mV low
STEPS = (10e-3, 8e-3, 7e-3, 6.5e-3, 6e-3, 5.5e-3, 5e-3, 4.5e-3, 4e-3, 3.5e-3, 3e-3, 2.5e-3, 2e-3, 1.5e-3, 1e-3, 0.0)
STEP_HOLD = 50e-6      # s, each step of the staircase
SETTLE_WINDOW = 20e-6  # s, drift of each margin is taken over this time before a sample
LONGEST_STEP = 1e-6    # s, largest time step of the first attempt at the states run
LOW_IO = 2.70          # V, VDDIO of the low_io state, under VDDIO's falling trip
LOW_IO_HOLD = 60e-6    # s, VDDIO held there before the sample
STATES = ("idle", "balanced", "low_io")
TOP_CELL = "ikat_top"
TABLE = "margins.csv"

# Collector-emitter saturation voltage of the npn13G2, in thermal voltages.
# VBIC has no saturation figure of its own. Its reverse transport current is IS*exp(Vbc/Vt) against
# IS*exp(Vbe/Vt) forward, so Vce alone, counted in Vt, sets how much of the collector current is lost.
# At ln(1000) Vt (179 mV at 27 C, 237 mV at 125 C) the loss is 0.1 %. A fixed voltage would fail a
# diode-connected device at 125 C, where Vbe falls near 0.4 V.
VCE_SAT_VT = float(np.log(1000.0))
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

# Kit primitives: polarity of each MOS, and the cells with no margin to judge
MOS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1, "sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
NPN = ("npn13g2",)
PASSIVES = ("rppd", "rhigh", "rsil", "rparasitic", "cap_cmim", "cparasitic")

# Devices meant to sit outside saturation, by path inside ikat_top, with the states that each entry covers.
# A pattern that matches nothing is an error, so a renamed device can't leave a stale entry behind.
BOTH = STATES
IDLE = ("idle", "low_io")
EXEMPT = (
    # bandgap start-up latch
    ("xcore.xmsense", BOTH, "start-up latch, holds kick low as a closed switch with no current"),
    ("xcore.xmpull", BOTH, "start-up latch pull-up, off once the latch is cleared"),
    ("xcore.xmclear", BOTH, "start-up latch, closed switch with no current"),
    ("xcore.xmholdp", BOTH, "start-up latch inverter, output at VDDIO"),
    ("xcore.xmholdn", BOTH, "start-up latch inverter, off"),
    ("xcore.xminject", BOTH, "start-up follower, off once vbg is up"),

    # bias: lockout, detector, start-up and logic
    ("xbias.xmzm", BOTH, "lockout comparator output, at VDDIO while VDDIO is good"),
    ("xbias.xizp", BOTH, "lockout threshold stage, off while VDDIO is good"),
    ("xbias.xizn", BOTH, "lockout threshold stage sink, holds z at vss"),
    ("xbias.xmzb", BOTH, "reference filter bypass switch, off while VDDIO is good"),
    ("xbias.xmhy", BOTH, "lockout hysteresis switch"),
    ("xbias.xmwp", BOTH, "bias detector output, at VDDIO while the bias flows"),
    ("xbias.xmsu", BOTH, "start-up injector, off while the bias flows"),
    ("xbias.xinzp", BOTH, "logic inverter"),
    ("xbias.xinzn", BOTH, "logic inverter"),
    ("xbias.xg[pn][12]", BOTH, "good gate, logic"),
    ("xbias.xmtb[1-3]", BOTH, "upper segments of the settle timer's stacked diode, one long device with xmtb4"),
    ("xbias.xmtc[1-4]", BOTH, "settle timer charging stack, no current once the timer capacitor is full"),
    ("xbias.xmtd", BOTH, "settle timer discharge switch"),
    ("xbias.xit[pn]", BOTH, "settle timer threshold inverter"),
    ("xbias.xr[pn][12]", BOTH, "ready gate, logic"),

    # comparator: the decision, its switch and its buffers
    ("xcmp*.xmp2", IDLE, "first stage output out1, driven to a rail while the rail is good"),
    ("xcmp*.xmn2", IDLE, "first stage output out1, driven to a rail while the rail is good"),
    ("xcmpio.xm[pn]2", ("balanced",), "VDDIO comparator's out1, at a rail while the core rail is balanced"),
    ("xcmp*.xmpsec", BOTH, "second stage output out2, still at a rail a millivolt above the trip"),
    ("xcmp*.xmn6", BOTH, "second stage output out2, still at a rail a millivolt above the trip"),
    ("xcmp*.xmnhs", BOTH, "hysteresis copy, rests at vss while the switch is open"),
    ("xcmp*.xm[pn]sw[1-9]", BOTH, "switch gate NAND, logic, with a starved foot that carries no current once settled"),
    ("xcmp*.xmson", BOTH, "hysteresis switch"),
    ("xcmp*.xm[pn]i[1234]", BOTH, "buffer inverter, logic"),
    ("xcmp*.xm[pn]n[1-9]", BOTH, "ready gate, logic, with a starved foot that carries no current once settled"),
    ("xcmp*.xmnt", BOTH, "test-mode bypass of the slow release, off in normal mode"),
    ("xcmp*.xmnal", BOTH, "reference-alive detector sink, holds refdead at vss while vref is up"),
    ("xcmp*.xm[pn]ro", BOTH, "reference-alive inverter, logic"),

    # error amplifier start-up aid
    ("xea.xsusense", BOTH, "start-up sense, closed switch once vbg is up"),
    ("xea.xsusw", BOTH, "start-up switch, off once vbg is up"),
    ("xea.xsusink", BOTH, "start-up sink, no current while its switch is off"),

    # level shifters
    ("xlevels.xm[pn][abcd][12]*", BOTH, "level shifter gate, logic"),
    ("xlevels.xm[pn]c*", BOTH, "por_n clamp gate, logic"),
    ("xlevels.xmclamp", BOTH, "por_n clamp, off while the rail is good"),
    ("xlevels.xmsrc", BOTH, "force_en shifter source, pulled to VDDIO with no load while force_en is low"),
    ("xlevels.xmen", BOTH, "force_en shifter input switch, off in normal mode"),
    ("xlevels.xm[pn]f", BOTH, "force_hv inverter, logic"),

    # divider trim and test switches
    ("xdivider.xm[pn]i[0-4]", BOTH, "trim bit inverter, logic"),
    ("xdivider.xms[0-4]_*", BOTH, "tap multiplexer switch"),
    ("xdivider.xmforce", BOTH, "FORCE pass switch, off in normal mode"),
    ("xdivider.xmf[in]", BOTH, "force_hv inverter, logic"),
    ("xdivider.xmnormal", BOTH, "normal-mode pass switch from the tap to vsense, closed with no current"),
    ("xiodiv.xm[pn]i[0-4]", BOTH, "trim bit inverter, logic"),
    ("xiodiv.xms[0-4]_*", BOTH, "tap multiplexer switch"),
)


class MarginError(measure.MeasureError):
    pass


class Device:
    def __init__(self, path, kind, polarity=0):
        self.path = path
        self.kind = kind
        self.polarity = polarity

    @property
    def local(self):
        return local(self.path)

    @property
    def npn(self):
        return self.kind in NPN

    def vectors(self):
        """ngspice's names of the operating-point figures that the margin is made of."""
        if self.npn:
            return [f"@q.{self.path}.q{self.kind}[{name}]" for name in ("vbe", "vbc")]
        return [f"@n.{self.path}.n{self.kind}[{name}]" for name in ("vds", "vdss", "sdint")]


# Schematic paths of devices in an extracted leaf, whose own names are Magic's, by instance path
ALIASES = {}


def named(path):
    """Instance path by schematic name, with the extracted name after it where they differ."""
    return f"{ALIASES[path]} ({path.rsplit('.', 1)[1]})" if path in ALIASES else path


def local(path):
    """Path inside the monitor, without the testbench's instance of ikat_top, by schematic name."""
    return ALIASES.get(path, path).split(".", 1)[1]


# Netlist

def _statements(text):
    """Logical lines of a netlist in lower case, with continuations joined and comments dropped."""
    lines = []
    for line in text.lower().split("\n"):
        line = line.split(" $ ")[0].split("\t$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MarginError(f"continuation with nothing to continue: {line.strip()!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(*texts):
    """Subcircuits of the netlists as {name: [statements]}, and the statements outside any subcircuit."""
    cells, top, current = {}, [], None
    for text in texts:
        for statement in _statements(text):
            words = statement.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MarginError(f"nested .subckt {words[1]}")
                if words[1] in cells:
                    raise MarginError(f"{words[1]} is defined twice")
                current = cells.setdefault(words[1], [])
            elif words[0] == ".ends":
                if current is None:
                    raise MarginError(".ends outside a subcircuit")
                current = None
            elif words[0] in (".include", ".lib"):
                raise MarginError(f"{statement!r}: the netlist must be read whole, with no includes")
            elif not words[0].startswith("."):
                (top if current is None else current).append(statement)
    if current is not None:
        raise MarginError("a .subckt has no .ends")
    return cells, top


def _instance(words):
    """Cell name of an x line: the last word before the first parameter."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise MarginError(f"instance {' '.join(words)!r} has no cell")
    return words[end - 1]


def _terminals(words):
    """Nets, cell and the w and l of an x line."""
    cell = _instance(words)
    end = words.index(cell)
    sizes = {word.split("=")[0]: word.split("=")[1] for word in words[end + 1:] if "=" in word}
    return tuple(words[1:end]), cell, sizes.get("w"), sizes.get("l")


def dummy(words):
    """A device whose terminals but the bulk are one net carries no current and has no margin."""
    nets, _, _, _ = _terminals(words)
    return len(set(nets[:3])) == 1


def schematic_aliases(cells, schematics, prefixes):
    """Map each device of an extracted leaf to the schematic device with the same cell, nets and size.

    schematics gives the schematic netlist text of each leaf, prefixes the instance paths of that leaf.
    A device whose name is also the schematic's, or that no single schematic device matches, keeps its name.
    """
    aliases = {}
    for leaf, text in schematics.items():
        if leaf not in cells or leaf not in prefixes:
            continue
        drawn, _ = parse(text)
        keys = {}
        for statement in drawn.get(leaf, []):
            words = statement.split()
            if words[0][0] == "x":
                keys.setdefault(_terminals(words), []).append(words[0])
        names = {name for found in keys.values() for name in found}
        for statement in cells[leaf]:
            words = statement.split()
            if words[0][0] != "x" or words[0] in names:
                continue
            match = keys.get(_terminals(words), [])
            if len(match) == 1:
                for prefix in prefixes[leaf]:
                    aliases[f"{prefix}{words[0]}"] = f"{prefix}{match[0]}"
    return aliases


def devices(cells, statements, prefix="", instances=None):
    """Every MOS and npn below the statements, each found by its instance path.

    Shorted dummies are left out. instances, when given, collects the instance paths of each cell.
    """
    found = []
    for statement in statements:
        words = statement.split()
        name = words[0]
        path = f"{prefix}{name}"
        if name[0] in "rclvi":
            continue
        if name[0] != "x":
            raise MarginError(f"{path}: an element with no margin rule ({statement!r})")
        if any(word.startswith("m=") for word in words):
            raise MarginError(f"{path}: m= on an instance; repeat the instance instead")
        cell = _instance(words)
        if cell in cells:
            if instances is not None:
                instances.setdefault(cell, []).append(f"{path}.")
            found += devices(cells, cells[cell], f"{path}.", instances)
        elif (cell in MOS or cell in NPN) and dummy(words):
            continue
        elif cell in MOS:
            found.append(Device(path, cell, MOS[cell]))
        elif cell in NPN:
            found.append(Device(path, cell))
        elif cell not in PASSIVES:
            raise MarginError(f"{path}: cell {cell} is neither the project's nor a kit device with a margin rule")
    return found


def monitor_devices(*texts, top_cell=TOP_CELL, schematics=None):
    """Devices of the one instance of the top cell in the bench; the bench's own loads are not judged.

    schematics, {leaf: schematic text}, names the devices of leaves that are simulated extracted (see ALIASES).
    """
    cells, top = parse(*texts)
    if top_cell not in cells:
        raise MarginError(f"{top_cell} is not defined")
    instances = [statement for statement in top if statement.startswith("x") and _instance(statement.split()) == top_cell]
    if len(instances) != 1:
        raise MarginError(f"the bench needs one instance of {top_cell}, not {len(instances)}")
    paths = {}
    found = devices(cells, instances, instances=paths)
    if not found:
        raise MarginError("no MOS or npn found")
    ALIASES.clear()
    ALIASES.update(schematic_aliases(cells, schematics or {}, paths))
    return found


def exemption(local, state, exempt=EXEMPT):
    for pattern, states, reason in exempt:
        if state in states and fnmatch.fnmatchcase(local, pattern):
            return reason
    return None


def check_exemptions(found, exempt=EXEMPT):
    names = [device.local for device in found]
    stale = [pattern for pattern, _, _ in exempt if not fnmatch.filter(names, pattern)]
    if stale:
        raise MarginError(f"exempt entries that match no device: {', '.join(stale)}")
    unknown = sorted({state for _, states, _ in exempt for state in states} - set(STATES))
    if unknown:
        raise MarginError(f"exempt entries name unknown states: {', '.join(unknown)}")


# Margins

def mos_margin(vds, vdsat, polarity):
    """Vds - Vdsat in volts, times the polarity so that a positive figure is margin.

    vds and vdsat keep their signs, both negative for a PMOS, and are taken with the source at the
    terminal that the channel current leaves (NMOS) or enters (PMOS), whichever way the device is drawn.
    """
    if polarity not in (1, -1):
        raise MarginError(f"polarity {polarity!r} is neither 1 nor -1")
    if polarity * vdsat < 0:
        raise MarginError(f"vdsat of {vdsat:g} V has the wrong sign for polarity {polarity}")
    return polarity * (vds - vdsat)


def psp_signed(vds, vdss, polarity):
    """Vds and Vdsat with their signs, from PSP's figures, which are those of an NMOS after any swap of
    source and drain (flagged by sdint)."""
    if vds < 0 or vdss < 0:
        raise MarginError(f"vds of {vds:g} V and vdss of {vdss:g} V are not as PSP reports them")
    return polarity * vds, polarity * vdss


def vce_sat(temp):
    """Saturation voltage in volts at temp in C."""
    return VCE_SAT_VT * BOLTZMANN_OVER_Q * (temp + 273.15)


def npn_margin(vbe, vbc, temp):
    """Vce - Vce,sat in volts, positive while the collector current is within 0.1 % of its forward value."""
    return (vbe - vbc) - vce_sat(temp)


def _vector(plot, name):
    for key in (name, f"v({name})"):
        if key in plot:
            return plot[key]
    raise MarginError(f"{name} is not in the raw file")


def margins_at(plot, found, moment, temp):
    """{device path: margin in volts} at a moment of the run, and the paths of MOS that conduct from their
    drawn drain to their drawn source."""
    time = plot["time"]
    values, reversed_paths = {}, set()
    for device in found:
        figures = [measure.value_at(time, _vector(plot, name), moment) for name in device.vectors()]
        if not np.all(np.isfinite(figures)):
            raise MarginError(f"{device.path}: no finite figure at {moment:g} s")
        if device.npn:
            values[device.path] = npn_margin(*figures, temp)
            continue
        vds, vdss, sdint = figures
        values[device.path] = mos_margin(*psp_signed(vds, vdss, device.polarity), device.polarity)
        if sdint < 0:
            reversed_paths.add(device.path)
    return values, reversed_paths


def worst(rows, exempt=EXEMPT):
    """Least margin over rows of (state, device, margin), skipping exempt devices, as (margin, state, device)."""
    judged = [(margin, state, device) for state, device, margin in rows
              if exemption(local(device), state, exempt) is None]
    if not judged:
        raise MarginError("no device is judged")
    for margin, state, device in judged:
        if not np.isfinite(margin):
            raise MarginError(f"{device} has no margin in the {state} state")
    return min(judged, key=lambda row: row[0])


# States

def good(plot, start, end):
    """Whether por_n stays above half the rail from start to end."""
    time = plot["time"]
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MarginError(f"no time point between {start:g} and {end:g} s")
    return bool(np.all(_vector(plot, "por_n")[inside] > 0.5 * _vector(plot, "vcore")[inside]))


def balanced_moment(plot, ends, idle_at=IDLE_AT, power_up=monitor.POWER_UP):
    """End of the last step of the staircase before por_n first falls.

    ends lists (volts above the bracketed trip, end time) in step order. The idle state must read good throughout,
    and por_n must fall during a later step, or no step is known to sit at the trip.
    """
    if not good(plot, power_up, idle_at):
        raise MarginError("por_n is low in the idle state")
    moment, start = None, idle_at
    for _, end in ends:
        if not good(plot, start, end):
            break
        moment, start = end, end
    else:
        raise MarginError(f"por_n is still high {ends[-1][0] * 1e3:g} mV above the bracketed trip; no balanced state")
    if moment is None:
        raise MarginError(f"por_n falls {ends[0][0] * 1e3:g} mV above the bracketed trip; no balanced state")
    return moment


def analyse(plot, found, ends, temp, exempt=EXEMPT, idle_at=IDLE_AT, power_up=monitor.POWER_UP, low_io_at=None):
    """Rows of (state, device path, margin), the moment of each state, the largest settling drift of a
    judged margin, and the (state, path) pairs of MOS conducting against their drawing."""
    moments = {"idle": idle_at, "balanced": balanced_moment(plot, ends, idle_at, power_up)}
    if low_io_at is not None:
        moments["low_io"] = low_io_at
    rows, drift, backwards = [], 0.0, set()
    for state, moment in moments.items():
        now, reversed_paths = margins_at(plot, found, moment, temp)
        before, _ = margins_at(plot, found, moment - SETTLE_WINDOW, temp)
        backwards |= {(state, path) for path in reversed_paths}
        for device in found:
            rows.append((state, device.path, now[device.path]))
            if exemption(device.local, state, exempt) is None:
                drift = max(drift, abs(now[device.path] - before[device.path]))
    return rows, moments, drift, backwards


def figures(rows, found, drift, exempt=EXEMPT):
    """Figures of the run; the devices under the threshold and the worst one are printed as they are found."""
    least, state, device = worst(rows, exempt)
    npn = {item.path for item in found if item.npn}
    below = sorted((margin, row_state, path) for row_state, path, margin in rows
                   if margin * 1e3 < THRESHOLD_MV and exemption(local(path), row_state, exempt) is None)
    for margin, row_state, path in below:
        print(f"margins: {named(path)} has {margin * 1e3:.1f} mV in the {row_state} state", flush=True)
    print(f"margins: worst {least * 1e3:.1f} mV, {named(device)} in the {state} state", flush=True)
    judged = {path for row_state, path, _ in rows if exemption(local(path), row_state, exempt) is None}
    return {"worst_mv": least * 1e3,
            "worst_idle_mv": worst([row for row in rows if row[0] == "idle"], exempt)[0] * 1e3,
            "worst_balanced_mv": worst([row for row in rows if row[0] == "balanced"], exempt)[0] * 1e3,
            "worst_mos_mv": worst([row for row in rows if row[1] not in npn], exempt)[0] * 1e3,
            "worst_npn_mv": worst([row for row in rows if row[1] in npn], exempt)[0] * 1e3,
            "devices_below": len({path for _, _, path in below}),
            "devices_judged": len(judged),
            "devices_exempt": len({item.path for item in found} - judged),
            "settle_drift_mv": drift * 1e3}


# Testbench

def state_points(setting):
    """A bracket, idle at the corner's value, a staircase down to the trip, then VDDIO lowered to LOW_IO with the
    rail back at its start value, as one timeline.

    The bracket follows the comparator with a lag of some millivolts, so the rail steps down towards its
    reading and the balanced state is taken at the end of the lowest step that still reads good. Returns
    the timeline, the bracket's shift, the staircase's ends, and the moments at which the monitor is
    good again after the bracket, of the idle state and of the low_io state.
    """
    line = monitor.Timeline(setting.vcore, setting.vdd)
    monitor.bracket_schedule(line, monitor.MID_CODE)
    shift = monitor.bracket_shifts(line, monitor.MID_CODE)["fall"]
    good_from = line.now + SETTLE_WINDOW
    line.wait(IDLE_AT - monitor.POWER_UP)
    idle_at = line.now
    ends = []
    for above in STEPS:
        line.rail_to(shift.guess + above, monitor.FAST_SLOPE, shift.name)
        line.wait(STEP_HOLD)
        ends.append((above, line.now))

    # VDDIO near its trip, the rail good
    line.rail_to(setting.vcore, monitor.FAST_SLOPE)
    line.wait(SETTLE_WINDOW)
    line.io_in(LOW_IO, monitor.IO_RAMP)
    line.wait(LOW_IO_HOLD)
    return line, shift, ends, good_from, idle_at, line.now


def bench(line, saves):
    """States deck for each attempt.

    The first attempt takes a 1 us largest step in place of 2 us, because the slow flip of por_n during
    the step just under the trip stalled at 2 us. Later attempts are those of every whole-monitor run.
    """
    def body(attempt):
        lines = monitor.fixture(monitor.MID_CODE, line.rail, line.now, attempt=attempt, line=line,
                                saves=saves).split("\n")
        if attempt == 0:
            found = [index for index, text in enumerate(lines) if text.startswith(".tran ")]
            if len(found) != 1:
                raise MarginError("the fixture holds no single .tran line")
            lines[found[0]] = f".tran 1u {line.now:.9g} 0 {LONGEST_STEP:.4g}"
        return "\n".join(lines)
    return body


def measurement(setting):
    line, shift, ends, good_from, idle_at, low_io_at = state_points(setting)

    # find the devices
    schematics = {path.stem: path.read_text() for path in (simulate.ROOT / "spice").glob("ikat_*.spice")}
    found = monitor_devices(setting.netlist.read_text(), simulate.TOP.read_text(), bench(line, ())(0),
                            schematics=schematics)
    if ALIASES:
        print(f"margins: {len(ALIASES)} devices of extracted leaves named by their schematic twins", flush=True)
    check_exemptions(found)
    mos = sum(not device.npn for device in found)
    print(f"margins: {mos} MOS and {len(found) - mos} npn found in the netlist", flush=True)

    # simulate the states
    vectors = [vector for device in found for vector in device.vectors()]
    try:
        plot, levels = monitor.session(setting, line, monitor.MID_CODE, "states", saves=vectors)
        rows, moments, drift, backwards = analyse(plot, found, ends, setting.temp, idle_at=idle_at, power_up=good_from,
                                                  low_io_at=low_io_at)
    except raw.RawError as error:
        raise MarginError(str(error)) from None
    fall = levels[shift.name]
    print(f"margins: falling trip {fall * 1e3:.2f} mV at code {monitor.MID_CODE} under the fast ramp", flush=True)
    held = measure.value_at(plot["time"], plot["v(vcore)"], moments["balanced"])
    print(f"margins: balanced with the rail held at {held * 1e3:.2f} mV", flush=True)
    low_io = worst([row for row in rows if row[0] == "low_io"])[0]
    print(f"margins: VDDIO at {LOW_IO:g} V, worst {low_io * 1e3:.1f} mV", flush=True)

    # report
    write_table(setting, fall, rows, backwards)
    return {**figures(rows, found, drift), "worst_low_io_mv": low_io * 1e3, "trip_bracket_mv": fall * 1e3,
            "rail_balanced_mv": held * 1e3}


def write_table(setting, fall, rows, backwards, exempt=EXEMPT):
    lines = [f"# corner={setting.corner} process={os.environ.get('SIGNOFF_PROCESS', '')} temp={setting.temp:g} "
             f"vdd={setting.vdd:g} vcore={setting.vcore:g} trip_bracket_mv={fall * 1e3:.3f}",
             "state,device,margin_mv,reversed,exempt"]
    for state, path, margin in rows:
        reason = exemption(local(path), state, exempt) or ""
        lines.append(f"{state},{named(path)},{margin * 1e3:.3f},{int((state, path) in backwards)},\"{reason}\"")
    (setting.folder / TABLE).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(monitor.command("margins", measurement))
