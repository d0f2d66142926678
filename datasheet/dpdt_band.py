"""Plot the DPDT's S21 and antenna return loss in each state at every corner: python3 datasheet/dpdt_band.py RUNS OUT.png"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}

# state, its path, and its active and idle antenna
STATES = [
    ("tx1", "TX to ANT1", "ant1", "ant2"),
    ("tx2", "TX to ANT2", "ant2", "ant1"),
    ("rx1", "ANT1 to RX", "ant1", "ant2"),
    ("rx2", "ANT2 to RX", "ant2", "ant1"),
]


def main():
    parser = argparse.ArgumentParser(description="Plot the DPDT band sweep of every corner.")
    parser.add_argument("runs", help="folder holding one run folder per corner, each with dpdt_band.dat")
    parser.add_argument("png")
    args = parser.parse_args()

    runs = pathlib.Path(args.runs)
    found = [corner for corner in CORNERS if (runs / corner / "dpdt_band.dat").is_file()]
    if not found:
        sys.exit(f"{runs}: no dpdt_band.dat under any corner")

    figure, axes = plt.subplots(2, 4, figsize=(12, 6), dpi=90, sharex=True)
    for column, (state, title, active, idle) in enumerate(STATES):
        through, match = axes[0][column], axes[1][column]
        for corner in found:
            data = np.genfromtxt(runs / corner / "dpdt_band.dat", names=True)
            ghz = data["frequency"] / 1e9
            colour = COLOURS[corner]
            through.plot(ghz, data[f"s21_{state}_db"], color=colour, label=corner)
            match.plot(ghz, data[f"rl_{active}_{state}_db"], color=colour, label=f"{corner} active")
            match.plot(ghz, data[f"rl_{idle}_{state}_db"], color=colour, linestyle="--", label=f"{corner} idle")
        through.set_title(title, fontsize=9)
        match.set_xlabel("frequency (GHz)")
        for panel in (through, match):
            panel.axvspan(2.4, 2.4835, color="0.92", zorder=0)
            panel.grid(True, linewidth=0.4)
    axes[0][0].set_ylabel("S21 (dB)")
    axes[1][0].set_ylabel("return loss (dB), dashed idle antenna")
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {', '.join(found)}")


if __name__ == "__main__":
    main()
