"""Figure of the power-down bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure  # noqa: E402

WINDOW = (100e-9, 200e-9)


def figures(path):
    """Mean VIN current over the window, from the supply source's current."""
    time, columns = measure.read_wrdata(path, ["i(vsupply)"])
    # the source's current flows into its positive node, so the supply delivers -i
    current = -columns["i(vsupply)"]
    return {"ipd_ua": 1e6 * measure.mean_current(time, current, *WINDOW)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'powerdown.dat'}")
    try:
        values = figures(folder / "powerdown.dat")
    except measure.MeasureError as error:
        print(f"powerdown: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
