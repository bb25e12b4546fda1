"""Datasheet plots from one sign-off run"""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ikat import loop, loopgain, monitor, raw  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one {pattern} in {folder}, found {len(found)}")
    return found[0]


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def trim_temperature(run, out, source):
    rows = {"trip_after_trim": ("VCORE falling trip, worst of 3.0 to 3.6 V", 18, 20),
            "io_trip_after_trim": ("VDDIO falling trip", 55, 60)}
    points = {name: {} for name in rows}
    with open(run / "spec" / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] not in rows:
                continue
            match = re.fullmatch(r"(\w+) temp=(-?\d+)", row["where"])
            if not match:
                raise SystemExit(f"plots: unread place {row['where']!r} of {row['row']}")
            points[row["row"]].setdefault(match.group(1), []).append((int(match.group(2)), float(row["value"])))
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4))
    for axes, (name, (title, limit, span)) in zip(panels, rows.items()):
        if set(points[name]) != set(CORNERS):
            raise SystemExit(f"plots: {name} has corners {sorted(points[name])}")
        for corner in CORNERS:
            temps, errors = zip(*sorted(points[name][corner]))
            axes.plot(temps, errors, "o-", color=COLOURS[corner], label=corner)
        for bound in (-limit, limit):
            axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
        axes.set(xlabel="Temperature (C)", ylabel="Trimmed trip error (mV)", ylim=(-span, span))
        axes.set_title(title, fontsize=10)
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
    save(figure, out / "trim_temperature.png", source)


def brown_out(run, out, source):
    plot = raw.last(one(run / "spec" / "whole_logic" / "tt", "*_logic_clocked.raw"))
    time = plot["time"]
    window = (time > monitor.POWER_UP - 2e-6) & (time < monitor.POWER_UP + 32e-6)
    micro = (time[window] - monitor.POWER_UP) * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 4.6))
    axes[0].plot(micro, plot["v(vcore)"][window], color="black")
    axes[0].set_ylabel("VCORE (V)")
    axes[1].plot(micro, plot["v(por_n)"][window], color="tab:blue", label="por_n")
    axes[1].plot(micro, plot["v(clk)"][window], color="tab:grey", linewidth=0.3, label="CLK")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="lower right")
    axes[2].plot(micro, plot["v(rst_n)"][window], color="tab:red")
    axes[2].set(ylabel="RST_N (V)", xlabel="Time from the start of the brown-out (us)")
    axes[0].set_title("Brown-out 50 mV under the trip and release, tt, 27 C", fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out / "brown_out.png", source)


def start_up(run, out, source):
    plot = raw.last(run / "spec" / "startup" / "tt" / "startup.raw")
    time = plot["time"] * 1e6
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    axes[0].plot(time, plot["v(vddio)"], color="black", label="VDDIO")
    axes[0].plot(time, plot["v(xtop.ready)"], color="tab:orange", label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    axes[1].plot(time, plot["v(xtop.vbg)"], color="tab:blue", label="vbg")
    axes[1].plot(time, plot["v(xtop.vref)"], color="tab:green", label="vref")
    axes[1].plot(time, plot["v(por_n)"], color="tab:red", label="por_n")
    axes[1].set(xlabel="Time (us)", ylabel="V", xlim=(0, 200))
    axes[1].legend(fontsize=7)
    axes[0].set_title("Start-up from a 10 us VDDIO ramp, VCORE at 1.2 V, tt, 27 C", fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out / "start_up.png", source)


def loop_gain(run, out, source):
    folder = run / "spec" / "loop" / "tt_temp_27"
    frequency, gain = loopgain.read_loop(one(folder, "*_loop_voltage.raw"), one(folder, "*_loop_current.raw"), loop.PROBE)
    found = loopgain.margin(frequency, gain)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    axes[0].axhline(0, color="black", linewidth=0.8)
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="tab:red")
    axes[1].set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    axes[0].set_title(f"Bandgap loop gain, tt, 27 C: phase margin {found['phase_margin_deg']:.1f} deg "
                      f"at {found['unity_hz'] / 1e3:.0f} kHz", fontsize=10)
    axes[1].axhline(-180, color="black", linewidth=0.8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(figure, out / "loop_gain.png", source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "ikat"),
                        help="output folder of signoff run on signoff/ikat.toml")
    parser.add_argument("--source", required=True, help="the run named under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()
    run, out = pathlib.Path(arguments.run), pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (trim_temperature, brown_out, start_up, loop_gain):
        draw(run, out, arguments.source)


if __name__ == "__main__":
    main()
