"""Envelope-to-slicer response of the bandwidth bench at each corner."""

import argparse
import math

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="out folder of signoff sim ... bandwidth")
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold")
    parser.add_argument("--limit-mhz", type=float, default=600)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    fig, axes = common.figure(5.6, 3.4)
    for corner in args.corners.split(","):
        frequency, gain = readers.ac_table(readers.run_file(args.run, "bandwidth", corner, "bandwidth_data.txt"))
        corner_hz = readers.corner_frequency(frequency, gain)
        shown = [(f, g) for f, g in zip(frequency, gain) if f <= 10e9]
        axes.semilogx([f / 1e6 for f, _ in shown], [20 * math.log10(g) for _, g in shown],
                      color=common.COLOURS.get(corner), lw=1.2,
                      label=f"{corner}: {20 * math.log10(gain[0]):.1f} dB, {corner_hz / 1e6:.0f} MHz")
        print(f"bw_mhz_{corner} = {corner_hz / 1e6:.1f}")
    axes.axvline(args.limit_mhz, color="black", lw=0.8, ls="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, envelope to slicer input (dB)")
    axes.legend(loc="lower left", fontsize=8)
    common.save(fig, args.out)


if __name__ == "__main__":
    common.run(main)
