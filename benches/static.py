"""Figures of the static accuracy bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

# phase: (release, load move, end), as in the deck
PHASES = {
    "dn_5ma": (10e-9, 330e-9, 649e-9),
    "up_10ma": (660e-9, 970e-9, 1300e-9),
}
# the deck picks each corner's codes by its supply
SUPPLY_CLASS = {"slow_cold": lambda vdd: vdd < 1.17, "fast_hot": lambda vdd: vdd > 1.23,
                "typical": lambda vdd: 1.17 <= vdd <= 1.23}


def figures(path, vdd, vref):
    """Largest |VOUT - vref| from each phase's first freeze to its end, FROZEN high at both ends."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"])
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    if time[-1] < max(end for _, _, end in PHASES.values()) - 1e-12:
        raise measure.MeasureError("the run ends before its last phase")
    values, worst = {}, 0.0
    for name, (release, move, end) in PHASES.items():
        error, first = measure.static_error_from_freeze(time, vout, frozen, vref, vdd, release, end)
        # the load moves only from a freeze
        if measure.level_at(time, frozen, move) <= vdd / 2:
            raise measure.MeasureError(f"{name}: FROZEN is low when the load starts to move")
        woken = measure.any_low(time, frozen, vdd / 2, move, end)
        values[f"{name}_first_freeze_ns"] = 1e9 * (first - release)
        values[f"{name}_woken"] = int(woken)
        values[f"{name}_error_mv"] = 1e3 * error
        worst = max(worst, error)
    values["error_mv"] = 1e3 * worst
    return values


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if corner not in SUPPLY_CLASS or not SUPPLY_CLASS[corner](vdd):
        print(f"static: the deck's codes are chosen by supply, and {vdd} V is not the {corner} corner's")
        return 1
    return post.run("static", "static.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
