"""Start-up bench measurements"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from ikat import monitor, raw, simulate, startup

CASES = pathlib.Path(__file__).parent / "cases"
TIME = np.linspace(0.0, 400e-6, 40001)


# Settling, final values and edges with known answers

def test_settle_of_an_exponential_from_below():
    signal = 0.6 * (1 - np.exp(-TIME / 3e-6))
    expected = 3e-6 * np.log(0.6 / 1e-3)
    print(f"exponential to 0.6 V, 3 us: within 1 mV after {expected * 1e6:.3f} us")
    assert startup.settle_time(TIME, signal, 0.6, 1e-3) == pytest.approx(expected, rel=1e-3)
    assert startup.settle_time(TIME, signal, 0.6, 2e-3) == pytest.approx(3e-6 * np.log(0.6 / 2e-3), rel=1e-3)


def test_settle_of_an_overshoot_from_above():
    signal = 0.6 + 0.05 * np.exp(-TIME / 3e-6)
    assert startup.settle_time(TIME, signal, 0.6, 1e-3) == pytest.approx(3e-6 * np.log(0.05 / 1e-3), rel=1e-3)


def test_settle_of_a_signal_that_never_moved_or_never_settled_fails():
    with pytest.raises(startup.StartupError, match="nothing started"):
        startup.settle_time(TIME, np.full(TIME.size, 0.6), 0.6, 1e-3)
    with pytest.raises(startup.StartupError, match="end of the run"):
        startup.settle_time(TIME, 0.6 * TIME / TIME[-1], 0.3, 1e-3)


def test_final_value_averages_its_window():
    signal = 0.6 + 0.5e-3 * (TIME - 380e-6) / 20e-6
    assert startup.final_value(TIME, signal, (380e-6, 400e-6), 1e-3) == pytest.approx(0.60025, abs=1e-7)


def test_final_value_of_a_moving_or_short_window_fails():
    signal = 0.6 + 5e-3 * (TIME - 380e-6) / 20e-6
    with pytest.raises(startup.StartupError, match="has not settled"):
        startup.final_value(TIME, signal, (380e-6, 400e-6), 1e-3)
    with pytest.raises(startup.StartupError, match="fewer than two points"):
        startup.final_value(TIME, signal, (500e-6, 520e-6), 1e-3)


def test_last_rise_skips_an_early_pulse_and_takes_no_fall():
    ready = np.where((TIME > 8e-6) & (TIME < 9e-6), 3.3, np.where(TIME > 120e-6, 3.3, 0.0))
    assert startup.last_rise(TIME, ready, 1.5) == pytest.approx(120e-6, abs=2e-8)
    with pytest.raises(startup.StartupError, match="at the end of the run"):
        startup.last_rise(TIME, np.where(TIME > 120e-6, 0.0, 3.3 * (TIME > 8e-6)), 1.5)
    with pytest.raises(startup.StartupError, match="never rises"):
        startup.last_rise(TIME, np.full(TIME.size, 3.3), 1.5)


def test_lowest_finds_the_deeper_of_two_dips():
    first = np.where(np.abs(TIME - 10e-6) < 1e-6, -0.2, 0.0) + np.where(np.abs(TIME - 30e-6) < 1e-6, -0.1, 0.0)
    second = np.where(np.abs(TIME - 10e-6) < 1e-6, -0.1, 0.0) + np.where(np.abs(TIME - 30e-6) < 1e-6, -0.2, 0.0)
    assert startup.lowest(first) == startup.lowest(second) == pytest.approx(-0.2)


def test_bad_data_fails():
    with pytest.raises(startup.StartupError, match="equal lengths"):
        startup.settle_time(TIME[:-1], TIME, 0.6, 1e-3)
    with pytest.raises(startup.StartupError, match="not finite"):
        startup.settle_time(TIME, np.where(TIME > 5e-6, np.nan, 0.0), 0.6, 1e-3)
    with pytest.raises(startup.StartupError, match="backwards"):
        startup.last_rise(TIME[::-1], TIME, 1.5)
    with pytest.raises(startup.StartupError):
        startup.lowest([])


# Figures of a ramp run

def approach(start, final, moment):
    """A signal moving linearly from start at 0 to final at moment, then flat."""
    return np.interp(TIME, [0.0, moment, TIME[-1]], [start, final, final])


def ramp_plot(vref_settled, bias_settled, vref_final=0.6):
    # each signal comes within its band a tenth of its move before it arrives
    return {"time": TIME,
            "v(xtop.vref)": approach(vref_final - 10e-3, vref_final, vref_settled / 0.9),
            "v(xtop.ib_cmp)": approach(2.5 - 20e-3, 2.5, bias_settled / 0.9),
            "v(xtop.ready)": np.where(TIME > 120e-6, 3.3, 0.0),
            "v(xtop.vbg)": approach(0.0, 1.042, 30e-6)}


@pytest.mark.parametrize("vref_settled, bias_settled", [(22e-6, 15e-6), (15e-6, 22e-6)])
def test_settle_takes_the_later_of_vref_and_bias(vref_settled, bias_settled):
    found = startup.figures(ramp_plot(vref_settled, bias_settled), 0.6)
    assert found["settle_us"] == pytest.approx(22.0, abs=0.01)
    assert found["ready_us"] == pytest.approx(120.0, abs=0.02)
    assert found["ready_margin_us"] == pytest.approx(98.0, abs=0.03)


def test_dc_error_keeps_its_sign():
    plot = ramp_plot(22e-6, 15e-6, vref_final=0.6010)
    assert startup.figures(plot, 0.6000)["vref_dc_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert startup.figures(plot, 0.6020)["vref_dc_error_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_reference_settled_in_a_wrong_state_shows_in_the_dc_error():
    # settled 5 mV low, which settling against its own final value cannot see
    found = startup.figures(ramp_plot(22e-6, 15e-6, vref_final=0.595), 0.600)
    assert found["settle_us"] == pytest.approx(22.0, abs=0.01)
    assert found["vref_dc_error_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_missing_vector_fails():
    plot = ramp_plot(22e-6, 15e-6)
    del plot["v(xtop.ib_cmp)"]
    with pytest.raises(startup.StartupError, match="xtop.ib_cmp"):
        startup.figures(plot, 0.6)
    with pytest.raises(startup.StartupError, match="no time points"):
        startup.figures({key: value for key, value in ramp_plot(22e-6, 15e-6).items() if key != "time"}, 0.6)


# Waveforms as ngspice writes them

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("startup")
    path = folder / "startup_waves.raw"
    done = subprocess.run(["ngspice", "-b", "-r", str(path), str(CASES / "startup_waves.sp")], capture_output=True,
                          text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def test_figures_of_known_waveforms(waves):
    found = startup.figures(raw.last(waves), 0.5995)
    print("known waveforms:", ", ".join(f"{name} = {value:.6g}" for name, value in found.items()))
    assert found["settle_us"] == pytest.approx(29.5, abs=1e-3)
    assert found["ready_us"] == pytest.approx(119.9909, abs=1e-3)
    assert found["ready_margin_us"] == pytest.approx(90.4909, abs=2e-3)
    assert found["vbg_min_v"] == pytest.approx(-0.140, abs=1e-6)
    assert found["vref_dc_error_mv"] == pytest.approx(0.5, abs=1e-6)


# Decks

@pytest.fixture
def setting(tmp_path):
    return simulate.Setting({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                             "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-40", "SIGNOFF_VCORE": "1.2"})


def test_ramp_deck_drives_both_trim_words_and_loads_both_raw_outputs(setting):
    deck = startup.ramp_deck(setting).splitlines()
    assert monitor.TOP in deck
    for pin, tie in zip("43210", ("vddio_src", "0", "0", "0", "0")):
        assert f"rt{pin} {tie} t{pin} 1k" in deck and f"rti{pin} {tie} ti{pin} 1k" in deck
    assert "xlcin ci_b cmp_io_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u" in deck
    assert "xlcip ci_b cmp_io_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u" in deck
    assert "vdd vddio_src 0 pwl(0 0 1e-05 {vdd})" in deck
    assert "vcore vcore_src 0 dc 1.2" in deck
    assert ".tran 0.1u 0.0004 0 5e-07 uic" in deck
    written = next(line for line in deck if line.startswith("write "))
    for node in ("vddio", "xtop.vref", "xtop.vbg", "xtop.ready", "por_n"):
        assert f"v({node})" in written.split()


def test_repeated_ramp_changes_only_its_options_and_hot_runs_take_sparse(setting):
    decks = [startup.ramp_deck(setting, attempt).splitlines() for attempt in range(len(startup.attempts(setting)))]
    print(f"{len(decks)} attempts at -40 C:", "; ".join(startup.attempts(setting)))
    for deck in decks[1:]:
        changed = [index for index, (line, first) in enumerate(zip(deck, decks[0])) if line != first]
        assert len(deck) == len(decks[0]) and len(changed) == 1 and deck[changed[0]].startswith(".options ")
    assert len({tuple(deck) for deck in decks}) == len(decks)
    assert "sparse" not in decks[0][decks[0].index(startup.attempts(setting)[0])]
    setting.temp = 125.0
    hot = startup.attempts(setting)
    assert len(hot) == 4 and all("sparse" in line.split() for line in hot)


def test_reference_deck_holds_the_live_state_and_loads_every_bias_output(setting):
    deck = startup.reference_deck(setting).splitlines()
    assert "xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias" in deck
    assert startup.held_start(-40.0, 3.0) in deck
    assert {"xdcmp", "xdio", "xdlvl"} <= {line.split()[0] for line in deck if line}


# Reference alone

def test_held_start_follows_temperature_and_clears_the_latch():
    line = startup.held_start(27.0, 3.3)
    assert line.startswith(".ic ")
    assert "v(vbg)=1.043" in line and "v(vref)=0.6" in line
    assert "v(va)=0.628484848" in line and "v(vb)=0.628484848" in line
    assert "v(xcore.kick)=0 " in line and line.endswith("v(xcore.hold)=3.3")
    assert "v(va)=0.73 " in startup.held_start(-40.0, 3.0)
    assert "v(va)=0.48 " in startup.held_start(125.0, 3.6)


def release_plot(start=1.043, end=1.0452, drift=0.0, offset=0.05e-6, length=100e-6):
    time = np.linspace(0.0, length, 201)
    vbg = np.interp(time, [0.0, 20e-6, length], [start, end, end + drift])
    return {"time": time, "v(vbg)": vbg, "v(vref)": 0.5758 * vbg,
            "v(va)": np.full(time.size, 0.7281 + offset), "v(vb)": np.full(time.size, 0.7281)}


def test_release_gives_the_dc_point():
    vbg, vref, offset = startup.released(release_plot())
    assert vbg == pytest.approx(1.0452)
    assert vref == pytest.approx(0.5758 * 1.0452)
    assert offset == pytest.approx(0.05e-6, abs=1e-12)


def test_release_from_another_start_is_judged_by_its_end(capsys):
    vbg, _, _ = startup.released(release_plot(start=0.7879))
    assert vbg == pytest.approx(1.0452)
    assert "not the held" in capsys.readouterr().out


@pytest.mark.parametrize("changes, message", [
    ({"drift": 100e-6}, "not at its DC point"),
    ({"end": 0.21}, "not alive"),
    ({"offset": 5e-3}, "does not regulate"),
    ({"length": 40e-6}, "shorter than"),
])
def test_release_that_moves_is_dead_or_does_not_regulate_fails(changes, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.released(release_plot(**changes))


def test_fallback_to_a_transient_is_reported(capsys):
    startup.note_fallback((CASES / "startup_fallback.log").read_text(), "02_startup_reference.sp")
    assert "fell back" in capsys.readouterr().out
    startup.note_fallback((CASES / "startup_stepping.log").read_text(), "02_startup_reference.sp")
    assert capsys.readouterr().out == ""
