import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lewsaw import model  # noqa: E402
from lewsaw.model import ModelError  # noqa: E402

VREF1 = 1.125
CURRENTS = np.linspace(2e-6, 60e-6, 59)


def block(gain=2.0, leak=0.0):
    """Charge current gain times the pin current; leak as a share of the charge current, four units."""
    charge = gain * CURRENTS
    return model.Block(ictrl=CURRENTS, charge=charge, tail=2 * charge, leak=4 * leak * charge, vref1=VREF1, vref2=0.67)


def ring(capacitance, gain=2.0, turn_on=0.0, leak=0.0, rest=0.0):
    """A ring whose stage steps follow Cn VREF1 / Ic plus a fixed turn-on, at five pin currents."""
    steps = []
    for current in (5e-6, 10e-6, 20e-6, 35e-6, 50e-6):
        slope = gain * current / capacitance
        steps.append(model.Step(ictrl=current, step=turn_on + VREF1 / slope, slope=slope, vref1=VREF1, rest=rest, sense=0.0))
    return model.Ring(steps=steps, block=block(gain, leak), ratio=0.67 / VREF1)


# tuning curve

def test_frequency_is_charge_over_six_cn_vref1():
    ideal = ring(100e-15)
    for current in (5e-6, 25e-6, 50e-6):
        assert ideal.frequency(current) == pytest.approx(2 * current / (6 * 100e-15 * VREF1), rel=1e-9)


def test_doubling_cn_halves_the_frequency():
    for current in (7e-6, 30e-6):
        assert ring(200e-15).frequency(current) == pytest.approx(ring(100e-15).frequency(current) / 2, rel=1e-9)


def test_node_capacitance_is_read_back():
    assert ring(127e-15).node_capacitance(25e-6) == pytest.approx(127e-15, rel=1e-9)


def test_turn_on_adds_six_times_to_the_period():
    plain, delayed = ring(100e-15), ring(100e-15, turn_on=0.5e-9)
    assert 1 / delayed.frequency(20e-6) - 1 / plain.frequency(20e-6) == pytest.approx(6 * 0.5e-9, rel=1e-9)


def test_leak_shortens_stages_one_to_three_only():
    leaky = ring(100e-15, leak=0.01, rest=5e-9)
    steps = leaky.steps_of_ring(20e-6)
    plain = ring(100e-15).plain_step(20e-6)
    charge = 40e-6
    for units, step in zip(model.LEAK_UNITS, steps):
        # a leak of units percent charges the ramp through the rest and the step: units i (rest + t) = (Ic + units i) t - Ic t
        leak = units * 0.01 * charge
        assert step == pytest.approx(plain - leak * (5e-9 + plain) / (charge + leak), rel=1e-9)
    assert steps[0] < steps[1] < steps[2] < steps[3] == steps[4] == steps[5]


def test_duty_is_half_without_leak():
    assert ring(100e-15).duty(25e-6) == pytest.approx(0.5, abs=1e-12)


def test_current_for_inverts_the_curve():
    ideal = ring(100e-15)
    assert model.current_for(ideal, 30e6) == pytest.approx(30e6 * 6 * 100e-15 * VREF1 / 2, rel=1e-6)


def test_frequency_outside_the_range_fails():
    with pytest.raises(ModelError, match="outside"):
        model.current_for(ring(100e-15), 1e9)


def test_error_is_the_largest_deviation():
    assert model.error_pct(np.array([10.1, 19.0]), np.array([10.0, 20.0])) == pytest.approx(5.0)


# extracted wiring

NETLIST = """\
.subckt lewsaw_ring avdd vss vbn
C1 ramp1 vss 60f
C2 ramp2 vss 60f
C3 ramp3 vss 60f
C4 ramp4 vss 60f
C5 ramp5 vss 60f
C6 ramp6 vss 60f
C7 x1_tail vss 12f
C8 vbn vss 5f
.ends
.subckt lewsaw_stage avdd vss vbn prev sense ramp
C1 ramp vss 20f
C2 prev vss 4f
C3 sense ramp 6f
C4 tail vss 1.2e-14
X1 ramp prev tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_routing_leaves_the_ring_wiring_that_the_step_run_lacks():
    extra = model.routing(NETLIST)
    # 60 fF a ramp in the ring, 26 fF in the cell's ramp, 4 fF in prev and 6 fF in sense (a coupling counts on both)
    assert extra["ramp"] == pytest.approx(60e-15 - 26e-15 - 4e-15 - 6e-15)
    # one stage in six holds the 12 fF, which the cell holds as well
    assert extra["tail"] == pytest.approx(2e-15 - 12e-15)


def test_routed_stage_adds_capacitors_before_ends():
    extra = {"ramp": 30e-15, "tail": -1e-15}
    text = model.routed_stage(model.subcircuit(NETLIST, "lewsaw_stage"), extra)
    lines = text.strip().splitlines()
    assert lines[-1].lower().startswith(".ends")
    assert "cring_ramp ramp vss 3e-14" in lines
    assert not any("cring_tail" in line for line in lines)


def test_routed_stage_rejects_unknown_net():
    with pytest.raises(ModelError, match="not in the drawn stage"):
        model.routed_stage(model.subcircuit(NETLIST, "lewsaw_stage"), {"nowhere": 1e-15})


def test_netlist_without_the_ring_fails():
    with pytest.raises(ModelError, match="no subcircuit lewsaw_ring"):
        model.routing(model.subcircuit(NETLIST, "lewsaw_stage"))


def test_netlist_without_ramp_wiring_fails():
    with pytest.raises(ModelError, match="no ramp wiring"):
        model.routing(NETLIST.replace("C1 ramp vss 20f\n", "").replace("C3 sense ramp 6f\n", ""))


@pytest.mark.parametrize("text,value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3meg", 3e6), ("4.0fF", 4e-15)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ModelError, match="not a number"):
        model.spice_number("1.5x?")


# block results

@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """A simulator whose ngspice is a script that prints what the test puts in reply.txt."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\ncat reply.txt\nexit "$(cat code.txt 2>/dev/null || echo 0)"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    return model.Simulator(str(folder), str(folder / "header.spice"), str(folder / "cells.spice"))


def reply(simulator, text, code=0):
    Path(simulator.folder, "reply.txt").write_text(text)
    Path(simulator.folder, "code.txt").write_text(str(code))


def test_printed_values_are_read(simulator):
    reply(simulator, "step_s = 6.6E-09\nslope_v_s = 1.5e8\n")
    assert simulator.run("step", {}, {}, expect=("step_s", "slope_v_s")) == {"step_s": 6.6e-9, "slope_v_s": 1.5e8}


def test_missing_block_result_fails(simulator):
    reply(simulator, "step_s = 6.6E-09\n")
    with pytest.raises(ModelError, match="no value for slope_v_s"):
        simulator.run("step", {}, {}, expect=("step_s", "slope_v_s"))


def test_garbled_block_result_fails(simulator):
    reply(simulator, "step_s = 6.6E-09\nslope_v_s = nan(ind)x\n")
    with pytest.raises(ModelError, match="slope_v_s"):
        simulator.run("step", {}, {}, expect=("step_s", "slope_v_s"))


def test_failed_measurement_fails(simulator):
    reply(simulator, " meas tran cross when v(ramp0)=1.1 rise=1 failed!\nstep_s = 6.6E-09\n")
    with pytest.raises(ModelError, match="failed"):
        simulator.run("step", {}, {}, expect=("step_s",))


def test_simulator_exit_code_fails(simulator):
    reply(simulator, "step_s = 6.6E-09\n", code=1)
    with pytest.raises(ModelError, match="exit 1"):
        simulator.run("step", {}, {}, expect=("step_s",))


def test_garbled_table_fails(simulator):
    Path(simulator.folder, "charge.txt").write_text("1e-6 2e-6 1e-6 oops\n")
    with pytest.raises(ModelError, match="charge.txt"):
        simulator.table("charge.txt", 5)


def test_short_table_fails(simulator):
    Path(simulator.folder, "charge.txt").write_text("1e-6 2e-6 1e-6 3e-6\n")
    with pytest.raises(ModelError, match="columns"):
        simulator.table("charge.txt", 5)


def test_missing_table_fails(simulator):
    with pytest.raises(ModelError, match="supply.txt"):
        simulator.table("supply.txt", 1)


def test_ring_with_a_missing_current_fails(simulator):
    reply(simulator, "ring_ua = 5e-6\nring_hz = 6.6e6\nring_ua = 1e-5\n")
    with pytest.raises(ModelError, match="1 frequencies for 2 currents"):
        model.run_ring(simulator, 1.8, [5e-6, 10e-6])


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ramp capacitor size

def test_mim_size_reads_width_and_length():
    stage = ".subckt lewsaw_stage ramp vss\nX13 ramp vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=5\n.ends\n"
    assert model.mim_size(stage) == (5.0, 4.5)


def test_mim_size_needs_exactly_one_capacitor():
    one = "X1 ramp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n"
    with pytest.raises(ModelError):
        model.mim_size(".subckt s ramp vss\n.ends\n")
    with pytest.raises(ModelError):
        model.mim_size(one + one.replace("X1", "X2"))


def test_mim_size_rejects_a_garbled_size():
    with pytest.raises(ModelError):
        model.mim_size("X1 ramp vss sky130_fd_pr__cap_mim_m3_1 l=3\n")
    with pytest.raises(ModelError):
        model.mim_size("X1 ramp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=three\n")
