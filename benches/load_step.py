"""Figures of the load step bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from alacrity import measure, post  # noqa: E402

RELEASE = 20e-9
BASELINE = 100e-9
LOAD_BEFORE = 1e-3
LOAD_AFTER = 10e-3
COARSE = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]
FINE = [f"v(xdut.fine_on{j})" for j in range(36)]


def figures(path, vdd, vref):
    """Figures from the bench's waveform file."""
    names = ["v(vout)", "v(frozen)", "v(load_set)", "v(xdut.sel_emg_dn)"] + COARSE + FINE
    time, columns = measure.read_wrdata(path, names)
    load = columns["v(load_set)"]
    step_start = measure.ramp_start(time, load, LOAD_BEFORE, LOAD_AFTER, RELEASE)

    # the run goes on from the freeze at 10 mA with a release and a second step; the step's own
    # figures end where the release begins, 200 ns into that freeze
    try:
        release = measure.ramp_start(time, load, LOAD_AFTER, LOAD_BEFORE, step_start)
    except measure.MeasureError as error:
        print(f"load_step: no release after the step ({error})")
        release = None
    whole_time, whole = time, columns
    if release is not None:
        kept = time <= release
        time, columns = time[kept], {name: value[kept] for name, value in columns.items()}
    vout = columns["v(vout)"]
    frozen = columns["v(frozen)"]
    bits = [columns[name] for name in COARSE]

    # the loop's own 1 mA freeze over the whole baseline before the step, and frozen at the end
    measure.require_high(time, frozen, vdd / 2, step_start - BASELINE, step_start, "FROZEN before the step")
    if frozen[-1] <= vdd / 2:
        raise measure.MeasureError("FROZEN is low at the end of the run")

    first_freeze = measure.first_rise(time, frozen, vdd / 2, RELEASE, step_start)
    count = measure.code_count(bits, vdd)
    fine = measure.code_count([columns[name] for name in FINE], vdd)
    baseline = (time >= step_start - BASELINE) & (time <= step_start)
    values = {
        "first_freeze_ns": 1e9 * (first_freeze - RELEASE),
        "step_start_ns": 1e9 * step_start,
        "coarse_code_before": int(count[time <= step_start][-1]),
        # the dither's codes over the baseline
        "fine_low_before": int(fine[baseline].min()),
        "fine_high_before": int(fine[baseline].max()),
        "undershoot_mv": 1e3 * measure.undershoot(time, vout, step_start, BASELINE),
        "overshoot_mv": 1e3 * measure.overshoot(time, vout, vref, step_start),
        "recovery_ns": 1e9 * measure.recovery(time, vout, step_start),
        "settled_error_mv": 1e3 * measure.settled_error(time, vout, vref),
        "coarse_moves": measure.coarse_moves(time, count, step_start),
        "coarse_code_after": int(count[-1]),
    }
    for unit, delay in measure.unit_on_times(time, bits, vdd, step_start).items():
        values[f"unit{unit}_on_ns"] = 1e9 * delay

    # the step during the settling after the release
    if release is not None:
        whole_count = measure.code_count([whole[name] for name in COARSE], vdd)
        values.update(measure.step_after_release(whole_time, whole["v(vout)"], whole["v(load_set)"],
                                                 whole["v(xdut.sel_emg_dn)"], whole_count, vdd, vref,
                                                 LOAD_AFTER, LOAD_BEFORE, step_start))
    return values


def main():
    if not post.check_supply("load_step"):
        return 1
    return post.run("load_step", "load_step.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
