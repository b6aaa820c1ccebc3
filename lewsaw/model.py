import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys

import numpy as np

STAGES = 6
LEAK_UNITS = (4, 3, 2, 0, 0, 0)
CURRENTS_UA = (5.0, 10.0, 20.0, 35.0, 50.0)
CURVE_POINTS = 50
SUPPLY_ENDS = (1.62, 1.98)
STEP_PASSES = 2
STEP_POINTS = 150
RING_GAIN_LOW = 1e12
GUESS_GAIN = 1.15e12
GUESS_CN = 100e-15
DECKS = ("step", "charge", "supply", "ring")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|\bfailed!|no such vector", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I | re.M)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ModelError(Exception):
    pass


# extracted wiring

def extracted_wiring(netlist):
    """Wiring capacitance of the extracted ring: each stage net averaged over the six stages, and the shared nets.

    A coupling capacitor counts on both of its nets, as if the other one were still.
    """
    stage, shared, ramps = {}, {}, [0.0] * STAGES
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        value = spice_number(words[3])
        for node in (word.lower() for word in words[1:3]):
            if match := re.fullmatch(r"(ramp|swb)([1-6])", node):
                stage[match[1]] = stage.get(match[1], 0.0) + value / STAGES
                if match[1] == "ramp":
                    ramps[int(match[2]) - 1] += value
            elif match := re.fullmatch(r"x[1-6]_(\w+)", node):
                stage[match[1]] = stage.get(match[1], 0.0) + value / STAGES
            else:
                shared[node] = shared.get(node, 0.0) + value
    if not all(ramps):
        raise ModelError("the netlist has no capacitor on some ramp net, so it is not the extracted ring")
    return stage, shared, ramps


def wired_stage(schematic, wiring):
    """The schematic stage with the extracted wiring of each of its nets, as a capacitor to vss."""
    nodes = {word.lower() for line in schematic.splitlines() if line[:1].lower() in "xcm" for word in line.split()[1:]}
    if unknown := sorted(set(wiring) - nodes):
        raise ModelError(f"extracted stage nets {', '.join(unknown)} are not in the stage schematic")
    lines = schematic.rstrip().splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = [f"cwire_{net} {net} vss {value:.6g}" for net, value in sorted(wiring.items())]
    return "\n".join(lines[:end] + ["", "* extracted wiring, added by the model"] + added + lines[end:]) + "\n"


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
    charge: float     # charge the ramp takes to reach VREF1, C
    plateau: float    # charge current near the crossing, A
    slope: float      # ramp slope at the crossing, V/s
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


def run_block(simulator, vdd):
    params = {"vdd": vdd, "ictrl": 25e-6}
    numbers = {"current_start": 2e-6, "current_stop": 60e-6, "current_step": 1e-6, "vdd_sweep": vdd, "half_supply": vdd / 2}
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


def run_step(simulator, ictrl, vdd, wiring, ratio, vref1, vref2):
    """Step of one stage among neighbours that follow the ring's timing, refined once from its own result."""
    step = 1 / (6 * GUESS_GAIN * ictrl)
    slope = ictrl / GUESS_CN
    for _ in range(STEP_PASSES):
        params = wiring | {"vdd": vdd, "ictrl": ictrl, "slope": slope, "step": step, "r": ratio, "vref1_estimate": vref1}
        numbers = {"stop_time": 6.8 * step, "time_step": step / STEP_POINTS, "settle": 3.8 * step, "discharging": 2.3 * step,
                   "lower": 0.85 * vref1, "upper": vref1, "vref2": vref2, "half": vdd / 2}
        printed = simulator.run("step", params, numbers,
                                expect=("step_s", "charge_c", "plateau_a", "slope_v_s", "vref1_v", "rest_s", "sense_s", "pin_a"))
        step, slope = printed["step_s"], printed["slope_v_s"]
    return Step(ictrl=printed["pin_a"], step=printed["step_s"], charge=printed["charge_c"], plateau=printed["plateau_a"],
                slope=printed["slope_v_s"], vref1=printed["vref1_v"], rest=printed["rest_s"], sense=printed["sense_s"])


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
        return self._along(ictrl, [step.charge / step.vref1 for step in self.steps])

    def turn_on(self, ictrl):
        """Step time beyond Cn VREF1 / Ic, spent while the pair steers and the mirror turns on."""
        return self._along(ictrl, [step.step - step.charge / self.charge_current(step.ictrl) for step in self.steps])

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


def error_pct(model, measured):
    return 100 * np.max(np.abs(model / measured - 1))


# command

def bench():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.environ["SIGNOFF_NETLIST"]) as file:
        stage_wiring, shared_wiring, ramp_each = extracted_wiring(file.read())
    with open(os.path.join(ROOT, "spice", "lewsaw_stage.spice")) as file, open(os.path.join(folder, "stage.spice"), "w") as stage:
        stage.write(wired_stage(file.read(), stage_wiring))
    simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    wiring = {f"wiring_{net}": shared_wiring.get(net, 0.0) for net in ("vbn", "vbp", "vbl", "vref1")}

    block = run_block(simulator, vdd)
    ratio = block.vref2 / block.vref1
    steps = [run_step(simulator, current * 1e-6, vdd, wiring, ratio, block.vref1, block.vref2) for current in CURRENTS_UA]
    ring = Ring(steps=steps, block=block, ratio=ratio)
    pins, measured = run_ring(simulator, vdd, [current * 1e-6 for current in CURRENTS_UA])
    modelled = np.array([ring.frequency(pin) for pin in pins])

    print(f"corner {corner}, {vdd} V: ramp wiring {1e15 * min(ramp_each):.1f} to {1e15 * max(ramp_each):.1f} fF (extracted)")
    for pin, transistors, model in zip(pins, measured, modelled):
        print(f"{1e6 * pin:6.2f} uA: ring {transistors / 1e6:7.3f} MHz, model {model / 1e6:7.3f} MHz, {100 * (model / transistors - 1):+.2f} %")
    print(f"wiring_ff = {1e15 * stage_wiring['ramp']:.2f}")
    print(f"vref1_v = {block.vref1:.4f}")
    print(f"vref2_ratio = {ratio:.3f}")
    print(f"cn_ff = {1e15 * ring.node_capacitance(25e-6):.1f}")
    print(f"turn_on_ns = {1e9 * ring.turn_on(25e-6):.3f}")
    print(f"leak_unit_pct = {100 * ring.leak_unit(25e-6) / ring.charge_current(25e-6):.2f}")
    print(f"duty_pct = {100 * ring.duty(25e-6):.2f}")
    print(f"f_5ua_mhz = {ring.frequency(5e-6) / 1e6:.3f}")
    print(f"f_50ua_mhz = {ring.frequency(50e-6) / 1e6:.3f}")
    print(f"tune_err_pct = {error_pct(modelled, measured):.3f}")

    curve = np.linspace(5e-6, 50e-6, CURVE_POINTS)
    np.savetxt(os.path.join(folder, "model_curve.csv"), np.column_stack([1e6 * curve, [ring.frequency(i) / 1e6 for i in curve]]),
               delimiter=",", header="ictrl_ua,f_mhz", comments="", fmt="%.5g")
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
