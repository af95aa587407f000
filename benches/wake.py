"""Figure of the wake bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

PD_FALL = 20e-9


def figures(path, vdd, vref):
    """Time from PD falling to the last instant VOUT is more than 35 mV from vref, up to the run's
    end: 400 ns after the loop last froze, or 1.2 us."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"])
    frozen = columns["v(frozen)"]
    return {
        "settle_ns": 1e9 * measure.wake_settle(time, columns["v(vout)"], vref, PD_FALL),
        "frozen_at_end": int(frozen[-1] > vdd / 2),
        "run_ns": 1e9 * time[-1],
    }


def main():
    return post.run("wake", "wake.dat", lambda path, vdd, vref: figures(path, vdd, vref))


if __name__ == "__main__":
    sys.exit(main())
