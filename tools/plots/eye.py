"""Eye diagram at the slicer input from a link run."""

import argparse

from tools.plots import common, readers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="out folder of signoff sim ... link")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pin-dbm", type=float, default=-25)
    parser.add_argument("--rate-mbps", type=float, default=622)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    path = readers.run_file(args.run, "link", args.corner, "link_data.txt",
                            {"pin_dbm": args.pin_dbm, "rate_mbps": args.rate_mbps})
    times, differential, instants, sent, height = readers.link_eye(path, args.rate_mbps)
    bit_time = 1e-6 / args.rate_mbps

    # drop the first and last bits, whose neighbours are not in the pattern
    traces = readers.fold(times, differential, instants[1:-1], bit_time)

    fig, axes = common.figure(5.2, 3.4)
    for (phase, trace), bit in zip(traces, sent[1:-1]):
        axes.plot(phase, [1e3 * v for v in trace], color="#1f77b4" if bit else "#d62728", lw=0.7, alpha=0.6)
    axes.axvline(0, color="black", lw=0.8, ls="--")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("slicer input, in_p - in_n (mV)")
    axes.set_title(f"{args.corner}, {args.pin_dbm:g} dBm, {args.rate_mbps:g} Mb/s: "
                   f"opening {1e3 * height:.0f} mV", fontsize=9)
    common.save(fig, args.out)
    print(f"eye_height_mv = {1e3 * height:.1f}")


if __name__ == "__main__":
    common.run(main)
