"""Plot the antenna port's return loss with and without the coil, both switches, every corner: python3 datasheet/match_rl.py SPDT_RUNS DPDT_RUNS OUT.png"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}

# panel title, run folder argument, file stem of each mode
PANELS = [
    ("SPDT ANT, TX mode", "spdt", "tx"),
    ("SPDT ANT, RX mode", "spdt", "rx"),
    ("DPDT ANT1, state tx1", "dpdt", "tx1"),
    ("DPDT ANT1, state rx1", "dpdt", "rx1"),
]


def column(path):
    data = np.genfromtxt(path, names=True)
    return data["freq_ghz"], data[data.dtype.names[-1]]


def main():
    parser = argparse.ArgumentParser(description="Plot the matched antenna port's return loss.")
    parser.add_argument("spdt", help="folder with one run folder per corner of spdt_matched_sparam")
    parser.add_argument("dpdt", help="folder with one run folder per corner of dpdt_matched_sparam")
    parser.add_argument("png")
    args = parser.parse_args()
    runs = {"spdt": pathlib.Path(args.spdt), "dpdt": pathlib.Path(args.dpdt)}

    figure, axes = plt.subplots(1, 4, figsize=(12, 3.6), dpi=90, sharey=True)
    for panel, (title, product, mode) in zip(axes, PANELS):
        found = [corner for corner in CORNERS if (runs[product] / corner / f"rl_{mode}_coil.dat").is_file()]
        if not found:
            sys.exit(f"{runs[product]}: no rl_{mode}_coil.dat under any corner")
        for corner in found:
            ghz, with_coil = column(runs[product] / corner / f"rl_{mode}_coil.dat")
            panel.plot(ghz, with_coil, color=COLOURS[corner], label=f"{corner}, coil")
            ghz, pad_only = column(runs[product] / corner / f"rl_{mode}_pad.dat")
            panel.plot(ghz, pad_only, color=COLOURS[corner], linestyle="--", label=f"{corner}, pad only")
        panel.axvspan(2.4, 2.5, color="0.92", zorder=0)
        panel.axhline(10, color="0.3", linewidth=0.8)
        panel.axhline(20, color="0.3", linewidth=0.8, linestyle=":")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("frequency (GHz)")
        panel.grid(True, linewidth=0.4)
    axes[0].set_ylabel("return loss (dB), 100 fF pad")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: done")


if __name__ == "__main__":
    main()
