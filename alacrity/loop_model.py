"""Loop model of AlacrityRail's control law.

VOUT integrates the array current less the load on the output capacitor:

    C_out dV/dt = (32 n_coarse + n_fine) I_finger(V) - I_load(t) - I_bleed

The alert samples VOUT at every CLK_ALERT edge and arms a burst after one decision.
A burst strobes the boundary unit's comparator; each step takes one decision plus
Delay2 and moves the boundary by one unit while VOUT is past that unit's tap.
The fine loop runs at CLK_FINE as the controller does: mid-scale restart and
successive approximation after a coarse move, tracking, carry, borrow and freeze.
"""

import argparse
import csv
import dataclasses
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
CORNERS = {"typical": 1.2, "slow_cold": 1.14, "fast_hot": 1.26}
VREF = 0.8


@dataclasses.dataclass
class LawParameters:
    """Choices of the control law, in volts and seconds."""

    window: float = 0.020
    emergency: float = 0.100
    lower_taps: tuple = (-0.050, -0.060, -0.070, -0.080, -0.090, -0.100, -0.110)
    upper_taps: tuple = (0.060, 0.070, 0.080, 0.090, 0.100, 0.110, 0.120)
    delay2: float = 500e-12
    decision: float = 250e-12
    launch: float = 60e-12
    alert_period: float = 2e-9
    fine_period: float = 40e-9
    c_out: float = 200e-12
    i_bleed: float = 10e-6
    freeze_span: int = 3
    freeze_depth: int = 8


def finger_current(corner):
    """One 0.55 um switch finger's current against VOUT, from the device table."""
    rows = []
    with open(TABLES / f"pmos_switch_{corner}.csv") as handle:
        for row in csv.reader(line for line in handle if not line.startswith("#")):
            if row[0] == "vds_v":
                continue
            rows.append((float(row[1]), float(row[2]) * 1e-6))
    rows.sort()
    vout = np.array([row[0] for row in rows])
    current = np.array([row[1] for row in rows])
    return lambda v: float(np.interp(v, vout, current))


class Regulator:
    """Time-stepped regulator: analog state, coarse shift register, fine loop."""

    def __init__(self, corner, law, vout, coarse=0, fine=18, dt=20e-12):
        self.law = law
        self.i_finger = finger_current(corner)
        self.dt = dt
        self.time = 0.0
        self.vout = vout
        self.coarse = coarse
        self.fine = fine
        self.seen_coarse = coarse
        self.acquiring = False
        self.step_size = 8
        self.last_move_right = True
        self.frozen = False
        self.history = []
        self.pinned = 0
        self.carry = self.borrow = False
        self.armed = 0
        self.next_alert = law.alert_period
        self.next_fine = law.fine_period
        self.next_step = None
        self.halted_until_alert = False
        self.coarse_trace = []
        self.moved_since_freeze = False

    def array_current(self):
        return (32 * self.coarse + self.fine) * self.i_finger(self.vout)

    def settling(self):
        """From a coarse move until the fine loop freezes, and the direction of that move."""
        if self.coarse != self.seen_coarse and not (self.carry or self.borrow):
            return True, self.coarse > self.seen_coarse
        return self.moved_since_freeze and not self.frozen, self.last_move_right

    def alert_window(self):
        """Thresholds of the alert, with the emergency tap while a reverse burst is blocked."""
        law = self.law
        blocked, right = self.settling()
        up = law.emergency if (blocked and right) else law.window
        down = law.emergency if (blocked and not right) else law.window
        return VREF + up, VREF - down

    def alert(self):
        upper, lower = self.alert_window()
        self.armed = 1 if self.vout < lower else (-1 if self.vout > upper else 0)
        self.halted_until_alert = False
        if self.armed and self.next_step is None:
            self.next_step = self.time + self.law.launch + self.law.decision

    def coarse_step(self):
        """One control unit: compare VOUT with the boundary unit's tap and move."""
        law = self.law
        self.next_step = None
        direction = self.armed
        before = self.coarse
        forced = False
        if direction == 0:
            direction = 1 if self.carry else (-1 if self.borrow else 0)
            forced = direction != 0
        if direction > 0 and self.coarse < 8:
            unit = self.coarse + 1
            agrees = unit == 8 or forced or self.vout < VREF + law.lower_taps[unit - 1]
            if agrees:
                self.coarse += 1
        elif direction < 0 and self.coarse > 0:
            unit = self.coarse
            agrees = unit == 8 or forced or self.vout > VREF + law.upper_taps[unit - 1]
            if agrees:
                self.coarse -= 1
        else:
            agrees = False
        if forced:
            self.carry = self.borrow = False
        if agrees and self.armed:
            self.next_step = self.time + law.delay2 + law.decision
        elif self.armed:
            self.halted_until_alert = True
        if self.coarse != before:
            self.coarse_trace.append((self.time, self.coarse))

    def restart_with_request(self, expected):
        """A carry or borrow restarts the fine code at once; its unit lands a decision later."""
        self.last_move_right = expected > self.coarse
        self.seen_coarse = expected
        self.moved_since_freeze = True
        self.fine, self.step_size, self.acquiring = 18, 8, True
        self.history = []

    def fine_clock(self):
        law = self.law
        below = self.vout < VREF
        if (self.carry or self.borrow) and self.coarse == self.seen_coarse:
            self.carry = self.borrow = False
        if self.coarse != self.seen_coarse and not (self.carry or self.borrow):
            self.last_move_right = self.coarse > self.seen_coarse
            self.seen_coarse = self.coarse
            self.moved_since_freeze = True
            self.fine, self.step_size, self.acquiring = 18, 8, True
            self.frozen, self.history, self.pinned = False, [], 0
            self.carry = self.borrow = False
            return
        if self.frozen:
            if self.armed:
                self.frozen, self.history = False, []
            return
        if self.acquiring:
            self.fine = min(36, self.fine + self.step_size) if below else max(0, self.fine - self.step_size)
            self.acquiring = self.step_size > 1
            self.step_size //= 2
        elif self.carry or self.borrow:
            pass
        elif below:
            if self.fine < 36:
                self.fine += 1
            elif self.coarse < 8:
                self.carry = True
                self.restart_with_request(self.coarse + 1)
            self.pinned = 0
        elif self.fine > 0:
            self.fine -= 1
            self.pinned = 0
        else:
            if self.coarse > 0:
                self.borrow = True
                self.restart_with_request(self.coarse - 1)
            self.pinned = min(self.pinned + 1, 8)
        self.history = (self.history + [self.fine])[-law.freeze_depth:]
        settled = len(self.history) == law.freeze_depth and max(self.history) - min(self.history) <= law.freeze_span
        if not self.acquiring and settled:
            self.frozen = True
            self.fine = (max(self.history) + min(self.history)) // 2
        elif self.pinned >= 7 and self.fine == 0 and not below:
            self.frozen = True
        if (self.carry or self.borrow) and self.next_step is None and not self.armed:
            self.next_step = self.time + self.law.decision

    def run(self, load, stop, record=None):
        """Advance to stop with load(t) in amperes; record (t, vout, coarse, fine, frozen)."""
        law = self.law
        while self.time < stop:
            self.time += self.dt
            current = self.array_current() - load(self.time) - law.i_bleed
            self.vout += current * self.dt / law.c_out
            if self.time >= self.next_alert:
                self.next_alert += law.alert_period
                self.alert()
            if self.next_step is not None and self.time >= self.next_step and not self.halted_until_alert:
                self.coarse_step()
            if self.time >= self.next_fine:
                self.next_fine += law.fine_period
                self.fine_clock()
            if record is not None:
                record.append((self.time, self.vout, self.coarse, self.fine, self.frozen))


def settle_code(corner, load_a):
    """Coarse and fine code that carry a static load at VREF."""
    fingers = (load_a + LawParameters().i_bleed) / finger_current(corner)(VREF)
    coarse = min(int(fingers // 32), 8)
    return coarse, int(min(36, round(fingers - 32 * coarse)))


def moves_after(trace, start, gap=5e-9):
    """Bursts of coarse moves after the first one that follows start."""
    times = [time for time, _ in trace if time >= start]
    bursts = 0
    previous = None
    for time in times:
        if previous is None or time - previous > gap:
            bursts += 1
        previous = time
    return max(bursts - 1, 0)


def reversals(trace, start):
    """Coarse moves against the direction of the one before."""
    count, previous, direction = 0, start, 0
    for _, code in trace:
        step = 1 if code > previous else -1
        if direction and step != direction:
            count += 1
        direction, previous = step, code
    return count


def case_step(corner, law):
    """(a) 1 to 10 mA in 50 ns from a frozen 1 mA state."""
    coarse, fine = settle_code(corner, 1e-3)
    regulator = Regulator(corner, law, VREF, coarse, fine)
    record = []
    load = lambda t: 1e-3 if t < 400e-9 else min(10e-3, 1e-3 + 9e-3 * (t - 400e-9) / 50e-9)
    regulator.run(load, 1.4e-6, record)
    data = np.array(record)
    before = data[(data[:, 0] > 300e-9) & (data[:, 0] < 400e-9), 1].mean()
    undershoot = before - data[data[:, 0] >= 400e-9, 1].min()
    settled = data[data[:, 0] > 1.2e-6, 1].mean()
    outside = np.nonzero((data[:, 0] >= 400e-9) & (np.abs(data[:, 1] - settled) > 15e-3))[0]
    recovery = data[outside[-1], 0] - 400e-9 if outside.size else 0.0
    moves = moves_after(regulator.coarse_trace, 400e-9)
    return {"undershoot_mv": 1e3 * undershoot, "moves_after_first": moves,
            "recovery_ns": 1e9 * recovery, "settled_error_mv": 1e3 * abs(settled - VREF),
            "pass": undershoot <= 0.090 and moves <= 2}


def case_static(corner, law, loads):
    """(b), (c) each static load reaches freeze with no coarse toggling."""
    misses = []
    for load_a in loads:
        coarse, fine = settle_code(corner, load_a)
        regulator = Regulator(corner, law, VREF, coarse, 18, dt=50e-12)
        regulator.seen_coarse = coarse
        regulator.acquiring, regulator.step_size = True, 8
        regulator.run(lambda t: load_a, 1.2e-6)
        toggles = reversals(regulator.coarse_trace, coarse)
        if not regulator.frozen or toggles > 0:
            misses.append(f"{1e3 * load_a:.1f} mA (frozen {regulator.frozen}, coarse reversals {toggles})")
    return {"loads": len(loads), "misses": misses, "pass": not misses}


def case_wake(corner, law):
    """(d) from a discharged output into 1 mA: within 35 mV of VREF for good by 600 ns."""
    regulator = Regulator(corner, law, 0.0, 0, 18)
    regulator.next_alert = 16 * law.alert_period
    record = []
    regulator.run(lambda t: 1e-3, 1.2e-6, record)
    data = np.array(record)
    outside = np.nonzero(np.abs(data[:, 1] - VREF) > 35e-3)[0]
    settle = data[outside[-1], 0] if outside.size else 0.0
    return {"settle_ns": 1e9 * settle, "pass": settle <= 600e-9}


def main():
    parser = argparse.ArgumentParser(description="Run the loop model's cases at the three corners.")
    parser.add_argument("--quick", action="store_true", help="static loads in 1 mA steps")
    args = parser.parse_args()
    law = LawParameters()
    step = 1e-3 if args.quick else 0.1e-3
    loads = list(np.arange(1e-3, 10e-3 + step / 2, step))
    print(f"law: window +-{1e3 * law.window:.0f} mV, Delay2 {1e12 * law.delay2:.0f} ps, "
          f"lower taps {[round(1e3 * tap) for tap in law.lower_taps]} mV")
    print(f"{'corner':<10} {'case':<28} {'result':<6} figures")
    for corner in CORNERS:
        step_case = case_step(corner, law)
        print(f"{corner:<10} {'(a) 1 to 10 mA in 50 ns':<28} {'pass' if step_case['pass'] else 'MISS':<6} "
              f"undershoot {step_case['undershoot_mv']:.1f} mV, moves after first burst "
              f"{step_case['moves_after_first']}, recovery {step_case['recovery_ns']:.0f} ns, "
              f"settled error {step_case['settled_error_mv']:.1f} mV")
        static = case_static(corner, law, loads)
        print(f"{corner:<10} {'(b) static 1 to 10 mA':<28} {'pass' if static['pass'] else 'MISS':<6} "
              f"{static['loads']} loads, misses: {', '.join(static['misses'][:4]) or 'none'}"
              + (f" and {len(static['misses']) - 4} more" if len(static['misses']) > 4 else ""))
        light = case_static(corner, law, [0.0, 1e-3])
        print(f"{corner:<10} {'(c) no load and 1 mA':<28} {'pass' if light['pass'] else 'MISS':<6} "
              f"misses: {', '.join(light['misses']) or 'none'}")
        wake = case_wake(corner, law)
        print(f"{corner:<10} {'(d) wake into 1 mA':<28} {'pass' if wake['pass'] else 'MISS':<6} "
              f"settled in {wake['settle_ns']:.0f} ns")


if __name__ == "__main__":
    main()
