"""Detector envelope, bb pole and feed headroom against the junction bias current."""

import argparse

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="out folder of signoff sim ... detector_bias")
    parser.add_argument("--corners", default="tt,slow_hot")
    parser.add_argument("--design-ua", type=float, default=50)
    parser.add_argument("--pole-budget-ghz", type=float, default=2.0)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    fig, envelope_axes = common.figure(5.6, 3.4)
    pole_axes = envelope_axes.twinx()
    for corner in args.corners.split(","):
        table = readers.detector_sweep(readers.run_file(args.run, "detector_bias", corner, "detector_bias.txt"))
        colour = common.COLOURS.get(corner)
        envelope_axes.plot(table["ibias_ua"], table["envelope_mv"], "o-", color=colour, ms=3,
                           label=f"{corner} envelope")
        pole_axes.plot(table["ibias_ua"], table["pole_ghz"], "s--", color=colour, ms=3, label=f"{corner} bb pole")
        print(f"least_bias_ua_{corner} = {readers.current_for_pole(table, args.pole_budget_ghz):.1f}")
    envelope_axes.axvline(args.design_ua, color="black", lw=0.8)
    pole_axes.axhline(args.pole_budget_ghz, color="grey", lw=0.8, ls=":")
    pole_axes.grid(False)
    envelope_axes.set_ylim(bottom=0)
    pole_axes.set_ylim(bottom=0)
    envelope_axes.set_xlabel("junction bias current (uA)")
    envelope_axes.set_ylabel("envelope at -25 dBm, solid (mV)")
    pole_axes.set_ylabel("bb pole, dashed (GHz)")
    lines = envelope_axes.get_legend_handles_labels()
    more = pole_axes.get_legend_handles_labels()
    envelope_axes.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right", fontsize=7)
    common.save(fig, args.out)


if __name__ == "__main__":
    common.run(main)
