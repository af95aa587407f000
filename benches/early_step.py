"""Figures of the bench of a load step soon after a release from 10 mA."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

LOAD_HIGH = 10e-3


def figures(path, vdd, vref):
    """Figures from the bench's waveform file, from the loop's own 10 mA freeze."""
    return measure.frozen_release_step(path, vdd, vref, LOAD_HIGH)


def main():
    if not post.check_supply("early_step"):
        return 1
    return post.run("early_step", "early_step.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
