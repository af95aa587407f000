"""Figures of the load step bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

PD_FALL = 2e-9
STEP_START = 700e-9
BASELINE = 100e-9
COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]
FINE = [f"v(xdut.fine_on{j})" for j in range(36)]


def figures(path, vdd, vref):
    """Figures from the bench's waveform file."""
    time, columns = measure.read_wrdata(path, ["v(vout)", "v(frozen)"] + COARSE + FINE)
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    bits = [columns[name] for name in COARSE]

    # the wake's own 1 mA freeze over the whole baseline before the step, and frozen at the end
    measure.require_high(time, frozen, vdd / 2, STEP_START - BASELINE, STEP_START, "FROZEN before the step")
    if frozen[-1] <= vdd / 2:
        raise measure.MeasureError("FROZEN is low at the end of the run")

    first_freeze = measure.first_rise(time, frozen, vdd / 2, PD_FALL, STEP_START)
    count = measure.code_count(bits, vdd)
    fine = measure.code_count([columns[name] for name in FINE], vdd)
    baseline = (time >= STEP_START - BASELINE) & (time <= STEP_START)
    values = {
        "first_freeze_ns": 1e9 * first_freeze,
        "coarse_code_before": int(count[time <= STEP_START][-1]),
        # the dither's codes over the baseline
        "fine_low_before": int(fine[baseline].min()),
        "fine_high_before": int(fine[baseline].max()),
        "undershoot_mv": 1e3 * measure.undershoot(time, vout, STEP_START, BASELINE),
        "overshoot_mv": 1e3 * measure.overshoot(time, vout, vref, STEP_START),
        "recovery_ns": 1e9 * measure.recovery(time, vout, STEP_START),
        "settled_error_mv": 1e3 * measure.settled_error(time, vout, vref),
        "coarse_moves": measure.coarse_moves(time, count, STEP_START),
        "coarse_code_after": int(count[-1]),
    }
    for unit, delay in measure.unit_on_times(time, bits, vdd, STEP_START).items():
        values[f"unit{unit}_on_ns"] = 1e9 * delay
    return values


def main():
    return post.run("load_step", "load_step.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
