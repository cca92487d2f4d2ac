#!/usr/bin/env python3
"""Datasheet plots from the last sign-off runs."""

import argparse
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}

# The vco, loop and model benches simulate these cells from their extraction
SOURCE = "VCO and loop on schematics, divider and buffers extracted"


def run_folder(build, bench, corner):
    """Return the newest run folder of a bench at a corner, from a run or a sim."""
    pattern = os.path.join(build, "pll*", "spec", bench, corner)
    folders = sorted(glob.glob(pattern), key=os.path.getmtime)
    if not folders:
        sys.exit(f"plots: no run of bench {bench} at {corner} under {build}")
    return folders[-1]


def read_csv(path, columns):
    """Read the named columns of a CSV file that a bench wrote, as floats."""
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    with open(path) as handle:
        return [tuple(float(row[name]) for name in columns) for row in csv.DictReader(handle)]


def read_figures(folder):
    """Read the name = value lines of a bench's command log."""
    figures = {}
    with open(os.path.join(folder, "command.log")) as handle:
        for line in handle:
            name, equals, value = line.strip().partition(" = ")
            if equals:
                figures[name] = value
    return figures


def read_tuning(folder):
    """Read the tuning curves that the vco bench wrote, one list a band."""
    curves = {}
    for band, vtune, frequency in read_csv(os.path.join(folder, "tuning.csv"), ("band", "vtune_v", "frequency_hz")):
        curves.setdefault(int(band), []).append((vtune, frequency))
    if sorted(curves) != list(range(8)):
        sys.exit(f"plots: {folder}/tuning.csv holds bands {sorted(curves)}, not 0 to 7")
    return curves


def tuning_plot(folders, run, output):
    """Frequency against vtune for every band, one panel a corner."""
    figure, panels = plt.subplots(1, len(folders), figsize=(12, 4), dpi=90, sharey=True)
    for axes, (corner, folder) in zip(panels, folders.items()):
        curves = read_tuning(folder)
        axes.axvspan(0.45, 1.35, color="0.92", label="lock window")
        axes.axhspan(3.152, 3.248, color="#dde8f5", label="required range")
        axes.axhline(3.47, color="0.5", linestyle="--", linewidth=0.8, label="ceiling")
        for band in sorted(curves):
            points = sorted(curves[band])
            axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], linewidth=1.2, label=f"band {band}")
        axes.set_xlabel("vtune (V)")
        axes.set_title(corner)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("frequency (GHz)")
    panels[-1].legend(fontsize=7, ncol=2)
    figure.suptitle(f"VCO tuning, vco bench ({SOURCE}), {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def lock_plot(folders, run, output):
    """Phase error of the closed transistor loop at each corner, and its response to the reference step."""
    figure, (loop_axes, step_axes) = plt.subplots(1, 2, figsize=(11, 4), dpi=90)
    for corner, folder in folders.items():
        figures = read_figures(folder)
        errors = read_csv(os.path.join(folder, "phase_error.csv"), ("time_s", "error_s"))
        start = "started in lock" if figures.get("fallback") == "1" else "from 0.3 rad"
        loop_axes.plot([e[0] * 1e9 for e in errors], [e[1] * 1e12 for e in errors], ".-", markersize=3,
                       color=COLOURS[corner], label=f"{corner}, {start}")

        step = read_csv(os.path.join(folder, "step_response_100ps.csv"),
                        ("time_since_step_s", "transistor_error_s", "model_error_s"))
        step_axes.plot([s[0] * 1e9 for s in step], [s[1] * 1e12 for s in step], ".-", markersize=3,
                       color=COLOURS[corner], label=f"{corner}, transistors")
        step_axes.plot([s[0] * 1e9 for s in step], [s[2] * 1e12 for s in step], "--",
                       color=COLOURS[corner], label=f"{corner}, model")

    # Shade the last ten periods, which the bench judges
    loop_axes.axvspan(errors[-10][0] * 1e9, errors[-1][0] * 1e9, color="#dde8f5", label="judged periods")
    loop_axes.axhspan(-25, 25, color="0.92", label="lock window, 25 ps")
    loop_axes.set_xlabel("time in the transistor run (ns)")
    loop_axes.set_ylabel("fb - ref at the PFD (ps)")
    loop_axes.set_title("Closed loop on transistors", fontsize=10)
    loop_axes.legend(fontsize=7)
    loop_axes.grid(alpha=0.3)

    step_axes.set_xlabel("time after the 100 ps reference step (ns)")
    step_axes.set_ylabel("fb - ref at the PFD (ps)")
    step_axes.set_title("Reference step, transistors and model", fontsize=10)
    step_axes.legend(fontsize=7, ncol=2)
    step_axes.grid(alpha=0.3)

    figure.suptitle(f"Loop bench ({SOURCE}), {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Redraw the tuning and lock plots from sign-off runs.")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder that holds the sign-off runs (default build/signoff)")
    parser.add_argument("--run", default="last runs under build/signoff",
                        help="name of the run, printed on each plot")
    options = parser.parse_args()

    print(f"plots: tuning curves from {options.build}")
    folders = {corner: run_folder(options.build, "vco", corner) for corner in CORNERS}
    tuning_plot(folders, options.run, os.path.join(ROOT, "doc", "tuning.png"))

    print(f"plots: lock transient from {options.build}")
    folders = {corner: run_folder(options.build, "loop", corner) for corner in CORNERS}
    lock_plot(folders, options.run, os.path.join(ROOT, "doc", "lock.png"))

    for name in ("tuning.png", "lock.png"):
        size = os.path.getsize(os.path.join(ROOT, "doc", name)) // 1024
        print(f"plots: wrote doc/{name}, {size} kB")


if __name__ == "__main__":
    main()
