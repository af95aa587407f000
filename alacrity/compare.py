"""Compare two load step runs made under different solver settings."""

import argparse
import sys

import numpy as np

from alacrity import measure

COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def code_sequence(time, count):
    """(time, count) at each change of the coarse count."""
    changes = np.nonzero(np.diff(count))[0] + 1
    return [(float(time[i]), int(count[i])) for i in changes]


def compare(first, second, vdd):
    """Code sequences of both runs and the largest VOUT difference on a common grid."""
    runs = []
    for path in (first, second):
        time, columns = measure.read_wrdata(path, ["v(vout)"] + COARSE)
        count = measure.code_count([columns[name] for name in COARSE], vdd)
        runs.append((time, columns["v(vout)"], code_sequence(time, count)))
    (time_a, vout_a, codes_a), (time_b, vout_b, codes_b) = runs
    stop = min(time_a[-1], time_b[-1])
    grid = np.linspace(0, stop, 20001)
    difference = np.abs(np.interp(grid, time_a, vout_a) - np.interp(grid, time_b, vout_b))
    return codes_a, codes_b, float(np.max(difference))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    codes_a, codes_b, difference = compare(args.first, args.second, args.vdd)
    print(f"coarse changes: {len(codes_a)} and {len(codes_b)}")
    for index in range(max(len(codes_a), len(codes_b))):
        a = codes_a[index] if index < len(codes_a) else None
        b = codes_b[index] if index < len(codes_b) else None
        show = lambda c: f"{1e9 * c[0]:8.2f} ns -> {c[1]}" if c else "-"
        print(f"  {show(a):>22}   {show(b):>22}")
    same = [c[1] for c in codes_a] == [c[1] for c in codes_b]
    print(f"same_code_sequence = {int(same)}")
    print(f"vout_max_difference_mv = {1e3 * difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
