"""Block runs for the trip model"""

import re

import numpy as np

from . import monitor, raw, simulate, trim

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = trim.SUPPLIES
MID_CODE = monitor.MID_CODE
IO_TARGET = monitor.IO.mid
# VDDIO at which the reference and comparators are read: VDDIO's trip, then the core channel's supplies
REFERENCE_SUPPLIES = (IO_TARGET, *SUPPLIES)
VBG_RANGE = (0.9, 1.2)
BOLTZMANN = 1.380649e-23

# Mismatch sample counts and seeds. A run of one sample takes seed * 100 + its index. The divider's error
# does not drift and the comparator's drifts by a tenth of a millivolt at the rail, so fewer samples serve.
DIVIDER_SAMPLES, DIVIDER_SEED = 20, 101
COMPARATOR_SAMPLES, COMPARATOR_SEED = 20, 102
BANDGAP_SAMPLES, BANDGAP_SEED = 60, 103
AMPLIFIER_SAMPLES, AMPLIFIER_SEED = 30, 104

# Comparator sweeps about vref, volts at the input
FALL_SWEEP = (0.025, -0.004)
RISE_SWEEP = (-0.004, 0.025)
NOMINAL_STEP = 0.1e-3
SAMPLE_SWEEP = (-0.004, 0.004)  # about the nominal falling threshold
SAMPLE_STEP = 0.1e-3
HTAP_ABOVE = 0.02       # V, htap above vref in the offset runs, which stops the hysteresis current
OFFSET_AGREEMENT = 0.002  # V, largest distance of the samples' mean threshold from the nominal falling one
CHECK_CODE = 21         # 10101: the sense node read against its tap
TAP_AGREEMENT = 1e-4    # relative, sense node against tap
NOISE_ABOVE = 0.5e-3    # inp above the falling threshold in the noise runs
START_HOLD, SUPPLY_HOLD = 60e-6, 30e-6  # s, after the VDDIO ramp and after each supply step
NOISE_BAND = (1.0, 1e9)
OFFSET_PROBE = 1e-3     # step of vbg in the core's gain run

FAMILIES = {
    "mos": re.compile(r"^(mos_[a-z]+)(_mismatch)?$"),
    "res": re.compile(r"^(res_[a-z]+)(_mismatch)?$"),
    "cap": re.compile(r"^(cap_[a-z]+)(_mismatch)?$"),
    "hbt": re.compile(r"^(hbt_[a-z]+)(_mismatch)?$"),
}


# Reference operating points for .noise, tried in turn: a start-up from a 10 us supply ramp after Newton with
# or without source and gmin stepping. A plain operating point of the closed loop can land on its dead state,
# so every run checks that vbg is alive. ngspice sometimes gives the amplifier's input pair no noise at all,
# at the same operating point and depending only on how it was reached (note "Reference noise that loses the
# amplifier"), so a run in which the amplifier makes under AMPLIFIER_SHARE of the vref noise is not used.
STARTS = ("optran 1 0 1 2u 300u 10u", "optran 0 0 0 2u 300u 10u", "optran 1 1 1 2u 300u 10u")
AMPLIFIER_SHARE = 0.01


class BlockError(RuntimeError):
    pass


# Headers

SHUNT = ("rshunt=1e12",)


def header(setting, mismatch=(), seed=None, temp=None, klu=True, options=()):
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
            fields += list(options)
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
.subckt model_reference vddio vbg vref va vb ib_cmp ib_io
xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias
xea vddio 0 va vb vbg ib_ea ikat_ea
xcore vddio 0 vbg va vb vref ikat_bgcore
* next stages as in ikat_top: level-shifter bias diode, both comparators' gates on ready and vref
xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=1u l=4u
xloadreadyp ready_n ready vddio vddio sg13_hv_pmos w=1u l=0.5u
xloadreadyn ready_n ready 0 0 sg13_hv_nmos w=1.5u l=0.5u
xloadreadyiop ready_io ready vddio vddio sg13_hv_pmos w=1u l=0.5u
xloadreadyion ready_io ready 0 0 sg13_hv_nmos w=1.5u l=0.5u
xloadpair vddio vref vddio vddio sg13_hv_pmos w=80u l=1u ng=8
xloadota vddio vref vddio vddio sg13_hv_pmos w=2u l=2u
xloadpairio vddio vref vddio vddio sg13_hv_pmos w=80u l=1u ng=8
xloadotaio vddio vref vddio vddio sg13_hv_pmos w=2u l=2u
xwire vref 0 cparasitic c=30f
.ends model_reference
"""


def reference_instance(index, meter=False):
    lines = [f"xr{index} vddio vbg{index} vref{index} va{index} vb{index} ibc{index} ibi{index} model_reference"]
    for output, meter_name in ((f"ibc{index}", f"vmeter{index}"), (f"ibi{index}", f"vmeterio{index}")):
        diode = f"{output}d" if meter else output
        if meter:
            lines.append(f"{meter_name} {output} {diode} 0")
        lines.append(f"xdiode{output} {diode} {diode} vddio vddio sg13_hv_pmos w=8u l=4u ng=4")
    return lines


def reference_start(setting, temp, order):
    """Nominal reference powered up by a VDDIO ramp and stepped through the supplies in order.

    A plain operating point of this path often lands on the dead state, so the live state comes from a
    transient. Returns vbg, vref, vb and both comparators' bias currents at each supply. The ramp goes to the
    first supply, which must lie above the lockout's rising threshold (up to about 2.82 V), so VDDIO's trip
    belongs at the end of order.
    """
    hold, step = START_HOLD, SUPPLY_HOLD
    points, moments, time = [(0.0, 0.0), (10e-6, order[0])], [], 10e-6 + hold
    moments.append(time)
    points.append((time, order[0]))
    for supply in order[1:]:
        points += [(time + 5e-6, supply), (time + 5e-6 + step, supply)]
        time += 5e-6 + step
        moments.append(time)
    wave = " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points)
    name = f"reference_{temp:g}.raw"
    body = "\n".join([REFERENCE, f"vdd vddio_src 0 pwl({wave})", "rdd vddio_src vddio 1", "cdd vddio 0 100n",
                      *reference_instance(0, meter=True),
                      f".tran 1u {time:.9g} 0 5u", ".control", "run", f"write {name}", ".endc"])
    run(setting, f"reference_{temp:g}C", header(setting, temp=temp), body)
    plot = plots(setting, name, 1)[0]
    times = np.real(plot["time"])
    result = {}
    for supply, moment in zip(order, moments):
        pick = lambda node: float(np.interp(moment, times, vector(plot, node)))
        current = lambda meter: abs(float(np.interp(moment, times, np.real(plot[f"i({meter})"]))))
        result[supply] = {"vbg": pick("vbg0"), "vref": pick("vref0"), "vb": pick("vb0"),
                          "ib_cmp": current("vmeter0"), "ib_io": current("vmeterio0")}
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


def core_mismatch(setting, vbg):
    """core_open of BANDGAP_SAMPLES cores with npn13G2 and rppd mismatch, one deck and seed for each, since
    thirty extracted cores in one matrix took three times as long."""
    found = [core_open(setting, f"core_mismatch{index}", vbg, 1, ("hbt", "res"), BANDGAP_SEED * 100 + index)
             for index in range(BANDGAP_SAMPLES)]
    return {temp: tuple(np.concatenate([sample[temp][part] for sample in found]) for part in (0, 1)) for temp in TEMPS}


def amplifier_offsets(setting, reference):
    """Input offset of amplifier samples at each temperature, MOS mismatch only, each closed through an rppd
    divider.

    The divider (8 over 12 units of the core's resistor) holds inp near the core's va and loads the output with
    about the core's current, and inn is held at the core's vb. One deck steps through the temperatures, so
    each sample keeps its own draw at all three. Returns offsets (temperatures by samples), inn - inp, each
    row about its mean.
    """
    unit = "rppd w=1.0u l=52.4u"
    corner = {temp: reference[temp][setting.vdd] for temp in TEMPS}
    lines = [f"vdd vddio 0 dc {setting.vdd:g}", "vinn inn 0 dc 0.2"]
    for index in range(AMPLIFIER_SAMPLES):
        nodes = [f"out{index}"] + [f"t{index}_{position}" for position in range(1, 8)] + [f"inp{index}"] + \
                [f"b{index}_{position}" for position in range(1, 12)] + ["0"]
        lines += [f"iib{index} ib{index} 0 dc 1u", f"xa{index} vddio 0 inp{index} inn out{index} ib{index} ikat_ea"]
        lines += [f"xrf{index}_{position} {nodes[position]} {nodes[position + 1]} 0 {unit}"
                  for position in range(len(nodes) - 1)]
    lines += [".control", "set appendwrite"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", f"alter vinn dc={corner[temp]['vb']:.9g}"]
        lines += [f"alter iib{index} dc={corner[temp]['ib_cmp']:.6g}" for index in range(AMPLIFIER_SAMPLES)]
        lines += ["op", "write amplifier_mismatch.raw"]
    lines.append(".endc")
    run(setting, "amplifier_mismatch", header(setting, ("mos",), AMPLIFIER_SEED), "\n".join(lines))
    offsets = []
    for temp, plot in zip(TEMPS, plots(setting, "amplifier_mismatch.raw", len(TEMPS))):
        common = corner[temp]["vb"]
        inputs = np.array([float(vector(plot, f"inp{index}")[0]) for index in range(AMPLIFIER_SAMPLES)])
        if np.any(np.abs(inputs - common) > 0.05):
            raise BlockError(f"amplifier_mismatch at {temp:g} C: an amplifier does not regulate")
        offsets.append(common - inputs)
    offsets = np.array(offsets)
    return offsets - offsets.mean(axis=1, keepdims=True)


# Dividers

def pins(code, high):
    return " ".join(high if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))


def divider_instance(index, code, vcore="vcore"):
    return [f"xd{index} {vcore} 0 vddio {pins(code, 'vddio')} force{index} 0 vsense{index} ikat_divider",
            f"xdload{index} 0 vsense{index} 0 vddio sg13_hv_pmos w=80u l=1u ng=8",
            f"cpad{index} force{index} 0 1p"]


def io_divider_instance(index, code, rail="vio"):
    """ikat_iodiv on its own rail, its trim pins tied to that rail, and the comparator's gate as its load."""
    return [f"xi{index} {rail} 0 {pins(code, rail)} vsense_io{index} ikat_iodiv",
            f"xiload{index} 0 vsense_io{index} 0 {rail} sg13_hv_pmos w=80u l=1u ng=8"]


def divider_deck(rail, io_rail, codes):
    """Both dividers at the given codes, each core instance on a rail and each VDDIO instance on io_rail."""
    lines = ["vdd vddio 0 dc {vdd}", f"vcore vcore 0 dc {rail:g}", f"vio vio 0 dc {io_rail:g}"]
    for index, code in enumerate(codes):
        lines += divider_instance(index, code) + io_divider_instance(index, code)
    return lines


def divider_read(plot, rail, io_rail, count):
    core = np.array([float(vector(plot, f"vsense{index}")[0]) / rail for index in range(count)])
    io = np.array([float(vector(plot, f"vsense_io{index}")[0]) / io_rail for index in range(count)])
    return core, io


def tap_ratios(plot, instance, rail):
    return np.array([float(vector(plot, f"{instance}.tap{code}")[0]) / rail for code in range(32)])


def divider_ratios(setting, rail, io_rail):
    """Tap ratio of each divider at every code and each temperature, nominal: ({temp: 32 ratios}, the same).

    The tree carries no current, so code k puts tap k on the sense node. The ratios are read at the taps of
    one instance of each divider, and each instance's sense node, at a code that sets every level of the
    tree, is checked against its tap.
    """
    lines = divider_deck(rail, io_rail, (CHECK_CODE,)) + [".control", "set appendwrite"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", "op", "write divider_nominal.raw"]
    lines.append(".endc")
    run(setting, "divider_nominal", header(setting), "\n".join(lines))
    ratios, io_ratios = {}, {}
    for temp, plot in zip(TEMPS, plots(setting, "divider_nominal.raw", len(TEMPS))):
        ratios[temp], io_ratios[temp] = tap_ratios(plot, "xd0", rail), tap_ratios(plot, "xi0", io_rail)
        sensed, io_sensed = divider_read(plot, rail, io_rail, 1)
        for name, taps, ratio in (("ikat_divider", ratios[temp], sensed[0]), ("ikat_iodiv", io_ratios[temp], io_sensed[0])):
            if abs(ratio / taps[CHECK_CODE] - 1.0) > TAP_AGREEMENT:
                raise BlockError(f"{name} at {temp:g} C: code {CHECK_CODE} senses a ratio of {ratio:.6f}, its tap "
                                 f"{taps[CHECK_CODE]:.6f}")
            if not np.all(np.diff(taps) < 0):
                raise BlockError(f"{name} at {temp:g} C: the tap ratio does not fall with the code")
    return ratios, io_ratios


def divider_errors(setting, rail, io_rail):
    """Relative ratio error of mismatch samples of each divider at the middle code, rhigh mismatch only, each
    about its mean.

    The rhigh mismatch model scales each unit's sheet resistance and size but not its temperature
    coefficients, so a sample's ratio error is the same at every temperature, and one operating point at the
    corner serves all three.
    """
    count = DIVIDER_SAMPLES
    lines = divider_deck(rail, io_rail, [MID_CODE] * count) + [".control", "op", "write divider_mismatch.raw",
                                                                 ".endc"]
    run(setting, "divider_mismatch", header(setting, ("res",), DIVIDER_SEED, setting.temp), "\n".join(lines))
    ratios, io_ratios = divider_read(plots(setting, "divider_mismatch.raw", 1)[0], rail, io_rail, count)
    return ratios / ratios.mean() - 1.0, io_ratios / io_ratios.mean() - 1.0


# Comparator

def comparator_instance(index, current, htap="0"):
    """One comparator in normal mode with its next-stage loads; htap is 0 for the core channel's instance and a
    node of its own for VDDIO's, which leaves the second tap of Rh open."""
    return [f"iib{index} ib{index} 0 dc {current:.6g}",
            f"xc{index} vddio 0 inp inn ready ib{index} 0 {htap} ok{index} cmp{index} ikat_comparator",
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


# bias output, htap and VDDIO points of each channel's comparator in the nominal runs
CHANNELS = {"core": ("ib_cmp", "0", SUPPLIES), "io": ("ib_io", "htap0", (IO_TARGET, SUPPLIES[0]))}


def comparator_nominal(setting, reference):
    """Falling and rising thresholds, inp minus inn, of each channel's comparator at each temperature and at
    its VDDIO points; ib and vref from the reference. One deck for each channel.

    Returns {channel: {(temp, vdd): (fall, rise)}} and, for the noise runs, each channel's internal node
    voltages just above its falling threshold at the corner's temperature (VDDIO's at its trip).
    """
    thresholds, states = {}, {}
    for channel, (output, htap, supplies) in CHANNELS.items():
        name = f"{channel}_comparator_nominal"
        lines = comparator_supplies(0.6, setting.vdd) + comparator_instance(0, 1e-6, htap)
        lines += [".control", "set appendwrite"]
        points = []
        for temp in TEMPS:
            for volts in supplies:
                vref = reference[temp][volts]["vref"]
                lines += [f"option temp={temp:g}", f"alter vdd dc={volts:g}", f"alter vinn dc={vref:.9g}",
                          f"alter iib0 dc={reference[temp][volts][output]:.6g}",
                          f"dc vin {vref + FALL_SWEEP[0]:.9g} {vref + FALL_SWEEP[1]:.9g} {-NOMINAL_STEP:.6g}",
                          f"write {name}.raw",
                          f"dc vin {vref + RISE_SWEEP[0]:.9g} {vref + RISE_SWEEP[1]:.9g} {NOMINAL_STEP:.6g}",
                          f"write {name}.raw"]
                points.append((temp, volts, vref))
        lines.append(".endc")
        run(setting, name, header(setting), "\n".join(lines))
        found = plots(setting, f"{name}.raw", 2 * len(points))
        thresholds[channel] = {}
        noise_point = (setting.temp, supplies[0] if channel == "io" else setting.vdd)
        for number, (temp, volts, vref) in enumerate(points):
            fall_plot, rise_plot = found[2 * number], found[2 * number + 1]
            fall = decision(vector(fall_plot, "v-sweep"), vector(fall_plot, "cmp0"), volts, "fall") - vref
            rise = decision(vector(rise_plot, "v-sweep"), vector(rise_plot, "cmp0"), volts, "rise") - vref
            thresholds[channel][(temp, volts)] = (fall, rise)
            if (temp, volts) == noise_point:
                sweep = vector(fall_plot, "v-sweep")
                at = int(np.argmin(np.abs(sweep - (vref + fall + NOISE_ABOVE))))
                states[channel] = {}
                for key, values in fall_plot.items():
                    node = key[2:-1] if key.startswith("v(") else key
                    if node.startswith("xc0.") and "#" not in node:
                        states[channel][node[4:]] = float(np.real(values[at]))
    return thresholds, states


def comparator_offsets(setting, reference, falls):
    """Falling-threshold spread of comparator samples at each temperature and the corner's VDDIO, MOS mismatch
    only: temperatures by samples, each row about its mean, and each temperature's mean threshold.

    htap is held HTAP_ABOVE over vref, so the replica loop turns Rh's current off and no hysteresis current
    exists in either state. The transfer is then single-valued and its threshold is the falling one, which
    carries no hysteresis current either. A sweep with the hysteresis switching is two-valued, and operating
    points that ngspice solved afresh put samples inside their window into the bad state early. The mirrors
    then idle at no current, so every node is shunted by 1e12 Ohm, as in the whole-monitor runs, and each
    sample is a deck of its own with its own seed: with many samples in one matrix, Newton took tens of
    times longer. Each deck steps through the temperatures, so its sample keeps its draw at all three.
    """
    found = []
    for index in range(COMPARATOR_SAMPLES):
        name = f"comparator_mismatch{index}"
        lines = comparator_supplies(0.6, setting.vdd) + ["vhtap htap 0 dc 0.62"]
        lines += comparator_instance(0, 1e-6, "htap")
        lines += [".control", "set appendwrite", "save v(cmp0)"]
        for temp in TEMPS:
            point = reference[temp][setting.vdd]
            vref, centre = point["vref"], point["vref"] + falls[temp]
            lines += [f"option temp={temp:g}", f"alter vinn dc={vref:.9g}", f"alter vhtap dc={vref + HTAP_ABOVE:.9g}",
                      f"alter iib0 dc={point['ib_cmp']:.6g}",
                      f"dc vin {centre + SAMPLE_SWEEP[0]:.9g} {centre + SAMPLE_SWEEP[1]:.9g} {SAMPLE_STEP:.6g}",
                      f"write {name}.raw"]
        lines.append(".endc")
        run(setting, name, header(setting, ("mos",), COMPARATOR_SEED * 100 + index, options=SHUNT), "\n".join(lines))
        for temp, plot in zip(TEMPS, plots(setting, f"{name}.raw", len(TEMPS))):
            found.append(decision(vector(plot, "v-sweep"), vector(plot, "cmp0"), setting.vdd, "rise")
                         - reference[temp][setting.vdd]["vref"])
    thresholds = np.array(found).reshape(COMPARATOR_SAMPLES, len(TEMPS)).T
    means = thresholds.mean(axis=1)
    return thresholds - means[:, None], dict(zip(TEMPS, means))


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


def noise_sweep(output, source, name, contributions=False):
    # write the spectrum, not the integrated totals that the noise command leaves as the current plot
    low, high = NOISE_BAND
    return [f"noise v({output}) {source} dec 20 {low:g} {high:g}{' 1' if contributions else ''}", "setplot previous",
            f"write {name}.raw all"]


def amplifier_share(plot, instance="xr1.xea."):
    """Share of the output noise power, over the band, that the amplifier's devices make."""
    frequency = np.real(plot["frequency"])
    total = band(frequency, np.abs(plot["onoise_spectrum"]) ** 2)
    parts = [np.abs(values) ** 2 for key, values in plot.items() if key.startswith(f"onoise_n.{instance}")]
    return sum(band(frequency, part) for part in parts) / total if parts else 0.0


def reference_noise(setting, log=print):
    """vref noise density of the nominal reference at the corner, each device's part kept for the check."""
    for start in STARTS:
        lines = [REFERENCE, f"vdd vddio_src 0 dc {setting.vdd:g} ac 1", "rdd vddio_src vddio 1", "cdd vddio 0 100n",
                 *reference_instance(1), ".control", "set appendwrite", start, "op", "write reference_noise.raw"]
        lines += noise_sweep("vref1", "vdd", "reference_noise", contributions=True)
        lines.append(".endc")
        try:
            plot = noise_spectra(setting, "\n".join(lines), "reference_noise", 1)[0]
        except (simulate.SimulationError, BlockError) as error:
            log(f"reference noise with {start}: {error}")
            continue
        operating = raw.read(setting.folder / "reference_noise.raw")[0]
        vbg = float(vector(operating, "vbg1")[0])
        share = amplifier_share(plot)
        if not VBG_RANGE[0] < vbg < VBG_RANGE[1]:
            log(f"reference noise with {start}: vbg {vbg:.4f} V is not alive")
        elif share < AMPLIFIER_SHARE:
            log(f"reference noise with {start}: the amplifier makes {share:.1e} of it")
        else:
            log(f"reference noise with {start}: the amplifier makes {share:.2f} of it")
            return np.real(plot["frequency"]), np.abs(plot["onoise_spectrum"]) ** 2
    raise BlockError("no reference noise run gave the amplifier its noise")


def comparator_noise(setting, vref, current, ratio, threshold, state, io=False):
    """Comparator and divider noise at out1, driven from the rail and from inn, just above the falling threshold.

    With io the divider is ikat_iodiv and the rail is VDDIO at the trip, which also supplies the comparator
    at DC; the rail's AC source drives the divider alone, as VCORE's does in the core channel.
    """
    name = "io_comparator_noise" if io else "comparator_noise"
    rail = (vref + threshold + NOISE_ABOVE) / ratio
    supply = rail if io else setting.vdd
    lines = [f"vdd vddio 0 dc {supply:.9g}", "rrdy vddio ready 1k", f"vinn inn 0 dc {vref:.9g} ac 1",
             f"vrail rail_src 0 dc {rail:.9g} ac 1", f"rrail rail_src rail {1 if io else 10}"]
    if io:
        lines += [line.replace(" inp ", " vsense_io0 ") for line in comparator_instance(0, current, "htap0")]
        lines += io_divider_instance(0, MID_CODE, "rail")
    else:
        lines += [line.replace(" inp ", " vsense0 ") for line in comparator_instance(0, current)]
        lines += divider_instance(0, MID_CODE, "rail")
    lines += [f".nodeset v(xc0.{node})={value:.9g}" for node, value in state.items()]
    lines += [".control", "set appendwrite", "op", f"write {name}.raw"]
    for source in ("vrail", "vinn"):
        lines += noise_sweep("xc0.out1", source, name)
    lines.append(".endc")
    rail_run, inn_run = noise_spectra(setting, "\n".join(lines), name, 2)
    operating = raw.read(setting.folder / f"{name}.raw")[0]
    if float(vector(operating, "cmp0")[0]) < 0.5 * supply:
        raise BlockError(f"{name}: the comparator is not in its good state above the falling threshold")
    return rail_run, inn_run
