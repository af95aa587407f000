"""Figures of the load step bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

RELEASE = 20e-9
STEP_START = 350e-9
BASELINE = 100e-9
COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def figures(path, vdd, vref):
    """Figures from the bench's waveform file."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"] + COARSE)
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]

    # frozen over the whole baseline before the step, and again at the end of the run
    measure.require_high(time, frozen, vdd / 2, STEP_START - BASELINE, STEP_START, "FROZEN before the step")
    if frozen[-1] <= vdd / 2:
        raise measure.MeasureError("FROZEN is low at the end of the run")

    first_freeze = measure.first_rise(time, frozen, vdd / 2, RELEASE, STEP_START)
    count = measure.code_count([columns[name] for name in COARSE], vdd)
    return {
        "first_freeze_ns": 1e9 * first_freeze,
        "undershoot_mv": 1e3 * measure.undershoot(time, vout, STEP_START, BASELINE),
        "recovery_ns": 1e9 * measure.recovery(time, vout, STEP_START),
        "settled_error_mv": 1e3 * measure.settled_error(time, vout, vref),
        "coarse_moves": measure.coarse_moves(time, count, STEP_START),
        "coarse_code_after": int(count[-1]),
    }


def main():
    return post.run("load_step", "load_step.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
