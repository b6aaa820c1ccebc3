import argparse
import os
import sys

import numpy as np

STAGES = 6
MIN_PERIODS = 3
HYSTERESIS = 0.02
RAIL_MARGIN = 0.1
DUTY_LIMITS = (49.0, 51.0)
PERIOD_TOLERANCE = 0.05
STOPPED_PERIODS = 2.5
RING_COLUMNS = tuple(f"ramp{stage}" for stage in range(1, STAGES + 1)) + ("vref1",)


class MeasureError(Exception):
    pass


class Waveform(dict):
    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = path


# reading

def resolve_path(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def text_rows(path, error):
    """The numbered lines of a text file that are not blank, split into fields, or error raised."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise error(f"{path}: empty file")
    return rows


def read_wrdata(path):
    path = resolve_path(path)
    rows = text_rows(path, MeasureError)

    header_number, header = rows[0]
    names = [column_name(token) for token in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: line {header_number}: first column is '{header[0]}', "
                           "expected a header starting with time (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: line {header_number}: repeated columns {', '.join(repeated)} "
                           "(set wr_singlescale)")

    values = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(fields)} values under {len(names)} columns")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise MeasureError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not np.all(np.isfinite(values[index])):
            raise MeasureError(f"{path}: line {number}: NaN or infinite value")
    if len(values) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # ngspice repeats time points at breakpoints and at the end, keep the last of each
    steps = np.diff(values[:, 0])
    if np.any(steps < 0):
        number = rows[int(np.argmax(steps < 0)) + 2][0]
        raise MeasureError(f"{path}: line {number}: time goes backwards")
    values = values[np.append(steps > 0, True)]

    return Waveform({name: values[:, index] for index, name in enumerate(names)}, path)


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{getattr(data, 'path', 'waveform')}: missing column {', '.join(missing)}")
    return [data[name] for name in names]


def supply_voltage(argument):
    if argument is not None:
        vdd = argument
    elif os.environ.get("SIGNOFF_VDD"):
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    else:
        raise MeasureError("no supply voltage: pass --vdd or set SIGNOFF_VDD")
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply voltage must be positive, got {vdd}")
    return vdd


# waveform maths

def crossings(time, signal, level, rising=True, hysteresis=0.0):
    time = np.asarray(time, dtype=float)
    difference = np.asarray(signal, dtype=float) - level
    if not rising:
        difference = -difference

    below = difference < 0
    candidates = np.nonzero(below[:-1] & ~below[1:])[0] + 1
    armed = np.nonzero(difference < -hysteresis)[0]

    # a crossing counts only after the signal has been below the band since the last one
    found = []
    last = -1
    for k in candidates:
        first_armed = np.searchsorted(armed, last + 1)
        if first_armed == len(armed) or armed[first_armed] >= k:
            continue
        before, after = difference[k - 1], difference[k]
        found.append(time[k - 1] + (time[k] - time[k - 1]) * (-before) / (after - before))
        last = k
    return np.array(found)


def ring_crossings(time, ramps, level, hysteresis=0.0):
    times = []
    stages = []
    for stage, ramp in enumerate(ramps, 1):
        found = crossings(time, ramp, level, True, hysteresis)
        times.append(found)
        stages.append(np.full(len(found), stage))
    times = np.concatenate(times)
    stages = np.concatenate(stages)
    order = np.argsort(times, kind="stable")
    return times[order], stages[order]


def edge_frequency(edges):
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period_bounds(edges, start=None):
    edges = np.asarray(edges, dtype=float)
    if start is None:
        return edges[1:]
    return edges[edges >= start]


def window_mean(time, values, start, end):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"averaging window {start:.6g} to {end:.6g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (end - start))


def phase_level(time, values, start, end):
    quarter = (end - start) / 4
    inside = (time >= start + quarter) & (time <= end - quarter)
    samples = np.append(values[inside], np.interp((start + end) / 2, time, values))
    return float(np.median(samples))


def line_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    spread = np.sum((x - x.mean()) ** 2)
    if len(x) < 2 or spread == 0:
        raise MeasureError("line fit needs at least two distinct x values")
    slope = float(np.sum((x - x.mean()) * (y - y.mean())) / spread)
    return slope, float(y.mean() - slope * x.mean())


def linearity_error_pct(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope, intercept = line_fit(x, y)
    span = abs(slope * (x.max() - x.min()))
    if span == 0:
        raise MeasureError("fitted line is flat, linearity has no span")
    return float(np.max(np.abs(y - (slope * x + intercept))) / span * 100)


def last_lap(times, stages):
    by_stage = {stage: times[stages == stage] for stage in range(1, STAGES + 1)}
    order = list(range(2, STAGES + 1)) + [1]
    for start in by_stage[1][::-1]:
        position = start
        for stage in order:
            later = np.searchsorted(by_stage[stage], position, side="right")
            if later == len(by_stage[stage]):
                break
            position = by_stage[stage][later]
        else:
            return float(start), float(position)
    return None


def cyclic_successor(stages):
    stages = np.asarray(stages)
    return stages[1:] == stages[:-1] % STAGES + 1


# judgements

def judge_single_ramp(time, ramps, vref, out, vdd, settle=None):
    time = np.asarray(time, dtype=float)
    end = time[-1]
    if settle is not None and settle >= end:
        raise MeasureError(f"truncated: the waveform ends at {end:.6g} s, before the settle time")

    figures = {}
    faults = []
    times, stages = ring_crossings(time, ramps, vref, HYSTERESIS * vdd)
    ramp1 = times[stages == 1]

    # ring periods
    if settle is not None:
        start = settle
    elif len(ramp1) >= 2:
        start = ramp1[1]
    else:
        start = None
    bounds = ramp1[ramp1 >= start] if start is not None else np.array([])
    windows = max(len(bounds) - 1, 0)
    stopped = len(ramp1) < 2 or end - ramp1[-1] > STOPPED_PERIODS * np.median(np.diff(ramp1))
    if windows < MIN_PERIODS and not stopped:
        raise MeasureError(f"truncated: {windows} complete ring periods after the settle time, "
                           f"{MIN_PERIODS} needed")
    if len(ramp1) < 2:
        faults.append(f"ramp1 crosses vref1 {len(ramp1)} times, the ring does not run")
    elif stopped:
        faults.append(f"ramp1 stops crossing vref1 after {ramp1[-1]:.6g} s")

    # crossing order
    for k in range(windows):
        inside = (times >= bounds[k]) & (times < bounds[k + 1])
        sequence = stages[inside].tolist()
        if sequence != list(range(1, STAGES + 1)):
            faults.append(f"ring period from {bounds[k]:.6g} s crosses in order "
                          f"{' '.join(map(str, sequence))}")
    if windows >= 1:
        figures["f_ramp_mhz"] = edge_frequency(bounds) / 1e6
        span = (times >= bounds[0]) & (times <= bounds[-1])
        steps = np.diff(times[span])
        figures["steps_ns_min"] = float(steps.min()) * 1e9
        figures["steps_ns_max"] = float(steps.max()) * 1e9

    # clock output
    hysteresis = HYSTERESIS * vdd
    rises = crossings(time, out, vdd / 2, True, hysteresis)
    falls = crossings(time, out, vdd / 2, False, hysteresis)
    if start is None:
        start = rises[1] if len(rises) >= 2 else time[0]
    rises = rises[rises >= start]
    if len(rises) >= 2:
        figures["f_mhz"] = edge_frequency(rises) / 1e6
    # the clock edges sit anywhere in a ring period, so n ring periods may hold n - 1 whole clock periods
    ring_period = 1 / figures["f_ramp_mhz"] / 1e6 if windows >= 1 else None
    needed = max(windows, MIN_PERIODS) - 1
    faults.extend(_judge_clock(time, out, vdd, rises, falls, figures, ring_period, bounds, end, needed))

    figures["single_ramp"] = 0.0 if faults else 1.0
    return figures, faults


def _judge_clock(time, out, vdd, rises, falls, figures, ring_period, bounds, end, needed):
    faults = []
    periods = len(rises) - 1
    if periods < needed:
        return [f"out has {max(periods, 0)} whole periods after the settle time, {needed} expected"]

    duties = []
    highs = []
    lows = []
    for k in range(periods):
        between = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if len(between) != 1:
            faults.append(f"out has {len(between)} falling edges in the period from {rises[k]:.6g} s")
            continue
        length = rises[k + 1] - rises[k]
        if ring_period is not None and abs(length - ring_period) > PERIOD_TOLERANCE * ring_period:
            faults.append(f"out period from {rises[k]:.6g} s is {length * 1e9:.4g} ns, "
                          f"the ring period is {ring_period * 1e9:.4g} ns")
        duties.append((between[0] - rises[k]) / length * 100)
        highs.append(phase_level(time, out, rises[k], between[0]))
        lows.append(phase_level(time, out, between[0], rises[k + 1]))
    if not duties:
        return faults

    figures["duty_pct"] = float(np.mean(duties))
    figures["swing_v"] = min(highs) - max(lows)
    if not all(DUTY_LIMITS[0] <= duty <= DUTY_LIMITS[1] for duty in duties):
        faults.append(f"out duty runs from {min(duties):.4g} to {max(duties):.4g} %")
    if min(highs) < (1 - RAIL_MARGIN) * vdd or max(lows) > RAIL_MARGIN * vdd:
        faults.append(f"out swings from {max(lows):.4g} to {min(highs):.4g} V on a {vdd:.4g} V supply")

    # an output that stops toggling leaves a gap at either end of the judged span
    if ring_period is not None:
        reach = (1 + PERIOD_TOLERANCE) * ring_period
        if rises[0] - bounds[0] > reach or min(bounds[-1], end) - rises[-1] > reach:
            faults.append("out does not toggle over the whole judged span")
    return faults


def judge_startup(time, ramps, vref, out, vdd, ramp_end, period=None):
    time = np.asarray(time, dtype=float)
    end = time[-1]
    if ramp_end >= end:
        raise MeasureError(f"truncated: the waveform ends at {end:.6g} s, before the supply ramp ends")

    figures = {}
    times, stages = ring_crossings(time, ramps, vref, HYSTERESIS * vdd)
    after = times >= ramp_end
    times, stages = times[after], stages[after]

    # pulses in the last lap
    lap = last_lap(times, stages)
    pulses = 0
    if lap is not None:
        inside = (times >= lap[0]) & (times < lap[1])
        largest_step = np.max(np.diff(times[(times >= lap[0]) & (times <= lap[1])]))
        if end - times[-1] <= 2 * largest_step:
            pulses = int(round(np.count_nonzero(inside) / STAGES))
    figures["pulses"] = float(pulses)

    if lap is not None:
        ring_period = lap[1] - lap[0]
    elif period is not None:
        ring_period = period
    elif len(times) >= 2:
        ring_period = STAGES * float(np.median(np.diff(times)))
    else:
        return figures, (f"no vref1 crossing after {ramp_end:.6g} s, "
                         "pass --period to count the cycles of a stuck ring")

    # settling
    # each stage's own period is held to the final one, so a second pulse (half the period) counts
    # as unsettled while the slow bias transient after the ramp does not
    step = ring_period / STAGES
    own_period = np.full(len(times), np.nan)
    for stage in range(1, STAGES + 1):
        mine = np.nonzero(stages == stage)[0]
        own_period[mine[1:]] = np.diff(times[mine])
    steady = np.abs(own_period - ring_period) <= PERIOD_TOLERANCE * ring_period
    good = cyclic_successor(stages) & steady[1:]
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    settled = (pulses == 1 and len(good) - first >= MIN_PERIODS * STAGES
               and end - times[-1] <= 2 * step)
    if settled:
        figures["settle_cycles"] = (times[first] - ramp_end) / ring_period
        rises = crossings(time, out, vdd / 2, True, HYSTERESIS * vdd)
        rises = rises[rises >= times[first]]
        if len(rises) >= 2:
            figures["f_mhz"] = edge_frequency(rises) / 1e6
    else:
        figures["settle_cycles"] = (end - ramp_end) / ring_period + 1
    return figures, None


def clock_periods(data, vdd, start=None):
    time, out = require(data, ["time", "out"])
    rises = crossings(time, out, vdd / 2, True, HYSTERESIS * vdd)
    bounds = period_bounds(rises, start)
    if len(bounds) - 1 < MIN_PERIODS:
        raise MeasureError(f"{getattr(data, 'path', 'waveform')}: truncated: {max(len(bounds) - 1, 0)} "
                           f"whole periods of out, {MIN_PERIODS} needed")
    return bounds


def tuning_points(datasets, vdd, settle=None):
    frequencies = []
    currents = []
    pin_voltages = []
    for data in datasets:
        time, ipin = require(data, ["time", "ipin"])
        bounds = clock_periods(data, vdd, settle)
        frequencies.append(edge_frequency(bounds) / 1e6)
        currents.append(window_mean(time, ipin, bounds[0], bounds[-1]) * 1e6)
        if "vpin" in data:
            pin_voltages.append(float(np.max(data["vpin"])))
    return np.array(currents), np.array(frequencies), pin_voltages


def measure_tune(datasets, vdd, nominal_ua=None, settle=None):
    if len(datasets) < 3:
        raise MeasureError(f"tune needs at least 3 files, got {len(datasets)}")
    if nominal_ua is not None and len(nominal_ua) != len(datasets):
        raise MeasureError(f"{len(nominal_ua)} nominal currents for {len(datasets)} files")

    currents, frequencies, pin_voltages = tuning_points(datasets, vdd, settle)
    low, high = int(np.argmin(currents)), int(np.argmax(currents))
    slope, _ = line_fit(currents, frequencies)
    figures = {
        "f_lo_mhz": frequencies[low],
        "f_hi_mhz": frequencies[high],
        "k_mhz_per_ua": slope,
        "i_lo_ua": currents[low],
        "i_hi_ua": currents[high],
        "lin_err_pct": linearity_error_pct(currents, frequencies),
    }
    if pin_voltages:
        figures["vpin_max_v"] = max(pin_voltages)
    if nominal_ua is not None:
        nominal = np.array(nominal_ua, dtype=float)
        if np.any(nominal == 0):
            raise MeasureError("a nominal current of zero has no relative error")
        figures["ictrl_err_pct"] = float(np.max(np.abs(currents - nominal) / np.abs(nominal)) * 100)
    return {name: float(value) for name, value in figures.items()}


def measure_average(data, column, vdd, start=None):
    time, values = require(data, ["time", column])
    bounds = clock_periods(data, vdd, start)
    return {f"{column}_avg": window_mean(time, values, bounds[0], bounds[-1])}


# command line

def parse_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected numbers separated by commas, got {text!r}") from None


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m lewsaw.measure",
                                     description="Waveform measurements of the lewsaw ring.")
    modes = parser.add_subparsers(dest="mode", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--vdd", type=float, help="supply voltage in V, else SIGNOFF_VDD")

    function = modes.add_parser("function", parents=[common], help="single-ramp check")
    function.add_argument("file")
    function.add_argument("--settle", type=float, help="seconds to discard, default one ring period")

    tune = modes.add_parser("tune", parents=[common], help="frequency against control current")
    tune.add_argument("files", nargs="+")
    tune.add_argument("--settle", type=float, help="seconds to discard, default one period of out")
    tune.add_argument("--nominal-ua", type=parse_list, help="requested currents in file order")

    startup = modes.add_parser("startup", parents=[common], help="cycles to single-ramp operation")
    startup.add_argument("file")
    startup.add_argument("--ramp-end", type=float, required=True, help="time the supply is final, s")
    startup.add_argument("--period", type=float, help="ring period in s for a ring that never crosses")

    average = modes.add_parser("average", parents=[common], help="mean over whole periods of out")
    average.add_argument("file")
    average.add_argument("--column", required=True)
    average.add_argument("--from", dest="start", type=float, help="start time in s")
    return parser


def emit(figures, names):
    for name in names:
        if name in figures:
            value = float(figures[name])
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")


def run(arguments):
    vdd = supply_voltage(arguments.vdd)
    try:
        judge(arguments, vdd)
    except MeasureError as error:
        path = getattr(arguments, "file", None)
        if path and not str(error).startswith(resolve_path(path)):
            raise MeasureError(f"{resolve_path(path)}: {error}") from None
        raise


def judge(arguments, vdd):
    if arguments.mode == "function":
        data = read_wrdata(arguments.file)
        time, *ramps, vref, out = require(data, ["time", *RING_COLUMNS, "out"])
        figures, faults = judge_single_ramp(time, ramps, vref, out, vdd, arguments.settle)
        emit(figures, ["single_ramp", "f_mhz", "f_ramp_mhz", "duty_pct",
                       "steps_ns_min", "steps_ns_max", "swing_v"])
        for fault in faults[:8]:
            print(f"lewsaw.measure: {fault}", file=sys.stderr)
        if len(faults) > 8:
            print(f"lewsaw.measure: {len(faults) - 8} more faults", file=sys.stderr)

    elif arguments.mode == "tune":
        datasets = [read_wrdata(path) for path in arguments.files]
        figures = measure_tune(datasets, vdd, arguments.nominal_ua, arguments.settle)
        emit(figures, ["f_lo_mhz", "f_hi_mhz", "k_mhz_per_ua", "i_lo_ua", "i_hi_ua",
                       "lin_err_pct", "vpin_max_v", "ictrl_err_pct"])

    elif arguments.mode == "startup":
        data = read_wrdata(arguments.file)
        time, *ramps, vref, out = require(data, ["time", *RING_COLUMNS, "out"])
        figures, failure = judge_startup(time, ramps, vref, out, vdd, arguments.ramp_end,
                                         arguments.period)
        if "vpin" in data:
            figures["vpin_peak_v"] = float(np.max(data["vpin"]))
        emit(figures, ["settle_cycles", "pulses", "f_mhz", "vpin_peak_v"])
        if failure:
            raise MeasureError(failure)

    else:
        data = read_wrdata(arguments.file)
        column = column_name(arguments.column)
        emit(measure_average(data, column, vdd, arguments.start), [f"{column}_avg"])


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        run(arguments)
    except MeasureError as error:
        sys.stdout.flush()
        print(f"lewsaw.measure: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
