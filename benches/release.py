"""Figures of the release bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

PD_FALL = 2e-9
STEP_START = 350e-9
RELEASE_START = 400e-9
COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def figures(path, vdd, vref):
    """Figures from the bench's waveform file."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"] + COARSE)
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    high = frozen > vdd / 2
    count = measure.code_count([columns[name] for name in COARSE], vdd)

    # the release falls in the fine acquisition after the step's first burst, and the loop
    # is frozen again at the end
    moves = measure.move_times(time, count, STEP_START)
    if not moves or moves[0] >= RELEASE_START:
        raise measure.MeasureError("no coarse move between the step and the release")
    if measure.level_at(time, frozen, RELEASE_START) > vdd / 2:
        raise measure.MeasureError("FROZEN is high at the release, so it did not fall in an acquisition")
    if not high[-1]:
        raise measure.MeasureError("FROZEN is low at the end of the run")

    values = {
        "frozen_before_step": int(measure.level_at(time, frozen, STEP_START) > vdd / 2),
        "first_move_ns": 1e9 * (moves[0] - STEP_START),
        "coarse_code_at_release": int(count[time >= RELEASE_START][0]),
        "frozen_from_ns": 1e9 * (time[~high][-1] - RELEASE_START),
        "settled_error_mv": 1e3 * measure.settled_error(time, vout, vref),
        "release_bursts": measure.coarse_bursts(time, count, RELEASE_START),
        "release_reversals": measure.coarse_reversals(time, count, RELEASE_START),
        "coarse_code_after": int(count[-1]),
    }
    # each coarse move after the release: its time and the code after it
    for number, at in enumerate(measure.move_times(time, count, RELEASE_START), start=1):
        values[f"release_move{number}_ns"] = 1e9 * (at - RELEASE_START)
        values[f"release_move{number}_code"] = int(measure.level_at(time, count, at))
    return values


def main():
    return post.run("release", "release.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
