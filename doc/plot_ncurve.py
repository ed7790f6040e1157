#!/usr/bin/env python3
# ============================================================================
#  plot_ncurve.py    N-curves of the retention cell per corner
# ============================================================================
"""Plots the N-curve that bench icrit wrote at each corner.

Usage: python3 doc/plot_ncurve.py OUTPUT.png CORNER=RUN_FOLDER ...
where each RUN_FOLDER holds the ncurve.txt and command.log of one icrit run.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import re  # noqa: E402

from dsm import read_sweep  # noqa: E402


def printed(folder, name):
    """A figure that the icrit run printed, refined peaks included."""
    text = open(os.path.join(folder, "command.log")).read()
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{folder}: no single {name} in command.log")
    return float(found[0])


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    output = sys.argv[1]
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)

    for argument in sys.argv[2:]:
        corner, folder = argument.split("=", 1)
        _, table = read_sweep(os.path.join(folder, "ncurve.txt"), 2)
        voltage, current = table[:, 0], -table[:, 1]
        rail = printed(folder, "rail_v")
        critical = printed(folder, "icrit_na")
        axes.plot(voltage, current * 1e6,
                  label=f"{corner}, {rail:.3f} V: {critical:.0f} nA")

    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlabel("forced Q (V)")
    axes.set_ylabel("injected current (uA)")
    axes.set_title("N-curves of the nominal cell on the retention rail")
    axes.legend(title="critical current", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
