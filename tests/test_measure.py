"""Measurement code against waveforms with known answers."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from alacrity import measure  # noqa: E402
import early_step  # noqa: E402
import light_release  # noqa: E402
import load_step  # noqa: E402
import quiescent  # noqa: E402
import release  # noqa: E402
import static  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ramp_settle(time, start, depth, final, tau):
    """0.8 V, linear dip of depth over 30 ns from start, exponential return to final."""
    vout = np.full_like(time, 0.8)
    falling = (time >= start) & (time < start + 30e-9)
    vout[falling] = 0.8 - depth * (time[falling] - start) / 30e-9
    rising = time >= start + 30e-9
    bottom = 0.8 - depth
    vout[rising] = final + (bottom - final) * np.exp(-(time[rising] - start - 30e-9) / tau)
    return vout


def test_undershoot_known_depth():
    print("undershoot of a 90 mV dip")
    time = np.linspace(0, 1.5e-6, 15001)
    vout = ramp_settle(time, 400e-9, 0.09, 0.79, 100e-9)
    assert measure.undershoot(time, vout, 400e-9) == pytest.approx(0.09, abs=1e-4)
    assert measure.undershoot(time, ramp_settle(time, 400e-9, 0.045, 0.79, 100e-9), 400e-9) == pytest.approx(0.045, abs=1e-4)


def test_undershoot_counts_the_dip_not_the_overshoot():
    print("undershoot after an overshoot, in both orders")
    time = np.linspace(0, 1e-6, 1001)
    vout = np.where(time > 500e-9, 0.85, 0.8)
    vout[time > 700e-9] = 0.77
    assert measure.undershoot(time, vout, 500e-9) == pytest.approx(0.03, abs=1e-6)
    swapped = np.where(time > 500e-9, 0.77, 0.8)
    swapped[time > 700e-9] = 0.85
    assert measure.undershoot(time, swapped, 500e-9) == pytest.approx(0.03, abs=1e-6)


def test_recovery_known_time():
    print("recovery of an exponential with 100 ns time constant")
    time = np.linspace(0, 3e-6, 30001)
    vout = ramp_settle(time, 400e-9, 0.09, 0.79, 100e-9)
    # from 80 mV below 0.79 V to 15 mV: tau * ln(80/15) after the 30 ns dip
    expected = 30e-9 + 100e-9 * np.log(0.08 / 0.015)
    assert measure.recovery(time, vout, 400e-9) == pytest.approx(expected, rel=2e-3)
    slower = ramp_settle(time, 400e-9, 0.09, 0.79, 200e-9)
    assert measure.recovery(time, slower, 400e-9) == pytest.approx(30e-9 + 200e-9 * np.log(0.08 / 0.015), rel=2e-3)


def test_settled_error_sign_free():
    print("settled error above and below the reference")
    time = np.linspace(0, 1e-6, 1001)
    assert measure.settled_error(time, np.full_like(time, 0.81), 0.8) == pytest.approx(0.01)
    assert measure.settled_error(time, np.full_like(time, 0.78), 0.8) == pytest.approx(0.02)


def test_settled_error_is_the_largest_deviation():
    print("settled error of a ring around the reference, and of a late spike either way")
    time = np.linspace(0, 1e-6, 10001)
    ring = 0.8 + 0.02 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.settled_error(time, ring, 0.8) == pytest.approx(0.02, rel=1e-3)
    spike = np.full_like(time, 0.805)
    spike[9000] = 0.77
    assert measure.settled_error(time, spike, 0.8) == pytest.approx(0.03)
    spike[9000] = 0.84
    assert measure.settled_error(time, spike, 0.8) == pytest.approx(0.04)
    # a spike before the last 200 ns does not count
    early = np.full_like(time, 0.805)
    early[7000] = 0.7
    assert measure.settled_error(time, early, 0.8) == pytest.approx(0.005)


def test_wake_settle_known_time():
    print("wake from zero with 150 ns time constant")
    time = np.linspace(0, 1.2e-6, 12001)
    vout = np.where(time < 100e-9, 0.0, 0.8 * (1 - np.exp(-(time - 100e-9) / 150e-9)))
    expected = 150e-9 * np.log(0.8 / 0.035)
    assert measure.wake_settle(time, vout, 0.8, 100e-9) == pytest.approx(expected, rel=2e-3)


def test_wake_settle_never_settling_fails():
    print("a wake that never reaches the band fails")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.wake_settle(time, np.full_like(time, 0.5), 0.8, 0.0)


def test_static_error_picks_worst_either_order():
    print("static error picks the worst window in both orders")
    time = np.linspace(0, 1e-6, 1001)
    vout = np.where(time < 500e-9, 0.81, 0.77)
    windows = [(100e-9, 300e-9), (600e-9, 900e-9)]
    assert measure.static_error(time, vout, 0.8, windows) == pytest.approx(0.03)
    assert measure.static_error(time, vout, 0.8, windows[::-1]) == pytest.approx(0.03)
    swapped = np.where(time < 500e-9, 0.77, 0.81)
    assert measure.static_error(time, swapped, 0.8, windows) == pytest.approx(0.03)


def test_mean_current_known():
    print("mean of a square current")
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time % 20e-9) < 10e-9, 2e-6, 0.0)
    assert measure.mean_current(time, current, 0, 100e-9) == pytest.approx(1e-6, rel=1e-2)


def test_coarse_spread_both_orders():
    print("coarse spread with one large unit, first or last")
    levels = np.cumsum([0, 2.0, 2.0, 2.0, 2.4])
    assert measure.coarse_spread(levels) == pytest.approx(100 * 0.3 / 2.1)
    reversed_units = np.cumsum([0, 2.4, 2.0, 2.0, 2.0])
    assert measure.coarse_spread(reversed_units) == pytest.approx(100 * 0.3 / 2.1)


def test_fine_ratio_known():
    print("fine ratio of 36 units of 1/32")
    coarse = np.arange(9) * 2.0
    fine = np.arange(37) * 2.0 / 32
    assert measure.fine_ratio(coarse, fine) == pytest.approx(36 / 32)
    assert measure.fine_ratio(coarse, fine * 2) == pytest.approx(72 / 32)


def test_coarse_moves_counts_bursts():
    print("coarse moves after the first burst")
    time = np.arange(0, 200) * 1e-9
    count = np.zeros(200)
    count[50:] = 3
    count[52:] = 5
    assert measure.coarse_moves(time, count, 40e-9) == 0
    count[120:] = 4
    count[160:] = 5
    assert measure.coarse_moves(time, count, 40e-9) == 2


def test_load_step_file_known_answer():
    print("load step figures from a known waveform file")
    values = load_step.figures(CASES / "load_step_known.dat", 1.2, 0.8)
    assert values["undershoot_mv"] == pytest.approx(90.0, abs=0.5)
    # the 840 mV bump 100 ns after the step, 40 mV above vref
    assert values["overshoot_mv"] == pytest.approx(40.0, abs=0.01)
    # 0.79 V settled, plus the exponential's tail at the start of the last 200 ns (1.3 us)
    assert values["settled_error_mv"] == pytest.approx(10.0 + 80.0 * np.exp(-570 / 100), abs=0.01)
    assert values["recovery_ns"] == pytest.approx(30 + 100 * np.log(80 / 15), abs=2.5)
    assert values["coarse_moves"] == 1
    assert values["coarse_code_before"] == 0
    assert values["coarse_code_after"] == 4
    # FROZEN rises at 500 ns, 480 ns after the release at 20 ns; the load leaves 1 mA at 700 ns
    assert values["first_freeze_ns"] == pytest.approx(480.0, abs=1.0)
    assert values["step_start_ns"] == pytest.approx(700.0, abs=1.0)
    assert values["fine_low_before"] == 12
    assert values["fine_high_before"] == 13
    for unit in (1, 2, 3):
        assert values[f"unit{unit}_on_ns"] == pytest.approx(20.0, abs=0.01)
    for unit in (4, 5):
        assert values[f"unit{unit}_on_ns"] == pytest.approx(23.0, abs=0.01)
    assert "unit6_on_ns" not in values


def test_load_step_release_known_answer():
    print("load step figures from a run that goes on with a release and a second step")
    values = load_step.figures(CASES / "load_step_release_known.dat", 1.2, 0.8)
    # the step's own figures end at the release, and equal those of the run without it
    alone = load_step.figures(CASES / "load_step_known.dat", 1.2, 0.8)
    for name, value in alone.items():
        assert values[name] == pytest.approx(value, abs=1e-9), name
    assert values["release_start_ns"] == pytest.approx(1500.0, abs=1.0)
    assert values["step_after_release_ns"] == pytest.approx(150.0, abs=1.0)
    # from the 805 mV mean of the 100 ns before the step to 700 mV
    assert values["undershoot_after_release_mv"] == pytest.approx(105.0, abs=0.3)
    assert values["least_below_vref_mv"] == pytest.approx(100.0, abs=0.01)
    assert values["coarse_code_at_release"] == 4
    assert values["coarse_code_at_step"] == 0
    assert values["coarse_code_after_step"] == 3
    assert values["emergency_dn_at_step"] == 0
    assert "undershoot_after_release_mv" not in alone


def test_light_release_known_answer():
    print("light-load release figures from a known waveform file")
    values = light_release.figures(CASES / "light_release_known.dat", 1.2, 0.8)
    assert values["first_freeze_ns"] == pytest.approx(180.0, abs=1.0)
    assert values["release_start_ns"] == pytest.approx(320.0, abs=1.0)
    assert values["step_after_release_ns"] == pytest.approx(150.0, abs=1.0)
    # from the 798 mV mean of the 100 ns before the step to 680 mV
    assert values["undershoot_after_release_mv"] == pytest.approx(118.0, abs=0.3)
    assert values["least_below_vref_mv"] == pytest.approx(120.0, abs=0.01)
    assert values["coarse_code_at_release"] == 1
    assert values["coarse_code_at_step"] == 0
    assert values["coarse_code_after_step"] == 2
    assert values["emergency_dn_at_step"] == 0


def test_early_step_known_answer():
    print("figures of the step soon after a release from 10 mA, from a known waveform file")
    values = early_step.figures(CASES / "early_step_known.dat", 1.2, 0.8)
    assert values["first_freeze_ns"] == pytest.approx(180.0, abs=1.0)
    assert values["release_start_ns"] == pytest.approx(320.0, abs=1.0)
    assert values["step_after_release_ns"] == pytest.approx(100.0, abs=1.0)
    # the 50 ns before the step average 814 mV, above vref: from vref to 690 mV
    assert values["undershoot_below_vref_mv"] == pytest.approx(110.0, abs=1.0)
    # from the 827 mV mean of the 100 ns before the step
    assert values["undershoot_after_release_mv"] == pytest.approx(137.0, abs=1.0)
    assert values["least_below_vref_mv"] == pytest.approx(110.0, abs=0.01)
    assert values["coarse_code_at_release"] == 3
    assert values["coarse_code_at_step"] == 0
    assert values["coarse_code_after_step"] == 3
    assert values["emergency_dn_at_step"] == 0


def test_undershoot_below_vref_both_baselines():
    print("undershoot from the 50 ns before the step, and from vref where that mean lies above it")
    time = np.linspace(0, 300e-9, 3001)
    low = np.where(time < 200e-9, 0.79, 0.70)
    assert measure.undershoot_below_vref(time, low, 0.8, 200e-9) == pytest.approx(0.09, abs=3e-4)
    high = np.where(time < 150e-9, 0.79, np.where(time < 200e-9, 0.83, 0.70))
    assert measure.undershoot_below_vref(time, high, 0.8, 200e-9) == pytest.approx(0.10, abs=3e-4)
    # the 100 ns mean counts the high part too
    assert measure.undershoot(time, high, 200e-9) == pytest.approx(0.11, abs=3e-4)
    with pytest.raises(measure.MeasureError):
        measure.undershoot_below_vref(time, high, 0.8, 20e-9)


def test_ramp_start_both_directions():
    print("start of a rising and of a falling load ramp, and a load that never ramps")
    time = np.linspace(0, 300e-9, 301)
    rising = 1e-3 + 9e-3 * np.clip((time - 100e-9) / 50e-9, 0.0, 1.0)
    assert measure.ramp_start(time, rising, 1e-3, 10e-3, 0.0) == pytest.approx(100e-9, abs=0.5e-9)
    falling = 10e-3 - 9e-3 * np.clip((time - 180e-9) / 50e-9, 0.0, 1.0)
    assert measure.ramp_start(time, falling, 10e-3, 1e-3, 0.0) == pytest.approx(180e-9, abs=0.5e-9)
    # a ramp before start is not the one asked for
    with pytest.raises(measure.MeasureError):
        measure.ramp_start(time, rising, 1e-3, 10e-3, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.ramp_start(time, falling, 1e-3, 10e-3, 0.0)


def test_overshoot_known_height_both_signs():
    print("overshoot above vref after the step, and a run that never rises above it")
    time = np.linspace(0, 1e-6, 1001)
    vout = np.where(time > 600e-9, 0.86, 0.79)
    vout[time > 700e-9] = 0.81
    assert measure.overshoot(time, vout, 0.8, 500e-9) == pytest.approx(0.06, abs=1e-9)
    # a peak before the step does not count
    early = np.where((time > 100e-9) & (time < 200e-9), 0.95, vout)
    assert measure.overshoot(time, early, 0.8, 500e-9) == pytest.approx(0.06, abs=1e-9)
    # never above vref: negative, the distance of the highest point below it
    low = np.where(time > 600e-9, 0.78, 0.79)
    assert measure.overshoot(time, low, 0.8, 650e-9) == pytest.approx(-0.02, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, vout, 0.8, 2e-6)


def test_unit_on_times_known():
    print("each unit's first turn-on after the step; a unit on before it, or never on, is left out")
    time = np.linspace(0, 100e-9, 1001)
    bits = [np.where(time >= 5e-9, 1.2, 0.0),           # on before the start
            np.where(time >= 47e-9, 1.2, 0.0),
            np.where(time >= 31e-9, 1.2, 0.0),          # before unit 2, so order is kept by unit
            np.zeros_like(time)]
    times = measure.unit_on_times(time, bits, 1.2, 20e-9)
    assert times == {2: pytest.approx(27e-9, abs=1e-12), 3: pytest.approx(11e-9, abs=1e-12)}


def test_static_counts_the_excursion_of_a_reacquisition():
    print("static error over both phases: the excursion while FROZEN is low counts, the preload does not")
    values = static.figures(CASES / "static_reacquires.dat", 1.2, 0.8)
    assert values["dn_5ma_error_mv"] == pytest.approx(25.0, abs=0.05)
    assert values["up_10ma_error_mv"] == pytest.approx(28.0, abs=0.05)
    assert values["error_mv"] == pytest.approx(28.0, abs=0.05)
    assert values["dn_5ma_first_freeze_ns"] == pytest.approx(190.0, abs=0.6)
    assert values["up_10ma_first_freeze_ns"] == pytest.approx(190.0, abs=0.6)
    assert values["dn_5ma_woken"] == 1 and values["up_10ma_woken"] == 1
    assert values["dn_5ma_length_ns"] == pytest.approx(640.0, abs=0.6)
    assert values["up_10ma_length_ns"] == pytest.approx(640.0, abs=0.6)
    # the larger excursion below vref in the first phase
    swapped = static.figures(CASES / "static_reacquires_swapped.dat", 1.2, 0.8)
    assert swapped["dn_5ma_error_mv"] == pytest.approx(30.0, abs=0.05)
    assert swapped["up_10ma_error_mv"] == pytest.approx(22.0, abs=0.05)
    assert swapped["error_mv"] == pytest.approx(30.0, abs=0.05)


def test_static_error_from_freeze_known_window():
    print("from the first freeze after start to stop, whatever FROZEN does meanwhile")
    time = np.linspace(0, 100e-9, 1001)
    vout = np.full_like(time, 0.8)
    vout[(time > 10e-9) & (time < 15e-9)] = 0.70     # before the first freeze
    vout[(time > 50e-9) & (time < 55e-9)] = 0.77     # while FROZEN is low again
    vout[(time > 70e-9) & (time < 72e-9)] = 0.81
    frozen = np.where(((time >= 30e-9) & (time < 45e-9)) | (time >= 60e-9), 1.2, 0.0)
    error, first = measure.static_error_from_freeze(time, vout, frozen, 0.8, 1.2, 0, 100e-9)
    assert error == pytest.approx(0.03, abs=1e-9)
    assert first == pytest.approx(30e-9, abs=0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.static_error_from_freeze(time, vout, frozen, 0.8, 1.2, 0, 50e-9)


def test_release_known_answer():
    print("release figures from a known waveform file")
    values = release.figures(CASES / "release_known.dat", 1.2, 0.8)
    assert values["settled_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["first_move_ns"] == pytest.approx(15.0, abs=0.6)
    assert values["coarse_code_at_release"] == 3
    assert values["release_bursts"] == 3
    assert values["release_reversals"] == 1
    assert values["release_move1_ns"] == pytest.approx(30.0, abs=0.6)
    assert values["release_move1_code"] == 2
    assert values["release_move3_ns"] == pytest.approx(100.0, abs=0.6)
    assert values["release_move3_code"] == 2
    assert values["frozen_from_ns"] == pytest.approx(200.0, abs=0.6)
    assert values["coarse_code_after"] == 2


def test_load_step_ringing_counts_its_peak():
    print("a load step that rings 20 mV around 0.79 V settles 30 mV off, not 10")
    values = load_step.figures(CASES / "load_step_ringing.dat", 1.2, 0.8)
    assert values["settled_error_mv"] == pytest.approx(30.0, abs=0.2)


def test_quiescent_known_answer():
    print("quiescent current of a frozen window at rest, and with VOUT drifting 3 mV down")
    values = quiescent.figures(CASES / "quiescent_rest.dat", 1.2, 0.8)
    assert values["iq_ua"] == pytest.approx(150.0, abs=0.5)
    # 200 pF losing 3 mV in 200 ns is 3 uA that the bleeder took from the capacitor
    values = quiescent.figures(CASES / "quiescent_drifting.dat", 1.2, 0.8)
    assert values["iq_ua"] == pytest.approx(153.0, abs=0.2)


@pytest.mark.parametrize("bench, case, why", [
    (load_step, "load_step_froze_once.dat", "froze once and unfroze before the step"),
    (load_step, "load_step_not_frozen_at_end.dat", "did not freeze again after the step"),
    (quiescent, "quiescent_charging.dat", "VOUT charges 20 mV over the window"),
    (quiescent, "quiescent_unfrozen.dat", "FROZEN does not cover the window"),
    (static, "static_never_frozen.dat", "never froze"),
    (static, "static_not_frozen_at_end.dat", "re-acquired in its last phase and did not freeze again"),
    (static, "static_one_phase.dat", "never started its second phase"),
    (release, "release_frozen_at_release.dat", "was frozen at the release, not acquiring"),
    (light_release, "light_release_not_frozen.dat", "woke before the release, so it did not start frozen"),
])
def test_state_not_asked_for_fails(bench, case, why):
    print(f"no figure from a run that {why}")
    with pytest.raises(measure.MeasureError):
        bench.figures(CASES / case, 1.2, 0.8)


def test_quiescent_charge_accounting_both_signs():
    print("charge accounting subtracts charging and adds discharging")
    time = np.linspace(0, 200e-9, 2001)
    current = np.full_like(time, 100e-6)
    up = 0.8 + 20e3 * time
    down = 0.8 - 20e3 * time
    # 4 mV over 200 ns into 200 pF is 4 uA
    assert measure.quiescent_current(time, current, up, 200e-12, 0, 200e-9) == pytest.approx(96e-6, rel=1e-3)
    assert measure.quiescent_current(time, current, down, 200e-12, 0, 200e-9) == pytest.approx(104e-6, rel=1e-3)


def test_load_step_not_frozen_fails():
    print("a run that never froze gives no figure")
    with pytest.raises(measure.MeasureError):
        load_step.figures(CASES / "load_step_not_frozen.dat", 1.2, 0.8)


def test_garbled_and_missing_inputs_fail():
    print("garbled and missing waveform files fail")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "load_step_garbled.dat", ["v(vout)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.dat", ["v(vout)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "load_step_known.dat", ["v(missing)"])


def test_post_script_exits_nonzero_on_missing_file(tmp_path):
    print("the post script fails where the deck wrote nothing")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "load_step.py")],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True,
    )
    assert result.returncode != 0


@pytest.mark.parametrize("script, corner, vdd", [
    ("static.py", "typical", "1.2"),             # the deck wrote nothing
    ("static.py", "typical", "1.14"),            # codes chosen by a supply not the corner's
    ("static.py", "", "1.2"),
    ("release.py", "slow_cold", "1.14"),
    ("light_release.py", "fast_hot", "1.26"),    # the deck wrote nothing
    ("light_release.py", "typical", "1.26"),     # codes chosen by a supply not the corner's
])
def test_new_post_scripts_fail_without_their_run(tmp_path, script, corner, vdd):
    print(f"{script} fails at {corner or 'no corner'}, {vdd} V, where the deck wrote nothing")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True,
    )
    assert result.returncode != 0


def test_static_supply_check_names_the_corner(tmp_path):
    print("the static post script refuses a supply that is not its corner's before reading anything")
    (tmp_path / "static.dat").write_text((CASES / "static_reacquires.dat").read_text())
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    good = subprocess.run([sys.executable, str(ROOT / "benches" / "static.py")],
                          env={**env, "SIGNOFF_CORNER": "fast_hot", "SIGNOFF_VDD": "1.26"},
                          capture_output=True, text=True)
    assert good.returncode == 0 and "error_mv = 28" in good.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "benches" / "static.py")],
                         env={**env, "SIGNOFF_CORNER": "fast_hot", "SIGNOFF_VDD": "1.2"},
                         capture_output=True, text=True)
    assert bad.returncode != 0


def test_first_rise_known_instant():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time >= 37e-9, 1.2, 0.0)
    assert measure.first_rise(time, value, 0.6, 0, 100e-9) == pytest.approx(37e-9, abs=0.2e-9)
    # a rise before the window is not counted, a later one is
    value = np.where((time < 5e-9) | (time >= 60e-9), 1.2, 0.0)
    assert measure.first_rise(time, value, 0.6, 10e-9, 100e-9) == pytest.approx(60e-9, abs=0.2e-9)


def test_first_rise_never_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.zeros_like(time), 0.6, 0, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.full(50, 1.2), 0.6, 0, 100e-9)
