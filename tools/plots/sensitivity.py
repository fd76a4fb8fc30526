"""Bit errors and slicer-input swing against input power, from the model's sensitivity sweep."""

import argparse

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="doc/sensitivity.csv")
    parser.add_argument("--level", type=int, default=3, help="threshold setting shown")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    records = readers.sensitivity_table(args.table)
    corners = list(dict.fromkeys(r["corner"] for r in records if r["level"] == args.level))
    if not corners:
        raise readers.MeasurementError(f"{args.table}: no sweep at level {args.level}")

    fig, (swing_axes, error_axes) = common.figure(6.4, 3.2, columns=2)
    for corner in corners:
        points = sorted((r["pin_dbm"], r["swing_mv"], r["bit_errors"]) for r in records
                        if r["corner"] == corner and r["level"] == args.level)
        colour = common.COLOURS.get(corner)
        swing_axes.plot([p for p, _, _ in points], [s for _, s, _ in points], "o-", ms=3, color=colour, label=corner)
        error_axes.plot([p for p, _, _ in points], [e for _, _, e in points], "o-", ms=3, color=colour, label=corner)
        floor = readers.error_free_floor(records, corner, args.level)
        print(f"{corner}: " + ("bit errors at -25 dBm" if floor is None else f"error-free from {floor:g} dBm to -25 dBm"))
    corner, floor = readers.worst_floor(records, args.level)
    print(f"worst corner: {corner}")
    print(f"table: {readers.origin(args.table) or 'no generated line'}")
    swing_axes.axhline(100, color="black", lw=0.8, ls="--")
    swing_axes.set_xlabel("input power (dBm)")
    swing_axes.set_ylabel("slicer-input swing (mV)")
    error_axes.set_xlabel("input power (dBm)")
    error_axes.set_ylabel(f"bit errors in 32, level {args.level}")
    swing_axes.legend(fontsize=7)
    common.save(fig, args.out)


if __name__ == "__main__":
    common.run(main)
