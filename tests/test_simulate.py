"""Repeat of stalled runs"""

import pytest

from ikat import simulate


class Recorder:
    def __init__(self, failures):
        self.failures = list(failures)
        self.bodies = []

    def __call__(self, setting, body, name, temp, vdd):
        self.bodies.append(body)
        if self.failures:
            raise simulate.SimulationError(self.failures.pop(0))
        return {"time": [0.0]}


class Setting:
    attempt = 0


def test_stall_is_repeated_with_the_next_attempt(monkeypatch):
    recorder = Recorder(["x.sp: doAnalyses: TRAN:  Timestep too small; see x.log"] * 2)
    monkeypatch.setattr(simulate, "_run_once", recorder)
    setting = Setting()
    assert simulate.run(setting, lambda attempt: f"attempt {attempt}", "case") == {"time": [0.0]}
    assert recorder.bodies == ["attempt 0", "attempt 1", "attempt 2"]
    assert setting.attempt == 2


def test_other_errors_and_a_last_stall_fail(monkeypatch):
    monkeypatch.setattr(simulate, "_run_once", Recorder(["x.sp: Error: unknown subckt"]))
    with pytest.raises(simulate.SimulationError, match="unknown"):
        simulate.run(None, "deck", "case")
    monkeypatch.setattr(simulate, "_run_once", Recorder(["Timestep too small"] * 3))
    with pytest.raises(simulate.SimulationError, match="Timestep"):
        simulate.run(None, "deck", "case")


def test_setting_needs_signoff():
    with pytest.raises(simulate.SimulationError, match="not run by signoff"):
        simulate.Setting({})


def test_command_prints_figures_or_fails(monkeypatch, capsys):
    from ikat import measure, monitor

    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    monkeypatch.setattr(simulate.os, "environ", environment)
    assert monitor.command("case", lambda setting: {"trip_fall_mv": 1078.84, "code": 16}) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "trip_fall_mv = 1078.84" in printed and "code = 16" in printed and "attempt = 0" in printed

    def broken(setting):
        raise measure.MeasureError("no fall through 0 after 0.00026 s")

    assert monitor.command("case", broken) == 1
    assert "trip_fall_mv" not in capsys.readouterr().out
