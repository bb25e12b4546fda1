"""Trip error and noise model"""

import resource
import sys
import time

import numpy as np

from . import measure, model_runs, monitor, trim

TARGET = trim.TARGET
IO_TARGET = model_runs.IO_TARGET
LIMIT = 0.018           # V, trimmed falling trip error of the specification
IO_LIMIT = 0.055        # V, VDDIO's trimmed falling trip error
SEARCH_TEMP = trim.SEARCH_TEMP
SEARCH_VDD = trim.SEARCH_VDD
YIELD_SAMPLES = 1000
YIELD_SEED = 20261225
ABSOLUTE_ZERO = -273.15
PTAT_REFERENCE = 27.0   # C, where the PTAT part is quoted
RAIL_TOLERANCE, RAIL_PASSES = 1e-7, 20  # V, and passes, of VDDIO's trip solved at its own vref
HOLD_TEMPS = (-40.0, 125.0)  # where the transistor trim run holds its code
SUBSET = 30             # samples of the transistor trim run
SUBSET_DRAWS, SUBSET_SEED = 2000, 20261226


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


def bandgap_errors(difference, vref, slope, tap):
    """vref error of core samples with vbg forced, about their mean: the vbg shift that restores va - vb,
    seen through the vref tap, and the tap's own error."""
    difference, vref = np.asarray(difference, float), np.asarray(vref, float)
    return -tap * (difference - difference.mean()) / slope + (vref - vref.mean())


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


def covariance(rows):
    """Covariance over temperatures of block samples (temperatures by samples)."""
    rows = np.asarray(rows, float)
    if rows.shape[0] != len(model_runs.TEMPS) or rows.shape[1] < 2 or not np.all(np.isfinite(rows)):
        raise ModelError("a covariance needs two or more finite samples at each temperature")
    return np.cov(rows)


def steady(errors):
    """Covariance over temperatures of block samples whose error does not change with temperature."""
    return np.full((len(model_runs.TEMPS), len(model_runs.TEMPS)), sigma(errors) ** 2)


def drift(rows, scale=1.0):
    """Largest sigma over the temperatures of each sample's change from 27 C, each row scaled."""
    rows = np.asarray(rows, float) * np.asarray(scale, float).reshape(-1, 1)
    middle = model_runs.TEMPS.index(SEARCH_TEMP)
    return max(sigma(rows[index] - rows[middle]) for index in range(len(rows)) if index != middle)


def correlated(generator, covariance, count):
    """count draws of a zero-mean normal vector of the given covariance. Eigenvalues that rounding leaves
    a little below zero are taken as zero, since terms that do not drift are nearly singular."""
    values, vectors = np.linalg.eigh(np.atleast_2d(covariance))
    if values.min() < -1e-9 * max(values.max(), 0.0):
        raise ModelError("a covariance that is not positive semidefinite")
    factor = vectors * np.sqrt(np.clip(values, 0.0, None))
    return generator.standard_normal((count, len(values))) @ factor.T


def along(points, volts):
    """Value at volts from {volts: value}, linear between points and beyond the ends."""
    supplies = sorted(points)
    if volts in points or len(supplies) == 1:
        return points.get(volts, points[supplies[0]])
    index = int(np.clip(np.searchsorted(supplies, volts) - 1, 0, len(supplies) - 2))
    low, high = supplies[index], supplies[index + 1]
    return points[low] + (points[high] - points[low]) * (volts - low) / (high - low)


def subset_spread(values, size=SUBSET, draws=SUBSET_DRAWS, seed=SUBSET_SEED):
    """5th and 95th percentiles of 3 sigma over random subsets of size values, as a run of that many
    samples would find it."""
    generator = np.random.default_rng(seed)
    values = np.asarray(values, float)
    spreads = [3 * sigma(values[generator.choice(values.size, size, replace=False)]) for _ in range(draws)]
    return tuple(np.percentile(spreads, (5, 95)))


# The model

class Model:
    """One channel's nominal curves from block runs. Mismatch and noise come with each sample.

    supplies are VDDIO at each held point, and None for VDDIO's channel, whose rail is its own supply, so
    vref and the threshold are read at its trip.
    """

    def __init__(self, vref, ratios, thresholds, hysteresis, gains, target=TARGET, prefix="", supplies=None,
                 search_vdd=SEARCH_VDD):
        self.vref = self.by_temp(vref)              # {temp: {vdd: volts}}
        self.ratios = ratios                        # {temp: 32 ratios}
        self.thresholds = self.by_temp(thresholds)  # {temp: {vdd: falling threshold, inp - inn}}
        self.hysteresis = hysteresis                # V at the rail, at the corner
        self.gains = gains                          # vref per volt of amplifier input offset, {temp: gain} or one
        self.target, self.prefix = target, prefix
        self.supplies = model_runs.SUPPLIES if supplies is None else supplies
        self.search_vdd = search_vdd

    @staticmethod
    def by_temp(table):
        found = {}
        for (temp, vdd), value in table.items():
            found.setdefault(temp, {})[vdd] = value
        return found

    @staticmethod
    def term(sample, name, temp):
        value = (sample or {}).get(name, 0.0)
        return float(value) if np.ndim(value) == 0 else float(value[model_runs.TEMPS.index(temp)])

    def gain(self, temp):
        return self.gains[temp] if isinstance(self.gains, dict) else self.gains

    def fixed(self, temp, vdd, code, sample):
        term = lambda name: self.term(sample, name, temp)
        return falling_trip(along(self.vref[temp], vdd), self.ratios[temp][code], along(self.thresholds[temp], vdd),
                            temp, term(self.prefix + "comparator"), term(self.prefix + "divider"),
                            term("bandgap") + term("constant"), term("ptat"), term("amplifier"), self.gain(temp))

    def trip(self, temp, vdd, code, sample=None):
        if vdd is not None:
            return self.fixed(temp, vdd, code, sample)
        rail = self.target
        for _ in range(RAIL_PASSES):
            moved, rail = rail, self.fixed(temp, rail, code, sample)
            if abs(rail - moved) < RAIL_TOLERANCE:
                return rail
        raise ModelError(f"VDDIO's trip at code {code} and {temp:g} C does not settle with its own vref")

    def points(self):
        return [(temp, vdd) for temp in model_runs.TEMPS for vdd in self.supplies]

    def trim(self, sample=None):
        # one noise draw shifts the reading of every code in the search
        noise = self.term(sample, self.prefix + "noise_trim", SEARCH_TEMP)
        return search(lambda code: self.trip(SEARCH_TEMP, self.search_vdd, code, sample) + noise, self.target)

    def trimmed_errors(self, sample=None):
        code = self.trim(sample)
        errors = np.array([self.trip(temp, vdd, code, sample) - self.target for temp, vdd in self.points()])
        return code, errors + (sample or {}).get(self.prefix + "noise", 0.0)


def draw(covariances, noises, count=YIELD_SAMPLES, seed=YIELD_SEED):
    """Yield samples. Each term of covariances is drawn over model_runs.TEMPS with its covariance, and each
    channel prefix of noises, (sigma, held points), gets a draw for its trim reading and one for each point."""
    generator = np.random.default_rng(seed)
    drawn = {name: correlated(generator, matrix, count) for name, matrix in covariances.items()}
    for prefix, (spread, points) in noises.items():
        drawn[f"{prefix}noise_trim"] = generator.normal(0.0, spread, count)
        drawn[f"{prefix}noise"] = generator.normal(0.0, spread, (count, points))
    return [{name: values[index] for name, values in drawn.items()} for index in range(count)]


def keep(samples, names):
    return [{name: value for name, value in sample.items() if name in names} for sample in samples]


def held(model, trimmed):
    """Each sample's worst trimmed error over the points where the transistor trim run holds its code."""
    columns = [index for index, (temp, _) in enumerate(model.points()) if temp in HOLD_TEMPS]
    return np.array([measure.worst(errors[columns]) for errors in trimmed])


def trimmed_samples(model, samples):
    return np.array([model.trimmed_errors(sample)[1] for sample in samples])


def yield_figures(model, samples, limit, log):
    """Trimmed errors of the nominal model and of every sample, with the statistics that the figures print."""
    prefix = model.prefix
    code, errors = model.trimmed_errors()
    log(f"{prefix}trim: code {code}, nominal error {errors.min() * 1e3:+.2f} to {errors.max() * 1e3:+.2f} mV")
    trimmed = trimmed_samples(model, samples)
    yield_pct = within(trimmed, limit)
    worst = measure.worst(trimmed.ravel())
    spread = sigma(trimmed[:, np.argmax(np.abs(trimmed).max(axis=0))])
    # keep each sample's own worst error over temperature and supply, as the transistor trim run reports it
    per_sample = np.array([measure.worst(errors_of_sample) for errors_of_sample in trimmed])
    hold = held(model, trimmed)
    low, high = subset_spread(hold)
    log(f"{prefix}yield: {yield_pct:.2f} % of {len(samples)} samples within {limit * 1e3:g} mV, worst "
        f"{worst * 1e3:+.2f} mV; held at {', '.join(f'{temp:g}' for temp in HOLD_TEMPS)} C each sample's worst has "
        f"mean {hold.mean() * 1e3:+.2f} mV and 3 sigma {3 * sigma(hold) * 1e3:.2f} mV, {low * 1e3:.2f} to "
        f"{high * 1e3:.2f} mV in 90 % of {SUBSET}-sample runs")
    return {f"{prefix}code": code, f"{prefix}trimmed_nominal_mv": measure.worst(errors) * 1e3,
            f"{prefix}trimmed_error_mv": worst * 1e3, f"{prefix}trimmed_sigma_mv": spread * 1e3,
            f"{prefix}sample_worst_mean_mv": per_sample.mean() * 1e3,
            f"{prefix}sample_worst_3sigma_mv": 3 * sigma(per_sample) * 1e3, f"{prefix}yield_pct": yield_pct,
            f"{prefix}hold_worst_mean_mv": hold.mean() * 1e3, f"{prefix}hold_worst_3sigma_mv": 3 * sigma(hold) * 1e3,
            f"{prefix}hold_3sigma_p5_mv": low * 1e3, f"{prefix}hold_3sigma_p95_mv": high * 1e3}


def noiseless_figures(model, samples):
    """3 sigma of each sample's held worst error without noise, as the transistor trim run sees it."""
    names = [model.prefix + "comparator", model.prefix + "divider", "amplifier", "bandgap"]
    held_errors = held(model, trimmed_samples(model, keep(samples, names)))
    return {f"{model.prefix}hold_3sigma_noiseless_mv": 3 * sigma(held_errors) * 1e3}


# Block runs

def build(setting, log):
    """Every block run at the corner, both channels' models made from them, and the samples' covariances."""
    temps = model_runs.TEMPS
    corner_temp, corner_vdd = setting.temp, setting.vdd
    if corner_temp not in temps or corner_vdd not in model_runs.SUPPLIES:
        raise ModelError(f"the corner's {corner_temp:g} C and {corner_vdd:g} V lie off the model's grid")
    middle = model_runs.MID_CODE

    # start the nominal reference from a supply ramp at each temperature
    reference = {}
    order = [vdd for vdd in model_runs.SUPPLIES if vdd != corner_vdd] + [corner_vdd, IO_TARGET]
    for temp in temps:
        reference[temp] = model_runs.reference_start(setting, temp, order)
        for vdd in model_runs.REFERENCE_SUPPLIES:
            point = reference[temp][vdd]
            log(f"reference at {temp:g} C and {vdd:g} V: vbg {point['vbg']:.5f} V, vref {point['vref']:.5f} V, "
                f"ib_cmp {point['ib_cmp'] * 1e6:.3f} uA, ib_io {point['ib_io'] * 1e6:.3f} uA")
    vref = {(temp, vdd): reference[temp][vdd]["vref"] for temp in temps for vdd in model_runs.REFERENCE_SUPPLIES}
    corner = reference[corner_temp][corner_vdd]

    # read both dividers' ratios and their spread
    ratios, io_ratios = model_runs.divider_ratios(setting, TARGET, IO_TARGET)
    divider_errors, io_divider_errors = model_runs.divider_errors(setting, TARGET, IO_TARGET)
    at_corner = temps.index(corner_temp)
    ratio, io_ratio = ratios[corner_temp][middle], io_ratios[corner_temp][middle]
    for name, mid, errors in (("divider", ratio, divider_errors), ("VDDIO divider", io_ratio, io_divider_errors)):
        log(f"{name}: ratio {mid:.6f} at code {middle}, sigma {sigma(errors) * 1e6:.0f} ppm over {errors.size} samples")

    # sweep both comparators through their thresholds, and the samples with the hysteresis current off
    thresholds, states = model_runs.comparator_nominal(setting, reference)
    falls = {key: value[0] for key, value in thresholds["core"].items()}
    io_falls = {key: value[0] for key, value in thresholds["io"].items()}
    fall, rise = thresholds["core"][(corner_temp, corner_vdd)]
    io_fall, io_rise = thresholds["io"][(corner_temp, IO_TARGET)]
    hysteresis, io_hysteresis = (rise - fall) / ratio, (io_rise - io_fall) / io_ratio
    log(f"comparator: falling threshold {fall * 1e3:.3f} mV, hysteresis {hysteresis * 1e3:.2f} mV at the rail; "
        f"VDDIO's at {IO_TARGET:g} V {io_fall * 1e3:.3f} mV and {io_hysteresis * 1e3:.2f} mV")
    centres = {temp: falls[(temp, corner_vdd)] for temp in temps}
    comparator, means = model_runs.comparator_offsets(setting, reference, centres)
    for temp in temps:
        if abs(means[temp] - centres[temp]) > model_runs.OFFSET_AGREEMENT:
            raise ModelError(f"comparator samples at {temp:g} C: mean threshold {means[temp] * 1e3:.3f} mV against "
                             f"the nominal falling threshold {centres[temp] * 1e3:.3f} mV")
    log(f"comparator: offset sigma {', '.join(f'{sigma(row) * 1e3:.3f}' for row in comparator)} mV at "
        f"{', '.join(f'{temp:g}' for temp in temps)} C over {comparator.shape[1]} samples, mean threshold "
        f"{(means[corner_temp] - fall) * 1e3:+.3f} mV from the nominal")

    # refer the bandgap's npn13G2 and rppd mismatch to vref from cores with vbg held at its nominal value
    forced = {temp: reference[temp][corner_vdd]["vbg"] for temp in temps}
    nominal = model_runs.core_open(setting, "core_nominal", forced, 2, step=model_runs.OFFSET_PROBE)
    samples = model_runs.core_mismatch(setting, forced)
    errors, taps, gains = [], [], {}
    for temp in temps:
        slope = (nominal[temp][0][0] - nominal[temp][0][1]) / model_runs.OFFSET_PROBE
        tap = reference[temp][corner_vdd]["vref"] / forced[temp]
        difference, forced_vref = samples[temp]
        errors.append(bandgap_errors(difference, forced_vref, slope, tap))
        taps.append(forced_vref - forced_vref.mean())
        # the amplifier's offset moves va - vb, which the loop restores through vbg
        gains[temp] = -tap / slope
    errors = np.column_stack(errors)
    constant, ptat, residual = ptat_fit(temps, errors)
    middle_temp = temps.index(SEARCH_TEMP)
    log(f"bandgap: vref sigma {sigma(errors[:, middle_temp]) * 1e3:.3f} mV at 27 C over {errors.shape[0]} samples, "
        f"{sigma(taps[middle_temp]) * 1e3:.3f} mV of it from the vref tap; PTAT part sigma {sigma(ptat) * 1e3:.3f} mV, "
        f"largest residual {np.abs(residual).max() * 1e6:.1f} uV")

    # take the amplifier's offset, and its gain to vref from the core
    amplifier = model_runs.amplifier_offsets(setting, reference)
    gain = gains[corner_temp]
    log(f"amplifier: offset sigma {sigma(amplifier[at_corner]) * 1e3:.3f} mV over {amplifier.shape[1]} samples, "
        f"gain {', '.join(f'{gains[temp]:.3f}' for temp in temps)} to vref at {', '.join(f'{temp:g}' for temp in temps)} C")

    core = Model(vref, ratios, falls, hysteresis, gains)
    io = Model(vref, io_ratios, io_falls, io_hysteresis, gains, IO_TARGET, "io_", (None,), None)
    # VDDIO's comparator is a second instance of the same cell, so its samples take the core's covariance
    covariances = {"comparator": covariance(comparator), "divider": steady(divider_errors),
                   "amplifier": covariance(amplifier), "bandgap": covariance(errors.T),
                   "io_comparator": covariance(comparator), "io_divider": steady(io_divider_errors)}
    ratio_by_temp = np.array([ratios[temp][middle] for temp in temps])
    io_ratio_by_temp = np.array([io_ratios[temp][middle] for temp in temps])
    gain_by_temp = np.array([gains[temp] for temp in temps])
    figures = {"vbg_27c_v": reference[27.0][corner_vdd]["vbg"], "vref_27c_v": reference[27.0][corner_vdd]["vref"],
               "vref_v": corner["vref"], "hysteresis_mv": hysteresis * 1e3,
               "comparator_threshold_mv": fall * 1e3, "comparator_offset_sigma_mv": sigma(comparator[at_corner]) * 1e3,
               "comparator_drift_mv": drift(comparator, 1 / ratio_by_temp) * 1e3,
               "amplifier_offset_sigma_mv": sigma(amplifier[at_corner]) * 1e3, "amplifier_gain": gain,
               "amplifier_gain_open": gain,
               "amplifier_drift_mv": drift(amplifier, gain_by_temp / ratio_by_temp) * 1e3,
               "divider_ratio_sigma_ppm": sigma(divider_errors) * 1e6,
               "ptat_rail_sigma_mv": sigma(ptat) / ratio * 1e3,
               "bandgap_rail_sigma_mv": sigma(errors[:, middle_temp]) / ratio * 1e3,
               "bandgap_drift_mv": drift(errors.T, 1 / ratio_by_temp) * 1e3,
               "io_vref_v": reference[corner_temp][IO_TARGET]["vref"], "io_hysteresis_mv": io_hysteresis * 1e3,
               "io_comparator_threshold_mv": io_fall * 1e3,
               "io_comparator_drift_mv": drift(comparator, 1 / io_ratio_by_temp) * 1e3,
               "io_divider_ratio_sigma_ppm": sigma(io_divider_errors) * 1e6}
    return core, io, covariances, figures, states, reference


def noise(setting, core, io, states, reference, log):
    """3 sigma noise at each channel's rail from .noise, and each channel's one-sigma noise for the samples."""
    ratios = model_runs.resistor_noise(setting)
    for name, value in ratios.items():
        log(f"noise: lone {name} unit gives {value:.3f} of 4kTR at 100 kHz")
        if not 0.8 < value < 1.25:
            raise ModelError(f"the {name} resistor does not make its thermal noise in .noise ({value:.3f} of 4kTR)")
    spectrum = model_runs.reference_noise(setting, log)
    figures, spreads = {}, {}
    for model, vdd, output, io_channel in ((core, setting.vdd, "ib_cmp", False), (io, IO_TARGET, "ib_io", True)):
        point = reference[setting.temp][vdd]
        ratio = model.ratios[setting.temp][model_runs.MID_CODE]
        rail_run, inn_run = model_runs.comparator_noise(setting, point["vref"], point[output], ratio,
                                                        model.thresholds[setting.temp][vdd],
                                                        states["io" if io_channel else "core"], io_channel)
        total, from_reference, from_comparator, bandwidth = noise_at_rail(spectrum, rail_run, inn_run, ratio)
        prefix = model.prefix
        log(f"{prefix}noise (estimate): {total * 1e3:.3f} mV 3 sigma at the rail, reference {from_reference * 1e3:.3f} mV "
            f"and comparator with divider {from_comparator * 1e3:.3f} mV rms, noise bandwidth {bandwidth / 1e3:.0f} kHz")
        figures.update({f"{prefix}noise_mv": total * 1e3, f"{prefix}noise_reference_mv": from_reference * 1e3,
                        f"{prefix}noise_comparator_mv": from_comparator * 1e3,
                        f"{prefix}noise_bandwidth_khz": bandwidth / 1e3})
        spreads[prefix] = (total / 3, len(model.points()))
    return figures, spreads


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


def cpu_seconds():
    """CPU time of this process and of every simulator run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measurement(setting):
    started = time.monotonic()

    def log(text):
        print(f"model: {text} ({time.monotonic() - started:.0f} s)", flush=True)

    core, io, covariances, figures, states, reference = build(setting, log)
    noise_figures, spreads = noise(setting, core, io, states, reference, log)
    figures.update(noise_figures)

    # trim the nominal models and each yield sample, both channels sharing the reference's draws
    samples = draw(covariances, spreads)
    for model, limit in ((core, LIMIT), (io, IO_LIMIT)):
        figures.update(yield_figures(model, samples, limit, log))
        figures.update(noiseless_figures(model, samples))
    block_cpu = cpu_seconds()
    log(f"block runs and yield took {block_cpu:.0f} s of CPU")

    # measure both channels of the whole monitor in one run, at the same corner and codes
    found = monitor.trips(setting, model_runs.MID_CODE, rising=False, io=True)
    predicted = core.trip(setting.temp, setting.vdd, model_runs.MID_CODE)
    io_predicted = io.trip(setting.temp, None, model_runs.MID_CODE)
    log(f"whole monitor trips at {found.fall * 1e3:.2f} mV and VDDIO at {found.io_fall * 1e3:.2f} mV, the model at "
        f"{predicted * 1e3:.2f} mV and {io_predicted * 1e3:.2f} mV")
    for prefix, model, model_trip, transistor_trip in (("", core, predicted, found.fall),
                                                       ("io_", io, io_predicted, found.io_fall)):
        figures.update({f"{prefix}trip_delta_mv": (model_trip - transistor_trip) * 1e3,
                        f"{prefix}trip_model_mv": model_trip * 1e3,
                        f"{prefix}trip_model_rise_mv": rising_trip(model_trip, model.hysteresis) * 1e3,
                        f"{prefix}trip_transistor_mv": transistor_trip * 1e3})
    total_cpu = cpu_seconds()
    figures.update({"seconds": time.monotonic() - started, "block_cpu_seconds": block_cpu,
                    "whole_cpu_seconds": total_cpu - block_cpu})
    return figures


def command():
    return monitor.command("model", measurement, (model_runs.BlockError, ModelError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(command())
