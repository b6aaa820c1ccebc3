import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lewsaw import noise  # noqa: E402
from lewsaw.noise import NoiseError  # noqa: E402

FREQUENCY = np.logspace(3, 9, 61)
CURRENT = 25e-6
PERIOD = 1 / 30.9e6
STEP = PERIOD / 6

TAIL = "onoise.m.x1.xmt.msky130_fd_pr__nfet_01v8_lvt"
MIRROR = "onoise.m.x1.xmpo.msky130_fd_pr__pfet_01v8"
REFERENCE = "onoise.m.xbias.xmr.msky130_fd_pr__nfet_01v8_lvt"
DIVIDER = "onoise_r.xvref.xru1.rbody"
SOURCE = "onoise.m.xsource.xout.msky130_fd_pr__pfet_01v8"


def spectrum(white, flicker=0.0):
    return white + flicker / FREQUENCY


def write(path, devices, total=None, components=True):
    """A wrdata file of the noise1 plot: amplitudes in V/sqrt(Hz), a repeated frequency column and generators."""
    if total is None:
        total = sum(devices.values())
    columns = {"frequency": FREQUENCY, "inoise_spectrum": np.sqrt(total) * 1e3,
               "onoise_spectrum": np.sqrt(total)}
    for name, density in devices.items():
        columns[name] = np.sqrt(density)
        if components:
            columns[name + ("_thermal" if name.startswith("onoise_r.") else ".id")] = np.sqrt(density)
    names = ["frequency", *columns]
    lines = [" ".join(names)]
    for row in range(len(FREQUENCY)):
        lines.append(" ".join(f"{columns[name][row]:.10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def group_file(path, tail, stage, shared, source=(0.0, 0.0)):
    return write(path, {TAIL: spectrum(*tail), MIRROR: spectrum(*stage),
                        REFERENCE: spectrum(*shared), DIVIDER: spectrum(1e-27),
                        SOURCE: spectrum(*source)})


def flicker_variance(result):
    return result["cycle_to_cycle"] ** 2 - result["cycle_to_cycle_white"] ** 2


# white noise

def test_white_noise_gives_closed_forms(tmp_path):
    path = group_file(tmp_path / "white.txt", (2e-24,), (3e-24,), (5e-24 - 1e-27,), source=(7e-24,))
    result = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD)
    white = 1e-23

    assert result["white"] == pytest.approx(white, rel=1e-6)
    assert result["per_step"] == pytest.approx(math.sqrt(white * STEP / 2) / CURRENT, rel=1e-6)
    assert result["cycle_to_cycle"] == pytest.approx(math.sqrt(white * PERIOD) / CURRENT, rel=1e-6)
    for cycles in (1, 100, 10000):
        expected = math.sqrt(white * cycles * PERIOD / 2) / CURRENT
        assert result["accumulated"][cycles] == pytest.approx(expected, rel=1e-6)
    assert result["bench_per_step"] == pytest.approx(math.sqrt(7e-24 * STEP / 2) / CURRENT, rel=1e-6)


def test_white_noise_figures_in_picoseconds(tmp_path):
    path = group_file(tmp_path / "white.txt", (2e-24,), (3e-24,), (5e-24 - 1e-27,))
    result = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD)

    assert result["per_step"] * 1e12 == pytest.approx(6.57, abs=0.01)
    assert result["cycle_to_cycle"] * 1e12 == pytest.approx(22.75, abs=0.01)


def test_white_phase_noise(tmp_path):
    path = group_file(tmp_path / "white.txt", (2e-24,), (3e-24,), (5e-24 - 1e-27,))
    result = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD)

    for offset, level in result["phase_noise"].items():
        expected = 10 * math.log10(1e-23 / CURRENT ** 2 / (2 * offset ** 2 * PERIOD ** 2))
        assert level == pytest.approx(expected, abs=1e-4)


def test_sampled_cycle_to_cycle_matches_white_closed_form(tmp_path):
    path = group_file(tmp_path / "white.txt", (2e-24,), (3e-24,), (5e-24 - 1e-27,))
    result = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD)

    # the band ends at 1 GHz, which leaves out about half a percent of the variance
    assert result["cycle_to_cycle_sampled"] == pytest.approx(result["cycle_to_cycle"], rel=0.01)


# flicker noise

def test_cycle_to_cycle_flicker_integral():
    # the integral of sin^4(x)/x^3 from 0 to infinity is ln 2
    coefficient = 1e3
    value = noise.flicker_integral(coefficient, lambda f: 4 * np.sin(math.pi * f * PERIOD) ** 4, PERIOD, 1.5)
    assert value == pytest.approx(4 * coefficient * PERIOD ** 2 * math.log(2), rel=1e-3)


def test_shared_flicker_counts_six_times_a_stage_group(tmp_path):
    white = (1e-23,)
    flicker = (1e-23, 2e-18)
    shared = noise.estimate(noise.read_contributions(group_file(tmp_path / "shared.txt", white, white, flicker)),
                            CURRENT, PERIOD)
    stage = noise.estimate(noise.read_contributions(group_file(tmp_path / "stage.txt", white, flicker, white)),
                           CURRENT, PERIOD)

    assert shared["flicker"] == pytest.approx(2e-18, rel=1e-6)
    assert stage["flicker"] == pytest.approx(2e-18 / 6, rel=1e-6)
    assert flicker_variance(shared) / flicker_variance(stage) == pytest.approx(6, rel=1e-3)
    shared_accumulated = shared["accumulated"][1000] ** 2 - 3e-23 * 1000 * PERIOD / (2 * CURRENT ** 2)
    stage_accumulated = stage["accumulated"][1000] ** 2 - 3e-23 * 1000 * PERIOD / (2 * CURRENT ** 2)
    assert shared_accumulated / stage_accumulated == pytest.approx(6, rel=1e-3)


def test_tail_flicker_takes_the_stated_factor(tmp_path):
    path = group_file(tmp_path / "tail.txt", (1e-23, 3e-18), (1e-23,), (1e-23,))
    plain = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD)
    reduced = noise.estimate(noise.read_contributions(path), CURRENT, PERIOD, factor_db=8)

    assert plain["flicker"] == pytest.approx(3e-18 / 6, rel=1e-6)
    assert reduced["flicker"] == pytest.approx(3e-18 * 10 ** -0.8 / 6, rel=1e-6)
    assert reduced["per_step"] == plain["per_step"]


def test_swapped_tail_and_mirror_move_the_estimate(tmp_path):
    tail = spectrum(1e-23, 4e-18)
    mirror = spectrum(2e-23, 1e-18)
    others = {REFERENCE: spectrum(1e-23), DIVIDER: spectrum(1e-27)}
    right = write(tmp_path / "right.txt", {TAIL: tail, MIRROR: mirror, **others})
    swapped = write(tmp_path / "swapped.txt", {TAIL: mirror, MIRROR: tail, **others})

    factor = 5.0
    expected = (4e-18 * 10 ** (-factor / 10) + 1e-18) / 6
    result = noise.estimate(noise.read_contributions(right), CURRENT, PERIOD, factor)
    wrong = noise.estimate(noise.read_contributions(swapped), CURRENT, PERIOD, factor)

    assert result["flicker"] == pytest.approx(expected, rel=1e-6)
    assert abs(wrong["flicker"] - expected) > 0.5 * expected
    assert result["accumulated"][10000] < wrong["accumulated"][10000]


def test_bench_source_is_left_out(tmp_path):
    quiet = group_file(tmp_path / "quiet.txt", (1e-23, 1e-18), (1e-23,), (1e-23,))
    loud = group_file(tmp_path / "loud.txt", (1e-23, 1e-18), (1e-23,), (1e-23,), source=(1e-22, 1e-17))
    first = noise.estimate(noise.read_contributions(quiet), CURRENT, PERIOD)
    second = noise.estimate(noise.read_contributions(loud), CURRENT, PERIOD)

    assert second["cycle_to_cycle"] == pytest.approx(first["cycle_to_cycle"], rel=1e-9)
    assert second["fits"]["source"].white == pytest.approx(1e-22, rel=1e-6)


# fit

def test_fit_stops_at_the_first_pole():
    pole = 5e6
    density = spectrum(1e-23, 1e-18) / (1 + (FREQUENCY / pole) ** 2)
    fit = noise.fit_group(FREQUENCY, density)

    assert fit.band_top < pole
    assert fit.white == pytest.approx(1e-23, rel=0.1)
    assert fit.flicker == pytest.approx(1e-18, rel=0.1)


# bad files

def test_missing_file_raises(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        noise.read_contributions(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(NoiseError, match="empty"):
        noise.read_contributions(path)


def test_header_alone_raises(tmp_path):
    path = group_file(tmp_path / "header.txt", (1e-23,), (1e-23,), (1e-23,))
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(NoiseError, match="no data rows"):
        noise.read_contributions(path)


def test_garbled_field_raises(tmp_path):
    path = group_file(tmp_path / "garbled.txt", (1e-23,), (1e-23,), (1e-23,))
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    fields[3] = "1.2e-1x"
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_contributions(path)


def test_short_line_raises(tmp_path):
    path = group_file(tmp_path / "short.txt", (1e-23,), (1e-23,), (1e-23,))
    lines = path.read_text().splitlines()
    lines[30] = " ".join(lines[30].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="fields"):
        noise.read_contributions(path)


def test_missing_total_raises(tmp_path):
    path = group_file(tmp_path / "total.txt", (1e-23,), (1e-23,), (1e-23,))
    path.write_text(path.read_text().replace("onoise_spectrum", "spectrum"))
    with pytest.raises(NoiseError, match="no total"):
        noise.read_contributions(path)


def test_contributions_short_of_total_raise(tmp_path):
    devices = {TAIL: spectrum(1e-23), MIRROR: spectrum(1e-23), REFERENCE: spectrum(1e-23),
               DIVIDER: spectrum(1e-27)}
    path = write(tmp_path / "sum.txt", devices, total=3.3e-23 * np.ones_like(FREQUENCY))
    with pytest.raises(NoiseError, match="add up"):
        noise.read_contributions(path)


def test_silent_resistor_raises(tmp_path):
    devices = {TAIL: spectrum(1e-23), MIRROR: spectrum(1e-23), REFERENCE: spectrum(1e-23),
               DIVIDER: np.zeros_like(FREQUENCY)}
    contributions = noise.read_contributions(write(tmp_path / "resistor.txt", devices))
    with pytest.raises(NoiseError, match="makes no noise"):
        noise.estimate(contributions, CURRENT, PERIOD)


def test_unknown_block_raises(tmp_path):
    devices = {TAIL: spectrum(1e-23), MIRROR: spectrum(1e-23), REFERENCE: spectrum(1e-23),
               DIVIDER: spectrum(1e-27), "onoise.m.xother.xm1.msky130_fd_pr__nfet_01v8": spectrum(1e-24)}
    contributions = noise.read_contributions(write(tmp_path / "other.txt", devices))
    with pytest.raises(NoiseError, match="no known block"):
        noise.estimate(contributions, CURRENT, PERIOD)


def test_folder_without_results_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path), "--frequency", "30.9e6"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_operating_point_without_steering_raises(tmp_path):
    path = tmp_path / "operating.txt"
    path.write_text("charge_current 2.6e-05\n")
    with pytest.raises(NoiseError, match="steered_share"):
        noise.read_operating_point(path)
