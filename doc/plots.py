#!/usr/bin/env python3
"""Datasheet plots from the last sign-off runs at the typical corner."""

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def run_folder(bench):
    """Return the newest run folder of a bench at tt, from a run or a sim."""
    pattern = os.path.join(ROOT, "build", "signoff", "pll*", "spec", bench, "tt")
    folders = sorted(glob.glob(pattern), key=os.path.getmtime)
    if not folders:
        sys.exit(f"plots: no run of bench {bench} at tt under build/signoff")
    return folders[-1]


def read_errors(path):
    """Read a phase-error series written by the loop bench."""
    with open(path) as handle:
        return [(float(row["time_s"]), float(row["error_s"])) for row in csv.DictReader(handle)]


def tuning_plot(folder, output):
    """Frequency against vtune for every band."""
    curves = {}
    with open(os.path.join(folder, "tuning.csv")) as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vtune_v"]), float(row["frequency_hz"])))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axvspan(0.45, 1.35, color="0.92", label="lock window")
    axes.axhspan(3.152, 3.248, color="#dde8f5", label="required range")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], label=f"band {band}")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO tuning at tt (schematic, vco bench)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock_plot(folder, output):
    """Phase error and vtune of the settling run, and the transistor cycles."""
    pairs = read_errors(os.path.join(folder, "settle_errors.csv"))
    transistor = read_errors(os.path.join(folder, "cycles_errors.csv"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=False)
    upper.plot([p[0] * 1e6 for p in pairs], [p[1] * 1e12 for p in pairs], ".-", label="phase model, transistor PFD and pump")
    upper.axhspan(-25, 25, color="0.92", label="lock window, 25 ps")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title("Lock from a 0.3 rad phase error at tt")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot([p[0] * 1e9 for p in transistor], [p[1] * 1e12 for p in transistor], "o-", label="all transistors, started in lock")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("fb - ref (ps)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    print("plots: tuning curves")
    tuning_plot(run_folder("vco"), os.path.join(ROOT, "doc", "tuning.png"))
    print("plots: lock transient")
    lock_plot(run_folder("loop"), os.path.join(ROOT, "doc", "lock.png"))


if __name__ == "__main__":
    main()
