#!/usr/bin/env python3
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lewsaw import measure

RUN = os.path.join(ROOT, "build", "signoff", "lewsaw", "spec")
OUT = os.path.join(ROOT, "doc", "img")
TUNE_RUNS = [("tt", 1.62), ("tt", 1.98), ("ss_cold", 1.62), ("ss_cold", 1.98), ("sf_cold", 1.62),
             ("sf_cold", 1.98), ("ss_hot", 1.62), ("ss_hot", 1.98), ("ff_hot", 1.62), ("ff_hot", 1.98)]
STAGES = 6
CORNERS = ("tt", "ss_cold", "sf_cold", "ss_hot", "ff_hot")


def tuning_points(corner, vdd):
    folder = os.path.join(RUN, "tune", f"{corner}_vdd_{vdd}")
    datasets = [measure.read_wrdata(os.path.join(folder, f"tune{index}.txt")) for index in range(1, 8)]
    currents, frequencies, _ = measure.tuning_points(datasets, vdd)
    return currents, frequencies


def deviation_axis(axis, limit, label):
    axis.axhline(limit, color="gray", linestyle=":")
    axis.axhline(-limit, color="gray", linestyle=":")
    axis.set_xlabel("control current (uA)")
    axis.set_ylabel(label)


def tuning_plot():
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, vdd in TUNE_RUNS:
        currents, frequencies = tuning_points(corner, vdd)
        slope, offset = measure.line_fit(currents, frequencies)
        fit = slope * currents + offset
        span = slope * (currents.max() - currents.min())
        label = f"{corner} {vdd} V"
        curve.plot(currents, frequencies, "o-", markersize=3, label=label)
        error.plot(currents, 100 * (frequencies - fit) / span, "o-", markersize=3, label=label)

    curve.axhline(10, color="gray", linestyle=":")
    curve.axhline(50, color="gray", linestyle=":")
    curve.set_xlabel("control current (uA)")
    curve.set_ylabel("frequency at out (MHz)")
    curve.legend(fontsize=7)
    deviation_axis(error, 3, "deviation from fit (% of span)")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "tuning.png"), dpi=110)


def waveform_plot():
    data = measure.read_wrdata(os.path.join(RUN, "function", "tt", "function.txt"))
    time = data["time"]
    rises = measure.crossings(time, data["out"], 0.9, True, 0.036)
    start, stop = rises[-3], rises[-1]
    window = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(2, 1, figsize=(8, 3.6), sharex=True)
    for stage in range(1, STAGES + 1):
        axes[0].plot(1e9 * (time[window] - start), data[f"ramp{stage}"][window], label=f"ramp{stage}")
    axes[0].plot(1e9 * (time[window] - start), data["vref1"][window], "k:", label="vref1")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=6, ncol=7, loc="upper center")
    axes[1].plot(1e9 * (time[window] - start), data["out"][window], "k")
    axes[1].set_ylabel("out (V)")
    axes[1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "waveforms.png"), dpi=110)


def read_csv(path):
    return np.genfromtxt(path, delimiter=",", names=True)


def model_plot():
    """The model's tuning curve at each corner against the ring at five currents (model bench)."""
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        folder = os.path.join(RUN, "model", corner)
        model = read_csv(os.path.join(folder, "model_curve.csv"))
        ring = read_csv(os.path.join(folder, "model_ring.csv"))
        line, = curve.plot(model["ictrl_ua"], model["f_mhz"], label=f"{corner} model")
        curve.plot(ring["ictrl_ua"], ring["ring_mhz"], "o", markersize=4, color=line.get_color(), label=f"{corner} ring")
        error.plot(ring["ictrl_ua"], 100 * (ring["model_mhz"] / ring["ring_mhz"] - 1), "o-", markersize=3,
                   color=line.get_color(), label=corner)
    curve.set_xlabel("control current (uA)")
    curve.set_ylabel("frequency (MHz)")
    curve.legend(fontsize=6)
    deviation_axis(error, 2, "model against ring (%)")
    error.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model.png"), dpi=110)


def supply_points(corner):
    """Frequency at the fixed current at each supply, from the supply bench's log."""
    with open(os.path.join(RUN, "supply", corner, "run.log")) as file:
        found = re.findall(r"^supply (\S+) V: f_mhz = (\S+),", file.read(), re.M)
    if len(found) != 3:
        raise SystemExit(f"plots: the supply bench at {corner} printed {len(found)} of 3 frequencies")
    return np.array([[float(level), float(frequency)] for level, frequency in found])


def supply_plot():
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        points = supply_points(corner)
        axis.plot(points[:, 0], points[:, 1], "o-", markersize=4, label=corner)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("frequency at out (MHz)")
    axis.set_title("fixed control current (about 30 MHz at tt)", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "supply.png"), dpi=110)


def startup_plot():
    """Ramps and out after the 1 us supply ramp at tt, both ends of the control range (startup bench)."""
    figure, axes = plt.subplots(2, 1, figsize=(8, 4), sharex=False)
    for axis, index, label in zip(axes, (1, 2), ("5 uA", "50 uA")):
        data = measure.read_wrdata(os.path.join(RUN, "startup", "tt", f"startup{index}.txt"))
        time = 1e6 * data["time"]
        for stage in range(1, STAGES + 1):
            axis.plot(time, data[f"ramp{stage}"], linewidth=0.6)
        axis.plot(time, data["out"] - 2.2, "k", linewidth=0.6)
        axis.set_ylabel(f"{label}: ramps, out - 2.2 V", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "startup.png"), dpi=90)


def noise_plot():
    """Estimates from the model at tt: accumulated jitter and phase noise, with the stated flicker factors."""
    folder = os.path.join(RUN, "model", "tt")
    jitter = read_csv(os.path.join(folder, "model_jitter.csv"))
    phase = read_csv(os.path.join(folder, "model_phase_noise.csv"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name in jitter.dtype.names[1:]:
        left.loglog(jitter["cycles"], jitter[name], "o-", markersize=3, label=name.replace("ps_", "").replace("db", " dB"))
    left.set_xlabel("cycles")
    left.set_ylabel("accumulated jitter, estimate (ps rms)")
    left.legend(fontsize=7, title="flicker reduction", title_fontsize=7)
    for name in phase.dtype.names[1:]:
        right.semilogx(phase["offset_hz"], phase[name], label=name.replace("dbc_", "").replace("db", " dB"))
    right.set_xlabel("offset (Hz)")
    right.set_ylabel("phase noise, estimate (dBc/Hz)")
    right.legend(fontsize=7, title="flicker reduction", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise.png"), dpi=110)


def main():
    os.makedirs(OUT, exist_ok=True)
    tuning_plot()
    waveform_plot()
    model_plot()
    supply_plot()
    startup_plot()
    noise_plot()


if __name__ == "__main__":
    main()
