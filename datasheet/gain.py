"""Plot gain against input power, transistors and model: python3 datasheet/gain.py OUT.png RUN [RUN ...]"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}


def read(path):
    # a header line, then pin_dbm gain_db
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < 2 or len(data) == 0:
        sys.exit(f"{path}: no pin_dbm and gain_db columns")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description="Plot the AM-AM curves of the model bench's runs.")
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+",
                        help="run folders, each with the transistors' file and am_am_model.dat; "
                             "the folder's name is the corner")
    parser.add_argument("--transistors", default="am_am_transistors.dat",
                        help="the transistors' file in each run folder (the DPDT's: am_am_transistors_ant1.dat)")
    parser.add_argument("--points", action="store_true",
                        help="the transistors' steps as points alone, for a staircase with a gap")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for index, run in enumerate(map(pathlib.Path, args.runs)):
        corner = run.name
        colour = COLOURS.get(corner, f"C{index}")
        pin, gain = read(run / args.transistors)
        axes.plot(pin, gain, color=colour, marker="o", markersize=2.5, linewidth=0 if args.points else 1.2,
                  label=f"{corner} transistors")
        pin, gain = read(run / "am_am_model.dat")
        axes.plot(pin, gain, color=colour, linestyle="--", linewidth=1.0, label=f"{corner} model")

    axes.set_xlabel("available input power at TX (dBm)")
    axes.set_ylabel("gain TX to ANT (dB)")
    axes.set_title("TX mode at 2.45 GHz, transistors (dots, extracted core) and the fitted model (dashed)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {len(args.runs)} runs")


if __name__ == "__main__":
    main()
