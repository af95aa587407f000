"""Plot VOUT and the coarse code of a load step run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure  # noqa: E402

COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=pathlib.Path, help="load_step.dat of a run")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", default="Load step 1 to 10 mA in 50 ns, typical, schematic")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    print(f"reading {args.data}")
    time, columns = measure.read_wrdata(args.data, ["v(vout)", "v(frozen)"] + COARSE)
    count = measure.code_count([columns[name] for name in COARSE], args.vdd)

    # draw VOUT over the coarse count and FROZEN
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[2, 1])
    top.plot(1e9 * time, 1e3 * columns["v(vout)"], linewidth=0.8)
    top.axhline(800, color="grey", linewidth=0.5)
    top.set_ylabel("VOUT (mV)")
    top.set_title(args.title, fontsize=9)
    bottom.step(1e9 * time, count, where="post", linewidth=0.8, label="coarse code")
    bottom.plot(1e9 * time, 8 * (columns["v(frozen)"] > args.vdd / 2), linewidth=0.6, label="FROZEN (8 = high)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
