"""Figures of the bench of a load step soon after a release from 10 mA."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

RELEASE = 20e-9
BASELINE = 100e-9
LOAD_HIGH = 10e-3
LOAD_LOW = 1e-3
COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def figures(path, vdd, vref):
    """Figures from the bench's waveform file."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)", "v(load_set)", "v(xdut.sel_emg_dn)"] + COARSE)
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    load = columns["v(load_set)"]
    count = measure.code_count([columns[name] for name in COARSE], vdd)

    # the loop's own 10 mA freeze over the 100 ns before the release
    release = measure.ramp_start(time, load, LOAD_HIGH, LOAD_LOW, RELEASE)
    measure.require_high(time, frozen, vdd / 2, release - BASELINE, release, "FROZEN before the release")
    values = {"first_freeze_ns": 1e9 * (measure.first_rise(time, frozen, vdd / 2, RELEASE, release) - RELEASE)}
    values.update(measure.step_after_release(time, vout, load, columns["v(xdut.sel_emg_dn)"], count, vdd, vref,
                                             LOAD_HIGH, LOAD_LOW, RELEASE))
    return values


def main():
    if not post.check_supply("early_step"):
        return 1
    return post.run("early_step", "early_step.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
