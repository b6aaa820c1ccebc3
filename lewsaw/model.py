import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from lewsaw import noise

STAGES = 6
LEAK_UNITS = (4, 3, 2, 0, 0, 0)
CURRENTS_UA = (5.0, 10.0, 20.0, 35.0, 50.0)
CURVE_POINTS = 50
SUPPLY_ENDS = (1.62, 1.98)
STEP_PASSES = 2
STEP_POINTS = 80
RING_GAIN_LOW = 1e12
GUESS_GAIN = 1.15e12
GUESS_CN = 100e-15
SHARED_NETS = ("vbn", "vbp", "vbl", "vref1")
# ports of neighbouring stages that the ring joins to a stage's net; the step run holds them as drawn stages
JOINED_PORTS = {"ramp": ("prev", "sense")}
DECKS = ("step", "charge", "supply", "ring", "noise", "mim")
JITTER_HZ = 30e6
PHASE_OFFSETS_HZ = np.logspace(3, 7, 41)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|\bfailed!|no such vector", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I | re.M)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ModelError(Exception):
    pass


# extracted wiring

def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", netlist, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    return match[0]


def net_wiring(text, name_of):
    """Capacitance on each net of a netlist, under the name that name_of gives its node (None: not wanted).

    A coupling capacitor counts on both of its nets, as if the other one were still.
    """
    wiring = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        value = spice_number(words[3])
        for node in (word.lower() for word in words[1:3]):
            if net := name_of(node):
                wiring[net] = wiring.get(net, 0.0) + value
    return wiring


def stage_net(node):
    """The name in one stage of a node of the flat ring."""
    if match := re.fullmatch(r"(ramp|swb)[1-6]|x[1-6]_(\w+)", node):
        return match[1] or match[2]
    return None


def routing(netlist):
    """Wiring of the drawn ring that the drawn stages of the step run do not hold, for each stage net:
    its mean over the six stages less the stage cell's own and that of the neighbours' ports joined to it,
    which leaves mostly the ramp's routing between the stages."""
    ring = {net: value / STAGES for net, value in net_wiring(subcircuit(netlist, "lewsaw_ring"), stage_net).items()}
    cell = net_wiring(subcircuit(netlist, "lewsaw_stage"), lambda node: node)
    if "ramp" not in ring or any(port not in cell for port in ("ramp", *JOINED_PORTS["ramp"])):
        raise ModelError("the netlist carries no ramp wiring, so it is not the extracted ring and stage")
    return {net: value - cell.get(net, 0.0) - sum(cell[port] for port in JOINED_PORTS.get(net, ()))
            for net, value in ring.items()}


def routed_stage(stage, extra):
    """The drawn stage with the ring's added routing on its nets, as capacitors to vss."""
    lines = stage.rstrip().splitlines()
    nodes = {word.lower() for line in lines[1:] if line[:1].lower() in "xcm" for word in line.split()[1:]}
    nodes |= {word.lower() for word in lines[0].split()[2:]}
    if unknown := sorted(set(extra) - nodes):
        raise ModelError(f"ring nets {', '.join(unknown)} are not in the drawn stage")
    added = [f"cring_{net} {net} vss {value:.6g}" for net, value in sorted(extra.items()) if value > 0]
    return "\n".join(lines[:-1] + added + lines[-1:]) + "\n"


def mim_size(stage):
    """Width and length of the drawn stage's ramp capacitor, um."""
    found = re.findall(r"^\s*x\S*\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", stage, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"the drawn stage has {len(found)} ramp capacitors, one expected")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", found[0].lower()))
    if set(sizes) != {"w", "l"}:
        raise ModelError(f"the ramp capacitor has no width or length: {found[0].strip()!r}")
    return spice_number(sizes["w"]), spice_number(sizes["l"])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


# simulation

class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        for name, source in (("header.spice", header), ("cells.spice", netlist),
                             ("schematic.spice", os.path.join(ROOT, "spice", "lewsaw_stage.spice")),
                             ("top.spice", os.path.join(ROOT, "spice", "lewsaw.spice")),
                             ("fixture.spice", os.path.join(ROOT, "benches", "fixture.spice"))):
            target = os.path.join(folder, name)
            if os.path.abspath(source) != os.path.abspath(target):
                shutil.copyfile(source, target)
        for deck in DECKS:
            shutil.copyfile(os.path.join(ROOT, "benches", "model", f"{deck}.sp"), os.path.join(folder, f"{deck}.sp"))
        self.count = 0

    def run(self, deck, params, numbers, expect=()):
        """Run one deck with its .param and .csparam values and return what it printed."""
        with open(os.path.join(self.folder, "params.spice"), "w") as file:
            file.write(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()) + "\n")
            file.write(".csparam " + " ".join(f"{name}={value:.9g}" for name, value in numbers.items()) + "\n")
        self.count += 1
        log = os.path.join(self.folder, f"{deck}{self.count}.log")
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=self.folder, capture_output=True, text=True)
        with open(log, "w") as file:
            file.write(done.stdout + done.stderr)
        if done.returncode or (bad := ERROR.search(done.stdout + done.stderr)):
            reason = bad[0].strip() if done.returncode == 0 else f"exit {done.returncode}"
            raise ModelError(f"{deck}: ngspice failed ({reason}); see {log}")
        values = {name.lower(): value for name, value in VALUE.findall(done.stdout)}
        result = {}
        for name in expect:
            if name not in values:
                raise ModelError(f"{deck}: no value for {name}; see {log}")
            try:
                result[name] = float(values[name])
            except ValueError:
                raise ModelError(f"{deck}: {name} = {values[name]!r} is not a number; see {log}") from None
        return result

    def table(self, name, columns):
        path = os.path.join(self.folder, name)
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ModelError(f"{name}: {error}") from None
        if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
            raise ModelError(f"{name}: expected {columns} columns of finite values")
        return data[:, 0], data[:, 1::2]


# block runs

@dataclasses.dataclass
class Step:
    ictrl: float      # pin current, A
    step: float       # VREF1 crossing of prev to that of the stage, s
    slope: float      # ramp slope just below VREF1, V/s
    vref1: float
    rest: float       # release of the discharge switch to the launch, s
    sense: float      # launch to the VREF2 crossing, s


@dataclasses.dataclass
class Block:
    ictrl: np.ndarray     # pin current, A
    charge: np.ndarray    # charge current into a ramp at VREF1/2, A
    tail: np.ndarray      # tail current, A
    leak: np.ndarray      # four leak units, A
    vref1: float
    vref2: float


def run_block(simulator, vdd, currents=(2e-6, 60e-6)):
    params = {"vdd": vdd, "ictrl": 25e-6}
    numbers = {"current_start": currents[0], "current_stop": currents[1], "current_step": 1e-6,
               "vdd_sweep": vdd, "half_supply": vdd / 2}
    printed = simulator.run("charge", params, numbers, expect=("vref2_v",))
    current, columns = simulator.table("charge.txt", 5)
    pin, charge, leak, vref1, tail = (columns[:, index] for index in range(5))
    # ngspice counts a source's current from its plus node, so both held ramps read negative
    block = Block(ictrl=pin, charge=-charge, tail=tail, leak=-leak, vref1=float(np.median(vref1)), vref2=printed["vref2_v"])
    if np.any(block.ictrl <= 0) or np.any(block.charge <= 0) or np.any(block.leak <= 0):
        raise ModelError("charge: a pin, charge or leak current has the wrong sign")
    return block


def run_supply(simulator, vdd):
    simulator.run("supply", {"vdd": vdd}, {})
    supply, vref1 = simulator.table("supply.txt", 1)
    return supply, vref1[:, 0]


def previous_ramp(folder, origin, step, ratio, vdd, printed=None, vref1=None, slope=None):
    """PWL of stage n-1: high from its last lap, discharged at (r-5) steps, then rising to cross VREF1 at the origin.

    The rise is a straight line on the first pass and the stage's own ramp from the last pass after that,
    so the pair sees the bend of a real ramp above VREF1.
    """
    fall = origin + (ratio - 5) * step
    if printed is None:
        rise = [(origin - vref1 / slope, 0.0), (origin + (vdd - vref1) / slope, vdd)]
    else:
        data = np.loadtxt(os.path.join(folder, "ramp.txt"), ndmin=2)
        time, level = data[:, 0], data[:, 1]
        start = printed["cross_s"] - 1.2 * printed["step_s"]
        kept = time >= start
        picks = np.unique(np.linspace(0, kept.sum() - 1, 300).astype(int))
        rise = [(moment + origin - printed["cross_s"], value) for moment, value in zip(time[kept][picks], level[kept][picks])]
    high = max(value for _, value in rise)
    points = [(0.0, high), (fall, high), (fall + 0.5e-9, 0.0)] + [(moment, max(value, 0.0)) for moment, value in rise if moment > fall + 1e-9]
    text = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    with open(os.path.join(folder, "prev.spice"), "w") as file:
        file.write(f"vbefore before_source 0 pwl({text})\nrbefore before_source before 1k\n")


def run_step(simulator, ictrl, vdd, wiring, ratio, vref1, vref2, guess=None, passes=STEP_PASSES):
    """Step of one stage among neighbours that follow the ring's timing, refined from its own result."""
    step, slope = guess or (1 / (6 * GUESS_GAIN * ictrl), ictrl / GUESS_CN)
    printed = None
    for _ in range(passes):
        previous_ramp(simulator.folder, 5.3 * step, step, ratio, vdd, printed, vref1, slope)
        params = wiring | {"vdd": vdd, "ictrl": ictrl, "slope": slope, "step": step, "r": ratio}
        numbers = {"stop_time": 6.8 * step, "time_step": step / STEP_POINTS, "settle": 3.8 * step, "discharging": 2.3 * step,
                   "lower": 0.85 * vref1, "upper": vref1, "vref2": vref2, "half": vdd / 2}
        printed = simulator.run("step", params, numbers,
                                expect=("step_s", "cross_s", "slope_v_s", "vref1_v", "rest_s", "sense_s", "pin_a"))
        step, slope = printed["step_s"], printed["slope_v_s"]
    return Step(ictrl=printed["pin_a"], step=printed["step_s"], slope=printed["slope_v_s"], vref1=printed["vref1_v"], rest=printed["rest_s"], sense=printed["sense_s"])


def run_ring(simulator, vdd, currents):
    params = {"vdd": vdd}
    numbers = {f"current_{index + 1}": current for index, current in enumerate(currents)} | {"gain_low": RING_GAIN_LOW}
    simulator.run("ring", params, numbers)
    log = open(os.path.join(simulator.folder, f"ring{simulator.count}.log")).read()
    pins = [float(value) for value in re.findall(r"^ring_ua = (\S+)", log, re.M)]
    frequencies = [float(value) for value in re.findall(r"^ring_hz = (\S+)", log, re.M)]
    if len(pins) != len(currents) or len(frequencies) != len(currents):
        raise ModelError(f"ring: {len(frequencies)} frequencies for {len(currents)} currents")
    return np.array(pins), np.array(frequencies)


# the model

@dataclasses.dataclass
class Ring:
    """Stage parameters against the pin current, from the block runs at one corner."""
    steps: list
    block: Block
    ratio: float

    def charge_current(self, ictrl):
        return np.interp(ictrl, self.block.ictrl, self.block.charge)

    def leak_unit(self, ictrl):
        return np.interp(ictrl, self.block.ictrl, self.block.leak) / 4

    def _along(self, ictrl, values):
        currents = [step.ictrl for step in self.steps]
        return np.interp(ictrl, currents, values)

    def node_capacitance(self, ictrl):
        """Cn as the charge current sees it just below VREF1."""
        return self._along(ictrl, [self.charge_current(step.ictrl) / step.slope for step in self.steps])

    def turn_on(self, ictrl):
        """Step time beyond Cn VREF1 / Ic, spent while the pair steers and the mirror turns on."""
        return self._along(ictrl, [step.step - step.vref1 / step.slope for step in self.steps])

    def slope(self, ictrl):
        return self._along(ictrl, [step.slope for step in self.steps])

    def vref1(self, ictrl):
        return self._along(ictrl, [step.vref1 for step in self.steps])

    def plain_step(self, ictrl):
        return self.turn_on(ictrl) + self.node_capacitance(ictrl) * self.vref1(ictrl) / self.charge_current(ictrl)

    def steps_of_ring(self, ictrl):
        """The six steps: the leaks of stages 1 to 3 charge their ramps from the release of the discharge switch."""
        plain = self.plain_step(ictrl)
        free = self._along(ictrl, [step.rest + step.step for step in self.steps])
        charge = self.charge_current(ictrl)
        return [plain - units * self.leak_unit(ictrl) * free / (charge + units * self.leak_unit(ictrl)) for units in LEAK_UNITS]

    def frequency(self, ictrl):
        return 1 / sum(self.steps_of_ring(ictrl))

    def duty(self, ictrl):
        """Share of the period from ramp 1 to ramp 4 passing VREF2, which set and reset the latch."""
        steps = self.steps_of_ring(ictrl)
        sense = self._along(ictrl, [step.sense for step in self.steps])
        charge = self.charge_current(ictrl)
        early = [units * self.leak_unit(ictrl) * (sense + self._along(ictrl, [step.rest for step in self.steps])) /
                 (charge + units * self.leak_unit(ictrl)) for units in LEAK_UNITS]
        return (sum(steps[:3]) + early[0] - early[3]) / sum(steps)


def fixture_current():
    """The control current that gives about 30 MHz at typical, as the testbenches fix it."""
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as file:
        match = re.search(r"^\.param\s+ictrl30\s*=\s*(\S+)", file.read(), re.M | re.I)
    if not match:
        raise ModelError("benches/fixture.spice sets no ictrl30")
    return spice_number(match[1])


def supply_frequencies(simulator, wiring, ictrl, ring, corner_vdd):
    """The model at each end of the supply range, from a block and a stage run at that supply.

    The stage run starts from the model's step at the corner's supply, scaled with VREF1 of the reference
    block, and takes one pass: both ends carry the same error of a first pass, which the shift between
    them mostly cancels.
    """
    supply, reference = run_supply(simulator, corner_vdd)
    frequencies = []
    for vdd in SUPPLY_ENDS:
        block = run_block(simulator, vdd, (ictrl - 5e-6, ictrl + 5e-6))
        scale = np.interp(vdd, supply, reference) / np.interp(corner_vdd, supply, reference)
        guess = (ring.plain_step(ictrl) * scale, ring.slope(ictrl))
        step = run_step(simulator, ictrl, vdd, wiring, block.vref2 / block.vref1, block.vref1, block.vref2, guess, passes=1)
        frequencies.append(Ring(steps=[step], block=block, ratio=block.vref2 / block.vref1).frequency(step.ictrl))
    return frequencies


def current_for(ring, frequency):
    """Pin current at which the model runs at the given frequency, by bisection over the control range."""
    low, high = 5e-6, 50e-6
    if not ring.frequency(low) <= frequency <= ring.frequency(high):
        raise ModelError(f"{frequency / 1e6:g} MHz is outside the model's range")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if ring.frequency(middle) < frequency else (low, middle)
    return (low + high) / 2


def run_noise(simulator, vdd, ictrl):
    simulator.run("noise", {"vdd": vdd, "ictrl": ictrl}, {})
    try:
        contributions = noise.read_contributions(os.path.join(simulator.folder, "contributions.txt"))
        operating = noise.read_operating_point(os.path.join(simulator.folder, "operating.txt"))
    except noise.NoiseError as error:
        raise ModelError(f"noise: {error}") from None
    if operating["steered_share"] < noise.STEERED_MIN:
        raise ModelError(f"noise: the pair steers only {operating['steered_share']:.1%} of the tail into the mirror")
    return contributions, operating["charge_current"]


def run_mim(simulator, width, length):
    """The ramp capacitor alone at the corner, F."""
    return simulator.run("mim", {"mim_w": width, "mim_l": length}, {}, expect=("mim_f",))["mim_f"]


def error_pct(model, measured):
    return 100 * np.max(np.abs(model / measured - 1))


# command

def environment(name):
    """A setting that signoff passes to its command benches."""
    if not os.environ.get(name):
        raise ModelError(f"{name} is not set; the model runs as a signoff command bench")
    return os.environ[name]


def bench():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    with open(environment("SIGNOFF_NETLIST")) as file:
        netlist = file.read()
    extra = routing(netlist)
    shared = net_wiring(subcircuit(netlist, "lewsaw_ring"), lambda node: node if node in SHARED_NETS else None)
    wiring = {f"wiring_{net}": shared.get(net, 0.0) for net in SHARED_NETS}
    with open(os.path.join(folder, "stage.spice"), "w") as file:
        file.write(routed_stage(subcircuit(netlist, "lewsaw_stage"), extra))
    simulator = Simulator(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))

    block = run_block(simulator, vdd)
    ratio = block.vref2 / block.vref1
    steps = [run_step(simulator, current * 1e-6, vdd, wiring, ratio, block.vref1, block.vref2) for current in CURRENTS_UA]
    ring = Ring(steps=steps, block=block, ratio=ratio)
    pins, measured = run_ring(simulator, vdd, [current * 1e-6 for current in CURRENTS_UA])
    modelled = np.array([ring.frequency(pin) for pin in pins])

    print(f"corner {corner}, {vdd} V: the drawn stage with {1e15 * extra['ramp']:.1f} fF of the ring's ramp routing (extracted)")
    for pin, transistors, model in zip(pins, measured, modelled):
        print(f"{1e6 * pin:6.2f} uA: ring {transistors / 1e6:7.3f} MHz, model {model / 1e6:7.3f} MHz, {100 * (model / transistors - 1):+.2f} %")
    print(f"routing_ff = {1e15 * extra['ramp']:.2f}")
    print(f"vref1_v = {block.vref1:.4f}")
    print(f"vref2_ratio = {ratio:.3f}")
    cn = ring.node_capacitance(25e-6)
    mim = run_mim(simulator, *mim_size(subcircuit(netlist, "lewsaw_stage")))
    print(f"cn_ff = {1e15 * cn:.1f}")
    print(f"mim_ff = {1e15 * mim:.1f}")
    print(f"mim_share_pct = {100 * mim / cn:.1f}")
    print(f"turn_on_ns = {1e9 * ring.turn_on(25e-6):.3f}")
    print(f"leak_unit_pct = {100 * ring.leak_unit(25e-6) / ring.charge_current(25e-6):.2f}")
    print(f"duty_pct = {100 * ring.duty(25e-6):.2f}")
    steps = ring.steps_of_ring(25e-6)
    print("steps at 25 uA, ns: " + ", ".join(f"{1e9 * step:.3f}" for step in steps))
    print(f"step_spread_pct = {100 * (max(steps) - min(steps)) / np.mean(steps):.2f}")
    ends = supply_frequencies(simulator, wiring, fixture_current(), ring, vdd)
    print(f"supply ends at {1e6 * fixture_current():g} uA: " + ", ".join(f"{end / 1e6:.3f} MHz at {vdd} V" for end, vdd in zip(ends, SUPPLY_ENDS)))
    print(f"supply_shift_pct = {100 * (max(ends) - min(ends)) / min(ends):.2f}")
    print(f"f_5ua_mhz = {ring.frequency(5e-6) / 1e6:.3f}")
    print(f"f_50ua_mhz = {ring.frequency(50e-6) / 1e6:.3f}")
    print(f"tune_err_pct = {error_pct(modelled, measured):.3f}")

    ictrl = current_for(ring, JITTER_HZ)
    contributions, charge = run_noise(simulator, vdd, ictrl)
    factors = (0.0, *noise.BOUND_FACTORS_DB)
    try:
        results = [noise.estimate(contributions, charge, 1 / JITTER_HZ, factor) for factor in factors]
    except noise.NoiseError as error:
        raise ModelError(f"noise: {error}") from None
    nominal = results[0]
    print(f"noise estimates at {JITTER_HZ / 1e6:g} MHz ({1e6 * ictrl:.2f} uA), from .noise of one steered stage; "
          f"flicker of the switched tail reduced by 0 dB beyond the duty cycle, and by 5 and 8 dB as an optimistic bound")
    for group, fit in nominal["fits"].items():
        print(f"  {group}: white {fit.white:.3g} A^2/Hz, flicker {fit.flicker:.3g} A^2, corner {fit.corner / 1e3:.3g} kHz (estimate)")
    print(f"jitter_step_ps = {1e12 * nominal['per_step']:.3f}")
    print(f"jitter_c2c_ps = {1e12 * nominal['cycle_to_cycle']:.3f}")
    for result in results[1:]:
        print(f"jitter_c2c_{result['factor_db']:.0f}db_ps = {1e12 * result['cycle_to_cycle']:.3f}")
    print(f"jitter_1e4_ns = {1e9 * nominal['accumulated'][10000]:.3f}")
    print(f"phase_noise_1mhz_dbc = {nominal['phase_noise'][1e6]:.1f}")

    curve = np.linspace(5e-6, 50e-6, CURVE_POINTS)
    np.savetxt(os.path.join(folder, "model_curve.csv"), np.column_stack([1e6 * curve, [ring.frequency(i) / 1e6 for i in curve]]),
               delimiter=",", header="ictrl_ua,f_mhz", comments="", fmt="%.5g")
    np.savetxt(os.path.join(folder, "model_jitter.csv"),
               np.column_stack([noise.CYCLES] + [[1e12 * result["accumulated"][cycles] for cycles in noise.CYCLES] for result in results]),
               delimiter=",", header="cycles," + ",".join(f"ps_{factor:.0f}db" for factor in factors), comments="", fmt="%.6g")
    phase = [10 * np.log10(JITTER_HZ ** 2 * noise.fractional_frequency_noise(result["white"], result["flicker"], charge)(PHASE_OFFSETS_HZ)
                           / (2 * PHASE_OFFSETS_HZ ** 2)) for result in results]
    np.savetxt(os.path.join(folder, "model_phase_noise.csv"), np.column_stack([PHASE_OFFSETS_HZ] + phase),
               delimiter=",", header="offset_hz," + ",".join(f"dbc_{factor:.0f}db" for factor in factors), comments="", fmt="%.6g")
    np.savetxt(os.path.join(folder, "model_ring.csv"), np.column_stack([1e6 * pins, measured / 1e6, modelled / 1e6]),
               delimiter=",", header="ictrl_ua,ring_mhz,model_mhz", comments="", fmt="%.6g")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lewsaw.model")
    parser.parse_args(argv)
    try:
        bench()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
