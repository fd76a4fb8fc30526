"""Residual offset after calibration against the offset before it, from the model."""

import argparse

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="doc/calibration.csv")
    parser.add_argument("--limit-mv", type=float, default=12)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    records = readers.calibration_table(args.table)
    fig, axes = common.figure(6.4, 3.4)
    for corner in dict.fromkeys(r["corner"] for r in records):
        colour = common.COLOURS.get(corner)
        inside = [r for r in records if r["corner"] == corner and r["in_range"]]
        outside = [r for r in records if r["corner"] == corner and not r["in_range"]]
        axes.plot([r["offset_mv"] for r in inside], [r["residual_mv"] for r in inside], "o", ms=3,
                  color=colour, label=corner)
        axes.plot([r["offset_mv"] for r in outside], [r["residual_mv"] for r in outside], "x", ms=4, color=colour)
    axes.plot([], [], "x", color="black", label="out of range")
    for bar in (-args.limit_mv, args.limit_mv):
        axes.axhline(bar, color="black", lw=0.8, ls="--")

    # Out-of-range cases run far off the scale, so the view stops at three times the limit
    axes.set_ylim(-3 * args.limit_mv, 3 * args.limit_mv)
    corner, offset, residual = readers.worst_residual(records)
    print(f"worst_residual_mv = {residual:.2f} at {corner}, offset {offset:g} mV")
    print(f"table: {readers.origin(args.table) or 'no generated line'}")
    axes.set_xlabel("offset before calibration (mV)")
    axes.set_ylabel("residual after calibration (mV)")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    common.save(fig, args.out)


if __name__ == "__main__":
    common.run(main)
