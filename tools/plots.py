#!/usr/bin/env python3
import os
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
TUNE_RUNS = [("tt", 1.62), ("tt", 1.98), ("ss_cold", 1.62), ("ss_cold", 1.98),
             ("ss_hot", 1.62), ("ss_hot", 1.98), ("ff_hot", 1.62), ("ff_hot", 1.98)]
STAGES = 6


def tuning_points(corner, vdd):
    folder = os.path.join(RUN, "tune", f"{corner}_vdd_{vdd}")
    datasets = [measure.read_wrdata(os.path.join(folder, f"tune{index}.txt")) for index in range(1, 8)]
    currents, frequencies, _ = measure.tuning_points(datasets, vdd)
    return currents, frequencies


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
    error.axhline(3, color="gray", linestyle=":")
    error.axhline(-3, color="gray", linestyle=":")
    error.set_xlabel("control current (uA)")
    error.set_ylabel("deviation from fit (% of span)")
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


def main():
    os.makedirs(OUT, exist_ok=True)
    tuning_plot()
    waveform_plot()


if __name__ == "__main__":
    main()
