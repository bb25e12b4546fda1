"""Whole-monitor trips and hysteresis of both channels at the mid trim codes"""

import sys

from . import monitor


def measurement(setting):
    # a mismatch sample is judged on its falling trips alone, so it leaves out the rising windows
    rising = not setting.sample
    plot, line = monitor.slow_run(setting, monitor.MID_CODE, rising=rising, io=True)
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    marks = line.marks
    edges = ("fall", "rise") if rising else ("fall",)
    found = {f"{channel.prefix}{edge}": monitor.windowed_trip(plot, channel, "por_n", edge,
                                                               marks[f"{channel.prefix}{edge}"])
             for channel in monitor.CHANNELS for edge in edges}
    figures = {"trip_fall_mv": found["fall"] * 1e3, "io_trip_fall_mv": found["io_fall"] * 1e3}
    if not rising:
        print("whole: mismatch sample, falling trips only", flush=True)
        return figures

    # count por_n's edges while each rail moves slowly, after the bracket
    measuring = line.checkpoints[-1][0]
    falls, rises = monitor.edges(time, rail, por, measuring, marks["rise"][1])
    io_falls, io_rises = monitor.edges(time, rail, por, marks["rise"][1])
    print(f"whole: por_n falls {falls} and rises {rises} times through the core rail's trips, "
          f"{io_falls} and {io_rises} times through VDDIO's", flush=True)
    return {**figures, "trip_rise_mv": found["rise"] * 1e3, "hysteresis_mv": (found["rise"] - found["fall"]) * 1e3,
            "por_edges": falls + rises, "por_falls": falls, "por_rises": rises,
            "io_trip_rise_mv": found["io_rise"] * 1e3, "io_hysteresis_mv": (found["io_rise"] - found["io_fall"]) * 1e3,
            "io_por_edges": io_falls + io_rises}


if __name__ == "__main__":
    sys.exit(monitor.command("whole", measurement))
