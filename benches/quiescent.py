"""Figure of the quiescent bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure  # noqa: E402

WINDOW = (600e-9, 700e-9)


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
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"reading {folder / 'quiescent.dat'}")
    try:
        values = figures(folder / "quiescent.dat", vdd)
    except measure.MeasureError as error:
        print(f"quiescent: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
