#!/usr/bin/env python3
"""Phase-noise plot by source from the last model bench run at tt."""

import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from noise import budget, loop, phase  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "phase_noise.png")


def newest_input(corner="tt"):
    # the budget input that the model bench wrote in its newest run
    pattern = os.path.join(ROOT, "build", "signoff", "pll*", "spec", "model", corner, "noise", "noise_input.txt")
    paths = sorted(glob.glob(pattern), key=os.path.getmtime)
    if not paths:
        sys.exit(f"phase_noise: no noise budget input of the model bench at {corner} under build/signoff")
    return paths[-1]


def main():
    path = newest_input()
    print(f"phase_noise: reading {os.path.relpath(path, ROOT)}")
    model = budget.Budget(*budget.read(path))
    label = "1000" if "1000" in model.loops else sorted(model.loops)[0]
    densities = model.densities(label)
    grid = loop.log_grid(1e4, 1e8, 50)

    # draw the free-running VCO by source and the locked output by source
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    groups = [group for group in model.white if group != "other"] + ["other"]
    colours = plt.get_cmap("tab10").colors
    for index, group in enumerate(groups):
        axes.semilogx(grid, [model.vco_dbc(f, [group]) for f in grid], linewidth=0.9, linestyle=":",
                      color=colours[index], label=f"VCO free-running: {group}")
    axes.semilogx(grid, [model.vco_dbc(f) for f in grid], color="black", linewidth=1.0, linestyle="--",
                  label="VCO free-running: total")
    for index, (name, density) in enumerate(densities.items()):
        axes.semilogx(grid, [phase.density_to_dbc(max(density(f), 1e-30)) for f in grid], linewidth=1.4,
                      color=colours[len(groups) + index], label=f"locked output: {name}")
    total = [phase.density_to_dbc(sum(density(f) for density in densities.values())) for f in grid]
    axes.semilogx(grid, total, color="black", linewidth=2.0, label="locked output: total")
    axes.axvspan(loop.JITTER_LOW, loop.JITTER_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.set_title("Phase noise by source at tt (estimate, model bench)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"phase_noise: wrote {os.path.relpath(OUTPUT, ROOT)}, jitter {math.sqrt(sum(loop.integrate(d) for d in densities.values())) / (2 * math.pi * model.carrier) * 1e12:.3f} ps at lock {label}")


if __name__ == "__main__":
    main()
