import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from lewsaw.measure import text_rows

STAGES = 6
GROUPS = ("tail", "stage", "shared")
STAGE_INSTANCE = "x1"
TAIL_DEVICE = "xmt"
SHARED_BLOCKS = ("xbias", "xvref")
BENCH_BLOCKS = ("xsource",)

SUM_TOLERANCE = 0.03
FIT_MIN_POINTS = 6
POLE_SLOPE = 0.05
STEERED_MIN = 0.5

# bsim flicker falls as f^-1.2 in the low-threshold nmos, which a pure 1/f term misses by about a third
FIT_LIMIT = 0.5

# the flicker part of the accumulated jitter grows as log(1 / (f P N)) without a floor,
# so it is integrated from 1 Hz, an observation of about one second
FLICKER_FLOOR_HZ = 1.0

CYCLES = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000)
OFFSETS_HZ = (1e4, 1e5, 1e6, 1e7)
BOUND_FACTORS_DB = (5.0, 8.0)


class NoiseError(Exception):
    pass


@dataclass
class Contributions:
    frequency: np.ndarray
    total: np.ndarray
    devices: dict
    path: str = ""


@dataclass
class Fit:
    white: float
    flicker: float
    band_top: float
    deviation: float

    @property
    def corner(self):
        return self.flicker / self.white if self.white > 0 else math.inf


# reading

def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{path}: line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{path}: line {line_number}: '{text}' is not finite")
    return value


def _is_component(name, names):
    return any(other != name and name.startswith((other + ".", other + "_")) for other in names)


def read_contributions(path):
    """Output noise spectra of an ngspice .noise run (wrdata of its noise1 plot), as A^2/Hz."""
    rows = text_rows(path, NoiseError)
    header_number, names = rows[0]
    if names[0] != "frequency":
        raise NoiseError(f"{path}: line {header_number}: first column is '{names[0]}', not frequency")
    if "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no total (onoise_spectrum)")
    if len(rows) < 2:
        raise NoiseError(f"{path}: no data rows")

    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise NoiseError(f"{path}: line {number}: {len(fields)} fields, header has {len(names)}")
        table.append([_number(field, path, number) for field in fields])
    table = np.array(table)
    if np.any(table < 0):
        raise NoiseError(f"{path}: negative noise density or frequency")

    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies are not positive and rising")

    columns = {}
    for index, name in enumerate(names[1:], 1):
        if name == "frequency":
            if not np.allclose(table[:, index], frequency):
                raise NoiseError(f"{path}: two different frequency columns")
            continue
        if name in columns:
            raise NoiseError(f"{path}: column '{name}' appears twice")
        columns[name] = table[:, index]

    # per-device totals only, never their generators (.id, .1overf, _thermal and so on)
    candidates = [name for name in columns if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    devices = {name: columns[name] ** 2 for name in candidates if not _is_component(name, candidates)}
    if not devices:
        raise NoiseError(f"{path}: no device contributions")

    contributions = Contributions(frequency, columns["onoise_spectrum"] ** 2, devices, path)
    check_sum(contributions)
    return contributions


def check_sum(contributions):
    summed = sum(contributions.devices.values())
    error = np.abs(summed - contributions.total) / contributions.total
    worst = int(np.argmax(error))
    if error[worst] > SUM_TOLERANCE:
        raise NoiseError(f"{contributions.path}: contributions add up to {summed[worst]:.4g} A^2/Hz "
                         f"against a total of {contributions.total[worst]:.4g} "
                         f"at {contributions.frequency[worst]:.4g} Hz")


# grouping

def instance_path(name):
    device = name.split(".", 1)[1] if name.startswith("onoise.") else name.split("_", 1)[1]
    parts = device.split(".")
    if len(parts) < 3:
        raise NoiseError(f"device '{device}' is not inside a block")
    return parts[1:-1]


def group_of(name):
    path = instance_path(name)
    if path[0] == STAGE_INSTANCE:
        return "tail" if path[1] == TAIL_DEVICE else "stage"
    if path[0] in SHARED_BLOCKS:
        return "shared"
    if path[0] in BENCH_BLOCKS:
        return "source"
    raise NoiseError(f"device '{name}' belongs to no known block")


def group_spectra(contributions):
    spectra = {group: np.zeros_like(contributions.frequency) for group in (*GROUPS, "source")}
    for name, density in contributions.devices.items():
        # a kit resistor model can be marked noiseless, which would hide the divider
        if name.startswith("onoise_r.") and not np.any(density > 0):
            raise NoiseError(f"{contributions.path}: resistor '{name}' makes no noise")
        spectra[group_of(name)] += density
    for group in GROUPS:
        if not np.any(spectra[group] > 0):
            raise NoiseError(f"{contributions.path}: group {group} makes no noise")
    return spectra


# white plus flicker fit

def _fit_band(frequency, density):
    # relative least squares, so every point of the band weighs alike
    matrix = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = np.sum(1 / density) / np.sum(1 / density ** 2)
    if white < 0:
        white = 0.0
        flicker = np.sum(1 / (frequency * density)) / np.sum(1 / (frequency * density) ** 2)
    worst = np.max(np.abs((white + flicker / frequency) / density - 1))
    return float(white), float(flicker), float(worst)


def first_pole(frequency, density):
    """Index of the last point before the log-log slope turns down from its running maximum or rises above flat."""
    slope = np.diff(np.log(density)) / np.diff(np.log(frequency))
    highest = -np.inf
    for index, value in enumerate(slope):
        highest = max(highest, value)
        # a rise is the peaking of a complex pole pair, as in an underdamped bias loop
        if value < highest - POLE_SLOPE or value > POLE_SLOPE:
            return index
    return len(frequency) - 1


def fit_group(frequency, density):
    """S(f) = white + flicker/f from the lowest frequency up to the first pole."""
    if not np.any(density > 0):
        return Fit(0.0, 0.0, float(frequency[-1]), 0.0)
    if np.any(density <= 0):
        raise NoiseError("a noise density of zero inside a noisy group")

    top = first_pole(frequency, density)
    if top + 1 < FIT_MIN_POINTS:
        raise NoiseError(f"first pole at {frequency[top]:.4g} Hz leaves fewer than {FIT_MIN_POINTS} points to fit")
    white, flicker, worst = _fit_band(frequency[:top + 1], density[:top + 1])
    if worst > FIT_LIMIT:
        raise NoiseError(f"white plus flicker fit misses the spectrum by {worst:.0%} below {frequency[top]:.4g} Hz")
    return Fit(white, flicker, float(frequency[top]), worst)


# jitter

def _trapezoid(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def flicker_integral(coefficient, kernel, time, kernel_mean):
    """Integral of coefficient/f * kernel(f)/(pi f)^2 from FLICKER_FLOOR_HZ, for a kernel periodic in f time."""
    if coefficient == 0:
        return 0.0
    knee = 0.05 / time
    top = 400 / time
    low = np.geomspace(FLICKER_FLOOR_HZ, knee, 4000) if knee > FLICKER_FLOOR_HZ else np.array([])
    high = np.linspace(max(knee, FLICKER_FLOOR_HZ), top, 400 * 64 + 1)
    grid = np.concatenate([low[:-1], high])
    integrand = coefficient / grid * kernel(grid) / (math.pi * grid) ** 2
    # above the grid the kernel is replaced by its mean
    remainder = coefficient * kernel_mean / (2 * math.pi ** 2 * top ** 2)
    return _trapezoid(integrand, grid) + remainder


def sampled_cycle_to_cycle(frequency, density, charge_current, period):
    """Cycle-to-cycle jitter from the simulated spectrum itself, over the simulated band."""
    # log-log interpolation onto a grid that resolves the kernel's ripple at multiples of 1/period
    grid = np.union1d(np.geomspace(frequency[0], frequency[-1], 20000),
                      np.arange(1 / period, frequency[-1], 1 / (64 * period)))
    grid = grid[(grid >= frequency[0]) & (grid <= frequency[-1])]
    sampled = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    kernel = 4 * np.sin(math.pi * grid * period) ** 4 / (math.pi * grid) ** 2
    return math.sqrt(_trapezoid(sampled * kernel, grid)) / charge_current


def fractional_frequency_noise(white, flicker, charge_current):
    return lambda frequency: (white + flicker / np.asarray(frequency)) / charge_current ** 2


def estimate(contributions, charge_current, period, factor_db=0.0):
    """Jitter and phase noise estimates of the ring from one stage's charge current noise."""
    if charge_current <= 0 or period <= 0:
        raise NoiseError(f"charge current {charge_current} A and period {period} s must be positive")
    spectra = group_spectra(contributions)
    fits = {group: fit_group(contributions.frequency, spectra[group]) for group in spectra}

    step = period / STAGES
    reduction = 10 ** (-factor_db / 10)
    white = sum(fits[group].white for group in GROUPS)

    # a stage's own devices count during their step only, six independent stages at 1/6 each;
    # the shared bias sets every step
    flicker = (fits["tail"].flicker * reduction + fits["stage"].flicker) / STAGES + fits["shared"].flicker
    fractional = fractional_frequency_noise(white, flicker, charge_current)

    per_step = math.sqrt(white * step / 2) / charge_current

    cycle_white = white * period / charge_current ** 2
    cycle_flicker = flicker_integral(flicker / charge_current ** 2,
                                     lambda f: 4 * np.sin(math.pi * f * period) ** 4, period, 1.5)
    cycle_to_cycle = math.sqrt(cycle_white + cycle_flicker)

    accumulated = []
    for cycles in CYCLES:
        span = cycles * period
        accumulated_white = white * span / (2 * charge_current ** 2)
        accumulated_flicker = flicker_integral(flicker / charge_current ** 2,
                                               lambda f: np.sin(math.pi * f * span) ** 2, span, 0.5)
        accumulated.append(math.sqrt(accumulated_white + accumulated_flicker))

    carrier = 1 / period
    phase_noise = [10 * math.log10(carrier ** 2 * fractional(offset) / (2 * offset ** 2)) for offset in OFFSETS_HZ]

    # cross-check that keeps what the fit leaves out above the first pole, such as a peaking bias loop;
    # every device counts in full here, with neither the duty cycle nor the factor
    sampled = sampled_cycle_to_cycle(contributions.frequency, sum(spectra[group] for group in GROUPS),
                                     charge_current, period)

    bench_white = fits["source"].white
    return {
        "fits": fits,
        "factor_db": factor_db,
        "white": white,
        "flicker": flicker,
        "corner_hz": flicker / white if white > 0 else math.inf,
        "per_step": per_step,
        "cycle_to_cycle": cycle_to_cycle,
        "cycle_to_cycle_white": math.sqrt(cycle_white),
        "cycle_to_cycle_sampled": sampled,
        "accumulated": dict(zip(CYCLES, accumulated)),
        "phase_noise": dict(zip(OFFSETS_HZ, phase_noise)),
        "bench_per_step": math.sqrt(bench_white * step / 2) / charge_current,
    }


# report

def read_operating_point(path):
    values = {}
    for number, fields in text_rows(path, NoiseError):
        if len(fields) != 2:
            raise NoiseError(f"{path}: line {number}: expected a name and a value")
        values[fields[0]] = _number(fields[1], path, number)
    for name in ("charge_current", "steered_share"):
        if name not in values:
            raise NoiseError(f"{path}: no {name}")
    return values


def report(contributions, charge_current, period, steered_share):
    results = [estimate(contributions, charge_current, period, factor)
               for factor in (0.0, *BOUND_FACTORS_DB)]
    nominal = results[0]

    print("every noise figure below is an estimate from .noise of one steered stage at its operating point")
    print(f"charge_current_ua = {charge_current * 1e6:.3f}")
    print(f"steered_share_pct = {steered_share * 100:.2f}")
    print(f"period_ns = {period * 1e9:.4f}")
    for group, fit in nominal["fits"].items():
        label = "source (bench, left out)" if group == "source" else group
        print(f"group {label}: white {fit.white:.4g} A^2/Hz, flicker {fit.flicker:.4g} A^2, "
              f"corner {fit.corner / 1e3:.4g} kHz, fitted up to {fit.band_top / 1e6:.4g} MHz "
              f"within {fit.deviation:.0%} (estimate)")
    print(f"noise_corner_khz = {nominal['corner_hz'] / 1e3:.4g} (estimate)")
    print(f"flicker floor of the accumulated jitter: {FLICKER_FLOOR_HZ:g} Hz")

    print(f"jitter_step_ps = {nominal['per_step'] * 1e12:.4f} (estimate)")
    print(f"jitter_step_bench_ps = {nominal['bench_per_step'] * 1e12:.4f} (estimate, bench source alone)")
    print(f"jitter_c2c_white_ps = {nominal['cycle_to_cycle_white'] * 1e12:.4f} (estimate)")
    print(f"jitter_c2c_ps = {nominal['cycle_to_cycle'] * 1e12:.4f} (estimate, factor 0 dB)")
    for result in results[1:]:
        print(f"jitter_c2c_{result['factor_db']:.0f}db_ps = {result['cycle_to_cycle'] * 1e12:.4f} "
              f"(estimate, optimistic bound)")
    print(f"jitter_c2c_sampled_ps = {nominal['cycle_to_cycle_sampled'] * 1e12:.4f} "
          f"(estimate, simulated spectrum from {contributions.frequency[0]:.4g} Hz, no duty weighting)")

    for cycles in CYCLES:
        figures = "  ".join(f"{result['accumulated'][cycles] * 1e12:9.3f}" for result in results)
        print(f"accumulated jitter after {cycles:5d} cycles, ps at 0/5/8 dB: {figures} (estimate)")
    for offset in OFFSETS_HZ:
        figures = "  ".join(f"{result['phase_noise'][offset]:7.1f}" for result in results)
        print(f"phase noise at {offset:8.0f} Hz, dBc/Hz at 0/5/8 dB: {figures} (estimate)")


def build_parser():
    parser = argparse.ArgumentParser(prog="lewsaw.noise", description="jitter and phase noise estimates")
    parser.add_argument("folder", help="run folder of benches/model/noise.sp")
    parser.add_argument("--frequency", type=float, required=True, help="ring frequency in Hz")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        contributions = read_contributions(os.path.join(arguments.folder, "contributions.txt"))
        operating = read_operating_point(os.path.join(arguments.folder, "operating.txt"))
        steered = operating["steered_share"]
        if steered < STEERED_MIN:
            raise NoiseError(f"the pair carries {steered:.1%} of the tail current into the mirror, "
                             f"so the stage is not in its charge step")
        report(contributions, operating["charge_current"], 1 / arguments.frequency, steered)
    except NoiseError as error:
        sys.stdout.flush()
        print(f"lewsaw.noise: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
