"""Icarus bench of ikat_ctrl and its output parser"""

import os
import pathlib
import subprocess
import sys

import pytest

from ikat import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_parser_reads_each_figure():
    figures = logic.parse((CASES / "logic_good.log").read_text())
    assert figures == {"failures": 3, "unknown_outputs": 7}


def test_parser_fails_on_a_missing_line():
    with pytest.raises(logic.LogicError, match="no unknown_outputs line"):
        logic.parse((CASES / "logic_missing.log").read_text())
    with pytest.raises(logic.LogicError, match="no failures or unknown_outputs line"):
        logic.parse("")


def test_parser_fails_on_a_garbled_or_repeated_line():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse((CASES / "logic_garbled.log").read_text())
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse("failures = 0\nunknown_outputs = 0\nfailures = 0\n")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog not found"):
        logic.run(tmp_path)


def test_crashed_bench_fails_despite_its_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "SOURCES", ("tests/cases/logic_fatal_tb.sv",))
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run(tmp_path)


def test_bench_passes(tmp_path):
    assert logic.run(tmp_path / "bench") == {"failures": 0, "unknown_outputs": 0}


def test_command_prints_figures(tmp_path):
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "ikat.logic"], capture_output=True, text=True,
                          cwd=logic.ROOT, env=environment)
    print(done.stdout[-400:], done.stderr[-400:])
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines.count("failures = 0") == 1 and lines.count("unknown_outputs = 0") == 1
    assert (tmp_path / "ikat_ctrl_tb.vvp").exists()
