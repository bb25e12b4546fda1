"""Trip model tests"""

import pathlib
import struct
import types

import numpy as np
import pytest

from ikat import model, model_runs, raw

CASES = pathlib.Path(__file__).parent / "cases"


# Trip equation with known answers

def test_trip_of_a_known_ratio_and_offset():
    assert model.falling_trip(0.600, 0.5, 0.0, 27.0) == pytest.approx(1.200, abs=1e-9)

    # 2 mV of comparator offset at a ratio of one half is 4 mV at the rail
    assert model.falling_trip(0.600, 0.5, 0.0, 27.0, comparator=0.002) == pytest.approx(1.204, abs=1e-9)
    assert model.falling_trip(0.600, 0.5, 0.001, 27.0, comparator=-0.002) == pytest.approx(1.198, abs=1e-9)

    # a tap ratio 0.1 % high lowers the trip by 0.1 %
    assert model.falling_trip(0.600, 0.5, 0.0, 27.0, divider=0.001) == pytest.approx(1.1988, abs=1e-9)


def test_bandgap_part_scales_with_absolute_temperature():
    hot = model.falling_trip(0.600, 0.5, 0.0, 125.0, ptat=0.001)
    cold = model.falling_trip(0.600, 0.5, 0.0, -40.0, ptat=0.001)
    assert hot - 1.2 == pytest.approx(0.002 * 398.15 / 300.15, rel=1e-9)
    assert cold - 1.2 == pytest.approx(0.002 * 233.15 / 300.15, rel=1e-9)
    assert model.falling_trip(0.600, 0.5, 0.0, 125.0, constant=0.001) - 1.2 == pytest.approx(0.002, rel=1e-9)


def test_amplifier_offset_goes_through_its_gain():
    # gain -5.5 from input offset to vref, 1 mV of offset, ratio 0.5: -11 mV at the rail
    trip = model.falling_trip(0.600, 0.5, 0.0, 27.0, amplifier=0.001, gain=-5.5)
    assert trip - 1.2 == pytest.approx(-0.011, rel=1e-9)


def test_rising_trip_adds_the_hysteresis_only():
    assert model.rising_trip(1.080, 0.025) == pytest.approx(1.105)


# Trim search

def linear(start, step=0.0065):
    return lambda code: start + step * code


def test_search_on_a_uniform_curve():
    assert model.search(linear(0.976)) == 16
    assert model.search(linear(0.976 + 0.0065 * 5)) == 11
    assert model.search(linear(0.900)) == 28
    assert model.search(linear(0.700)) == 31
    assert model.search(linear(1.100)) == 0


def test_search_takes_a_neighbour_nearer_than_the_bisection_code():
    trips = {code: 0.976 + 0.0065 * code for code in range(32)}
    trips[16], trips[17] = 1.0750, 1.0815
    # bisection alone settles on 16, the last code at or below the target; 17 lies nearer
    assert model.search(trips.__getitem__) == 17
    trips[17] = 1.0860
    assert model.search(trips.__getitem__) == 16


# Statistics

def test_yield_of_a_known_normal_spread():
    errors = np.random.default_rng(7).normal(0.0, 0.006, 400_000)
    assert model.within(errors[:, None], 0.018) == pytest.approx(99.73, abs=0.05)
    assert model.within(errors[:, None], 0.006) == pytest.approx(68.27, abs=0.3)


def test_yield_needs_every_error_of_a_sample_inside():
    errors = np.array([[0.001, -0.020], [0.003, 0.004], [-0.020, 0.001], [0.0, 0.0]])
    assert model.within(errors, 0.018) == pytest.approx(50.0)
    assert model.within(errors[::-1], 0.018) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.within([[np.nan]], 0.018)


def test_ptat_fit_recovers_its_parts():
    temps = (-40.0, 27.0, 125.0)
    scale = (np.array(temps) + 273.15) / 300.15
    errors = np.array([0.002 + 0.004 * scale, -0.001 - 0.003 * scale])
    constant, ptat, residual = model.ptat_fit(temps, errors)
    assert constant == pytest.approx([0.002, -0.001], abs=1e-12)
    assert ptat == pytest.approx([0.004, -0.003], abs=1e-12)
    assert np.abs(residual).max() < 1e-12


def test_sigma_needs_samples():
    assert model.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    with pytest.raises(model.ModelError):
        model.sigma([1.0])


# Model trimmed over temperature and supply

def small_model(slope=0.0):
    """vref flat at 27 C and moving by slope volts per kelvin elsewhere; ratios giving 6.5 mV steps about 1.080 V."""
    temps, supplies = model_runs.TEMPS, model_runs.SUPPLIES
    trips = 1.080 + 0.0065 * (np.arange(32) - 16)
    ratios = {temp: 0.6 / trips for temp in temps}
    vref = {(temp, vdd): 0.6 + slope * (temp - 27.0) for temp in temps for vdd in supplies}
    thresholds = {(temp, vdd): 0.0 for temp in temps for vdd in supplies}
    return model.Model(vref, ratios, thresholds, 0.025, -5.5)


def io_model(sensitivity=0.0):
    """VDDIO's channel: 13.75 mV steps about 2.750 V, and vref moving by sensitivity volts per volt of VDDIO."""
    temps = model_runs.TEMPS
    trips = 2.750 * (1 + 0.005 * (np.arange(32) - 16))
    ratios = {temp: 0.6 / trips for temp in temps}
    vref = {(temp, vdd): 0.6 + sensitivity * (vdd - 2.75) for temp in temps for vdd in (2.75, 3.0)}
    thresholds = {(temp, vdd): 0.0 for temp in temps for vdd in (2.75, 3.0)}
    return model.Model(vref, ratios, thresholds, 0.050, -5.5, model.IO_TARGET, "io_", (None,), None)


def test_trim_holds_the_nominal_trip():
    code, errors = small_model().trimmed_errors()
    assert code == 16
    assert np.abs(errors).max() < 1e-9


def test_trimmed_error_follows_vref_drift_in_both_directions():
    _, errors = small_model(1e-5).trimmed_errors()
    # 98 K above 27 C moves vref by 0.98 mV, 1.76 mV at the rail
    assert errors.max() == pytest.approx(0.98e-3 / (0.6 / 1.080), rel=1e-6)
    assert errors.min() == pytest.approx(-0.67e-3 / (0.6 / 1.080), rel=1e-6)
    _, errors = small_model(-1e-5).trimmed_errors()
    assert errors.min() == pytest.approx(-0.98e-3 / (0.6 / 1.080), rel=1e-6)


def test_trim_removes_a_constant_offset_to_half_a_step():
    sample = {"comparator": 0.010}
    code, errors = small_model().trimmed_errors(sample)
    assert code < 16
    assert np.abs(errors).max() <= 0.0065 / 2 + 1e-9


def test_trim_leaves_an_offset_that_drifts():
    # 1 mV of comparator offset at 27 C, 2 mV at 125 C and none at -40 C
    sample = {"comparator": np.array([0.0, 0.001, 0.002])}
    code, errors = small_model().trimmed_errors(sample)
    base = small_model().trip(27.0, 3.3, code)
    hot = small_model().trip(125.0, 3.3, code, sample)
    assert hot - small_model().trip(125.0, 3.3, code) == pytest.approx(0.002 / small_model().ratios[125.0][code])
    assert errors.max() - errors.min() > 0.003
    assert base == pytest.approx(1.080 + 0.0065 * (code - 16))


def test_noise_reads_into_the_trim_and_each_point():
    sample = {"noise_trim": -0.004, "noise": np.full(9, 0.001)}
    code, errors = small_model().trimmed_errors(sample)
    # the trim reads the trip 4 mV low, so it takes the code a step up
    assert code == 17
    assert errors == pytest.approx(np.full(9, 0.0065 + 0.001))


def test_io_channel_trips_where_its_own_vref_puts_it():
    flat = io_model()
    assert flat.trip(27.0, None, 16) == pytest.approx(2.750, abs=1e-9)
    assert flat.trimmed_errors()[0] == 16
    # vref rising 10 mV per volt of VDDIO: the trip solves rail = vref(rail) / ratio
    moving = io_model(0.010)
    ratio = moving.ratios[27.0][20]
    rail = moving.trip(27.0, None, 20)
    assert rail == pytest.approx((0.6 + 0.010 * (rail - 2.75)) / ratio, abs=1e-7)
    assert len(moving.points()) == len(model_runs.TEMPS)


def test_along_interpolates_and_extends():
    points = {2.75: 1.0, 3.0: 2.0, 3.3: 2.3}
    assert model.along(points, 3.0) == 2.0
    assert model.along(points, 2.875) == pytest.approx(1.5)
    assert model.along(points, 2.5) == pytest.approx(0.0)
    assert model.along(points, 3.6) == pytest.approx(2.6)
    assert model.along({3.3: 4.0}, 3.0) == 4.0


# Samples

def test_draws_follow_their_covariance_and_share_the_reference():
    covariance = np.array([[4.0, 3.0, 2.0], [3.0, 4.0, 3.0], [2.0, 3.0, 4.0]]) * 1e-6
    steady = model.steady([-0.001, 0.001, 0.0])
    samples = model.draw({"bandgap": covariance, "divider": steady}, {"": (0.002, 9), "io_": (0.005, 3)}, 20000, 5)
    drawn = np.array([sample["bandgap"] for sample in samples])
    assert np.cov(drawn.T) == pytest.approx(covariance, abs=2e-7)
    divider = np.array([sample["divider"] for sample in samples])
    assert np.all(np.ptp(divider, axis=1) < 1e-9)
    assert np.std([sample["io_noise_trim"] for sample in samples]) == pytest.approx(0.005, rel=0.03)
    assert samples[0]["noise"].shape == (9,) and samples[0]["io_noise"].shape == (3,)
    again = model.draw({"bandgap": covariance, "divider": steady}, {"": (0.002, 9), "io_": (0.005, 3)}, 20000, 5)
    assert np.array_equal(again[7]["bandgap"], samples[7]["bandgap"])


def test_a_covariance_that_is_not_one_fails():
    with pytest.raises(model.ModelError):
        model.correlated(np.random.default_rng(1), np.array([[1.0, 2.0], [2.0, 1.0]]), 3)
    with pytest.raises(model.ModelError):
        model.covariance(np.zeros((2, 30)))


def test_drift_is_the_change_from_27_c():
    rows = np.array([[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0], [3.0, 2.0, 5.0, 4.0]])
    assert model.drift(rows) == pytest.approx(model.sigma([2.0, 0.0, 2.0, 0.0]))
    assert model.drift(rows[[1, 1, 1]]) == 0.0


def test_bandgap_error_adds_the_tap_to_the_loop():
    # va - vb 1 mV high needs vbg 1 mV / 0.5 lower, seen at vref through the tap of 0.576
    difference = np.array([0.001, -0.001, 0.0])
    vref = np.array([0.6, 0.6, 0.603])
    errors = model.bandgap_errors(difference, vref, 0.5, 0.576)
    assert errors == pytest.approx([-0.001152 - 0.001, 0.001152 - 0.001, 0.002])


# Noise at the rail

def test_noise_of_flat_spectra():
    frequency = np.linspace(0.0, 1e6, 1001)
    flat = np.ones_like(frequency)
    rail = {"frequency": frequency, "onoise_spectrum": 10.0 * 1e-9 * flat, "inoise_spectrum": 1e-9 * flat}
    inn = {"frequency": frequency, "onoise_spectrum": 10.0 * flat, "inoise_spectrum": flat}
    reference = (frequency, (2e-9) ** 2 * flat)
    total, from_reference, from_comparator, bandwidth = model.noise_at_rail(reference, rail, inn, 0.5)
    assert bandwidth == pytest.approx(1e6)
    assert from_comparator == pytest.approx(1e-9 * 1e3, rel=1e-9)
    assert from_reference == pytest.approx(4e-9 * 1e3, rel=1e-9)
    assert total == pytest.approx(3 * np.sqrt(17.0) * 1e-6, rel=1e-9)


def test_amplifier_share_flags_a_run_that_lost_the_amplifier():
    frequency = np.linspace(1.0, 1e5, 101)
    flat = np.ones_like(frequency)
    kept = {"frequency": frequency, "onoise_spectrum": 2e-7 * flat, "onoise_n.xr1.xea.x17.nsg13_hv_pmos": 1e-7 * flat,
            "onoise_n.xr1.xea.x23.nsg13_hv_pmos": 1e-7 * flat, "onoise_n.xr1.xcore.x3.nsg13_hv_pmos": 1e-7 * flat}
    assert model_runs.amplifier_share(kept) == pytest.approx(0.5)
    lost = dict(kept, **{"onoise_n.xr1.xea.x17.nsg13_hv_pmos": 2e-13 * flat, "onoise_n.xr1.xea.x23.nsg13_hv_pmos": 0 * flat})
    assert model_runs.amplifier_share(lost) < model_runs.AMPLIFIER_SHARE
    assert model_runs.amplifier_share({"frequency": frequency, "onoise_spectrum": flat}) == 0.0


# Block outputs

def setting_for(folder, header):
    return types.SimpleNamespace(folder=folder, header=header, runs=0)


def test_header_swaps_only_the_families_asked_for():
    setting = setting_for(CASES, CASES / "model_header.spice")
    text = model_runs.header(setting, ("hbt",), 103, 125.0)
    assert "cornerHBT.lib hbt_wcs_mismatch" in text and "cornerMOShv.lib mos_ss\n" in text
    assert "res_wcs\n" in text and "seed=103" in text and "seed=1 " not in text
    assert ".temp 125" in text and ".temp -40" not in text
    text = model_runs.header(setting, ("mos", "res"), 5, klu=False)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "hbt_wcs\n" in text
    assert " klu" not in text and "sparse" in text


def test_header_without_sections_fails():
    setting = setting_for(CASES, CASES / "model_header_bare.spice")
    with pytest.raises(model_runs.BlockError):
        model_runs.header(setting, ("hbt",))
    with pytest.raises(model_runs.BlockError):
        model_runs.header(setting_for(CASES, CASES / "model_header.spice"), ("dio",))


@pytest.fixture
def block_output(tmp_path):
    """A three-node operating point as ngspice writes it in binary, and the same cut short by 12 bytes."""
    head = ("Title: * divider\nDate: none\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 1\nVariables:\n\t0\tv(vsense0)\tvoltage\n\t1\tv(vsense1)\tvoltage\n"
            "\t2\tv(vsense2)\tvoltage\nBinary:\n")
    whole = head.encode() + struct.pack("<3d", 0.6, 0.6006, 0.5994)
    (tmp_path / "model_divider.raw").write_bytes(whole)
    (tmp_path / "model_truncated.raw").write_bytes(whole[:-12])
    return setting_for(tmp_path, None)


def test_block_output_is_read(block_output):
    plot = model_runs.plots(block_output, "model_divider.raw", 1)[0]
    assert model_runs.vector(plot, "vsense1")[0] == pytest.approx(0.6006)


def test_truncated_or_missing_block_output_fails(block_output):
    with pytest.raises(raw.RawError):
        model_runs.plots(block_output, "model_truncated.raw", 1)
    with pytest.raises(model_runs.BlockError):
        model_runs.plots(block_output, "model_divider.raw", 2)
    plot = model_runs.plots(block_output, "model_divider.raw", 1)[0]
    with pytest.raises(model_runs.BlockError):
        model_runs.vector(plot, "vsense7")
    with pytest.raises(FileNotFoundError):
        model_runs.plots(block_output, "model_absent.raw", 1)


def test_decision_of_a_known_sweep():
    sweep = np.linspace(0.010, -0.010, 201)
    output = np.where(sweep > 0.0013, 3.3, 0.0)
    assert model_runs.decision(sweep, output, 3.3, "fall") == pytest.approx(0.0013, abs=1e-4)
    rising = np.where(sweep[::-1] > 0.0042, 3.3, 0.0)
    assert model_runs.decision(sweep[::-1], rising, 3.3, "rise") == pytest.approx(0.0042, abs=1e-4)
    with pytest.raises(model_runs.BlockError):
        model_runs.decision(sweep, np.full_like(sweep, 3.3), 3.3, "fall")
