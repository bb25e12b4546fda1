"""Comparator replica loop gain, Tian double injection at the follower gate"""

import re
import sys

from . import loopgain

CELL = "ikat_comparator"
SPLIT = "ikat_comparator_split"
FOLLOWER = "xmh"           # follower that forces vref across Rh
# each channel's divider tap impedance at inp, and its Rh tap: the core's tied to vss, VDDIO's open
CHANNELS = {"": ("300k", "0"), "io_": ("505k", "htap")}
VREF = 0.600               # V, nominal
OFFSET = 0.030             # V, inp from vref, far from either threshold
SWITCH = 300e-6            # s, inp crosses vref in the settling run
PROBE = ("loop_gate", "loop_drive")  # forward and return nodes of the probe
# inp in each state of the hysteresis, which is switched in while inp is below inn
STATES = {"on": VREF - OFFSET, "off": VREF + OFFSET}


def split(netlist):
    """The comparator as signoff hands it, renamed, with the follower's gate cut from the node that drives it.

    The replica loop closes inside the comparator, and its subcircuit has no port there, so the probe
    goes into a copy that brings both sides of the cut out as two more ports. The cut is found by device
    name, so a change to Rh or to the hysteresis switch does not move it.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\b(.*?)^\.ends\b[^\n]*", netlist)
    if not match:
        raise loopgain.LoopError(f"no subcircuit {CELL} in the netlist")
    lines = match.group(0).split("\n")
    header = lines[0].split()
    if any("=" in field for field in header) or lines[1].lstrip().startswith("+"):
        raise loopgain.LoopError(f"the header of {CELL} continues or holds parameters, so no ports can be added")
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == FOLLOWER]
    if len(found) != 1:
        raise loopgain.LoopError(f"{CELL} holds {len(found)} devices named {FOLLOWER}, not one")
    fields = lines[found[0]].split()
    if len(fields) < 6:
        raise loopgain.LoopError(f"{FOLLOWER} in {CELL} is not a transistor instance: {lines[found[0]].strip()}")
    drive, source = fields[2], fields[3]
    if drive.lower() in (port.lower() for port in header[2:]):
        raise loopgain.LoopError(f"the gate of {FOLLOWER} is the port {drive}, not a node inside {CELL}")
    fields[2] = "loop_gate"
    lines[found[0]] = " ".join(fields)
    lines[0] = " ".join([".subckt", SPLIT, *header[2:], drive, "loop_gate"])
    return "\n".join(lines) + "\n", drive, source


def worst_margin(figures):
    """The least phase margin among figures named phase_margin_STATE_deg."""
    margins = [value for name, value in figures.items() if re.fullmatch(r"phase_margin_\w+_deg", name)]
    if not margins:
        raise loopgain.LoopError("no state of the replica loop gave a phase margin")
    return min(margins)


def circuit(level, channel=""):
    """The comparator of a channel in the monitor's bias with inp at level, as a function of the supply's value."""
    tap, htap = CHANNELS[channel]
    def lines(supply):
        return "\n".join([
            "* supply, 100 nF of board decoupling behind 1 Ohm",
            f"vdd vddio_src 0 {supply}",
            "rdd vddio_src vddio 1",
            "cdd vddio 0 100n",
            "* bias and reference, as in the monitor",
            "xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias",
            "xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=2u l=8u",
            "xcore vddio 0 vbg va vb vref ikat_bgcore",
            "xea vddio 0 va vb vbg ib_ea ikat_ea",
            "* inp away from vref, through the tap impedance",
            f"vinp inp_src 0 {level}",
            f"rtap inp_src inp {tap}",
            "* comparator, probe between the amplifier output and the follower gate",
            f"xcmp vddio 0 inp vref ready ib_cmp 0 {htap} ok_hv cmp_hv loop_drive loop_gate {SPLIT}",
            "* next-stage gates, two inverters on ok_hv and one on cmp_hv",
            "xmpl1 okl1 ok_hv vddio vddio sg13_hv_pmos w=2u l=0.5u",
            "xmnl1 okl1 ok_hv 0 0 sg13_hv_nmos w=1u l=0.5u",
            "xmpl2 okl2 ok_hv vddio vddio sg13_hv_pmos w=1u l=0.5u",
            "xmnl2 okl2 ok_hv 0 0 sg13_hv_nmos w=0.5u l=0.5u",
            "xmpl3 cmpl cmp_hv vddio vddio sg13_hv_pmos w=2u l=0.5u",
            "xmnl3 cmpl cmp_hv 0 0 sg13_hv_nmos w=1u l=0.5u",
        ])
    return lines


def measurement(setting):
    text, drive, source = split(setting.netlist.read_text())
    copy = setting.folder / f"{SPLIT}.spice"
    copy.write_text(text)
    top = f"xcmp.{source.lower()}"
    print(f"cmp_loop: cut the gate of {FOLLOWER} from {drive}; its source {source} is the top of Rh", flush=True)

    figures = {}
    for channel in CHANNELS:
        figures.update(channel_margins(setting, channel, copy, top, source))
    figures["phase_margin_deg"] = worst_margin({name: value for name, value in figures.items()
                                                if not name.startswith("io_")})
    figures["io_phase_margin_deg"] = worst_margin({name[3:]: value for name, value in figures.items()
                                                   if name.startswith("io_")})
    return figures


def channel_margins(setting, channel, copy, top, source):
    """Phase margins of one channel's replica loop, hysteresis on and off."""
    label = "core rail" if not channel else "VDDIO"

    # settle with the rail good, then bad
    step = f"pwl(0 {STATES['off']} {SWITCH:.9g} {STATES['off']} {SWITCH + 1e-6:.9g} {STATES['on']})"
    plot = loopgain.settle(setting, circuit(step, channel), f"cmp_loop_{channel}settle", PROBE, includes=[copy])
    moments = {"off": SWITCH, "on": None}

    figures = {}
    for state, level in STATES.items():
        loopgain.steady(plot, ("vref", top, "cmp_hv", "ib_cmp"), moments[state])
        nodes = loopgain.final_state(plot, moments[state])
        values, frequency, loop = loopgain.tian(setting, circuit(level, channel), nodes, f"cmp_loop_{channel}{state}",
                                                ("vref", top, "cmp_hv"), PROBE,
                                                includes=[copy], start=0.1)
        good = values["cmp_hv"] > 0.5 * setting.vdd
        print(f"cmp_loop: {label}, hysteresis {state}, vref = {values['vref']:.6f} V, "
              f"{source} - vref = {1e3 * (values[top] - values['vref']):.3f} mV, cmp_hv {'high' if good else 'low'}",
              flush=True)
        if good != (state == "off"):
            raise loopgain.LoopError(f"cmp_hv is {'high' if good else 'low'} with inp at {level:g} V "
                                     f"and vref at {values['vref']:.4f} V")

        # allow an idle replica while the rail is good, since no hysteresis current is needed then
        try:
            margin = loopgain.margin(frequency, loop)
        except loopgain.LowGain as error:
            if state == "on":
                raise
            print(f"cmp_loop: {label}, hysteresis off, {error}", flush=True)
            continue
        figures[f"{channel}phase_margin_{state}_deg"] = margin["phase_margin_deg"]
        figures[f"{channel}unity_{state}_mhz"] = margin["unity_hz"] / 1e6
        figures[f"{channel}gain_{state}_db"] = margin["dc_gain_db"]
    return figures


if __name__ == "__main__":
    sys.exit(loopgain.command("cmp_loop", measurement))
