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


BODY = "v1 a 0 1\n.tran 1u 0.001 0 2u uic"


def test_stall_is_repeated_with_smaller_steps(monkeypatch):
    recorder = Recorder(["x.sp: doAnalyses: TRAN:  Timestep too small; see x.log"] * 2)
    monkeypatch.setattr(simulate, "_run_once", recorder)
    assert simulate.run(None, BODY, "case") == {"time": [0.0]}
    assert [body.split()[-2] for body in recorder.bodies] == ["2u", "1.4e-06", "9e-07"]


def test_other_errors_and_a_third_stall_fail(monkeypatch):
    monkeypatch.setattr(simulate, "_run_once", Recorder(["x.sp: Error: unknown subckt"]))
    with pytest.raises(simulate.SimulationError, match="unknown"):
        simulate.run(None, BODY, "case")
    monkeypatch.setattr(simulate, "_run_once", Recorder(["Timestep too small"] * 3))
    with pytest.raises(simulate.SimulationError, match="Timestep"):
        simulate.run(None, BODY, "case")


def test_setting_needs_signoff():
    with pytest.raises(simulate.SimulationError, match="not run by signoff"):
        simulate.Setting({})
