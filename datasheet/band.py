"""Plot S21 and ANT return loss of both modes at every corner: python3 datasheet/band.py RUNS OUT.png"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}


def main():
    parser = argparse.ArgumentParser(description="Plot the band sweep of every corner.")
    parser.add_argument("runs", help="folder holding one run folder per corner, each with band.dat")
    parser.add_argument("png")
    args = parser.parse_args()

    runs = pathlib.Path(args.runs)
    found = [corner for corner in CORNERS if (runs / corner / "band.dat").is_file()]
    if not found:
        sys.exit(f"{runs}: no band.dat under any corner")

    figure, (through, match) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner in found:
        data = np.genfromtxt(runs / corner / "band.dat", names=True)
        ghz = data["frequency"] / 1e9
        colour = COLOURS[corner]
        through.plot(ghz, data["s21_tx_db"], color=colour, label=f"{corner} TX to ANT")
        through.plot(ghz, data["s21_rx_db"], color=colour, linestyle="--", label=f"{corner} ANT to RX")
        match.plot(ghz, -data["s11_ant_tx_db"], color=colour, label=f"{corner} TX mode")
        match.plot(ghz, -data["s11_ant_rx_db"], color=colour, linestyle="--", label=f"{corner} RX mode")

    # the ISM band
    for axes in (through, match):
        axes.axvspan(2.4, 2.4835, color="0.92", zorder=0)
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.4)
    through.set_ylabel("S21 (dB)")
    through.set_title("Insertion, solid TX mode, dashed RX mode", fontsize=9)
    match.set_ylabel("ANT return loss (dB)")
    match.set_title("ANT return loss", fontsize=9)
    match.legend(fontsize=6, ncol=2, loc="center")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {', '.join(found)}")


if __name__ == "__main__":
    main()
