"""Figure of the quiescent bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

WINDOW = (500e-9, 700e-9)
# nominal output capacitor; the quiescent row is judged at typical, where the capacitor is nominal
C_OUT = 200e-12


def figures(path, vdd, vref):
    """Mean VIN current over the window, less the charge into the output capacitor; FROZEN throughout."""
    time, columns = measure.read_wrdata(path, ["i(vsupply)", "v(frozen)", "v(vout)"])
    measure.require_high(time, columns["v(frozen)"], vdd / 2, *WINDOW, "FROZEN over the quiescent window")
    # the source's current flows into its positive node, so the supply delivers -i
    current = -columns["i(vsupply)"]
    return {"iq_ua": 1e6 * measure.quiescent_current(time, current, columns["v(vout)"], C_OUT, *WINDOW)}


def main():
    return post.run("quiescent", "quiescent.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
