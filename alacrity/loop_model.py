"""Loop model of AlacrityRail's control law (rules R1 to R13 of the README, "Control law").

The output integrates the array current less the load and the bleeder on C_out:

    C_out dVOUT/dt = (32 C + F) I_finger(VOUT) - I_load(t) - I_bleed

C is the coarse code (eight units of 32 fingers), F the applied fine code (36 fingers).
Every comparator samples VOUT at its clock or strobe edge against its own tap plus its
offset, and its decision acts one decision time later. Taps, decision times, offset
sigmas, the unit's edge, the bleeder, the kit delay cells of the launch, strobe, Delay2 and
removal gap, and the step comparator's start from EN are each corner's block figures
(tables/block_figures.csv); the finger's current against VOUT is the device table.
The controller's clocking is the RTL's (rtl/alacrityrail_controller.sv): the fine decision
is read one alert period after its sample, in tracking the sample is the second alert edge
after CLK_FINE rises, and a wake from freeze samples two alert edges after the alert's.
Between events VOUT is integrated in steps of at most DT.
"""

import argparse
import csv
import dataclasses
import heapq
import itertools
import multiprocessing
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
CORNERS = ("typical", "slow_cold", "fast_hot")
VREF = 0.8
C_OUT = 200e-12
DT = 50e-12
ALERT_PERIOD = 2e-9          # CLK_ALERT, 500 MHz
FAST_PERIOD = 4e-9           # CLK_ALERT divided by two
FINE_PERIOD = 40e-9          # CLK_FINE, 25 MHz
STARTUP = 16 * ALERT_PERIOD  # alert start-up after PD falls
FINE_PHASE = 1e-9 + 3e-9     # CLK_FINE rises at 1 ns (the benches); synchroniser, then the sample
BRIDGE_IN = 10e-12           # analog to logic bridge
BRIDGE_OUT = 30e-12          # d_cosim's 10 ps and half the output bridge's 40 ps edge


@dataclasses.dataclass(frozen=True)
class Law:
    """The control law's numbers (AlacrityRail architecture, "Control law")."""

    restart: int = 18             # fine code after a coarse move
    acquire_decisions: int = 24
    acquire_step: int = 8         # first integrator step, halving at each reversal
    acquire_code0: bool = True    # after a move to coarse code 0, where the output integrates the code:
    acquire_step_code0: int = 2   # an integrator step that stays, and
    acquire_proportional_code0: int = 8  # a proportional term that holds VOUT while the integrator moves
    proportional: int = 4         # units, acquisition
    hold_after_move: int = 3      # decisions in the move's direction ignored after a coarse move
    proportional_code0: int = 3   # units, tracking at coarse code 0
    freeze_reversals: int = 3
    duty_decisions: int = 16
    pinned_read: int = 2          # VREF decisions at a rail before the pinned pair is read
    pinned_read_against: int = 4  # the same, for a carry or borrow against the move being settled
    pinned_freeze: int = 8
    wake_step_max: int = 8
    wake_still: int = 16          # fast decisions with no new lower threshold before a wake carry
    wake_still_below: int = 16    # the same, below every lower threshold
    fine_read: float = 2e-9       # the fine decision is read one alert period after its sample
    wake_sample: int = 2          # alert periods from the waking alert's sample to the fine comparator's
    resettle: str = "both"        # after a move against the settling direction (S9): "both" sides read their
                                  # emergency thresholds; it sets the direction: "carry" a carry or borrow,
                                  # "reverse" any such move; "none" (the plan)
    resettle_code: int = 0        # "both" only where the move leaves at most this many units on (light load)
    settle_until: str = "acquisition"  # the settling direction holds through the acquisition after the last
                                       # coarse move, or until the next "freeze" (the previous law)
    settle_cap: bool = False      # a burst against the settling direction moves a unit only while the net
                                  # count moved with it is above zero (the previous law)
    settle_removal: bool = False  # after a removal the lower side reads its emergency threshold while the
                                  # settling holds (the previous law); False: only after an adding move does
                                  # a side, the upper
    code0_floor: int = 6          # lowest integrator code in the acquisition after a removal to coarse code 0,
                                  # below each corner's 1 mA code (0: none, the previous law)
    wake_step: int = 2            # 0: an alert wakes the frozen loop into tracking (R10); else acquisition's first step
    wake_code0: bool = True       # a wake from freeze at coarse code 0 acquires with acquire_step_code0 and
                                  # acquire_proportional_code0, as after a move there
    wake_doubling: bool = False   # the plan's doubling wake step (True) or the slope-limited wake
    wake_grow: int = 4            # units added when VOUT stalls below every lower threshold
    wake_slow: int = 4            # fast decisions with no threshold crossed before one unit more
    duty_shift_counting: bool = False  # the pair may also move while counting, never back
    duty_shift: int = 8           # equal decisions in a row that move the dither's pair by one unit
    duty_span: int = 2            # the duty is counted between n and n + 2 (the plan: n + 1)
    bottom_duty: bool = True      # at coarse code 0 the pinned freeze at fine 0 counts the duty of 0 and 2 instead
    duty_middle_code0: bool = True  # at coarse code 0 the pair is centred on the last tracking cycle's middle
    duty_hold_code0: bool = True  # at coarse code 0 an alert ends the duty count before its first reversal too,
                                  # and duty_shift equal decisions while counting move the pair and restart it
                                  # (False: the count runs on to its 16 decisions, alerts only after it began)


LAW = Law()


@dataclasses.dataclass(frozen=True)
class Offsets:
    """Each comparator's input offset in volts, added to its threshold."""

    name: str = "none"
    alert_dn: float = 0.0         # window pairs
    alert_up: float = 0.0
    emg_dn: float = 0.0           # emergency pairs
    emg_up: float = 0.0
    step_lower: tuple = (0.0,) * 7  # each step comparator's lower and upper pair, units 1 to 7
    step_upper: tuple = (0.0,) * 7
    fine: float = 0.0             # fine comparator: VREF pair, pinned pairs
    fine_low: float = 0.0
    fine_high: float = 0.0


def block_figures(corner):
    """The corner's column of tables/block_figures.csv."""
    with open(TABLES / "block_figures.csv") as handle:
        rows = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(rows)
        column = header.index(corner)
        return {row[0]: float(row[column]) for row in rows}


DRAWS = (1, 2)  # seeds of the drawn offset cases


def offset_cases(figures):
    """No offset; every comparator's pair at +-3 of its own sigma, the alerts in the same and
    opposite signs (window and emergency pair of one comparator alike), the step and fine pairs
    together in each sign; and two draws, each pair its own offset from its own sigma."""
    def s(name):
        return 3e-3 * figures[f"sigma_{name}_mv"]
    cases = [Offsets()]
    for dn, up, name in ((1, 1, "alerts +"), (-1, -1, "alerts -"), (1, -1, "narrowed"), (-1, 1, "widened")):
        for sign in (1, -1):
            cases.append(Offsets(f"{name}, fine {'+-'[sign < 0]}",
                                 dn * s("alert_window"), up * s("alert_window"),
                                 dn * s("alert_emergency"), up * s("alert_emergency"),
                                 (sign * s("step_lower"),) * 7, (sign * s("step_upper"),) * 7,
                                 sign * s("fine"), sign * s("fine_low"), sign * s("fine_high")))
    for seed in DRAWS:
        draw = np.random.default_rng(seed).standard_normal(23) / 3
        cases.append(Offsets(f"drawn, seed {seed}",
                             draw[0] * s("alert_window"), draw[1] * s("alert_window"),
                             draw[2] * s("alert_emergency"),
                             draw[3] * s("alert_emergency"),
                             tuple(draw[4:11] * s("step_lower")), tuple(draw[11:18] * s("step_upper")),
                             draw[18] * s("fine"), draw[19] * s("fine_low"), draw[20] * s("fine_high")))
    return cases


class Plant:
    """Switch array, output capacitor, bleeder and load."""

    def __init__(self, corner, figures):
        rows = []
        with open(TABLES / f"pmos_switch_{corner}.csv") as handle:
            for row in csv.reader(line for line in handle if not line.startswith("#")):
                if row[0] != "vds_v":
                    rows.append((float(row[1]), float(row[2]) * 1e-6))
        rows.sort()
        self.grid = np.arange(0.0, 1.4, 1e-3)
        self.finger = np.interp(self.grid, [r[0] for r in rows], [r[1] for r in rows])
        self.bleed = 1e-6 * figures["bleeder_ua"]

    def i_finger(self, vout):
        return self.finger[min(max(int(vout * 1000.0), 0), len(self.finger) - 1)]


class Regulator:
    """The controller's rules on the plant, event by event."""

    def __init__(self, corner, law=None, offsets=Offsets(), figures=None):
        law = law or LAW
        self.figures = figures or block_figures(corner)
        f = self.figures
        self.law, self.offsets = law, offsets
        self.plant = Plant(corner, f)
        self.vref = VREF + 1e-3 * f["vref_shift_mv"]
        self.t_alert = 1e-12 * max(f["alert_decision_dn_ps"], f["alert_decision_up_ps"])
        self.t_step = 1e-12 * (f["step_decision_ps"] + f["step_done_after_out_ps"])
        # the controller reads the fine decision on the CLK_ALERT edge where the fine clock falls
        self.t_fine = max(1e-12 * f["fine_decision_ps"], law.fine_read)
        self.t_unit = 1e-12 * f["unit_edge_ps"]
        # kit delay cells at the corner, with the bridges that the cosimulation passes
        self.t_launch = BRIDGE_IN + BRIDGE_OUT + 1e-12 * f["delay_launch_ps"] + BRIDGE_IN
        self.t_strobe = BRIDGE_OUT + 1e-12 * f["delay_strobe_ps"] + BRIDGE_IN + BRIDGE_OUT
        self.t_delay2 = {1: 1e-12 * f["delay_launch_ps"], 0: 1e-12 * f["delay_launch_fall_ps"]}
        self.t_gap = {1: 1e-12 * f["delay_gap_rise_ps"], 0: 1e-12 * f["delay_gap_fall_ps"]}
        self.t_step_start = 1e-12 * f["step_start_ps"]
        self.lower = [1e-3 * f[f"step_lo{k}_mv"] for k in range(1, 8)]
        self.upper = [1e-3 * f[f"step_hi{k}_mv"] for k in range(1, 8)]
        self.time, self.vout = 0.0, VREF
        self.events, self.order = [], itertools.count()
        self.load = lambda t: 0.0
        self.record = []
        # coarse shift register
        self.coarse = 0
        self.coarse_trace = []
        self.arm_right = self.arm_left = False
        self.stepping = False
        self.halted = 0                 # direction of a halted burst, until the next alert decision
        self.arm_since = {1: None, -1: None}
        self.step_en = 0.0              # the step comparators' enable rose (None: off in freeze)
        self.code_time = 0.0            # last change of the coarse code
        self.force = 0                  # direction of a forced boundary step still to come
        self.settle_dir, self.settle_net = 0, 0
        self.reversed = False           # a move against the settling direction while it holds
        self.masked = False
        # fine loop
        self.mode = "track"
        self.integ = self.applied = law.restart
        self.fine_epoch = 0             # a restart re-phases the fine clock
        self.count = 0
        self.step = 1
        self.last = 0
        self.reversals = 0
        self.cycle = []
        self.pinned = 0
        self.read_pinned = False
        self.pinned_inside = False
        self.duty_low, self.duty_ones = 0, 0
        self.pattern, self.slot = [], 0
        self.turn = 0                   # integrator at the last tracking reversal
        self.code0 = False
        self.last_alert = -1.0
        self.duty_start = 0.0
        self.wake_level, self.wake_still = 0, 0
        self.wake_equal = 0
        self.last_fine_edge = 0.0
        self.frozen_since = None
        self.frozen_spans = []

    # event queue
    def at(self, time, action, *args):
        heapq.heappush(self.events, (time, next(self.order), action, args))

    def run(self, stop):
        while self.events and self.events[0][0] <= stop:
            time, _, action, args = heapq.heappop(self.events)
            self.advance(time)
            action(*args)
        self.advance(stop)

    def advance(self, time):
        """C_out dV/dt = (32 C + F) I_finger(V) - I_load - I_bleed, in steps of at most DT."""
        plant = self.plant
        while self.time < time - 1e-15:
            h = min(DT, time - self.time)
            fingers = 32 * self.coarse + self.applied
            current = fingers * plant.i_finger(self.vout) - self.load(self.time) - plant.bleed
            self.vout += current * h / C_OUT
            self.time += h
            self.record.append((self.time, self.vout, self.coarse, self.applied, self.mode == "frozen",
                                self.emergency()[0]))

    # R1 alert, R2 masks, R3 emergency side
    def emergency(self):
        """Whether the lower and the upper side read their emergency thresholds (R3)."""
        if self.mode == "frozen":
            return False, False
        removal = self.settle_dir < 0 and self.law.settle_removal
        return removal or self.reversed, self.settle_dir > 0 or self.reversed

    def thresholds(self):
        f, o = self.figures, self.offsets
        emergency_dn, emergency_up = self.emergency()
        up = 1e-3 * f["emg_up_mv"] + o.emg_up if emergency_up else 1e-3 * f["v_up_mv"] + o.alert_up
        dn = 1e-3 * f["emg_dn_mv"] + o.emg_dn if emergency_dn else 1e-3 * f["v_dn_mv"] + o.alert_dn
        return self.vref + dn, self.vref + up

    def alert_edge(self):
        self.at(self.time + ALERT_PERIOD, self.alert_edge)
        low, high = self.thresholds()
        self.at(self.time + self.t_alert, self.alert_decided, self.vout < low, self.vout > high)
        # a halted unit is released on CLK_ALERT's falling edge, by which the decision is valid
        self.at(self.time + ALERT_PERIOD / 2, self.release_halt)

    def release_halt(self):
        if self.halted:
            self.halted = 0
            self.launch()

    def alert_decided(self, below, above):
        if below or above:
            self.last_alert = self.time
            if self.step_en is None:
                # the step comparators are enabled straight from the alert's output in freeze
                self.step_en = self.time + BRIDGE_IN + BRIDGE_OUT
        self.arm_right = below and not self.masked
        self.arm_left = above and not self.masked
        for direction, armed in ((1, self.arm_right), (-1, self.arm_left)):
            if not armed:
                self.arm_since[direction] = None
            elif self.arm_since[direction] is None:
                self.arm_since[direction] = self.time
        pinned_way = 1 if self.integ >= 36 else -1
        if self.pinned >= self.law.pinned_read and (self.arm_right if pinned_way > 0 else self.arm_left):
            # R5: a burst armed the pinned code's way forces its boundary step
            self.force = self.force or pinned_way
        if self.mode == "frozen" and (self.arm_right or self.arm_left):
            self.wake_from_freeze(1 if self.arm_right else -1)
        self.launch()

    def launch(self):
        """A burst or a forced step starts after the launch cells, one step at a time; an arm that
        stays high keeps its launch, so a halted burst restarts after the strobe alone."""
        direction = 1 if self.arm_right else (-1 if self.arm_left else self.force)
        if self.stepping or not direction or self.halted == direction:
            return
        if self.arm_since[direction] is None:
            self.arm_since[direction] = self.time   # a carry or borrow through the same launch
        start = max(self.time, self.arm_since[direction] + self.t_launch) + self.t_strobe
        if self.step_en is not None:
            start = max(start, self.step_en + self.t_step_start)
        self.stepping = True
        self.at(start, self.strobe, direction)

    # R4 steps, R5 forced steps
    def strobe(self, direction):
        forced = self.force == direction
        unit = self.coarse + 1 if direction > 0 else self.coarse
        reverse = self.law.settle_cap and self.settle_dir == -direction and self.settle_net <= 0
        if unit < 1 or unit > 8 or (reverse and not forced):
            self.stepping = False
            self.halted = direction if direction == (1 if self.arm_right else -1 if self.arm_left else 0) else 0
            if forced:
                self.force = 0
            return
        if unit == 8:
            agrees, wait = True, 0.0
        elif direction > 0:
            agrees, wait = self.vout < self.vref + self.lower[unit - 1] + self.offsets.step_lower[unit - 1], self.t_step
        else:
            agrees, wait = self.vout > self.vref + self.upper[unit - 1] + self.offsets.step_upper[unit - 1], self.t_step
        # DONE (or unit 8's strobe) clocks the code through the input bridge
        self.at(self.time + wait + BRIDGE_IN, self.step_decided, direction, agrees or forced, forced)

    def step_decided(self, direction, moves, forced):
        if forced:
            self.force = 0
        if not moves:
            self.stepping, self.halted = False, direction
            return
        self.coarse += direction
        self.code_time = self.time
        self.coarse_trace.append((self.time, self.coarse))
        self.at(self.time + BRIDGE_OUT + self.t_unit / 2, self.unit_landed, direction, forced)
        # the code's parity through Delay2 (adding) or the gap (removing), rising to an odd code
        cells = self.t_delay2 if direction > 0 else self.t_gap
        self.at(self.time + BRIDGE_OUT + cells[self.coarse % 2] + BRIDGE_IN, self.next_step, direction)

    def next_step(self, direction):
        self.stepping = False
        armed = self.arm_right if direction > 0 else self.arm_left
        if armed and self.halted != direction:
            self.stepping = True
            self.at(self.time + self.t_strobe, self.strobe, direction)
        else:
            self.launch()

    def unit_landed(self, direction, forced=False):
        """The unit's current flows: settling bookkeeping (R3) and the fine restart (R6)."""
        against = self.settle_dir == -direction
        if self.mode != "wake" and against and self.law.resettle == "both" and self.coarse <= self.law.resettle_code:
            # a move against the settling direction: both sides read their emergency thresholds
            self.reversed = True
        if self.mode != "wake" and ((forced and self.law.resettle == "carry")
                                    or (against and self.law.resettle == "reverse")):
            # the variants in which the move sets the settling direction, so that the side that
            # would undo it reads its emergency threshold while the settling holds
            self.settle_dir, self.settle_net = direction, 1
        elif self.settle_dir == 0:
            self.settle_dir, self.settle_net = direction, 1
        else:
            self.settle_net += 1 if direction == self.settle_dir else -1
            self.settle_net = max(self.settle_net, 0)
        if self.mode == "frozen":
            self.unfreeze()
        if self.mode == "wake":
            self.integ = self.applied = self.law.restart
            self.step, self.wake_equal, self.wake_still = 1, 0, 0
            return
        # the controller sees the move at the next alert edge and clocks the fine comparator at the one after
        self.start_acquisition(self.law.restart, first=self.next_alert_edge(self.code_time) + ALERT_PERIOD,
                               after_move=True)
        self.hold_dir = direction
        self.removal0 = self.code0 and direction < 0

    # R6 acquisition, R7 tracking, R8 duty and freeze, R9 pinned freeze
    def start_acquisition(self, code, step=None, first=None, after_move=False, from_freeze=False):
        self.integ = self.applied = code
        self.mode, self.count, self.last, self.hold_dir = "acquire", 0, 0, 0
        self.removal0 = False
        # a move that lands at coarse code 0 acquires with the integrating output's numbers
        self.code0 = (after_move or from_freeze) and self.coarse == 0 and self.law.acquire_code0
        self.step = step or (self.law.acquire_step_code0 if self.code0 else self.law.acquire_step)
        self.pinned, self.read_pinned, self.reversals, self.pinned_inside = 0, False, 0, False
        self.fine_epoch += 1
        self.at(self.next_fast_edge() if first is None else first, self.fine_edge, self.fine_epoch)

    def next_fast_edge(self):
        return (np.floor(self.time / FAST_PERIOD + 1e-9) + 1) * FAST_PERIOD

    @staticmethod
    def next_alert_edge(time):
        return (np.floor(time / ALERT_PERIOD + 1e-9) + 1) * ALERT_PERIOD

    def fine_period(self):
        fast = self.mode in ("acquire", "duty", "wake", "fast_track")
        return FAST_PERIOD if fast else FINE_PERIOD

    def next_fine_edge(self):
        """The fast clock's next edge, or in tracking the next sample after a CLK_FINE rise."""
        if self.fine_period() == FAST_PERIOD:
            return self.time + FAST_PERIOD
        return (np.floor((self.time - FINE_PHASE) / FINE_PERIOD + 1e-9) + 1) * FINE_PERIOD + FINE_PHASE

    def fine_edge(self, epoch):
        if epoch != self.fine_epoch or self.mode == "frozen":
            return
        phase = (self.time - FINE_PHASE) % FINE_PERIOD
        if self.fine_period() == FINE_PERIOD and 1e-12 < phase < FINE_PERIOD - 1e-12:
            # tracking samples only after a CLK_FINE rise
            self.at(self.next_fine_edge(), self.fine_edge, epoch)
            return
        self.last_fine_edge = self.time
        self.at(self.next_fine_edge(), self.fine_edge, epoch)
        f, o = self.figures, self.offsets
        if self.read_pinned and self.pinned >= self.law.pinned_read:
            if self.integ >= 36:
                threshold = 1e-3 * f["fine_dn_mv"] + o.fine_low
            else:
                threshold = 1e-3 * f["fine_up_mv"] + o.fine_high
            self.at(self.time + self.t_fine, self.pinned_decided, epoch,
                    self.vout < self.vref + threshold, self.integ >= 36)
        else:
            self.at(self.time + self.t_fine, self.fine_decided, epoch, self.vout < self.vref + o.fine)
        at_top = self.integ >= 36
        against = self.settle_dir == (-1 if at_top else 1)
        needed = self.law.pinned_read_against if against else self.law.pinned_read
        if self.pinned >= needed and self.mode not in ("wake", "duty"):
            self.read_pinned = not self.read_pinned
        else:
            self.read_pinned = False

    def pinned_decided(self, epoch, below, at_top):
        if epoch != self.fine_epoch:
            return
        self.pinned_inside = (not below) if at_top else below
        if self.force:
            return
        if at_top and below and self.coarse < 8:
            self.force = 1
        elif not at_top and not below and self.coarse > 0:
            self.force = -1
        if self.force:
            self.launch()

    def fine_decided(self, epoch, below):
        if epoch != self.fine_epoch or self.mode == "frozen":
            return
        d = 1 if below else -1
        law = self.law
        rail = (self.integ >= 36 and d > 0) or (self.integ <= 0 and d < 0)
        self.pinned = self.pinned + 1 if rail else 0
        if self.mode == "wake":
            return self.wake_decided(d)
        if self.mode == "acquire":
            if self.hold_dir == d and self.count < law.hold_after_move:
                # VOUT has not crossed VREF since the move: the fine code waits for it
                self.count += 1
                self.applied = self.integ
                self.last = 0
                return
            self.hold_dir = 0
            if self.last and d != self.last and not self.code0:
                self.step = max(1, self.step // 2)
            # after a removal to coarse code 0 the integrator stays at the floor or above
            floor = self.law.code0_floor if self.removal0 else 0
            self.integ = min(36, max(floor, self.integ + self.step * d))
            proportional = law.acquire_proportional_code0 if self.code0 else law.proportional
            self.applied = min(36, max(0, self.integ + proportional * d))
            self.count += 1
            if self.count >= law.acquire_decisions:
                self.mode, self.reversals, self.cycle = ("fast_track" if self.coarse == 0 else "track"), 0, []
                self.applied = self.integ
                if law.settle_until == "acquisition":
                    # the move is absorbed: both sides of the alert read their window taps again
                    self.settle_dir, self.settle_net, self.reversed = 0, 0, False
        elif self.mode in ("track", "fast_track"):
            middle = None
            if self.last and d != self.last:
                self.reversals += 1
                self.cycle = [self.cycle[-1]] if self.cycle else []
                if self.reversals > 1:
                    # the integrator's turning points: the last cycle's middle carries the load
                    middle = (self.turn + self.integ + 1) // 2
                self.turn = self.integ
            self.integ = min(36, max(0, self.integ + d))
            self.cycle.append(self.integ)
            self.applied = self.integ
            if self.coarse == 0:
                self.applied = min(36, max(0, self.integ + law.proportional_code0 * d))
            if self.reversals >= law.freeze_reversals:
                if self.coarse == 0 and law.duty_middle_code0 and middle is not None:
                    # at coarse code 0 the pair is centred on the middle of the last cycle
                    self.start_duty(min(max(middle - 1, 0), 36 - law.duty_span))
                else:
                    self.start_duty(min(min(self.cycle[-2:]), 36 - law.duty_span))
        elif self.mode == "duty":
            self.same = self.same + 1 if d == self.last else 1
            may_shift = not self.counting or (law.duty_shift_counting and self.shifted != -d)
            if law.duty_hold_code0 and self.coarse == 0 and self.last_alert > self.time - FAST_PERIOD:
                # at coarse code 0 an alert ends the duty count at once, before its first reversal too
                self.mode, self.reversals, self.cycle = "fast_track", 0, []
                self.integ, self.last = self.applied, 0
                return
            if law.duty_hold_code0 and self.coarse == 0 and self.counting and self.same >= law.duty_shift \
                    and self.duty_low + d >= 0:
                # VOUT has left VREF while counting: the pair is off the load, the count restarts
                # (not at the bottom, where the bleeder alone pulls VOUT back)
                may_shift, self.counting, self.count, self.duty_ones = True, False, 0, 0
            if law.bottom_duty and self.coarse == 0 and self.duty_low + d < 0:
                # at the bottom of coarse code 0 the bleeder alone pulls VOUT back: no move
                may_shift = False
            if self.same >= law.duty_shift and may_shift:
                if not 0 <= self.duty_low + d <= 36 - law.duty_span:
                    # the load is past the rail: back to tracking, where the pinned rules act
                    self.mode, self.reversals, self.cycle = ("fast_track" if self.coarse == 0 else "track"), 0, []
                    self.integ = self.applied = min(36, max(0, self.duty_low + law.duty_span * (d > 0)))
                    self.last = d
                    return
                self.duty_low += d
                self.shifted = d
                self.same, self.count, self.duty_ones, self.counting = 0, 0, 0, False
            if self.last and d != self.last and not self.counting:
                self.counting, self.duty_start = True, self.time
            self.applied = self.duty_low + (law.duty_span if d > 0 else 0)
            if self.counting:
                self.duty_ones += self.applied - self.duty_low
                self.count += 1
            if self.count >= law.duty_decisions:
                if self.last_alert >= self.duty_start:
                    self.mode, self.reversals, self.cycle = ("fast_track" if self.coarse == 0 else "track"), 0, []
                    self.integ = self.applied
                else:
                    # the load in eighths above n: the sum of (code - n) over 16 decisions, halved
                    eighths = (self.duty_ones + 1) // 2
                    self.freeze(self.duty_low + eighths // 8, eighths % 8)
        self.last = d
        quiet = self.time - self.last_alert > law.pinned_freeze * self.fine_period()
        if self.mode not in ("frozen", "duty") and self.pinned >= law.pinned_freeze and quiet and self.pinned_inside and not self.force:
            if law.bottom_duty and self.coarse == 0 and self.integ == 0:
                # nothing to borrow: the bleeder is the load, between 0 and 2
                self.start_duty(0)
                self.read_pinned = False
            else:
                self.freeze(self.integ, 0)

    def start_duty(self, low):
        """R8: the pair low and low + span, its duty counted from the first reversal."""
        if self.fine_period() == FINE_PERIOD:
            # from tracking the fast clock goes on one fast period after the last sample
            self.fine_epoch += 1
            self.at(self.last_fine_edge + FAST_PERIOD, self.fine_edge, self.fine_epoch)
        self.mode, self.duty_low = "duty", low
        self.duty_ones, self.count, self.duty_start = 0, 0, self.time
        self.same, self.counting, self.shifted = 0, False, 0

    def freeze(self, low, eighths):
        """R8: eight slots of CLK_ALERT/2, `eighths` of them at low + 1, spread evenly."""
        self.mode = "frozen"
        self.step_en = None
        self.pattern = [low + ((k + 1) * eighths // 8 - k * eighths // 8) for k in range(8)]
        self.slot = 0
        self.settle_dir, self.settle_net = 0, 0
        self.reversed = False
        self.frozen_since = self.time
        self.fine_epoch += 1
        self.at(self.next_fast_edge(), self.dither, self.fine_epoch)

    def dither(self, epoch):
        if epoch != self.fine_epoch or self.mode != "frozen":
            return
        self.applied = min(36, self.pattern[self.slot])
        self.slot = (self.slot + 1) % 8
        self.at(self.time + FAST_PERIOD, self.dither, epoch)

    def unfreeze(self):
        self.frozen_spans.append((self.frozen_since, self.time))
        self.frozen_since = None

    # R10 wake from freeze
    def wake_from_freeze(self, direction):
        low = min(self.pattern)
        room = (low < 36 or self.coarse < 8) if direction > 0 else (low > 0 or self.coarse > 0)
        if not room:
            return
        self.unfreeze()
        # the controller leaves freeze at the next alert edge (FINE_EN rises), and clocks the fine
        # comparator at the one after, its bias ready
        first = np.floor(self.time / ALERT_PERIOD + 1e-9) * ALERT_PERIOD + self.law.wake_sample * ALERT_PERIOD
        if self.law.wake_step:
            # the freeze's wake acquires on the fast clock from the lower dither code
            self.start_acquisition(low, self.law.wake_step, first=first, from_freeze=self.law.wake_code0)
            return
        self.integ = self.applied = low
        self.mode = "fast_track" if self.coarse == 0 else "track"
        self.reversals, self.last, self.pinned, self.cycle = 0, 0, 0, []
        self.fine_epoch += 1
        self.at(first, self.fine_edge, self.fine_epoch)

    # R11, R12 power-down and wake
    def wake_decided(self, d):
        law = self.law
        if d < 0:
            # the first move after the wake sets the settling direction (R3), as after a freeze
            self.masked = False
            self.settle_dir, self.settle_net, self.reversed = 0, 0, False
            self.start_acquisition(self.integ, self.step if law.wake_doubling else None)
            self.fine_decided(self.fine_epoch, False)
            return
        level = sum(self.vout > self.vref + tap + offset for tap, offset in zip(self.lower, self.offsets.step_lower))
        level += self.vout > self.thresholds()[0]
        crossed = level > self.wake_level
        if crossed:
            self.wake_level, self.wake_still = level, 0
        else:
            self.wake_still += 1
        if law.wake_doubling:
            # the plan's wake: the step doubles after two equal decisions, up to 8
            self.wake_equal += 1
            if self.wake_equal >= 2:
                self.step, self.wake_equal = min(2 * self.step, law.wake_step_max), 0
            self.integ = min(36, self.integ + self.step)
        elif level == 0:
            # below every lower threshold: one unit more each time VOUT has stalled
            if self.wake_still >= law.wake_still_below and self.integ < 36:
                self.integ, self.wake_still = min(36, self.integ + law.wake_grow), 0
        elif crossed:
            # rising past a threshold a fast period: one unit less
            self.integ = max(0, self.integ - 1)
        elif self.wake_still % law.wake_slow == 0:
            self.integ = min(36, self.integ + 1)
        self.applied = self.integ
        still = law.wake_still if level else law.wake_still_below
        if self.integ >= 36 and self.wake_still >= still and not self.force and self.coarse < 8:
            self.force, self.wake_still = 1, 0
            self.launch()

    # starting states
    def start_frozen(self, coarse, low, eighths, vout=VREF):
        self.coarse, self.vout = coarse, vout
        self.freeze(low, eighths)
        self.applied = self.pattern[0]
        self.at(self.time + ALERT_PERIOD, self.alert_edge)

    def start_after_move(self, coarse, direction=1, vout=VREF):
        """State just after a coarse move: the fine code restarts and acquires (R6)."""
        self.coarse, self.vout = coarse, vout
        self.settle_dir, self.settle_net = direction, 1
        self.start_acquisition(self.law.restart)
        self.at(self.time + ALERT_PERIOD, self.alert_edge)

    def start_from_test(self, coarse, fine, release, vout=VREF):
        """Codes forced through test mode until `release`, then tracking at step 1 from them, on the
        fast clock at coarse code 0, as from a freeze (the benches' preload)."""
        self.coarse, self.vout = coarse, vout
        self.integ = self.applied = fine
        self.mode = "test"
        self.at(release, self.release_test)

    def release_test(self):
        self.at(self.time + ALERT_PERIOD, self.alert_edge)
        self.mode = "fast_track" if self.coarse == 0 else "track"
        self.reversals, self.last, self.pinned, self.cycle = 0, 0, 0, []
        self.fine_epoch += 1
        first = self.next_alert_edge(self.time) + ALERT_PERIOD
        if self.mode == "track":
            first = (np.floor((first - FINE_PHASE) / FINE_PERIOD - 1e-9) + 1) * FINE_PERIOD + FINE_PHASE
        self.at(first, self.fine_edge, self.fine_epoch)

    def start_from_power_down(self, vout=0.0):
        """PD falls at t = 0 with the output discharged, or precharged (R11, R12)."""
        self.coarse, self.vout, self.masked = 0, vout, True
        self.integ = self.applied = self.law.restart
        self.mode, self.step = "wake", 1
        self.at(STARTUP, self.alert_edge)
        self.fine_epoch += 1
        self.at(STARTUP + FAST_PERIOD, self.fine_edge, self.fine_epoch)

    def start_in_duty(self, low, vout):
        """At coarse code 0, the duty count just begun from tracking downwards with the pair low,
        low + 2 (R8), as the transistors met it."""
        self.coarse, self.vout = 0, vout
        self.integ = self.applied = low
        self.mode, self.last = "fast_track", -1
        self.start_duty(low)
        self.fine_epoch += 1
        self.at(FAST_PERIOD, self.fine_edge, self.fine_epoch)
        self.at(ALERT_PERIOD, self.alert_edge)

    # results
    def trace(self):
        return np.array(self.record)

    def frozen_at_end(self):
        return self.mode == "frozen"

    def longest_freeze(self):
        spans = self.frozen_spans + ([(self.frozen_since, self.time)] if self.frozen_since is not None else [])
        return max((b - a for a, b in spans), default=0.0)


def settle_state(regulator, load):
    """Coarse code and dither (low code, eighths) that carry a static load at VREF."""
    plant = regulator.plant
    fingers = (load + plant.bleed) / plant.i_finger(VREF)
    coarse = min(int(fingers // 32), 8)
    fine = min(max(fingers - 32 * coarse, 0.0), 36.0)
    low = min(int(fine), 35)
    return coarse, low, int(round(8 * (fine - low)))


def ramp(t0, i0, i1, rise=50e-9):
    return lambda t: i0 if t < t0 else (i1 if t > t0 + rise else i0 + (i1 - i0) * (t - t0) / rise)


def bursts(trace, start, gap=8e-9):
    """Groups of coarse moves closer than the removal gap, from start on."""
    times = [t for t, _ in trace if t >= start]
    return sum(1 for i, t in enumerate(times) if i == 0 or t - times[i - 1] > gap)


def reversals(trace, start_code):
    count, previous, direction = 0, start_code, 0
    for _, code in trace:
        step = 1 if code > previous else -1
        if direction and step != direction:
            count += 1
        direction, previous = step, code
    return count


def error_after_freeze(regulator, since=0.0):
    """Largest |VOUT - VREF| from the first freeze after since to the end, whatever FROZEN does
    (the static bench's figure)."""
    data = regulator.trace()
    data = data[data[:, 0] >= since]
    frozen = data[:, 4] > 0
    # a freeze that begins after since; a freeze held from before since counts from since
    begins = np.nonzero(frozen[1:] & ~frozen[:-1])[0] + 1
    if begins.size:
        first = begins[0]
    elif frozen.all():
        first = 0
    else:
        return float("nan")
    return float(np.abs(data[first:, 1] - VREF).max())


# cases of AlacrityRail architecture, "Loop model first"
def case_a(corner, offsets):
    """(a) 1 to 10 mA in 50 ns from a frozen 1 mA state: at most two coarse moves after the first burst."""
    reg = Regulator(corner, offsets=offsets)
    reg.start_frozen(*settle_state(reg, 1e-3))
    reg.load = ramp(300e-9, 1e-3, 10e-3)
    frozen_before = None
    reg.run(300e-9)
    frozen_before = reg.frozen_at_end()
    reg.run(1.5e-6)
    data = reg.trace()
    after = data[data[:, 0] >= 300e-9]
    # as the load step bench measures it: from the mean of the 100 ns before the step
    baseline = data[(data[:, 0] >= 200e-9) & (data[:, 0] < 300e-9), 1].mean()
    undershoot = baseline - after[:, 1].min()
    overshoot = after[:, 1].max() - VREF
    settled = data[data[:, 0] > 1.4e-6, 1].mean()
    outside = np.nonzero(np.abs(after[:, 1] - settled) > 15e-3)[0]
    recovery = after[outside[-1], 0] - 300e-9 if outside.size else 0.0
    moves = max(bursts(reg.coarse_trace, 300e-9) - 1, 0)
    units = " ".join(f"{'+-'[c < p]}{1e9 * (t - 300e-9):.1f}" for (t, c), p in
                     zip(reg.coarse_trace, [reg.coarse_trace[0][1] - 1] + [c for _, c in reg.coarse_trace]))
    ok = frozen_before and moves <= 2 and undershoot <= 0.130 and reg.frozen_at_end() and recovery <= 1e-6
    return ok, (f"under {1e3 * undershoot:.1f} mV (baseline {1e3 * (baseline - VREF):+.1f}), over "
                f"{1e3 * overshoot:+.1f} mV, moves after first {moves}, recovery {1e9 * recovery:.0f} ns, "
                f"frozen before/after {frozen_before}/{reg.frozen_at_end()}, error {1e3 * abs(settled - VREF):.1f} mV, "
                f"units at ns {units}")


def first_freeze(data):
    """Time of the first frozen sample of a trace, nan if it never froze."""
    frozen = np.nonzero(data[:, 4] > 0)[0]
    return data[frozen[0], 0] if frozen.size else float("nan")


def case_release(corner, offsets):
    """(t) the load step bench's start: the corner's 1 mA code (coarse 0, fine 13 at typical) forced
    until 20 ns, then released into 0.9, 1.0 and 1.1 mA; frozen over the bench's whole 250 to 350 ns
    baseline, with no coarse move."""
    notes, ok = [], True
    for load in (0.9e-3, 1.0e-3, 1.1e-3):
        reg = Regulator(corner, offsets=offsets)
        coarse, low, eighths = settle_state(reg, 1e-3)
        reg.start_from_test(coarse, low + (eighths >= 4), 20e-9)
        reg.load = lambda t, load=load: load
        reg.run(350e-9)
        data = reg.trace()
        window = data[data[:, 0] >= 250e-9]
        held = bool(window[:, 4].all())
        first = first_freeze(data)
        good = held and not reg.coarse_trace
        ok &= good
        notes.append(f"{1e3 * load:.1f} mA {'ok' if good else 'MISS'} first freeze {1e9 * first:.0f} ns "
                     f"held {held} moves {len(reg.coarse_trace)}")
    return ok, "; ".join(notes)


RELEASE_GAPS = tuple(1e-9 * g for g in range(20, 101, 10))


def step_after_release(corner, offsets, base, gap):
    """A 50 ns release to 1 mA from the frozen state at base, then 1 to 10 mA in 50 ns starting gap
    after the release ends; the regulator run to 1.3 us after the step."""
    reg = Regulator(corner, offsets=offsets)
    reg.start_frozen(*settle_state(reg, base))
    release_start = 300e-9
    step_start = release_start + 50e-9 + gap
    release, step = ramp(release_start, base, 1e-3), ramp(step_start, 1e-3, 10e-3)
    reg.load = lambda t: release(t) if t < step_start else step(t)
    reg.run(step_start + 1.3e-6)
    data = reg.trace()
    after = data[data[:, 0] >= step_start]
    least = after[:, 1].min()
    before = data[data[:, 0] < step_start]
    # as the load step measures it, from the mean of the 100 ns before the step; and from the
    # mean of the 50 ns before it, or from VREF where that mean lies above VREF
    mean100 = before[before[:, 0] >= step_start - 100e-9, 1].mean()
    mean50 = before[before[:, 0] >= step_start - 50e-9, 1].mean()
    return reg, mean100 - least, min(mean50, VREF) - least, mean100, least, bool(before[-1, 5])


def case_step_after_release(corner, offsets):
    """(r) 1 to 10 mA in 50 ns after a 50 ns release to 1 mA from a frozen 10 mA and a frozen 3.5 mA
    state, the step caught while the loop settles the release: starting 20 to 100 ns after the
    release ends, in 10 ns steps, undershoot from the mean of the 50 ns before the step (or from
    VREF where that mean lies above it) within 130 mV; at 100 ns also as the load step measures it,
    from the mean of the 100 ns before the step; frozen at the end."""
    notes, ok = [], True
    for base in (10e-3, 3.5e-3):
        figures, misses = [], []
        for gap in RELEASE_GAPS:
            reg, under100, under, mean100, least, emergency = step_after_release(corner, offsets, base, gap)
            good = under <= 0.130 and reg.frozen_at_end()
            if abs(gap - 100e-9) < 1e-12:
                good &= under100 <= 0.130
                at100 = (f"at 100 ns {1e3 * under100:.1f} mV from the 100 ns mean (baseline "
                         f"{1e3 * (mean100 - VREF):+.1f}, least {1e3 * (least - VREF):+.1f} mV from VREF), "
                         f"lower alert on emergency at the step {emergency}")
            figures.append(f"{1e3 * under:.0f}")
            if not good:
                misses.append(f"{1e9 * gap:.0f} ns" + ("" if reg.frozen_at_end() else " not frozen"))
        ok &= not misses
        notes.append(f"from {1e3 * base:.1f} mA {'ok' if not misses else 'MISS at ' + ', '.join(misses)}: "
                     f"{' '.join(figures)} mV at 20 to 100 ns; {at100}")
    return ok, "; ".join(notes)


def case_quiescent(corner, offsets):
    """(q) the quiescent bench: codes 0 forced until 20 ns, released into no load (the bleeder alone);
    frozen over the bench's whole 500 to 700 ns window, with no coarse move."""
    reg = Regulator(corner, offsets=offsets)
    reg.start_from_test(0, 0, 20e-9)
    reg.run(700e-9)
    data = reg.trace()
    held = bool(data[data[:, 0] >= 500e-9, 4].all())
    first = first_freeze(data)
    good = held and not reg.coarse_trace
    return good, (f"first freeze {1e9 * first:.0f} ns, held {held}, moves {len(reg.coarse_trace)}, "
                  f"pattern {reg.pattern}")


def case_a2(corner, offsets):
    """(a2) 10 to 1 mA from a frozen 10 mA state, and 60 ns into the acquisition after (a)."""
    notes, ok = [], True
    for name in ("frozen", "release"):
        reg = Regulator(corner, offsets=offsets)
        if name == "frozen":
            reg.start_frozen(*settle_state(reg, 10e-3))
            reg.load = ramp(300e-9, 10e-3, 1e-3)
            start, code = 300e-9, reg.coarse
        else:
            reg.start_frozen(*settle_state(reg, 1e-3))
            step = ramp(300e-9, 1e-3, 10e-3)
            reg.load = step
            reg.run(300e-9)
            code = reg.coarse
            while not reg.coarse_trace and reg.time < 600e-9:
                reg.run(reg.time + 1e-9)
            start = (reg.coarse_trace[0][0] if reg.coarse_trace else 300e-9) + 60e-9
            release = ramp(start, 10e-3, 1e-3)
            reg.load = lambda t: step(t) if t < start else release(t)
        reg.run(start + 1.2e-6)
        flips = reversals(reg.coarse_trace, code)
        good = reg.frozen_at_end() and flips <= 2
        ok &= good
        notes.append(f"{name}: frozen {reg.frozen_at_end()}, reversals {flips}")
    return ok, "; ".join(notes)


def case_static(corner, offsets, loads):
    """(b) each load from the state after a coarse move and after 50 ns steps from 1 mA lower and higher."""
    misses, worst = [], 0.0
    for load in loads:
        for start in ("move", "lower", "higher"):
            reg = Regulator(corner, offsets=offsets)
            if start == "move":
                coarse, _, _ = settle_state(reg, load)
                reg.start_after_move(coarse)
                reg.load = lambda t, load=load: load
                t0, code = 0.0, coarse
            else:
                other = load - 1e-3 if start == "lower" else load + 1e-3
                reg.start_frozen(*settle_state(reg, max(other, 0.0)))
                reg.load = ramp(100e-9, max(other, 0.0), load)
                t0, code = 100e-9, reg.coarse
            reg.run(t0 + 1.2e-6)
            flips = reversals(reg.coarse_trace, code)
            error = error_after_freeze(reg, t0)
            if not reg.frozen_at_end() or flips > 1 or not error <= 0.035:
                misses.append(f"{1e3 * load:.1f} mA {start} (frozen {reg.frozen_at_end()}, reversals {flips}, "
                              f"error {1e3 * error:.1f} mV)")
            if error == error:
                worst = max(worst, error)
    return not misses, misses, worst


def case_light(corner, offsets):
    """(c) wake into no load and 1 +- 0.1 mA: freeze with no coarse move, VOUT within 35 mV after the
    first freeze; at no load FROZEN holds at least 200 ns at a time (the quiescent bench's window)."""
    notes, ok = [], True
    for load in (0.0, 0.9e-3, 1.0e-3, 1.1e-3):
        reg = Regulator(corner, offsets=offsets)
        reg.start_from_power_down()
        reg.load = lambda t, load=load: load
        reg.run(1.5e-6)
        moves = len(reg.coarse_trace)
        data = reg.trace()
        frozen = np.nonzero(data[:, 4] > 0)[0]
        error = float(np.abs(data[frozen[0]:, 1] - VREF).max()) if frozen.size else float("nan")
        longest = reg.longest_freeze()
        good = frozen.size > 0 and moves == 0 and error <= 0.035 and (load > 0 or longest >= 200e-9)
        ok &= good
        notes.append(f"{1e3 * load:.1f} mA {'ok' if good else 'MISS'} moves {moves} error {1e3 * error:.1f} mV"
                     + (f" longest freeze {1e9 * longest:.0f} ns" if load == 0 else ""))
    return ok, "; ".join(notes)


def case_wake(corner, offsets):
    """(d) from a discharged output into 0.9 to 1.1 mA: within 35 mV of VREF for good by 600 ns."""
    notes, ok = [], True
    for load in (0.9e-3, 1.0e-3, 1.1e-3):
        reg = Regulator(corner, offsets=offsets)
        reg.start_from_power_down()
        reg.load = lambda t, load=load: load
        reg.run(1.2e-6)
        data = reg.trace()
        outside = np.nonzero(np.abs(data[:, 1] - VREF) > 35e-3)[0]
        settle = data[outside[-1], 0] if outside.size else 0.0
        good = settle <= 600e-9 and outside[-1] < len(data) - 1
        ok &= good
        notes.append(f"{1e3 * load:.1f} mA {1e9 * settle:.0f} ns moves {len(reg.coarse_trace)}")
    return ok, "; ".join(notes)


def case_light_starts(corner, offsets):
    """(l) coarse code 0 from the starts of the load step and release benches: PD falls with VOUT
    precharged at VREF into 1 mA, frozen and held from 600 to 700 ns (the step); the same, 1 to
    10 mA from 350 ns and back to 1 mA from 400 to 450 ns, frozen at 800 ns (the bench's end);
    and the duty count begun with its pair two units above the 1 mA load and VOUT 40 mV above
    VREF (the load step at typical on transistors), frozen by 600 ns and within 18 mV of VREF
    from the first freeze to 800 ns."""
    notes, ok = [], True
    for start in ("load step", "release", "duty high"):
        reg = Regulator(corner, offsets=offsets)
        coarse, low, _ = settle_state(reg, 1e-3)
        if start == "duty high":
            reg.start_in_duty(low + 2, VREF + 40e-3)
            reg.load = lambda t: 1e-3
        else:
            reg.start_from_power_down(VREF)
            step = ramp(350e-9, 1e-3, 10e-3)
            back = ramp(400e-9, 10e-3, 1e-3)
            reg.load = (lambda t: 1e-3) if start == "load step" else (lambda t: step(t) if t < 400e-9 else back(t))
        stop = 700e-9 if start == "load step" else 800e-9
        reg.run(stop)
        data = reg.trace()
        first = first_freeze(data)
        if start == "load step":
            good = bool(data[data[:, 0] >= 600e-9, 4].all())
            detail = f"held from 600 ns {good}"
        elif start == "release":
            good = reg.frozen_at_end()
            detail = f"frozen at the end {good}"
        else:
            error = float(np.abs(data[data[:, 0] >= first, 1] - VREF).max()) if first == first else float("nan")
            good = first <= 600e-9 and error <= 18e-3
            detail = f"error from it {1e3 * error:.1f} mV"
        ok &= good
        notes.append(f"{start} {'ok' if good else 'MISS'} first freeze {1e9 * first:.0f} ns, {detail}")
    return ok, "; ".join(notes)


def boundary_crossings(regulator, code, loads):
    """Coarse moves that a load path forces: past the top (32 C + 36 fingers) or below the bottom (32 C)."""
    finger, bleed = regulator.plant.i_finger(VREF), regulator.plant.bleed
    moves = 0
    for load in loads:
        if load + bleed > (32 * code + 36) * finger:
            code, moves = code + 1, moves + 1
        elif load + bleed < 32 * code * finger:
            code, moves = code - 1, moves + 1
    return moves


def drift_triangle(base):
    """5 mA by +-0.5 mA over 2 us: up, down through base, back."""
    def load(t):
        x = (t - 100e-9) / 2e-6
        if x <= 0 or x >= 1:
            return base
        return base + 0.5e-3 * (4 * x if x < 0.25 else (2 - 4 * x if x < 0.75 else 4 * x - 4))
    return load


def drift_down(base):
    """0.5 mA down over 2 us, towards V_UP, then held."""
    return lambda t: base - 0.5e-3 * min(max((t - 100e-9) / 2e-6, 0.0), 1.0)


def case_drift(corner, offsets):
    """(e) after freeze the load drifts by +-0.5 mA over 2 us from 4.9, 5.0 and 5.1 mA, and from
    10 mA down towards V_UP: within 35 mV from the first freeze (the start) to the end, whatever
    FROZEN does, frozen at the end, no coarse move but for a coarse boundary crossed."""
    notes, ok = [], True
    for base, load in [(b, drift_triangle(b)) for b in (4.9e-3, 5.0e-3, 5.1e-3)] + [(10e-3, drift_down(10e-3))]:
        reg = Regulator(corner, offsets=offsets)
        reg.start_frozen(*settle_state(reg, base))
        held = reg.coarse
        reg.load = load
        reg.run(2.5e-6)
        data = reg.trace()
        worst = float(np.abs(data[:, 1] - VREF).max())
        allowed = boundary_crossings(reg, held, [load(t) for t in np.arange(0.0, 2.5e-6, 10e-9)])
        moves = bursts(reg.coarse_trace, 0.0)
        good = worst <= 0.035 and moves <= allowed and reg.frozen_at_end()
        ok &= good
        notes.append(f"{1e3 * base:.1f} mA{' down' if base > 6e-3 else ''} worst {1e3 * worst:.1f} mV "
                     f"moves {moves}/{allowed}{'' if reg.frozen_at_end() else ' not frozen at end'}")
    return ok, "; ".join(notes)


def case_return(corner, offsets):
    """(d2) 1 mA from the 1 mA code released 60 and 80 mV low (a unit added, then borrowed back),
    and with one unit too many: each freezes within 1 us with one move back, and after it VOUT
    stays at least 3 sigma of the step offset inside the re-added unit's lower tap, or the lower
    alert reads its emergency threshold (review of the second landing, S9)."""
    notes, ok = [], True
    f = block_figures(corner)
    margin = 3e-3 * f["sigma_step_lower_mv"]
    for start in ("60 mV low", "80 mV low", "one unit too many"):
        reg = Regulator(corner, offsets=offsets, figures=f)
        coarse, low, eighths = settle_state(reg, 1e-3)
        fine = low + (eighths >= 4)
        if start == "one unit too many":
            reg.start_from_test(coarse + 1, fine, 1e-9)
        else:
            reg.start_from_test(coarse, fine, 1e-9, vout=VREF - 1e-3 * float(start.split()[0]))
        reg.load = lambda t: 1e-3
        reg.run(1.2e-6)
        data = reg.trace()
        begin = coarse + (start == "one unit too many")
        codes = [c for _, c in reg.coarse_trace]
        first = first_freeze(data)
        # one move back: the code goes out once (the start's burst) and returns once, to stay
        flips = reversals(reg.coarse_trace, begin)
        back = [t for (t, c), p in zip(reg.coarse_trace, [begin] + codes) if c < p]
        good = first <= 1e-6 and reg.frozen_at_end() and (not codes or codes[-1] == coarse) \
            and flips <= (start != "one unit too many") and (start != "one unit too many" or codes == [coarse])
        inside = "no move back"
        if back:
            after = data[data[:, 0] >= back[-1]]
            tap = VREF + 1e-3 * f[f"step_lo{coarse + 1}_mv"]
            window = after[after[:, 5] == 0]
            if window.size:
                least = float((window[:, 1] - tap).min())
                inside = f"{1e3 * least:.1f} mV inside unit {coarse + 1}'s tap"
                good &= least >= margin
            else:
                inside = "lower alert on its emergency threshold"
        ok &= bool(good)
        notes.append(f"{start} {'ok' if good else 'MISS'} codes {[begin] + codes} "
                     f"first freeze {1e9 * first:.0f} ns, after the move back {inside}")
    return ok, f"(3 sigma {1e3 * margin:.1f} mV) " + "; ".join(notes)


def run_corner(job):
    global LAW
    corner, quick, offsets_filter, LAW = job
    figures = block_figures(corner)
    step = 1e-3 if quick else 0.1e-3
    all_loads = [round(x, 5) for x in np.arange(1e-3, 10e-3 + step / 2, step)]
    lines = []
    for offsets in offset_cases(figures):
        if offsets_filter == "none" and offsets.name != "none":
            continue
        results = {"t": case_release(corner, offsets), "q": case_quiescent(corner, offsets), "a": case_a(corner, offsets), "a2": case_a2(corner, offsets),
                   "c": case_light(corner, offsets), "d": case_wake(corner, offsets),
                   "d2": case_return(corner, offsets),
                   "e": case_drift(corner, offsets), "l": case_light_starts(corner, offsets),
                   "r": case_step_after_release(corner, offsets)}
        ok_hi, misses_hi, worst_hi = case_static(corner, offsets, [x for x in all_loads if x >= 5e-3])
        ok_lo, misses_lo, worst_lo = case_static(corner, offsets, [x for x in all_loads if x < 5e-3])
        results["b 5-10"] = (ok_hi, f"{len(misses_hi)} misses {'; '.join(misses_hi[:3])} worst error from first freeze {1e3 * worst_hi:.1f} mV")
        results["b 1-5"] = (ok_lo, f"{len(misses_lo)} misses {'; '.join(misses_lo[:3])} worst error from first freeze {1e3 * worst_lo:.1f} mV")
        for case, (ok, note) in results.items():
            binding = case not in ("a2", "b 1-5")
            verdict = "pass" if ok else ("MISS" if binding else "miss (listed)")
            lines.append(f"{corner:<10} {offsets.name:<18} ({case:<6}) {verdict:<14} {note}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the loop model's cases at the three corners.")
    parser.add_argument("--quick", action="store_true", help="static loads in 1 mA steps")
    parser.add_argument("--offsets", choices=("all", "none"), default="all")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--law", action="append", default=[], metavar="NAME=VALUE",
                        help="try another value of one of the law's numbers")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    law = dataclasses.replace(Law(), **{k: type(getattr(Law(), k))(eval(v)) for k, v in
                                        (item.split("=", 1) for item in args.law)})
    print(f"law: {law}")
    print("block figures: tables/block_figures.csv; binding cases (t), (q), (a), (b 5-10), (c), (d), (d2), (e), (l), (r); "
          "(a2) and (b 1-5) are printed with their misses")
    with multiprocessing.Pool(min(args.jobs, len(corners))) as pool:
        results = pool.map(run_corner, [(c, args.quick, args.offsets, law) for c in corners])
    lines = [line for corner_lines in results for line in corner_lines]
    print("\n".join(lines))
    misses = [line for line in lines if " MISS " in line]
    listed = [line for line in lines if "miss (listed)" in line]
    print(f"binding misses: {len(misses)}; listed misses of (a2) and (b 1-5): {len(listed)}")
    for line in misses:
        print(f"MISS {line[:60].rstrip()}")


if __name__ == "__main__":
    main()
