Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of cases was found later by reading the plan and the specification. This table keeps each failing case, its severity, the fix, and the test or run that covers it with its result so far. "Open" means the covering run does not exist yet; each open item is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - R1: coarse bursts over-correct and ring when every step tap sits at the window edge
     - serious
     - step taps graded outward from unit 1 (lower -50 to -110 mV, upper +60 to +120 mV), Delay2 of 500 ps, reverse bursts held from the coarse move itself
     - loop model case (a) passes at every corner: 66 / 90 / 43 mV undershoot, at most two moves after the first burst (``make loop-model``); load_step prints coarse_moves, result in the README
   * - R2: the fine restart throws VOUT out of the window and the coarse code toggles
     - serious
     - successive-approximation acquisition (8, 4, 2, 1); after an adding move a removing burst waits for the emergency threshold until the acquisition after it ends; after a removal an adding burst needs the window and the unit's lower tap, with the integrator floored at coarse code 0 (R3, R6); the alert comparator reads the emergency threshold on its own input pair and tap (+-200 mV), chosen by which tail the controller clocks
     - loop model (``make loop-model``): (b 5-10) passes at every corner in every offset combination; (b 1-5) is listed with 17 / 6 missed loads at slow_cold / fast_hot, some moving a unit in and out (3.0 mA at fast_hot, every pair at +3 sigma), Design failures, "Settling rule against a step soon after a release" and "Removal gap against a release"; static bench gives no figure (signoff/pending)
   * - R3: at light load fine dither starts the coarse loop
     - serious
     - unit 1 guarded by taps at -50/+60 mV, unit 8 moved on the alert alone at the top of the array
     - with the revised law (L1): loop model case (c), a wake into no load and 0.9 to 1.1 mA, passes at every corner in every offset combination with no coarse move (``make loop-model``); quiescent bench at typical frozen on codes 0 and 1 from 279 ns to the end, 108.9 uA; wake at typical 231.9 ns with no coarse move (``signoff sim``, schematic)
   * - R4: the freeze rule rarely fires
     - serious
     - freeze when the last eight fine codes span at most three units (the loop model's choice; two never froze at 1 mA on transistors), at the middle code; pinned at 0 with VOUT high for eight cycles
     - replaced by the revised law's dithered freeze (L1, P1): the load step at typical froze at 1 mA from 163 ns over its whole baseline and at 10 mA from 877 ns to the end; the quiescent bench froze from 279 ns to its end (``signoff sim``, schematic); logic bench: first case only
   * - R5: the undershoot budget did not close with a registered alert
     - serious
     - alert latch arms the burst without a register; window at +-20 mV
     - load_step at typical with the revised law (``signoff sim``, schematic): undershoot 90.99 mV below the frozen baseline, against 130 mV; the first burst adds three units 13 to 15 ns after the ramp starts; the row wants the extracted array (listed as undershoot); corners in .ci/run
   * - R6: power-down current with the bench clocks running
     - serious
     - clock input gated by PD at its first stage; array outputs gated by PD
     - powerdown at typical, clocks running: 0.024 uA (signoff sim, schematic); planted fault ungated_alert_clock, which the faults check catches
   * - R7: CI's CPU budget
     - serious
     - preload through test mode, short faults, simulated-time budgets
     - bench CPU times below; the load step at typical is over the 10-minute budget for one run (open)
   * - R8: VIN droop tilts the matching figures
     - minor
     - matching bench forces VIN at the pin
     - matching, 8 mismatch samples a corner, VIN forced at the pin, coarse 0 to 8 and fine 0 and 36 stepped: worst coarse spread 5.2 / 3.6 / 6.7 % and fine total 1.11 to 1.14 units at typical / slow_cold / fast_hot, all met (``.ci/run`` on a fresh clone of 512d0a0, schematic); earlier netlists' draws gave 3.9 / 2.8 / 4.9 % and 6.8 / 4.5 / 8.8 %
   * - R9: the ladder current budget broke at fast_hot
     - minor
     - one rppd per untapped stretch, 13.3 uA typical, upper string 1.3 % under the lower one
     - ladder bench (``signoff sim ... ladder``): 13.3 / 10.4 / 16.7 uA and net VREF current 0.18 / 1.90 / -1.91 uA at typical / slow_cold / fast_hot, met (project rows ladder_current, ladder_vref_current)
   * - R10: alert energy and current disagreed
     - minor
     - budget of 60 fJ and 25 uA each, raised to 100 fJ and 42 uA by the review of the revised plan (P3)
     - comparator bench (``signoff sim ... comparator``): 95 / 68 / 124 fJ at typical / slow_cold / fast_hot, met at typical (project row alert_energy)

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - 1: a frozen output can rest more than 35 mV off without an alert
     - serious
     - window narrowed to +-20 mV in the ladder (upper tap 17.0 to 22.8 mV over the corners, ladder block bench)
     - static bench with load drift open
   * - 2: no comparator watches the emergency tap, so a release during acquisition is ignored
     - serious
     - while a direction is blocked the controller clocks the alert comparator's emergency pair, which reads its own tap (EMG_UP, EMG_DN, about +-200 mV), and its decision launches the burst
     - ladder bench prints both taps at every corner, comparator bench decides on both pairs; release bench open
   * - 3: undershoot is simulated with assumed logic delays
     - serious
     - none yet: the cosim delays are typical estimates
     - flow report of routed delays open
   * - 4: a clocked borrow can collide with an asynchronous burst
     - serious
     - the shift register alone writes the coarse code; a carry or borrow is a one-unit request granted only when no alert arms a burst, and void once the code has moved
     - logic bench sweep of the overlap open

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - L1: at light load the output is an integrator, and a 25 MHz fine loop cannot absorb the mid-scale restart
     - serious
     - the revised control law (fast acquisition, freeze on two codes, carry and borrow from the pinned thresholds); the blocks now give it the pinned thresholds, the emergency pairs and the step enable
     - loop model (``make loop-model``, doc/loop_model_cases.txt): every binding case at every corner and offset combination passes, the benches' release (t) and no-load (q) starts included, except (a) in 2 / 0 / 4 of 9 combinations at typical / slow_cold / fast_hot, three coarse moves after the first burst against two (listed as loop_model); controller with the same rules (``signoff sim``, schematic, typical): load step frozen at 1 mA from 163 ns over the whole baseline, function_typical met at 1.977 mV, frozen at 10 mA from 877 ns; quiescent 108.9 uA, frozen from 279 ns; wake 231.9 ns; Design failures, "Loop model of the revised law" and "Controller of the revised law"
   * - L2: the alert comparators and the clock input alone break the quiescent row
     - serious
     - alert comparator with a static preamplifier and a small latch, no DONE logic on the alert instances; clock input of one PD-gated NOR a clock at its real load of about 18 fF; step comparators off in freeze, switched on by an armed burst or an unfreeze
     - comparator bench: 95 fJ a decision at typical; clock input bench: 17.2 uA at typical, 44 ps edges at slow_cold (project rows alert_energy, clock_current, clock_edge_*); step comparator start-up bench: a 5 mV decision right from 0.4 ns after EN rises at every corner, wrong at 0.3 ns, against the controller's 0.5 ns from arm to first strobe (project row step_startup), but that bench restarts a comparator that was off for only 8 ns; from a bias discharged since the operating point, a decision 2.4 ns after EN was wrong at slow_cold (listed as comparator_cold_start); quiescent bench: no figure, because the first landing's law overshoots at no load and never stays frozen for the window (listed); in a true freeze the blocks add up to about 120 uA (alerts 2 x 40, clock input 17, ladder 13, bleeder 10)
   * - L3: the comparators miss their decision, kickback and offset budgets
     - serious
     - preamplified comparators (alert, step, fine), one input pair a threshold; offset benches with mismatch samples at every corner
     - comparator bench, worst pair: alert 360 / 475 / 335 ps, step 385 / 490 / 325 ps at typical / slow_cold / fast_hot (``signoff sim``, schematic); kick 0.17 mV on the alert's tap, 0.15 mV on the step's; offset sigma of 8 samples: alert window 2.32 / 2.44 / 2.14 mV, emergency 3.59 / 3.50 / 3.81 mV, step lower 4.18 / 3.85 / 4.83 mV, step upper 3.28 / 3.13 / 4.21 mV against 3 mV (.ci/run of the final cells; the draw moves with every netlist change); fine comparator 1 mV decision 716 / 862 / 743 ps with every decision right, offset 0.88 / 0.89 / 0.93 mV against 1.5 mV; every miss listed
   * - L4: the ladder's taps take about a microsecond to open after power-down
     - serious
     - tap decoupling split between VSS and the switched end of its half of the string, in the ratio of the tap's resistors
     - ladder bench: slowest tap within 1 mV after 10 / 68 / 48 ns at typical / slow_cold / fast_hot (project row ladder_settle)
   * - L5: the step tap is still moving when its comparator is strobed after a direction change
     - serious
     - no selector: each step comparator has a pair on its lower and one on its upper tap, both taps always decoupled, the pair chosen by its own unit's bit
     - comparator bench: kick left on the idle pair's tap 0.17 mV at typical (project row comparator_kick_idle); select bench: with both pairs biased on their own loads and the latch's internal nodes equalised in reset, the step comparator decides 5 mV right from 1 ns after a select change (upper pair) and 0.5 ns (lower pair) at every corner, against the 2 ns after which an opposite burst can strobe it (project row step_select_settle, met); the alert comparator, each pair on its own loads with one tail on at a time, is right from 1.75 / 1.75 / 1.5 ns after its select changes at typical / slow_cold / fast_hot against 2 ns (project row alert_select_settle), but a select change kicks the emergency taps by up to 6.33 / 2.98 / 9.03 mV from 2 to 20 ns after it at typical / slow_cold / fast_hot; three attempts recorded, the best (1.43 / 2.00 mV) raised the window pair's offset to 3.28 mV and was not kept (listed as alert_select_kick, Design failures, "Alert select kick")
   * - L6: latches without a reset state, OUT sampled on DONE two gates apart
     - serious
     - every latch is reset with EN low; the step comparator's DONE rises only once OUT agrees with the latch
     - comparator bench: OUT and DONE low with EN low at every corner, DONE after OUT by 119 / 172 / 75 ps (project row step_done_after_out); the load step at typical under KLU and under the default solver gave the same coarse code sequence, VOUT within 0.07 mV (``python3 -m alacrity.compare``); signoff notes that the comparator, start-up and matching benches reach their operating point only through ngspice's transient fallback, and each of them holds EN low first, so every latch starts from its reset state
   * - L7: simulation cost puts CI past its limit
     - serious
     - KLU, xtrtol=4, trapezoidal integration for the closed-loop benches, one rppd a stretch of string, no MOS decouplers, preamplified comparators of 32 to 60 transistors
     - load step at typical, 1.2 us: 11.1 CPU-minutes under KLU (measured with CI running beside it), 8.1 with xtrtol=4, the same code sequence under both and VOUT within 0.55 mV; xtrtol=7 took 6.0 CPU-minutes on the design with a shared step select but stopped with a time step too small at 215 ns on the final one; a maximum time step of 1 ns saved 1 %; trapezoidal integration took 5.03 against 6.84 CPU-minutes at typical with the same code sequence and VOUT within 0.94 mV, and 16 to 18 % less at slow_cold and fast_hot (Design failures, "Closed-loop run cost"); with the final cells the load step at typical takes 5.5 CPU-minutes, 4.6 CPU-minutes a simulated microsecond, against the plan's 6; CPU times below; .ci/run prints its CPU-minutes
   * - L8: benches report figures from states the specification does not ask for
     - serious
     - quiescent current with charge accounting and FROZEN throughout its window; load step frozen over its baseline and at its end, settled error the largest deviation over the last 200 ns
     - pytest (``make test``): a load step that froze once and unfroze, one not frozen at its end, a ringing one, a charging quiescent window and an unfrozen one, each failing or giving its known answer
   * - L9: taps scale with VIN; the wake sink drives VOUT negative; the bridge high level is vdd; the fine comparator's 1 mV decision was never measured; no power stage bench; eight matching samples
     - minor
     - taps printed at every corner; the wake load collapses below about 100 mV; the fine bench measures every 1 mV decision; power stage bench; the bridge's high level kept (each bridge drives a CMOS gate whose supply sits at most 14 mV, 1 ohm times 14 mA, below vdd)
     - ladder bench: V_UP +15.3 / +18.0 / +20.6 mV at slow_cold / typical / fast_hot; a mirrored VREF-referenced current and an OTA-regulated top were tried, the latter met the nominal taps but moved them by 6 % sigma with its offset (listed as ladder_window, Design failures, "Upper taps scale with VIN"); power stage bench: 139 / 105 / 85 ps to 90 % of the unit, 15.6 mA at slow_cold (project rows power_stage_edge, power_stage_capacity); eight matching samples still the locked count, not extended (open)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - P1: a single frozen code cannot hold both 35 mV rows at fast_hot
     - serious
     - freeze on two codes at a measured duty (the law); window about +-18 mV
     - loop model cases (c), (d) and (e) pass at every corner in every offset combination, with the controller's 2 ns read (``make loop-model``); ladder window +-18 mV at typical, the upper side VIN-scaled after three attempts to reference it (listed as ladder_window)
   * - P2: the carry collides with the burst the same alert arms
     - serious
     - only the shift register moves the boundary; the pinned decision forces one step
     - the controller forces the boundary step of a burst the pinned code's way, or launches a one-step forced burst from the pinned-threshold decision; its own bench's first case (fine code pinned at 36, the alert armed, VOUT between the window and the boundary tap) lands exactly one unit (``make logic-bench``, logic.failures = 0); the fine comparator's pinned-threshold pairs are built and decide 1 mV right at every corner, the first decision after a select change included (``signoff sim ... comparator_fine``, schematic)
   * - P3: the tap network's budgets cannot close while decoupled nodes are switched
     - serious
     - one pair a threshold on its own decoupled tap, the pair chosen by its tail; alert 100 fJ; quiescent 150 uA; decision 500 ps at slow_cold
     - ladder bench (no selector, 23 rppd, 43 cap_cmim); comparator benches (kick 0.17 mV on the clocked tap, 0.05 mV on the fine comparator's pinned tap, 0.02 mV on VREF, 0.23 mV on a pinned tap after a select change at typical); the step comparator's taps are 0.14 / 0.32 mV off at the first strobe after its enable rises at typical, with its enable kick cancelled by capacitors fed from EN through 50 kohm (start-up bench, project row step_startup_kick)
   * - P4: the asynchronous delays exist only in simulation
     - serious
     - kit delay cells in the RTL and their transistor netlists in the top
     - named sg13g2_dlygate4sd3_1 and sg13g2_buf_1 instances, kept by Yosys; in the cosimulation the same cells' transistor netlists in the top: launch and Delay2 398 / 455 / 372 ps, gap of 11 cells 3.75 / 4.18 / 3.59 ns at typical / slow_cold / fast_hot (delay_cells bench, rising); the routed delays are not reported yet (listed as controller_delays)
   * - P5: the locked rows alone filled the CI budget
     - serious
     - a CPU line for each bench, faults aimed at cheap rows, offset samples run once
     - .ci/run on a fresh clone of 48f8fa6 with an empty HOME printed 164.8 CPU-minutes in 24.5 minutes on 8 cores with the static and release benches and the cold-start comparators (113.8 on 27da4b1, 89.5 with the first landing's law), inside the 200 CPU-minute budget on that machine; on a fresh clone of 2f80318, with the load step's release and the light-load release bench, it printed 410.2 CPU-minutes in 59.2 minutes on a machine about half as fast; on a fresh clone of 3925b97, with the early_step bench, the static bench at 0.25 us and the wake stopping 400 ns into its freeze, 174.2 CPU-minutes in 25.7 minutes on 8 cores; on a fresh clone of 61af2a3 222.8, over the budget, on a slower day; on a fresh clone of 512d0a0, with the matching bench stepping fine 0 and 36 alone, ten offset bisection steps and the static bench at 0.05 us, 193.0 CPU-minutes in 28.5 minutes on 8 cores, inside the budget ("CPU time of the benches" below)

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - S1: the load step starts from the typical corner's code at every corner
     - serious
     - each corner preloads its own 1 mA code (the code its loop froze at after a wake into 1 mA; the deck picks it by supply and the post script fails when supply and corner disagree), and the step starts 110 ns after the first freeze, so the 100 ns baseline lies inside it
     - ``signoff sim load_step`` at the three corners (schematic): frozen over the whole baseline at every corner; settled error 1.922 / 2.234 / 3.439 mV and recovery 161.1 / 69.3 / 228.4 ns at typical / slow_cold / fast_hot, so function_corners and recovery are met at every corner; undershoot 99.77 / 98.34 / 128.6 mV on the schematic (the row waits for the extracted array)
   * - S2: a comparator's first decision depends on how long it was off
     - serious
     - each alert and step comparator keeps its reference on while PD is low (its BEN pin on LADDER_EN) with only the tails switched by EN; the fine comparator keeps its reference and a 1.5 uA keep-alive tail a pair; a shared reference for the step comparators was not kept, because one 2 uA reference charging fourteen tails settles about seven times slower than the 32 ns start-up after PD
     - start-up bench from EN low since the operating point, after 1 us off (simulated) and after power-down: nine rows (step, alert and fine, each from the three states) right at the controller's first strobe or clock at the three corners (``signoff sim comparator_startup``); the standing cost is 1.8 uA an alert or step comparator and 14.4 uA for the fine comparator at typical, and the quiescent current rose from 108.9 to 133 uA (``signoff sim quiescent``, typical)
   * - S3: tracking acts on a decision 20 ns old
     - serious
     - in tracking the fine comparator is clocked for one alert period from the second CLK_ALERT edge after each CLK_FINE rise and read 2 ns after its sample, in the RTL and the loop model
     - controller bench case tracking_read, run once against the previous controller, where it failed (the code had not moved 3 ns after each sample); ``make logic-bench``: logic.failures = 0
   * - S4: the code flop's data arrives only 75 ps before its clock at fast_hot
     - serious
     - each unit's flops are clocked from DONE through an sg13g2_dlygate4sd1_1 (117 / 158 / 92 ps into 4 fF at typical / slow_cold / fast_hot), named in the RTL and simulated as the kit cell's transistors on the DONE net in the top; the strobe falls on the delayed DONE, so DONE outlasts the cell
     - comparator bench: DONE after OUT 115 / 170 / 75 ps (``signoff sim comparator``); controller bench passes with the cell's delay; the stock flow's report of the two paths waits for the flow
   * - S5: wake from freeze comes later on the controller than in the model
     - serious
     - the fine comparator's bias is ready in freeze (S2); the controller raises FINE_EN one alert period after the waking alert's sample and clocks the comparator at the next, and the model runs the same latency
     - controller bench case wake_read: FINE_EN at 2 ns, the sample at 4 ns and the code at 6 ns after the alert's sample (8 and 10 ns on the previous controller, where the case failed); fine start-up rows from every state at the three corners
   * - S6: static error was to be counted only while frozen
     - serious
     - static error from the first freeze to the end whatever FROZEN does, with FROZEN high at the end, in the static bench and in the model's cases (b) and (e), which now fail above 35 mV
     - pytest known answers for a window that re-acquires after an alert (both orders) and one that never freezes (fails); the model's (b) and (e) pass at every corner (``make loop-model``); the static bench gives no figure yet (static_accuracy in signoff/pending): its two phases need 1.3 to 1.5 us on this loop, past its CPU line
   * - S7: the model differs from the transistors in kind
     - serious
     - the model takes the kit cells' delays at each corner (delay_cells bench), each comparator pair's own offset sigma, the step comparator's start from EN, the halt of a disagreeing step until the next alert decision, and the controller's fine read and wake
     - the model's case (a) beside the transistors' load step at each corner (README, "Results"); model_agreement itself is the model of the loop's errors, not built yet
   * - S9: at light load one unit too many locks the loop into a borrow and carry cycle
     - serious
     - after a move against the settling direction that leaves no coarse unit on, both alerts read their emergency thresholds until the acquisition after it ends (applied to every such move, it blinded the lower alert on the step's ramp: Design failures, "Borrow on the step's ramp blinded the lower alert"); at coarse code 0 the acquisition keeps a step of 2 with a proportional term of 8, tracking has a term of 3, and the duty pair is centred on the tracking cycle and restarts on an alert (Design failures, "Fine loop at light load"); with the lower alert on its window after a removal, the integrator stays at 6 or above in the acquisition after a removal to coarse code 0, so that the fine restart's swing does not bring the unit back (R6)
     - the model's case (d2) passes in all 33 corner and offset combinations, and the case (l), the benches' starts at light load, in 31 of 33 (``make loop-model``); on transistors the release at slow_cold settles within 2.8 mV, frozen at the end (``signoff sim release``, schematic), and the load step freezes at 1 mA at every corner (``signoff sim load_step`` at each corner); controller bench case release_floor passes, and fails two checks on the controller without the floor (``make logic-bench``)
   * - S10: the step overshoots by more than it undershoots
     - minor
     - the load step prints its overshoot above VREF
     - overshoot 115.8 / 9.8 / 189.7 mV above VREF at typical / slow_cold / fast_hot (``signoff sim load_step``, schematic); the datasheet is to state it
   * - S8: four static samples seldom reach the offsets that set the margin
     - minor
     - the model at +-3 sigma with each pair's own sigma carries the margin; the datasheet states both
     - the model's (b) and (e) at +-3 sigma pass at every corner; the datasheet is not written yet

Later findings
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - A step while the loop settled a release met the emergency tap
     - serious
     - window after removals, no unit limit, code-0 floor, 11-cell removal gap (R3, R4, R6)
     - after-release rows met at every corner; model (r); controller release_step, release_floor
   * - R13 overstated the test-mode release after PD; PD at power-up unstated
     - minor
     - R13 narrowed to TEST_EN rising with PD low; R11: PD high until VIN is in range
     - documents only; both R13 sequences seen in an Icarus run, not kept

CPU time of the benches
-----------------------

Time of each run in ``.ci/run`` on a fresh clone of 512d0a0 with an empty HOME (from the run folder's files, one thread a run with eight runs beside each other on 8 cores, so that a run's time is its CPU time), under the sign-off settings (KLU, xtrtol=4, trapezoidal integration in the closed-loop benches and gear in the others), beside its line in the plan's CI budget. The machine's speed varies from day to day and within a day: the run on a fresh clone of 61af2a3 earlier the same day took 222.8 CPU-minutes, with every bench 20 to 35 % slower than on 3925b97 the day before (174.2), and the matching, offset and static benches were then cut (Design failures, "Sign-off over its CPU budget on a slower machine").

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU at typical / slow_cold / fast_hot
     - Budget
   * - load_step, with the release and the second step
     - to 120 ns into the step after the release: 1.04 to 1.28 us
     - 13.1 / 11.9 / 14.2 CPU-minutes
     - 9 CPU-minutes (27 for three corners)
   * - early_step
     - to 120 ns into the step 50 ns after the release: 0.58 to 0.67 us
     - 6.4 / 7.2 / 8.2 CPU-minutes
     - none in the plan
   * - light_release
     - to 120 ns into the step after the release: 0.53 to 0.72 us
     - 7.1 / 7.8 / 6.0 CPU-minutes
     - none in the plan
   * - wake
     - to 400 ns into the freeze, at most 1.2 us: 0.82 / 1.14 / 0.89 us
     - 7.6 / 12.5 / 9.4 CPU-minutes
     - 7.3 CPU-minutes (22 for three corners)
   * - static
     - 0.05 us a sample, no figure (signoff/pending)
     - 26 to 36 s a sample, 6.2 CPU-minutes for 12
     - 47 CPU-minutes for 4 samples at 3 corners
   * - release, slow_cold
     - 0.8 us
     - 9.4 CPU-minutes
     - 5 CPU-minutes
   * - quiescent
     - 0.7 us
     - 6.2 CPU-minutes
     - 4.8 CPU-minutes
   * - powerdown
     - 0.2 us
     - 1.2 / 1.1 CPU-minutes at typical / fast_hot; the planted fault's stage took 100 s
     - 1.2 CPU-minutes
   * - matching
     - 55 ns a sample (5 ns a code, coarse 0 to 8 and fine 0 and 36, steps of at most 0.5 ns)
     - 11 to 21 s a sample, 5.8 CPU-minutes for 24
     - with the block runs, 35 CPU-minutes for the whole sign-off
   * - offset, offset_fine
     - searches of 10 and 11 steps a pair
     - 6.9 and 18.5 CPU-minutes for 24 samples each
     - as above
   * - comparator_select
     - 0.77 us
     - 292 / 292 / 289 s
     - as above
   * - comparator, comparator_startup, comparator_fine, clock_input, power_stage, delay_cells, ladder
     - short runs
     - 2.5, 2.3, 2.3, 1.2, 1.2, 0.7 and 0.1 CPU-minutes for three corners
     - as above

The whole sign-off took 193.0 CPU-minutes in 28.5 minutes on 8 cores, inside the 200 CPU-minute budget with 7 to spare; on two cores it would take about 97 minutes, inside CI's 120. The closed-loop runs (load_step, early_step, light_release, wake, static, release, quiescent) took 133.0 of them, at about 10 to 11 CPU-minutes a simulated microsecond (the load step's runs), against the plan's 6. Over their lines are the load step (39.2 against 27), the wake (29.5 against 22), the block runs (55.9 against 35: matching, offsets, comparator select and the small benches), the release (9.4 against 5) and the quiescent run (6.2 against 4.8); the early_step and light_release benches (42.5) have no line in the plan. On a machine 4 % slower than this one was then, the sign-off passes the budget: .ci/run on a fresh clone of f1c09f5, the same benches an hour later on the same machine, printed 228.3 CPU-minutes in 34.2 minutes, every bench 15 to 25 % slower (load_step 47.9, wake 36.8 CPU-minutes), and that stands in signoff/pending as ci_cpu_budget.
