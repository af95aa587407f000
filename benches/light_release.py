"""Figures of the light-load release bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

LOAD_HIGH = 3.5e-3


def figures(path, vdd, vref):
    """Figures from the bench's waveform file, from the loop's own 3.5 mA freeze."""
    return measure.frozen_release_step(path, vdd, vref, LOAD_HIGH)


def main():
    if not post.check_supply("light_release"):
        return 1
    return post.run("light_release", "light_release.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
