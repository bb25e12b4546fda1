"""Trip error and noise model"""

import sys
import time

import numpy as np

from . import measure, model_runs, monitor, trim

TARGET = trim.TARGET
LIMIT = 0.018           # V, trimmed falling trip error of the specification
SEARCH_TEMP = trim.SEARCH_TEMP
SEARCH_VDD = trim.SEARCH_VDD
YIELD_SAMPLES = 1000
YIELD_SEED = 20261225
ABSOLUTE_ZERO = -273.15
PTAT_REFERENCE = 27.0   # C, where the PTAT part is quoted


class ModelError(ValueError):
    pass


# Trip equation terms, each referred to the rail

def kelvin(temp):
    return np.asarray(temp, float) - ABSOLUTE_ZERO


def reference_term(vref, ratio):
    return vref / ratio


def comparator_term(threshold, offset, ratio):
    return (threshold + offset) / ratio


def divider_term(vref, ratio, error):
    """Trip shift of a relative tap-ratio error, first order."""
    return -vref / ratio * error


def bandgap_term(constant, ptat, temp, ratio):
    """vref error of the bandgap's mismatch: a constant part and a PTAT part quoted at PTAT_REFERENCE."""
    return (constant + ptat * kelvin(temp) / kelvin(PTAT_REFERENCE)) / ratio


def amplifier_term(offset, gain, ratio):
    return gain * offset / ratio


def falling_trip(vref, ratio, threshold, temp, comparator=0.0, divider=0.0, constant=0.0, ptat=0.0, amplifier=0.0,
                 gain=0.0):
    return (reference_term(vref, ratio) + comparator_term(threshold, comparator, ratio)
            + divider_term(vref, ratio, divider) + bandgap_term(constant, ptat, temp, ratio)
            + amplifier_term(amplifier, gain, ratio))


def rising_trip(falling, hysteresis):
    return falling + hysteresis


# Trim search

def search(trip_at, target=TARGET, codes=32):
    """Code whose trip lies nearest target: bisection on the monitor's state at the target rail, then the
    last code against both neighbours. trip_at(code) must rise with the code."""
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high + 1) // 2
        # rail at target below the trip: the monitor holds reset
        if trip_at(middle) > target:
            high = middle - 1
        else:
            low = middle
    candidates = [code for code in (low - 1, low, low + 1) if 0 <= code < codes]
    return min(candidates, key=lambda code: abs(trip_at(code) - target))


# Statistics

def sigma(values):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs two or more finite samples")
    return float(values.std(ddof=1))


def ptat_fit(temps, errors):
    """Least-squares constant and PTAT parts of errors (samples by temperatures), PTAT quoted at PTAT_REFERENCE."""
    scale = kelvin(temps) / kelvin(PTAT_REFERENCE)
    basis = np.column_stack([np.ones_like(scale), scale])
    errors = np.atleast_2d(np.asarray(errors, float))
    if errors.shape[1] != len(scale) or len(scale) < 2:
        raise ModelError("the PTAT fit needs an error at each of two or more temperatures")
    solution, *_ = np.linalg.lstsq(basis, errors.T, rcond=None)
    residual = errors - (basis @ solution).T
    return solution[0], solution[1], residual


def within(errors, limit):
    """Share in percent of samples whose every error lies within limit."""
    errors = np.atleast_2d(np.asarray(errors, float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no errors, or errors that are not finite")
    return 100.0 * float(np.mean(np.all(np.abs(errors) <= limit, axis=1)))


# The model

class Model:
    """Nominal curves from block runs, and the spreads of the mismatch terms."""

    def __init__(self, vref, ratios, thresholds, hysteresis, gain, spreads, bandgap_covariance):
        self.vref = vref                  # {(temp, vdd): volts}
        self.ratios = ratios              # {temp: 32 ratios}
        self.thresholds = thresholds      # {(temp, vdd): falling threshold, inp - inn}
        self.hysteresis = hysteresis      # V at the rail, at the corner
        self.gain = gain                  # vref per volt of amplifier input offset
        self.spreads = spreads            # sigma of comparator, divider and amplifier terms
        self.bandgap_covariance = bandgap_covariance  # of (constant, ptat) at vref

    def trip(self, temp, vdd, code, sample=None):
        sample = sample or {}
        ratio = self.ratios[temp][code]
        return falling_trip(self.vref[(temp, vdd)], ratio, self.thresholds[(temp, vdd)], temp,
                            sample.get("comparator", 0.0), sample.get("divider", 0.0), sample.get("constant", 0.0),
                            sample.get("ptat", 0.0), sample.get("amplifier", 0.0), self.gain)

    def trim(self, sample=None):
        return search(lambda code: self.trip(SEARCH_TEMP, SEARCH_VDD, code, sample))

    def trimmed_errors(self, sample=None, temps=model_runs.TEMPS, supplies=model_runs.SUPPLIES):
        code = self.trim(sample)
        return code, np.array([self.trip(temp, vdd, code, sample) - TARGET for temp in temps for vdd in supplies])

    def draw(self, count=YIELD_SAMPLES, seed=YIELD_SEED):
        generator = np.random.default_rng(seed)
        bandgap = generator.multivariate_normal(np.zeros(2), self.bandgap_covariance, count)
        return [{"comparator": generator.normal(0.0, self.spreads["comparator"]),
                 "divider": generator.normal(0.0, self.spreads["divider"]),
                 "amplifier": generator.normal(0.0, self.spreads["amplifier"]),
                 "constant": bandgap[index, 0], "ptat": bandgap[index, 1]} for index in range(count)]


def noise_at_rail(reference, rail_run, inn_run, ratio):
    """3 sigma noise at the rail: comparator and divider from the rail, and vref weighted by the comparator's
    response from inn, both normalised to their response at the lowest frequency."""
    frequency = np.real(rail_run["frequency"])
    output = np.abs(rail_run["onoise_spectrum"]) ** 2
    rail_gain = output / np.abs(rail_run["inoise_spectrum"]) ** 2
    rail_density = output / rail_gain[0]
    inn_gain = np.abs(inn_run["onoise_spectrum"]) ** 2 / np.abs(inn_run["inoise_spectrum"]) ** 2
    weight = inn_gain / inn_gain[0]
    reference_frequency, reference_density = reference
    vref_density = np.interp(frequency, reference_frequency, reference_density) * weight
    comparator_variance = model_runs.band(frequency, rail_density)
    reference_variance = model_runs.band(frequency, vref_density) / ratio ** 2
    bandwidth = model_runs.band(frequency, rail_gain / rail_gain[0])
    return 3 * np.sqrt(comparator_variance + reference_variance), np.sqrt(reference_variance), \
        np.sqrt(comparator_variance), bandwidth


def build(setting, log):
    """Every block run at the corner, and the model made from them."""
    corner_temp, corner_vdd = setting.temp, setting.vdd
    if corner_temp not in model_runs.TEMPS or corner_vdd not in model_runs.SUPPLIES:
        raise ModelError(f"the corner's {corner_temp:g} C and {corner_vdd:g} V lie off the model's grid")

    # start the nominal reference from a supply ramp at each temperature
    reference = {}
    order = [vdd for vdd in model_runs.SUPPLIES if vdd != corner_vdd] + [corner_vdd]
    for temp in model_runs.TEMPS:
        reference[temp] = model_runs.reference_start(setting, temp, order, with_probe=temp == corner_temp)
        for vdd in model_runs.SUPPLIES:
            log(f"reference at {temp:g} C and {vdd:g} V: vbg {reference[temp][vdd]['vbg']:.5f} V, "
                f"vref {reference[temp][vdd]['vref']:.5f} V")
    vref = {(temp, vdd): reference[temp][vdd]["vref"] for temp in model_runs.TEMPS for vdd in model_runs.SUPPLIES}
    corner = reference[corner_temp][corner_vdd]

    # read the divider's ratios and their spread
    ratios = model_runs.divider_ratios(setting, TARGET)
    divider_errors = model_runs.divider_errors(setting, TARGET)
    log(f"divider: ratio {ratios[corner_temp][model_runs.MID_CODE]:.6f} at code {model_runs.MID_CODE}, "
        f"sigma {sigma(divider_errors) * 1e6:.0f} ppm over {divider_errors.size} samples")

    # sweep the comparator through its thresholds
    thresholds, comparator_state = model_runs.comparator_nominal(setting, reference)
    falls = {key: value[0] for key, value in thresholds.items()}
    fall, rise = thresholds[(corner_temp, corner_vdd)]
    ratio = ratios[corner_temp][model_runs.MID_CODE]
    hysteresis = (rise - fall) / ratio
    log(f"comparator: falling threshold {fall * 1e3:.3f} mV, hysteresis {hysteresis * 1e3:.2f} mV at the rail")
    offsets = model_runs.comparator_offsets(setting, corner["vref"], corner["ib_cmp"], fall)
    log(f"comparator: offset sigma {sigma(offsets) * 1e3:.3f} mV over {offsets.size} samples")

    # take the amplifier's offset and its gain to vref
    gain = corner["gain"]
    input_offsets = model_runs.amplifier_offsets(setting, corner["vb"], corner["ib_cmp"])
    log(f"amplifier: offset sigma {sigma(input_offsets) * 1e3:.3f} mV over {input_offsets.size} samples, "
        f"gain {gain:.3f} to vref")

    # refer the bandgap's mismatch to vref from cores with vbg held at its nominal value
    forced = {temp: reference[temp][corner_vdd]["vbg"] for temp in model_runs.TEMPS}
    nominal = model_runs.core_open(setting, "core_nominal", forced, 2, step=model_runs.OFFSET_PROBE)
    samples = model_runs.core_open(setting, "core_mismatch", forced, model_runs.BANDGAP_SAMPLES, ("hbt",),
                                   model_runs.BANDGAP_SEED)
    errors, open_gains = [], []
    for temp in model_runs.TEMPS:
        slope = (nominal[temp][0][0] - nominal[temp][0][1]) / model_runs.OFFSET_PROBE
        tap = reference[temp][corner_vdd]["vref"] / forced[temp]
        difference = samples[temp][0] - samples[temp][0].mean()
        errors.append(-tap * difference / slope)
        open_gains.append(-tap / slope)
    errors = np.column_stack(errors)
    constant, ptat, residual = ptat_fit(model_runs.TEMPS, errors)
    covariance = np.cov(np.vstack([constant, ptat]))
    log(f"bandgap: vref sigma {sigma(errors[:, 1]) * 1e3:.3f} mV at 27 C over {errors.shape[0]} samples, PTAT part "
        f"sigma {sigma(ptat) * 1e3:.3f} mV, largest residual {np.abs(residual).max() * 1e6:.1f} uV; open-loop gain "
        f"{open_gains[model_runs.TEMPS.index(corner_temp)]:.3f} against {gain:.3f} closed")

    spreads = {"comparator": sigma(offsets), "divider": sigma(divider_errors), "amplifier": sigma(input_offsets)}
    model = Model(vref, ratios, falls, hysteresis, gain, spreads, covariance)
    figures = {"vbg_27c_v": reference[27.0][corner_vdd]["vbg"], "vref_27c_v": reference[27.0][corner_vdd]["vref"],
               "vref_v": corner["vref"], "hysteresis_mv": hysteresis * 1e3,
               "comparator_threshold_mv": fall * 1e3, "comparator_offset_sigma_mv": sigma(offsets) * 1e3,
               "amplifier_offset_sigma_mv": sigma(input_offsets) * 1e3, "amplifier_gain": gain,
               "amplifier_gain_open": open_gains[model_runs.TEMPS.index(corner_temp)],
               "divider_ratio_sigma_ppm": sigma(divider_errors) * 1e6, "ptat_rail_sigma_mv": sigma(ptat) / ratio * 1e3,
               "bandgap_rail_sigma_mv": sigma(errors[:, 1]) / ratio * 1e3}
    return model, figures, comparator_state, reference


def noise(setting, model, comparator_state, reference, log):
    ratios = model_runs.resistor_noise(setting)
    for name, value in ratios.items():
        log(f"noise: lone {name} unit gives {value:.3f} of 4kTR at 100 kHz")
        if not 0.8 < value < 1.25:
            raise ModelError(f"the {name} resistor does not make its thermal noise in .noise ({value:.3f} of 4kTR)")
    corner = reference[setting.temp][setting.vdd]
    ratio = model.ratios[setting.temp][model_runs.MID_CODE]
    spectrum = model_runs.reference_noise(setting)
    rail_run, inn_run = model_runs.comparator_noise(setting, corner["vref"], corner["ib_cmp"], ratio,
                                                    model.thresholds[(setting.temp, setting.vdd)], comparator_state)
    total, from_reference, from_comparator, bandwidth = noise_at_rail(spectrum, rail_run, inn_run, ratio)
    log(f"noise (estimate): {total * 1e3:.3f} mV 3 sigma at the rail, reference {from_reference * 1e3:.3f} mV and "
        f"comparator with divider {from_comparator * 1e3:.3f} mV rms, noise bandwidth {bandwidth / 1e3:.0f} kHz")
    return {"noise_mv": total * 1e3, "noise_reference_mv": from_reference * 1e3,
            "noise_comparator_mv": from_comparator * 1e3, "noise_bandwidth_khz": bandwidth / 1e3}


def measurement(setting):
    started = time.monotonic()

    def log(text):
        print(f"model: {text} ({time.monotonic() - started:.0f} s)", flush=True)

    model, figures, comparator_state, reference = build(setting, log)
    figures.update(noise(setting, model, comparator_state, reference, log))

    # trim the nominal model and each yield sample
    code, errors = model.trimmed_errors()
    log(f"trim: code {code}, nominal error {errors.min() * 1e3:+.2f} to {errors.max() * 1e3:+.2f} mV")
    samples = model.draw()
    trimmed = np.array([model.trimmed_errors(sample)[1] for sample in samples])
    yield_pct = within(trimmed, LIMIT)
    worst = measure.worst(trimmed.ravel())
    spread = sigma(trimmed[:, np.argmax(np.abs(trimmed).max(axis=0))])
    # keep each sample's own worst error over temperature and supply, as the transistor trim run reports it
    per_sample = np.array([measure.worst(errors_of_sample) for errors_of_sample in trimmed])
    log(f"yield: {yield_pct:.2f} % of {len(samples)} samples within {LIMIT * 1e3:g} mV, worst {worst * 1e3:+.2f} mV")

    # measure the whole monitor at the same corner and code
    fall, _ = monitor.trips(setting, model_runs.MID_CODE, rising=False)
    predicted = model.trip(setting.temp, setting.vdd, model_runs.MID_CODE)
    log(f"whole monitor trips at {fall * 1e3:.2f} mV, the model at {predicted * 1e3:.2f} mV")

    figures.update({"trip_delta_mv": (predicted - fall) * 1e3, "trip_model_mv": predicted * 1e3,
                    "trip_model_rise_mv": rising_trip(predicted, model.hysteresis) * 1e3,
                    "trip_transistor_mv": fall * 1e3, "code": code,
                    "trimmed_nominal_mv": measure.worst(errors) * 1e3, "trimmed_error_mv": worst * 1e3,
                    "trimmed_sigma_mv": spread * 1e3, "sample_worst_mean_mv": per_sample.mean() * 1e3,
                    "sample_worst_3sigma_mv": 3 * sigma(per_sample) * 1e3, "yield_pct": yield_pct,
                    "seconds": time.monotonic() - started})
    return figures


def command():
    return monitor.command("model", measurement, (model_runs.BlockError, ModelError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(command())
