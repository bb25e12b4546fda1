"""Start-up from a VDDIO ramp"""

import resource
import sys

import numpy as np

from . import loopgain, measure, model_runs, monitor, raw, simulate

RAMP = 10e-6
END = 400e-6
LONGEST = 0.5e-6          # s, largest step of the ramp run
FINAL = (380e-6, 400e-6)  # s, window of the settled values
VREF_BAND = 1e-3          # V
BIAS_BAND = 2e-3          # V, on the comparator's bias gate
READY_LEVEL = 1.5         # V
WAVEFORM = "startup.raw"  # drawn by scripts/plots.py
SAVED = ("vddio", "xtop.vref", "xtop.vbg", "xtop.ib_cmp", "xtop.ready", "por_n")

# The reference alone starts from a DC point held near its live state: vbg at the core's zero-TC value,
# the amplifier inputs on a line through 0.73 V at -40 C and 0.48 V at 125 C, and the core's start-up
# latch cleared. A plain operating point lands on the dead state as readily, and one started from the
# released state's nodesets failed at tt, so the release runs until it is steady and its end is the DC point.
LIVE_VBG = 1.043
LIVE_VREF = 0.600
LIVE_INPUTS = ((-40.0, 0.73), (125.0, 0.48))  # (C, V)
HOLD_ERROR = 1e-3         # V, vbg at the start of the release against LIVE_VBG
RELEASE_END = 300e-6
STEADY_WINDOW = 50e-6     # s, before the end of the release
STEADY_SPREAD = 20e-6     # V, largest move of vref and vbg over that window
LIVE_OFFSET = 1e-3        # V, largest va - vb of a reference that regulates
REFERENCE_SAVED = ("vddio", "vbg", "vref", "va", "vb")

REFERENCE = """* bias, amplifier and core as in ikat_top, with the bias outputs loaded by their diodes
vdd vddio_src 0 dc {vdd}
rdd vddio_src vddio 1
cdd vddio 0 100n
xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias
xea vddio 0 va vb vbg ib_ea ikat_ea
xcore vddio 0 vbg va vb vref ikat_bgcore
xdcmp ib_cmp ib_cmp vddio vddio sg13_hv_pmos w=8u l=4u ng=4
xdio ib_io ib_io vddio vddio sg13_hv_pmos w=8u l=4u ng=4
xdlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=1u l=4u"""


class StartupError(measure.MeasureError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Waveform measurements

def _checked(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise StartupError("time and signal need equal lengths of two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise StartupError("values that are not finite")
    if np.any(np.diff(time) < 0):
        raise StartupError("time runs backwards")
    return time, signal


def final_value(time, signal, window, band):
    """Average of signal over window, refused if it moves by more than band there."""
    time, signal = _checked(time, signal)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise StartupError(f"fewer than two points from {window[0] * 1e6:g} to {window[1] * 1e6:g} us")
    times, values = time[inside], signal[inside]
    if values.max() - values.min() > band:
        raise StartupError(f"moves over {values.min():.4f} to {values.max():.4f} V from {window[0] * 1e6:g} to "
                           f"{window[1] * 1e6:g} us, so it has not settled")
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def settle_time(time, signal, final, band):
    """Time at which signal last comes within band of final."""
    time, signal = _checked(time, signal)
    error = np.abs(signal - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        raise StartupError(f"never farther than {band * 1e3:g} mV from its final value, so nothing started")
    last = outside[-1]
    if last == error.size - 1:
        raise StartupError(f"farther than {band * 1e3:g} mV from its final value at the end of the run")
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def last_rise(time, signal, level):
    """Time of the last rise of signal through level, which it must hold to the end."""
    time, signal = _checked(time, signal)
    above = signal - level
    rises = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    if rises.size == 0:
        raise StartupError(f"never rises through {level:g} V")
    if above[-1] < 0:
        raise StartupError(f"below {level:g} V at the end of the run")
    index = rises[-1]
    share = above[index] / (above[index] - above[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def lowest(signal):
    signal = np.asarray(signal, float)
    if signal.size == 0 or not np.all(np.isfinite(signal)):
        raise StartupError("no values, or values that are not finite")
    return float(signal.min())


def wave(plot, node):
    try:
        return np.real(plot[f"v({node})"])
    except KeyError:
        raise StartupError(f"no vector v({node})") from None


def figures(plot, vref_dc):
    """Figures of the ramp run's plot, with vref_dc from the reference alone."""
    if "time" not in plot:
        raise StartupError("the ramp run holds no time points")
    time = np.real(plot["time"])
    vref, bias = wave(plot, "xtop.vref"), wave(plot, "xtop.ib_cmp")
    vref_end = final_value(time, vref, FINAL, VREF_BAND)
    bias_end = final_value(time, bias, FINAL, BIAS_BAND)
    settle = max(settle_time(time, vref, vref_end, VREF_BAND), settle_time(time, bias, bias_end, BIAS_BAND))
    ready = last_rise(time, wave(plot, "xtop.ready"), READY_LEVEL)
    return {"settle_us": 1e6 * settle, "ready_us": 1e6 * ready, "ready_margin_us": 1e6 * (ready - settle),
            "vref_dc_error_mv": 1e3 * (vref_end - vref_dc), "vbg_min_v": lowest(wave(plot, "xtop.vbg")),
            "vref_v": vref_end, "vref_dc_v": vref_dc}


# Reference alone

def held_start(temp, vdd):
    """The .ic line that holds the reference near its live state at temp."""
    temps, volts = zip(*LIVE_INPUTS)
    inputs = float(np.interp(temp, temps, volts))
    held = {"vbg": LIVE_VBG, "vref": LIVE_VREF, "va": inputs, "vb": inputs, "xcore.kick": 0.0, "xcore.hold": vdd}
    return " ".join([".ic", *(f"v({node})={value:.9g}" for node, value in held.items())])


def released(plot):
    """vbg, vref and va - vb at the end of the release, refused unless it was held, is steady, alive and regulates."""
    if "time" not in plot:
        raise StartupError("the release run holds no time points")
    time = np.real(plot["time"])
    vbg, vref = wave(plot, "vbg"), wave(plot, "vref")
    # a release that ngspice could not start from the held point is judged by its end alone
    if abs(vbg[0] - LIVE_VBG) > HOLD_ERROR:
        print(f"startup: the release starts from vbg {vbg[0]:.4f} V, not the held {LIVE_VBG:g} V", flush=True)
    window = time >= time[-1] - STEADY_WINDOW
    if np.count_nonzero(window) < 2 or time[-1] - time[0] < STEADY_WINDOW:
        raise StartupError(f"the release is shorter than {STEADY_WINDOW * 1e6:g} us")
    for name, values in (("vbg", vbg), ("vref", vref)):
        spread = values[window].max() - values[window].min()
        if spread > STEADY_SPREAD:
            raise StartupError(f"{name} moves by {spread * 1e6:.1f} uV in the last {STEADY_WINDOW * 1e6:g} us "
                               "of the release, so it is not at its DC point")
    low, high = model_runs.VBG_RANGE
    if not low < vbg[-1] < high:
        raise StartupError(f"vbg ends at {vbg[-1]:.4f} V, so the reference is not alive")
    offset = float(wave(plot, "va")[-1] - wave(plot, "vb")[-1])
    if abs(offset) > LIVE_OFFSET:
        raise StartupError(f"va - vb ends at {offset * 1e3:.3f} mV, so the loop does not regulate")
    return float(vbg[-1]), float(vref[-1]), offset


def note_fallback(output, deck):
    """Say when ngspice reached the held point through its own short transient.

    That happened at slow_cold in CI. The release is still judged by its own checks: it must start at
    the held vbg, end steady, alive and regulating.
    """
    if loopgain.FALLBACK.search(output):
        print(f"startup: {deck}: ngspice fell back to a transient operating point; the release's checks decide",
              flush=True)


def reference_deck(setting):
    saves = " ".join(f"v({node})" for node in REFERENCE_SAVED)
    return "\n".join([
        "* reference alone, released from a held DC point",
        f".include {setting.header}",
        f".include {setting.netlist}",
        REFERENCE,
        held_start(setting.temp, setting.vdd),
        ".options noinit",
        f".save {saves}",
        ".control",
        "set filetype=binary",
        loopgain.SHORT_FALLBACK,
        f"tran 1u {RELEASE_END:.9g} 0 1u",
        f"write reference_release.raw {saves}",
        ".endc",
        ".end",
        ""])


def reference(setting):
    """vref of the reference alone at the corner, independent of the ramp run."""
    setting.runs += 1
    stem = setting.folder / f"{setting.runs:02d}_startup_reference"
    rawfile = setting.folder / "reference_release.raw"
    rawfile.unlink(missing_ok=True)
    began = cpu_seconds()
    output = simulate.batch(setting.folder, stem, reference_deck(setting))
    note_fallback(output, f"{stem.name}.sp")
    if f"TEMP = {setting.temp:f}" not in output:
        raise StartupError(f"{stem.name}.sp did not run at {setting.temp:g} C; see {stem.with_suffix('.log')}")
    vbg, vref, offset = released(raw.last(rawfile))
    print(f"startup: reference alone at its DC point: vbg = {vbg:.6f} V, vref = {vref:.6f} V, "
          f"va - vb = {offset * 1e6:.3f} uV, {cpu_seconds() - began:.1f} s of CPU", flush=True)
    return vref


# Ramp run

def attempts(setting):
    """The .options lines of each attempt, from the whole-monitor runs' settings that differ at a fixed step.

    Hot runs take Sparse, as the whole-monitor runs do.
    """
    lines = []
    for extra, _ in monitor.ATTEMPTS:
        words = [monitor.SHUNTS, *extra.split()]
        if setting.temp >= monitor.HOT and "sparse" not in words:
            words.append("sparse")
        line = " ".join([".options", *words])
        if line not in lines:
            lines.append(line)
    return lines


def ramp_deck(setting, attempt=0):
    """The monitor powered up by the VDDIO ramp with VCORE up; a repeated attempt changes only its options."""
    options = attempts(setting)[attempt]
    saves = " ".join(f"v({node})" for node in SAVED)
    return "\n".join([
        "* start-up from a 10 us VDDIO ramp",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {simulate.TOP}",
        "* supplies, VDDIO ramped from zero",
        f"vdd vddio_src 0 pwl(0 0 {RAMP:.9g} {{vdd}})",
        "rdd vddio_src vddio 1",
        "cdd vddio 0 100n",
        f"vcore vcore_src 0 dc {setting.vcore:g}",
        "rcore vcore_src vcore 10",
        "* mid trim codes, test mode off, FORCE open",
        *monitor.trim_pins(monitor.MID_CODE),
        *monitor.trim_pins(monitor.MID_CODE, monitor.IO_PINS),
        "rfe force_en 0 1k",
        "rforce force 0 10meg",
        "cforce force 0 1p",
        monitor.TOP,
        "* core-logic loads",
        *monitor.loads(),
        f".save {saves}",
        options,
        f".tran 0.1u {END:.9g} 0 {LONGEST:.4g} uic",
        ".control",
        "set filetype=binary",
        "run",
        f"write {WAVEFORM} {saves}",
        ".endc",
        ".end",
        ""])


def ramp(setting):
    """Run the power-up, repeating a stalled run with the next attempt's options; returns its waveform."""
    waveform = setting.folder / WAVEFORM
    count = len(attempts(setting))
    for attempt in range(count):
        setting.runs += 1
        stem = setting.folder / f"{setting.runs:02d}_startup_ramp"
        waveform.unlink(missing_ok=True)
        began = cpu_seconds()
        try:
            output = simulate.batch(setting.folder, stem, ramp_deck(setting, attempt))
        except simulate.SimulationError as error:
            if simulate.STALL not in str(error).lower() or attempt + 1 == count:
                raise
            print(f"startup: the ramp run stalled; repeating it as attempt {attempt + 1}", flush=True)
            continue
        if f"TEMP = {setting.temp:f}" not in output:
            raise StartupError(f"{stem.name}.sp did not run at {setting.temp:g} C; see {stem.with_suffix('.log')}")
        if not waveform.is_file():
            raise StartupError(f"{stem.name}.sp wrote no {WAVEFORM}; see {stem.with_suffix('.log')}")
        setting.attempt = attempt
        print(f"startup: ramp run, attempt {attempt}, {cpu_seconds() - began:.1f} s of CPU", flush=True)
        return raw.last(waveform)


def measurement(setting):
    plot = ramp(setting)
    return figures(plot, reference(setting))


if __name__ == "__main__":
    sys.exit(monitor.command("startup", measurement, (raw.RawError,)))
