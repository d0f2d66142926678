"""Plot the RF envelope and the switch gates over both MODE edges: python3 datasheet/switching.py switching.dat OUT.png"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FREQUENCY = 2.45e9


def moving(values, width, reduce):
    windows = np.lib.stride_tricks.sliding_window_view(values, width)
    return reduce(windows, axis=1)


def main():
    parser = argparse.ArgumentParser(description="Plot the switching bench's envelope and gates.")
    parser.add_argument("data", help="switching.dat of one run")
    parser.add_argument("png")
    parser.add_argument("--swap", type=float, default=270 / FREQUENCY,
                        help="time at which the TX tone stops and the ANT tone starts (s)")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    data = np.genfromtxt(args.data, names=True)
    time = data["time"]
    if len(time) < 1000:
        sys.exit(f"{args.data}: only {len(time)} samples")

    # one carrier period of samples: the envelope is its peak, a gate its mean
    width = int(round(1 / FREQUENCY / (time[1] - time[0])))
    centre = time[width // 2: width // 2 + len(time) - width + 1] * 1e9

    figure, (envelope, gates) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    envelope.plot(time * 1e9, data["mode"], color="0.6", linewidth=0.8, label="MODE")
    envelope.plot(centre, moving(np.abs(data["out_rise"]), width, np.max), color="tab:red",
                  label="ANT peak")
    envelope.plot(centre, moving(np.abs(data["out_fall"]), width, np.max), color="tab:blue",
                  label="RX peak")

    # tone swap
    swap = args.swap * 1e9
    for axes in (envelope, gates):
        axes.axvline(swap, color="0.3", linestyle=":", linewidth=0.8)
    envelope.text(swap - 2, 1.1, "TX tone", ha="right", fontsize=8)
    envelope.text(swap + 2, 1.1, "ANT tone", ha="left", fontsize=8)
    envelope.set_ylabel("V")
    envelope.legend(fontsize=7, loc="upper right")
    envelope.grid(True, linewidth=0.4)
    if args.title:
        envelope.set_title(args.title, fontsize=9)

    for name, label, colour in [("gvc_txs", "TX series (vc)", "tab:red"),
                                ("gvc_rxsh", "RX shunt (vc)", "tab:orange"),
                                ("gvcb_rxs1", "RX series, first (vcb)", "tab:blue"),
                                ("gvcb_txsh1", "TX shunt, first (vcb)", "tab:cyan")]:
        gates.plot(centre, moving(data[name], width, np.mean), color=colour, label=label)
    gates.set_ylabel("gate, one-period mean (V)")
    gates.set_xlabel("time (ns)")
    gates.legend(fontsize=7, loc="center right")
    gates.grid(True, linewidth=0.4)

    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {len(time)} samples")


if __name__ == "__main__":
    main()
