"""Figure of the power-down bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

WINDOW = (100e-9, 200e-9)


def figures(path):
    """Mean VIN current over the window, from the supply source's current."""
    time, columns = measure.read_wrdata(path, ["i(vsupply)"])
    # the source's current flows into its positive node, so the supply delivers -i
    current = -columns["i(vsupply)"]
    return {"ipd_ua": 1e6 * measure.mean_current(time, current, *WINDOW)}


def main():
    return post.run("powerdown", "powerdown.dat", lambda path, vdd, vref: figures(path))


if __name__ == "__main__":
    sys.exit(main())
