"""Figure of the quiescent bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

WINDOW = (500e-9, 700e-9)


def figures(path, vdd):
    """Mean VIN current over the window, which FROZEN must cover."""
    time, columns = measure.read_wrdata(path, ["i(vsupply)", "v(frozen)"])
    frozen = columns["v(frozen)"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if not inside.any() or frozen[inside].min() < vdd / 2:
        raise measure.MeasureError("the loop was not frozen over the whole window")
    # the source's current flows into its positive node, so the supply delivers -i
    current = -columns["i(vsupply)"]
    return {"iq_ua": 1e6 * measure.mean_current(time, current, *WINDOW)}


def main():
    return post.run("quiescent", "quiescent.dat", lambda path, vdd, vref: figures(path, vdd))


if __name__ == "__main__":
    sys.exit(main())
