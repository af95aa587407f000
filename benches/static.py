"""Figures of the static accuracy bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

PHASES = ("dn_5ma", "up_10ma")
# the load's own step with phase B's preload ends by its release
PRELOAD_STEP = 10e-9


def phase_windows(time, test_en, vdd):
    """(release, end) of each phase, from TEST_EN's edges."""
    high = test_en > vdd / 2
    edges = [(float(time[i + 1]), bool(high[i + 1])) for i in range(time.size - 1) if high[i + 1] != high[i]]
    if not high[0] or len(edges) < 3 or [rising for _, rising in edges[:3]] != [False, True, False]:
        raise measure.MeasureError("TEST_EN does not show phase A's release and phase B's preload and release")
    release_a, preload_b, release_b = (at for at, _ in edges[:3])
    return [(release_a, preload_b), (release_b, float(time[-1]))]


def first_move(time, load, release, end):
    """First instant after release at which the load has moved from its value there."""
    base = measure.level_at(time, load, release)
    moved = (time > release) & (time < end) & (abs(load - base) > 1e-6)
    if not moved.any():
        raise measure.MeasureError(f"the load never moved between {release:g} and {end:g}")
    return float(time[moved][0])


def figures(path, vdd, vref):
    """Largest |VOUT - vref| from each phase's first freeze to its end, FROZEN high at both ends."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)", "v(test_en)", "v(load_set)"])
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    values, worst = {}, 0.0
    for name, (release, end) in zip(PHASES, phase_windows(time, columns["v(test_en)"], vdd)):
        # phase A ends where phase B's preload forces FROZEN low
        stop = end - 0.2e-9 if name == PHASES[0] else end
        try:
            error, first = measure.static_error_from_freeze(time, vout, frozen, vref, vdd, release, stop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from error
        # the load moves only from a freeze
        move = first_move(time, columns["v(load_set)"], release, end)
        if measure.level_at(time, frozen, move) <= vdd / 2:
            raise measure.MeasureError(f"{name}: FROZEN is low when the load starts to move")
        values[f"{name}_first_freeze_ns"] = 1e9 * (first - release)
        values[f"{name}_woken"] = int(measure.any_low(time, frozen, vdd / 2, move, stop))
        values[f"{name}_length_ns"] = 1e9 * (end - release)
        values[f"{name}_error_mv"] = 1e3 * error
        worst = max(worst, error)
    values["error_mv"] = 1e3 * worst
    values["run_ns"] = 1e9 * time[-1]
    return values


def main():
    if not post.check_supply("static"):
        return 1
    return post.run("static", "static.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
