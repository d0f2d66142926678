"""Plot the DPDT's envelopes over a SEL edge in each mode: python3 datasheet/dpdt_switching.py dpdt_switching.dat OUT.png"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FREQUENCY = 2.45e9
WINDOW = 66 / FREQUENCY
LEAD = 5 / FREQUENCY


def envelope(time, values):
    """Peak over the last period at each sample of a uniform time grid."""
    step = time[1] - time[0]
    width = max(1, int(round(1 / FREQUENCY / step)))
    peaks = np.lib.stride_tricks.sliding_window_view(np.abs(values), width).max(axis=1)
    return time[width - 1:], peaks


def main():
    parser = argparse.ArgumentParser(description="Plot the SEL edges of the DPDT switching bench.")
    parser.add_argument("data", help="dpdt_switching.dat of one run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    data = np.genfromtxt(args.data, names=True)
    time = data["time"]
    grid = np.arange(time[0], time[-1], 1 / FREQUENCY / 80)

    # The first move is TX1 to TX2 and the third RX1 to RX2, both on a SEL rise. In RX mode the
    # antennas carry their own sources, so only RX is drawn.
    moves = [
        ("SEL edge in TX mode (TX to ANT1, then TX to ANT2)", LEAD, ["ant1", "ant2", "rx"]),
        ("SEL edge in RX mode (ANT1 to RX, then ANT2 to RX)", 2 * WINDOW + LEAD, ["rx"]),
    ]
    figure, panels = plt.subplots(1, 2, figsize=(10, 4), dpi=90)
    for panel, (title, edge, nodes) in zip(panels, moves):
        start, stop = edge - 5e-9, edge + 25e-9
        for node in nodes:
            t, peak = envelope(grid, np.interp(grid, time, data[node]))
            keep = (t >= start) & (t <= stop)
            panel.plot((t[keep] - edge) * 1e9, peak[keep], label=node.upper())
        keep = (time >= start) & (time <= stop)
        panel.plot((time[keep] - edge) * 1e9, data["sel"][keep], color="0.5", linestyle=":", label="SEL")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time from the SEL edge (ns)")
        panel.set_ylabel("envelope, peak (V)")
        panel.grid(True, linewidth=0.4)
        panel.legend(fontsize=7)
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: SEL edges plotted")


if __name__ == "__main__":
    main()
