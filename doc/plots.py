#!/usr/bin/env python3
"""Datasheet plots from the last sign-off runs."""

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def run_folder(bench, corner="tt"):
    """Return the newest run folder of a bench at a corner, from a run or a sim."""
    pattern = os.path.join(ROOT, "build", "signoff", "pll*", "spec", bench, corner)
    folders = sorted(glob.glob(pattern), key=os.path.getmtime)
    if not folders:
        sys.exit(f"plots: no run of bench {bench} at {corner} under build/signoff")
    return folders[-1]


def whole_loop_folder():
    """Return the newest loop run that ran the whole loop closed, not the two-run method, and its corner."""
    for corner in CORNERS:
        pattern = os.path.join(ROOT, "build", "signoff", "pll*", "spec", "loop", corner)
        for folder in sorted(glob.glob(pattern), key=os.path.getmtime, reverse=True):
            log = os.path.join(folder, "command.log")
            if os.path.exists(log):
                with open(log) as handle:
                    if "fallback = 0" in handle.read().splitlines():
                        return folder, corner
    sys.exit("plots: no whole closed loop run under build/signoff")


def read_errors(path):
    """Read a phase-error series written by the loop bench."""
    with open(path) as handle:
        return [(float(row["time_s"]), float(row["error_s"])) for row in csv.DictReader(handle)]


CORNERS = ("tt", "slow", "fast")


def read_tuning(folder):
    """Read the tuning curves that the vco bench wrote, one list a band."""
    path = os.path.join(folder, "tuning.csv")
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vtune_v"]), float(row["frequency_hz"])))
    if sorted(curves) != list(range(8)):
        sys.exit(f"plots: {path} holds bands {sorted(curves)}, not 0 to 7")
    return curves


def tuning_plot(folders, output):
    """Frequency against vtune for every band, one panel a corner."""
    figure, panels = plt.subplots(1, len(folders), figsize=(12, 4), dpi=100, sharey=True)
    for axes, (corner, folder) in zip(panels, folders.items()):
        curves = read_tuning(folder)
        axes.axvspan(0.45, 1.35, color="0.92", label="lock window")
        axes.axhspan(3.152, 3.248, color="#dde8f5", label="required range")
        axes.axhline(3.47, color="0.5", linestyle="--", linewidth=0.8, label="ceiling")
        for band in sorted(curves):
            points = sorted(curves[band])
            axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], label=f"band {band}")
        axes.set_xlabel("vtune (V)")
        axes.set_title(f"{corner} (schematic, vco bench)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("frequency (GHz)")
    panels[-1].legend(fontsize=7, ncol=2)
    figure.suptitle("VCO tuning")
    figure.tight_layout()
    figure.savefig(output)


def lock_plot(folder, corner, output):
    """Phase error of the whole closed transistor run, from its preset with a 0.3 rad error to the judged window."""
    pairs = read_errors(os.path.join(folder, "phase_error.csv"))
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot([p[0] * 1e9 for p in pairs], [p[1] * 1e12 for p in pairs], ".-", label="all transistors (schematic, loop bench)")
    axes.axhspan(-25, 25, color="0.92", label="lock window, 25 ps")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("fb - ref at the PFD (ps)")
    axes.set_title(f"Whole closed loop at {corner} from a 0.3 rad error")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    print("plots: tuning curves")
    folders = {corner: run_folder("vco", corner) for corner in CORNERS}
    tuning_plot(folders, os.path.join(ROOT, "doc", "tuning.png"))
    print("plots: lock transient")
    folder, corner = whole_loop_folder()
    lock_plot(folder, corner, os.path.join(ROOT, "doc", "lock.png"))


if __name__ == "__main__":
    main()
