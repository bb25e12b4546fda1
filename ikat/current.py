"""Idle supply current, with each block's share"""

import sys

import numpy as np

from . import measure, monitor, simulate

IDLE = (350e-6, 400e-6)    # s, window of the average, after power-up
METERED = "ikat_top_metered"
# blocks of each channel; the bias, reference and level shifters are shared
SHARES = {"core": ("xdivider", "xcmp"), "io": ("xiodiv", "xcmpio"), "shared": ("xbias", "xcore", "xea", "xlevels")}


def metered(top):
    """ikat_top renamed, with a 0 V source between VDDIO and each block's VDDIO pin."""
    lines, blocks = [], []
    for line in top.split("\n"):
        fields = line.split()
        if fields[:1] == [".subckt"]:
            fields[1] = METERED
        elif fields[:1] == [".ends"]:
            fields[1:] = [METERED]
        elif fields and fields[0].lower().startswith("x") and not fields[0].lower().startswith("xcw") and "vddio" in fields[1:-1]:
            name = fields[0].lower()
            fields = [fields[0], *(f"vddio_{name}" if node == "vddio" else node for node in fields[1:-1]), fields[-1]]
            lines.append(f"v{name} vddio vddio_{name} 0")
            blocks.append(name)
        lines.append(" ".join(fields) if fields else line)
    missing = [name for names in SHARES.values() for name in names if name not in blocks]
    if missing or len(blocks) != sum(len(names) for names in SHARES.values()):
        raise measure.MeasureError(f"ikat_top's blocks on VDDIO are {blocks}, against {SHARES}")
    return "\n".join(lines), blocks


def measurement(setting):
    text, blocks = metered(simulate.TOP.read_text())
    copy = setting.folder / f"{METERED}.spice"
    copy.write_text(text)
    print(f"current: metered {len(blocks)} blocks on VDDIO", flush=True)

    # idle after power-up, since a failed operating point falls back to a transient one silently
    rail = monitor.hold(monitor.powered(setting.vcore), IDLE[1] - monitor.POWER_UP)
    saves = [f"i(v.xtop.v{name})" for name in blocks]

    def deck(attempt):
        body = monitor.fixture(monitor.MID_CODE, rail, IDLE[1], attempt=attempt, saves=())
        body = body.replace(monitor.TOP, monitor.TOP.replace(" ikat_top", f" {METERED}"))
        return "\n".join([f".include {copy}", body, f".save i(vdd) i(vcore) {' '.join(saves)}"])

    # por_n is printed, not required, so that a circuit that never releases still shows its current
    plot = monitor.run(setting, deck, "idle")
    time = plot["time"]

    def average(vector):
        inside = (time >= IDLE[0]) & (time <= IDLE[1])
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no points of {vector} from {IDLE[0]:g} to {IDLE[1]:g} s")
        return float(np.trapezoid(plot[vector][inside], time[inside]) / np.ptp(time[inside])) * 1e6

    figures = {"iddio_ua": -average("i(vdd)"), "icore_ua": -average("i(vcore)")}
    drawn = {name: average(f"i(v.xtop.v{name})") for name in blocks}
    for name, current in drawn.items():
        print(f"current: {name} draws {current:.3f} uA from VDDIO", flush=True)
    for share, names in SHARES.items():
        figures[f"{share}_ua"] = sum(drawn[name] for name in names)
    figures["por_n_v"] = float(plot["v(por_n)"][-1])
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("current", measurement))
