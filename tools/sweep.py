#!/usr/bin/env python3
import argparse
import csv
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join("build", "sweeps")
RECORD = os.path.join(ROOT, "doc", "sweeps")
CONFIG = "signoff/lewsaw.toml"
LOCKED_CORNERS = ["tt", "ss_cold", "sf_cold", "ss_hot", "ff_hot"]
TABLE_WORDING = ("The command's tables say 'on the schematic' because the bias, reference and "
                 "output blocks are schematic. The ring in every run is the extracted one.")
SUPPLIES = "vdd=1.62,1.98"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# shortest bench of each block
CROSSING_BENCHES = [("ring", "tune"), ("bias", "bias"), ("output", "function")]


class SweepError(RuntimeError):
    pass


def crossing_corners():
    corners = []
    for process in ("ss", "ff", "sf", "fs"):
        for temp in (-40, 125):
            for passives in ("low", "high"):
                corners.append((f"{process}_{temp_name(temp)}_{passives}", process, temp, passives))
    for temp in (-40, 125):
        corners.append((f"tt_{temp_name(temp)}", "tt", temp, None))
    return corners


def temp_name(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def write_config(name, corners=(), benches=()):
    lines = [f'include = "{CONFIG}"', ""]
    for corner, process, temp, passives in corners:
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"',
                  "vdd = 1.8", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    for bench, deck, post in benches:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', f'post = "{post}"', ""]
    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    path = os.path.join(BUILD, f"{name}.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    return path


def simulate(config, bench, corners, out, extra, jobs):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", out] + extra
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return command, result


def run_figures(out, bench):
    top = os.path.join(ROOT, out, "spec", bench)
    if not os.path.isdir(top):
        raise SweepError(f"{top}: no run folders")
    runs = {}
    for folder in sorted(os.listdir(top)):
        figures = []
        for log in ("run.log", "post.log"):
            path = os.path.join(top, folder, log)
            if os.path.exists(path):
                with open(path, errors="replace") as handle:
                    for line in handle:
                        match = FIGURE.match(line)
                        if match:
                            figures.append((match.group(1), match.group(2)))
        runs[folder] = figures
    return runs


def figure_table(runs, names=None):
    if names is None:
        names = []
        for figures in runs.values():
            for name, _ in figures:
                if name not in names:
                    names.append(name)
    lines = ["| run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for folder, figures in runs.items():
        cells = []
        for name in names:
            values = [value for figure, value in figures if figure == name]
            cells.append(", ".join(values) if values else "none")
        lines.append(f"| {folder} | " + " | ".join(cells) + " |")
    return lines


def section(title, command, result, out, bench, names=None):
    lines = [f"## {title}", "", "Command: `" + " ".join(command) + f"`, exit {result.returncode}.", ""]
    table = os.path.join(ROOT, out, "spec", "table.md")
    if os.path.exists(table):
        lines += ["Rows as the command judged them:", ""]
        with open(table) as handle:
            lines += [line.rstrip() for line in handle]
        lines.append("")
    else:
        lines += ["The command wrote no row table.", ""]
    lines += ["Every figure that each run printed:", ""]
    try:
        lines += figure_table(run_figures(out, bench), names)
    except SweepError as error:
        lines.append(f"No figures: {error}.")
    return lines + [""]


def core_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def crossings(jobs):
    corners = crossing_corners()
    config = write_config("crossings", corners)
    names = [corner[0] for corner in corners]
    body = []
    failed = []
    for block, bench in CROSSING_BENCHES:
        out = os.path.join(BUILD, f"crossings_{bench}")
        extra = ["--at", SUPPLIES, "--samples", "0"]
        command, result = simulate(config, bench, names, out, extra, jobs)
        if result.returncode != 0:
            failed.append(bench)
        body += section(f"{block.capitalize()} ({bench} bench)", command, result, out, bench)
    intro = ["# Range crossings", "",
             "Each block's shortest bench ran on the drawn ring (extracted, capacitance only) "
             "with the bias, reference and output blocks as schematic, at process ss, ff, sf and fs, "
             "-40 and 125 C, res and cap both low or both high, and 1.62 and 1.98 V, "
             "and at tt at both temperature and supply ends (`make crossings`). "
             "Corner names give process, temperature and passives.", "", TABLE_WORDING, ""]
    return intro, body, failed


def states(jobs):
    post = ("python3 -m lewsaw.measure startup states1.txt --ramp-end 0 --period 1.7e-7 && "
            "python3 -m lewsaw.measure startup states2.txt --ramp-end 0 --period 1.7e-8")
    config = write_config("states", benches=[("states", "benches/states.sp", post)])
    out = os.path.join(BUILD, "states")
    command, result = simulate(config, "states", LOCKED_CORNERS, out,
                               ["--at", "pattern=1,2,3,4,5,6"], jobs)
    intro = ["# Starts from static and multi-pulse states", "",
             "The drawn ring (extracted, capacitance only) ran from each pattern forced on the six ramps "
             "(pattern 1 to 3: ramps 1 and 4, 2 and 5, 3 and 6 high; 4: all low; 5: all high; "
             "6: two pulses three stages apart) at 5 and 50 uA and every locked corner "
             "(`make states`). The two settle_cycles and pulses in each cell are at 5 and at 50 uA, "
             "counted in ring periods from the release of the forced state. A ring that has not "
             "settled by the end of its run reads one period more than it ran.", "", TABLE_WORDING, ""]
    body = section("States", command, result, out, "states",
                   ["settle_cycles", "pulses", "f_mhz"])
    return intro, body, [] if result.returncode == 0 else ["states"]


def mismatch(jobs, samples):
    out = os.path.join(BUILD, "mismatch")
    command, result = simulate(CONFIG, "tune", ["tt"], out, ["--samples", str(samples)], jobs)
    intro = ["# Long mismatch run", "",
             f"The tune bench ran on the drawn ring (extracted, capacitance only) at tt over {samples} mismatch samples with the "
             "command's fixed seeds (`make mismatch`).", "", TABLE_WORDING, ""]
    body = section("Tuning over mismatch", command, result, out, "tune",
                   ["f_lo_mhz", "f_hi_mhz", "k_mhz_per_ua", "lin_err_pct"])
    return intro, body, [] if result.returncode == 0 else ["tune"]


def main():
    parser = argparse.ArgumentParser(description="Long sweeps outside CI, recorded in doc/sweeps.")
    parser.add_argument("sweep", choices=["crossings", "states", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--samples", type=int, default=50)
    arguments = parser.parse_args()

    if arguments.sweep == "crossings":
        intro, body, failed = crossings(arguments.jobs)
    elif arguments.sweep == "states":
        intro, body, failed = states(arguments.jobs)
    else:
        intro, body, failed = mismatch(arguments.jobs, arguments.samples)

    minutes = core_minutes()
    tail = [f"The sweep took {minutes:.1f} core-minutes."]
    if failed:
        tail.append("These simulations ended in an error or a missed row: " + ", ".join(failed) + ".")
    os.makedirs(RECORD, exist_ok=True)
    path = os.path.join(RECORD, f"{arguments.sweep}.md")
    with open(path, "w") as handle:
        handle.write("\n".join(intro + body + tail) + "\n")
    print(f"core-minutes: {minutes:.1f}")
    print(f"recorded in {os.path.relpath(path, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
