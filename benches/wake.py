"""Figure of the wake bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure  # noqa: E402

PD_FALL = 20e-9


def figures(path, vdd, vref):
    """Time from PD falling to the last instant VOUT is more than 35 mV from vref."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"])
    frozen = columns["v(frozen)"]
    return {
        "settle_ns": 1e9 * measure.wake_settle(time, columns["v(vout)"], vref, PD_FALL),
        "frozen_at_end": int(frozen[-1] > vdd / 2),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.8"))
    print(f"reading {folder / 'wake.dat'}")
    try:
        values = figures(folder / "wake.dat", vdd, vref)
    except measure.MeasureError as error:
        print(f"wake: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
