"""Residual offset after calibration, at the corner of the trim and held at the other end of 0 to 85 C,
against the amplifier's offset, from the model."""

import argparse

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="doc/calibration.csv")
    parser.add_argument("--limit-mv", type=float, default=12)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    records = readers.calibration_table(args.table)
    pairs = list(dict.fromkeys((r["trim_corner"], r["hold_corner"]) for r in records))
    fig, panels = common.figure(6.4, 3.4, columns=len(pairs))
    panels = panels if len(pairs) > 1 else [panels]
    for axes, (trim, hold) in zip(panels, pairs):
        inside = [r for r in records if (r["trim_corner"], r["hold_corner"]) == (trim, hold) and r["in_range"]]
        outside = sum(1 for r in records if (r["trim_corner"], r["hold_corner"]) == (trim, hold) and not r["in_range"])
        axes.plot([r["amp_offset_mv"] for r in inside], [r["residual_mv"] for r in inside], "o", ms=3,
                  mfc="none", color=common.COLOURS.get(trim), label=f"at {trim}")
        axes.plot([r["amp_offset_mv"] for r in inside], [r["residual_other_end_mv"] for r in inside], "^", ms=3,
                  color=common.COLOURS.get(hold), label=f"held at {hold}")
        for bar in (-args.limit_mv, args.limit_mv):
            axes.axhline(bar, color="black", lw=0.8, ls="--")
        axes.set_ylim(-1.5 * args.limit_mv, 1.5 * args.limit_mv)
        axes.set_title(f"trimmed at {trim}: {len(inside)} in range, {outside} not", fontsize=8)
        axes.set_xlabel("amplifier offset (mV, stage 1 output)")
        axes.legend(fontsize=7, loc="lower left")
        for column in ("residual_mv", "residual_other_end_mv"):
            _, _, amp, junction, residual = readers.worst_residual(
                [r for r in records if (r["trim_corner"], r["hold_corner"]) == (trim, hold)], column)
            print(f"{trim} to {hold}: worst {column} = {residual:.2f} mV at amp {amp:g} mV, junction {junction:g}")
    panels[0].set_ylabel("residual at the slicer (mV)")
    print(f"table: {readers.origin(args.table) or 'no generated line'}")
    common.save(fig, args.out)


if __name__ == "__main__":
    common.run(main)
