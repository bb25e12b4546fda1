"""Block runs for the trip model"""

import re

import numpy as np

from . import monitor, raw, simulate, trim

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = trim.SUPPLIES
MID_CODE = monitor.MID_CODE
VBG_RANGE = (0.9, 1.2)
BOLTZMANN = 1.380649e-23

# Mismatch sample counts and seeds, one seed for each run
DIVIDER_SAMPLES, DIVIDER_SEED = 30, 101
COMPARATOR_SAMPLES, COMPARATOR_SEED = 30, 102
BANDGAP_SAMPLES, BANDGAP_SEED = 30, 103
AMPLIFIER_SAMPLES, AMPLIFIER_SEED = 30, 104

# Comparator sweeps about vref, volts at the input
FALL_SWEEP = (0.025, -0.012)
RISE_SWEEP = (-0.012, 0.030)
SAMPLE_SWEEP = (0.007, 0.022)  # about the nominal falling threshold, through the rising one
NOMINAL_STEP = 0.02e-3
SAMPLE_STEP = 0.1e-3
NOISE_ABOVE = 0.5e-3    # inp above the falling threshold in the noise runs
NOISE_BAND = (1.0, 1e9)
OFFSET_PROBE = 1e-3     # amplifier input offset applied in the gain run

FAMILIES = {
    "mos": re.compile(r"^(mos_[a-z]+)(_mismatch)?$"),
    "res": re.compile(r"^(res_[a-z]+)(_mismatch)?$"),
    "cap": re.compile(r"^(cap_[a-z]+)(_mismatch)?$"),
    "hbt": re.compile(r"^(hbt_[a-z]+)(_mismatch)?$"),
}


# Reference operating point for .noise: Newton, gmin and source stepping, then a start-up from a 10 us supply
# ramp, as the reference bench does. A plain operating point of the closed loop can land on its dead state,
# so every run checks that vbg is alive.
START = "optran 1 1 1 2u 300u 10u"


class BlockError(RuntimeError):
    pass


# Headers

def header(setting, mismatch=(), seed=None, temp=None, klu=True):
    """The corner's header with the sections of the named families swapped for their mismatch sections.

    Every other family keeps its nominal section, so each run carries only the mismatch that its term needs.
    """
    unknown = set(mismatch) - set(FAMILIES)
    if unknown:
        raise BlockError(f"no mismatch family {sorted(unknown)}")
    lines = []
    for line in setting.header.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".lib" and len(fields) == 3:
            for family, pattern in FAMILIES.items():
                match = pattern.match(fields[2])
                if match:
                    fields[2] = match.group(1) + ("_mismatch" if family in mismatch else "")
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".temp":
            continue
        elif fields and fields[0].lower() in (".option", ".options"):
            if seed is not None:
                fields = [field for field in fields if not field.lower().startswith("seed=")] + [f"seed={seed}"]
            if not klu:
                fields = [field for field in fields if field.lower() != "klu"] + ["sparse"]
            line = " ".join(fields)
        lines.append(line)
    if mismatch and not any("_mismatch" in line for line in lines):
        raise BlockError(f"{setting.header}: no section to swap for {', '.join(mismatch)}")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


# Running decks

def run(setting, name, head, body):
    """Simulate one deck and return its log text; raw files are written by the deck's own commands."""
    setting.runs += 1
    stem = setting.folder / f"{setting.runs:02d}_{name}"
    # remove raw files of an earlier run, since the decks append to them
    for written in set(re.findall(r"^write (\S+)", body, re.M)):
        (setting.folder / written).unlink(missing_ok=True)
    text = simulate.batch(setting.folder, stem, "\n".join([f"* {name}", head, f".include {setting.netlist}", body,
                                                           ".end", ""]))
    if "operating point could not be simulated" in text or "DC solution failed" in text:
        raise BlockError(f"{stem.name}.sp: no operating point; see {stem.with_suffix('.log')}")
    return text


def plots(setting, name, expected):
    """The plots of a raw file that a deck wrote, checked for their number."""
    found = raw.read(setting.folder / name)
    if len(found) != expected:
        raise BlockError(f"{name}: {len(found)} plots where {expected} were written")
    return found


def vector(plot, node):
    for key in (f"v({node})", node):
        if key in plot:
            return np.real(np.asarray(plot[key]))
    raise BlockError(f"no vector for {node}")


# Reference path

REFERENCE = """
.subckt model_reference vddio vbg vref va vb ib_cmp offset=0
xbias vddio 0 ib_ea ib_cmp ib_lvl ready ikat_bias
voffset vap va dc {offset}
xea vddio 0 vap vb vbg ib_ea ikat_ea
xcore vddio 0 vbg va vb vref ikat_bgcore
* next stages as in ikat_top: level-shifter bias diode, comparator gates on ready and vref
xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=1u l=4u
xloadreadyp ready_n ready vddio vddio sg13_hv_pmos w=1u l=0.5u
xloadreadyn ready_n ready 0 0 sg13_hv_nmos w=1.5u l=0.5u
xloadpair vddio vref vddio vddio sg13_hv_pmos w=80u l=1u ng=8
xloadota vddio vref vddio vddio sg13_hv_pmos w=2u l=2u
xwire vref 0 cparasitic c=20f
.ends model_reference
"""


def reference_instance(index, offset=0.0, meter=False):
    lines = [f"xr{index} vddio vbg{index} vref{index} va{index} vb{index} ibc{index} model_reference offset={offset:g}"]
    if meter:
        lines += [f"vmeter{index} ibc{index} ibd{index} 0",
                  f"xdiode{index} ibd{index} ibd{index} vddio vddio sg13_hv_pmos w=8u l=4u ng=4"]
    else:
        lines.append(f"xdiode{index} ibc{index} ibc{index} vddio vddio sg13_hv_pmos w=8u l=4u ng=4")
    return lines


def reference_start(setting, temp, order, with_probe=False):
    """Nominal reference powered up by a VDDIO ramp and stepped through the supplies in order.

    A plain operating point of this path often lands on the dead state, so the live state comes from a
    transient. Returns vbg, vref, vb and the comparator's bias current at each supply, and with the probe the
    gain from an amplifier input offset to vref.
    """
    hold, step = 110e-6, 45e-6
    points, moments, time = [(0.0, 0.0), (10e-6, order[0])], [], 10e-6 + hold
    moments.append(time)
    points.append((time, order[0]))
    for supply in order[1:]:
        points += [(time + 5e-6, supply), (time + 5e-6 + step, supply)]
        time += 5e-6 + step
        moments.append(time)
    wave = " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points)
    name = f"reference_{temp:g}.raw"
    probe = reference_instance(1, OFFSET_PROBE) if with_probe else []
    body = "\n".join([REFERENCE, f"vdd vddio_src 0 pwl({wave})", "rdd vddio_src vddio 1", "cdd vddio 0 100n",
                      *reference_instance(0, meter=True), *probe,
                      f".tran 1u {time:.9g} 0 1u", ".control", "run", f"write {name}", ".endc"])
    run(setting, f"reference_{temp:g}C", header(setting, temp=temp), body)
    plot = plots(setting, name, 1)[0]
    times = np.real(plot["time"])
    result = {}
    for supply, moment in zip(order, moments):
        pick = lambda node: float(np.interp(moment, times, vector(plot, node)))
        current = float(np.interp(moment, times, np.real(plot["i(vmeter0)"])))
        result[supply] = {"vbg": pick("vbg0"), "vref": pick("vref0"), "vb": pick("vb0"), "ib_cmp": abs(current)}
        if with_probe:
            result[supply]["gain"] = (pick("vref1") - pick("vref0")) / OFFSET_PROBE
        if not VBG_RANGE[0] < result[supply]["vbg"] < VBG_RANGE[1]:
            raise BlockError(f"reference at {temp:g} C and {supply:g} V: vbg {result[supply]['vbg']:.4f} V is not alive")
    return result


def core_instance(index, force):
    return [f"xq{index} vddio 0 {force} va{index} vb{index} vref{index} ikat_bgcore",
            f"xgatea{index} vddio va{index} vddio vddio sg13_hv_pmos w=40u l=5u",
            f"xgateb{index} vddio vb{index} vddio vddio sg13_hv_pmos w=40u l=5u",
            f"xgateref{index} vddio vref{index} vddio vddio sg13_hv_pmos w=80u l=1u ng=8"]


def core_open(setting, name, vbg, count, mismatch=(), seed=None, step=0.0):
    """va - vb and vref of bandgap cores with vbg forced, at each temperature's nominal vbg.

    With vbg held the core has one operating point, so every instance converges without a start-up run. The
    first instance sits step above the others' vbg when step is given. Returns {temp: (va - vb, vref)}.
    """
    lines = [f"vdd vddio 0 dc {setting.vdd:g}", "vforce force 0 dc 1", "vstep stepped force dc 0"]
    for index in range(count):
        lines += core_instance(index, "stepped" if step and index == 0 else "force")
    lines += [".control", "set appendwrite"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", f"alter vforce dc={vbg[temp]:.9g}", f"alter vstep dc={step:.9g}", "op",
                  f"write {name}.raw"]
    lines.append(".endc")
    run(setting, name, header(setting, mismatch, seed), "\n".join(lines))
    result = {}
    for temp, plot in zip(TEMPS, plots(setting, f"{name}.raw", len(TEMPS))):
        difference = np.array([float(vector(plot, f"va{index}")[0] - vector(plot, f"vb{index}")[0])
                               for index in range(count)])
        vref = np.array([float(vector(plot, f"vref{index}")[0]) for index in range(count)])
        result[temp] = (difference, vref)
    return result


def amplifier_offsets(setting, common, current):
    """Input offset of amplifier samples, MOS mismatch only, each closed through an rppd divider.

    The divider (8 over 12 units of the core's resistor) holds inp near the core's va and loads the output with
    about the core's current, and inn is held at the core's vb. The offset is inn - inp, about the mean.
    """
    unit = "rppd w=1.0u l=52.4u"
    lines = [f"vdd vddio 0 dc {setting.vdd:g}", f"vinn inn 0 dc {common:.9g}"]
    for index in range(AMPLIFIER_SAMPLES):
        lines += [f"iib{index} ib{index} 0 dc {current:.6g}",
                  f"xa{index} vddio 0 inp{index} inn out{index} ib{index} ikat_ea"]
        nodes = [f"out{index}"] + [f"t{index}_{unit_index}" for unit_index in range(1, 8)] + [f"inp{index}"] + \
                [f"b{index}_{unit_index}" for unit_index in range(1, 12)] + ["0"]
        for position in range(len(nodes) - 1):
            lines.append(f"xrf{index}_{position} {nodes[position]} {nodes[position + 1]} 0 {unit}")
    lines += [".control", "op", "write amplifier_mismatch.raw", ".endc"]
    run(setting, "amplifier_mismatch", header(setting, ("mos",), AMPLIFIER_SEED, setting.temp), "\n".join(lines))
    plot = plots(setting, "amplifier_mismatch.raw", 1)[0]
    inputs = np.array([float(vector(plot, f"inp{index}")[0]) for index in range(AMPLIFIER_SAMPLES)])
    outputs = np.array([float(vector(plot, f"out{index}")[0]) for index in range(AMPLIFIER_SAMPLES)])
    if np.any(np.abs(inputs - common) > 0.05):
        raise BlockError(f"amplifier_mismatch: an amplifier does not regulate "
                         f"(outputs {outputs.min():.3f} to {outputs.max():.3f} V)")
    offsets = common - inputs
    return offsets - offsets.mean()


# Divider

def divider_instance(index, code, vcore="vcore"):
    pins = " ".join("vddio" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))
    return [f"xd{index} {vcore} 0 vddio {pins} force{index} 0 vsense{index} ikat_divider",
            f"xdload{index} 0 vsense{index} 0 vddio sg13_hv_pmos w=80u l=1u ng=8",
            f"cpad{index} force{index} 0 1p"]


def divider_ratios(setting, rail):
    """Tap ratio at every code and each temperature, nominal."""
    lines = ["vdd vddio 0 dc {vdd}", f"vcore vcore 0 dc {rail:g}"]
    for code in range(32):
        lines += divider_instance(code, code)
    lines += [".control", "set appendwrite"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", "op", "write divider_nominal.raw"]
    lines.append(".endc")
    run(setting, "divider_nominal", header(setting), "\n".join(lines))
    ratios = {}
    for temp, plot in zip(TEMPS, plots(setting, "divider_nominal.raw", len(TEMPS))):
        ratios[temp] = np.array([float(vector(plot, f"vsense{code}")[0]) / rail for code in range(32)])
    return ratios


def divider_errors(setting, rail):
    """Relative ratio error of mismatch samples at the middle code, rhigh mismatch only."""
    lines = ["vdd vddio 0 dc {vdd}", f"vcore vcore 0 dc {rail:g}"]
    for index in range(DIVIDER_SAMPLES + 1):
        lines += divider_instance(index, MID_CODE)
    lines += [".control", "op", "write divider_mismatch.raw", ".endc"]
    run(setting, "divider_mismatch", header(setting, ("res",), DIVIDER_SEED, setting.temp), "\n".join(lines))
    plot = plots(setting, "divider_mismatch.raw", 1)[0]
    ratios = np.array([float(vector(plot, f"vsense{index}")[0]) / rail for index in range(DIVIDER_SAMPLES + 1)])
    return ratios / ratios.mean() - 1.0


# Comparator

def comparator_instance(index, current):
    return [f"iib{index} ib{index} 0 dc {current:.6g}",
            f"xc{index} vddio 0 inp inn ready ib{index} ok{index} cmp{index} ikat_comparator",
            f"xl1p{index} okl1{index} ok{index} vddio vddio sg13_hv_pmos w=2u l=0.5u",
            f"xl1n{index} okl1{index} ok{index} 0 0 sg13_hv_nmos w=1u l=0.5u",
            f"xl2p{index} okl2{index} ok{index} vddio vddio sg13_hv_pmos w=1u l=0.5u",
            f"xl2n{index} okl2{index} ok{index} 0 0 sg13_hv_nmos w=0.5u l=0.5u",
            f"xl3p{index} cmpl{index} cmp{index} vddio vddio sg13_hv_pmos w=2u l=0.5u",
            f"xl3n{index} cmpl{index} cmp{index} 0 0 sg13_hv_nmos w=1u l=0.5u"]


def comparator_supplies(vref, supply):
    return [f"vdd vddio 0 dc {supply:g}", "rrdy vddio ready 1k",
            f"vinn inn 0 dc {vref:.9g}", f"vin inp 0 dc {vref:.9g}"]


def decision(sweep, output, supply, edge):
    """Input, relative to the sweep's start, where a comparator's output crosses half the supply."""
    above = output - 0.5 * supply
    hits = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0) if edge == "fall" else (above[:-1] < 0) & (above[1:] >= 0))
    if hits.size == 0:
        raise BlockError(f"comparator output does not {edge} in the sweep")
    index = hits[0]
    share = above[index] / (above[index] - above[index + 1])
    return float(sweep[index] + share * (sweep[index + 1] - sweep[index]))


def comparator_nominal(setting, reference):
    """Falling and rising thresholds, inp minus inn, at each temperature and supply; ib and vref from the reference."""
    supply = setting.vdd
    lines = comparator_supplies(0.6, supply) + comparator_instance(0, 1e-6)
    lines += [".control", "set appendwrite"]
    points = []
    for temp in TEMPS:
        for volts in SUPPLIES:
            vref, current = reference[temp][volts]["vref"], reference[temp][volts]["ib_cmp"]
            start, stop = vref + FALL_SWEEP[0], vref + FALL_SWEEP[1]
            lines += [f"option temp={temp:g}", f"alter vdd dc={volts:g}", f"alter vinn dc={vref:.9g}",
                      f"alter iib0 dc={current:.6g}",
                      f"dc vin {start:.9g} {stop:.9g} {-NOMINAL_STEP:.6g}", "write comparator_nominal.raw",
                      f"dc vin {vref + RISE_SWEEP[0]:.9g} {vref + RISE_SWEEP[1]:.9g} {NOMINAL_STEP:.6g}",
                      "write comparator_nominal.raw"]
            points.append((temp, volts, vref))
    lines.append(".endc")
    run(setting, "comparator_nominal", header(setting), "\n".join(lines))
    found = plots(setting, "comparator_nominal.raw", 2 * len(points))
    thresholds, state = {}, None
    for number, (temp, volts, vref) in enumerate(points):
        fall_plot, rise_plot = found[2 * number], found[2 * number + 1]
        fall = decision(vector(fall_plot, "v-sweep"), vector(fall_plot, "cmp0"), volts, "fall") - vref
        rise = decision(vector(rise_plot, "v-sweep"), vector(rise_plot, "cmp0"), volts, "rise") - vref
        thresholds[(temp, volts)] = (fall, rise)
        if temp == setting.temp and volts == supply:
            sweep = vector(fall_plot, "v-sweep")
            index = int(np.argmin(np.abs(sweep - (vref + fall + NOISE_ABOVE))))
            state = {key: float(np.real(values[index])) for key, values in fall_plot.items() if "#" not in key}
    return thresholds, state


def comparator_offsets(setting, vref, current, threshold):
    """Threshold spread of mismatch samples at the corner, MOS mismatch only, about their mean.

    Each sample's decision is read with ready low, which holds the hysteresis current on, so the transfer has one
    state at every input and the sweep needs no start-up. In a sweep with the hysteresis switching, operating
    points that ngspice solved afresh put samples inside their hysteresis window into the bad state early.
    The spread so read is that of the rising threshold, the falling one plus the sample's own hysteresis, so it
    carries the hysteresis current's mismatch as well and reads somewhat high.
    """
    lines = [f"vdd vddio 0 dc {setting.vdd:g}", "rrdy 0 ready 1k", f"vinn inn 0 dc {vref:.9g}", f"vin inp 0 dc {vref:.9g}"]
    for index in range(COMPARATOR_SAMPLES):
        lines += comparator_instance(index, current)
    saves = " ".join(f"v(cmp{index})" for index in range(COMPARATOR_SAMPLES))
    start, stop = vref + threshold + SAMPLE_SWEEP[0], vref + threshold + SAMPLE_SWEEP[1]
    lines += [".control", f"save {saves}", f"dc vin {start:.9g} {stop:.9g} {SAMPLE_STEP:.6g}",
              "write comparator_mismatch.raw", ".endc"]
    run(setting, "comparator_mismatch", header(setting, ("mos",), COMPARATOR_SEED, setting.temp), "\n".join(lines))
    plot = plots(setting, "comparator_mismatch.raw", 1)[0]
    sweep = vector(plot, "v-sweep")
    rises = np.array([decision(sweep, vector(plot, f"cmp{index}"), setting.vdd, "rise") - vref
                      for index in range(COMPARATOR_SAMPLES)])
    return rises - rises.mean()


# Noise

def resistor_noise(setting):
    """Noise of a lone rppd and a lone rhigh unit against 4kTR, as a ratio of the two spectra at 100 kHz."""
    units = {"rppd": "rppd w=1u l=119u", "rhigh": "rhigh w=1u l=10u"}
    lines = []
    for name, unit in units.items():
        lines += [f"vr{name} r{name} 0 dc 0.1", f"xr{name} r{name} 0 0 {unit}",
                  f"vn{name} s{name} 0 dc 0 ac 1", f"xn{name} s{name} n{name} 0 {unit}", f"cn{name} n{name} 0 1f"]
    lines += [".control", "set appendwrite", "op", "write resistor_noise.raw"]
    for name in units:
        lines += [f"noise v(n{name}) vn{name} dec 10 10k 1meg", "setplot previous", "write resistor_noise.raw all"]
    lines.append(".endc")
    run(setting, "resistor_noise", header(setting, temp=setting.temp, klu=False), "\n".join(lines))
    found = raw.read(setting.folder / "resistor_noise.raw")
    operating = found[0]
    spectra = [plot for plot in found[1:] if "onoise_spectrum" in plot]
    if len(spectra) != len(units):
        raise BlockError(f"resistor_noise.raw: {len(spectra)} noise spectra where {len(units)} were written")
    kelvin = setting.temp + 273.15
    ratios = {}
    for (name, _), plot in zip(units.items(), spectra):
        resistance = 0.1 / abs(float(np.real(operating[f"i(vr{name})"][0])))
        density = float(np.interp(1e5, np.real(plot["frequency"]), np.abs(plot["onoise_spectrum"])))
        ratios[name] = density ** 2 / (4 * BOLTZMANN * kelvin * resistance)
    return ratios


def band(frequency, density):
    """Integral of a power density over frequency, trapezoidal."""
    return float(np.trapezoid(np.asarray(density, float), np.asarray(frequency, float)))


def noise_spectra(setting, body, name, runs):
    """Run a noise deck whose control section writes one spectrum for each of runs; return the spectra."""
    run(setting, name, header(setting, temp=setting.temp, klu=False), body)
    found = [plot for plot in raw.read(setting.folder / f"{name}.raw") if "onoise_spectrum" in plot]
    if len(found) != runs:
        raise BlockError(f"{name}.raw: {len(found)} noise spectra where {runs} were written")
    for plot in found:
        for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if key not in plot or not np.all(np.isfinite(np.abs(plot[key]))):
                raise BlockError(f"{name}.raw: {key} missing or not finite")
    return found


def noise_sweep(output, source, name):
    # write the spectrum, not the integrated totals that the noise command leaves as the current plot
    low, high = NOISE_BAND
    return [f"noise v({output}) {source} dec 20 {low:g} {high:g}", "setplot previous", f"write {name}.raw all"]


def reference_noise(setting):
    """vref noise density of the nominal reference at the corner."""
    lines = [REFERENCE, f"vdd vddio_src 0 dc {setting.vdd:g} ac 1", "rdd vddio_src vddio 1", "cdd vddio 0 100n",
             *reference_instance(1), ".control", "set appendwrite", START, "op",
             "write reference_noise.raw"]
    lines += noise_sweep("vref1", "vdd", "reference_noise")
    lines.append(".endc")
    plot = noise_spectra(setting, "\n".join(lines), "reference_noise", 1)[0]
    operating = raw.read(setting.folder / "reference_noise.raw")[0]
    vbg = float(vector(operating, "vbg1")[0])
    if not VBG_RANGE[0] < vbg < VBG_RANGE[1]:
        raise BlockError(f"reference noise run: vbg {vbg:.4f} V is not alive")
    return np.real(plot["frequency"]), np.abs(plot["onoise_spectrum"]) ** 2


def comparator_noise(setting, vref, current, ratio, threshold, state):
    """Comparator and divider noise at out1, driven from the rail and from inn, just above the falling threshold."""
    rail = (vref + threshold + NOISE_ABOVE) / ratio
    lines = [f"vdd vddio 0 dc {setting.vdd:g}", "rrdy vddio ready 1k", f"vinn inn 0 dc {vref:.9g} ac 1",
             f"vcore vcore_src 0 dc {rail:.9g} ac 1", "rcore vcore_src vcore 10"]
    lines += [line.replace(" inp ", " vsense0 ") for line in comparator_instance(0, current)]
    lines += divider_instance(0, MID_CODE, "vcore")
    for key, value in state.items():
        node = key[2:-1] if key.startswith("v(") else key
        if node.startswith("xc0."):
            lines.append(f".nodeset v({node})={value:.9g}")
    lines += [".control", "set appendwrite", "op", "write comparator_noise.raw"]
    for source in ("vcore", "vinn"):
        lines += noise_sweep("xc0.out1", source, "comparator_noise")
    lines.append(".endc")
    rail_run, inn_run = noise_spectra(setting, "\n".join(lines), "comparator_noise", 2)
    operating = raw.read(setting.folder / "comparator_noise.raw")[0]
    if float(vector(operating, "cmp0")[0]) < 0.5 * setting.vdd:
        raise BlockError("comparator noise run: the comparator is not in its good state above the falling threshold")
    return rail_run, inn_run
