"""Crossings, trips and worst cases from waveforms"""

import numpy as np


class MeasureError(ValueError):
    pass


EDGES = ("rise", "fall")


def crossing(time, signal, level, edge, start=0.0):
    """Time of the first crossing of level in the given edge at or after start, linearly interpolated."""
    if edge not in EDGES:
        raise MeasureError(f"edge is one of {EDGES}, not {edge!r}")
    time, above = np.asarray(time, float), np.asarray(signal, float) - level
    if time.shape != above.shape or time.size < 2:
        raise MeasureError("time and signal need equal lengths of two or more")
    before, after = above[:-1], above[1:]
    hits = (before < 0) & (after >= 0) if edge == "rise" else (before > 0) & (after <= 0)
    hits &= time[1:] >= start
    found = np.flatnonzero(hits)
    if found.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {start:g} s")
    index = found[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, moment):
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, signal))


def trip(time, rail, output, edge, start=0.0, lead=0.0, supply=None):
    """Rail voltage at which an output crosses half its supply in the given edge; the supply is the rail
    unless given.

    The rail is read lead seconds ahead of the crossing, since the output's own edge draws current
    through the rail's source impedance and rings it while it switches.
    """
    difference = np.asarray(output, float) - 0.5 * np.asarray(rail if supply is None else supply, float)
    moment = crossing(time, difference, 0.0, edge, start)
    return value_at(time, rail, moment - lead)


def delay(time, trigger, trigger_level, trigger_edge, output, output_level, output_edge, start=0.0):
    """Time from the trigger's crossing to the output's next crossing."""
    began = crossing(time, trigger, trigger_level, trigger_edge, start)
    return crossing(time, output, output_level, output_edge, began) - began


def worst(values, target=0.0):
    """The value farthest from target, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or values that are not finite")
    return float(values[np.argmax(np.abs(values - target))])


def spread(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or values that are not finite")
    return float(values.max() - values.min())
