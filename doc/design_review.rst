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
     - successive-approximation acquisition (8, 4, 2, 1); reverse bursts wait for the emergency tap (+-100 mV), which the ladder selects for the alert comparator, from the coarse move until the fine loop freezes
     - loop model case (b) misses at every corner after three laws (doc/failures.rst, "Control law in the loop model"); static bench open
   * - R3: at light load fine dither starts the coarse loop
     - serious
     - unit 1 guarded by taps at -50/+60 mV, unit 8 moved on the alert alone at the top of the array
     - loop model case (c) misses at every corner at 1 mA, while no load freezes since the freeze span became three (``python3 -m alacrity.loop_model --quick``); quiescent bench at typical froze for about 40 ns only, wake bench 1157 ns at typical (both listed)
   * - R4: the freeze rule rarely fires
     - serious
     - freeze when the last eight fine codes span at most three units (the loop model's choice; two never froze at 1 mA on transistors), at the middle code; pinned at 0 with VOUT high for eight cycles
     - load_step requires a freeze between the release and the step: at typical the 1 mA preload cycled over four codes and never froze, so the run gave no figure (listed); quiescent bench froze for about 40 ns only; logic bench open
   * - R5: the undershoot budget did not close with a registered alert
     - serious
     - alert latch arms the burst without a register; window at +-20 mV
     - load_step at typical: first burst about 15 ns after the ramp starts, lowest VOUT 125.8 mV below vref, but no figure because the loop never froze before the step (listed); corners open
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
     - matching, 8 mismatch samples a corner (``signoff sim``, schematic): worst coarse spread 4.1 / 3.9 / 7.1 % and fine total 1.11 to 1.14 units at typical / slow_cold / fast_hot, all met
   * - R9: the ladder current budget broke at fast_hot
     - minor
     - string of 870 ohm segments, 11.4 uA typical
     - ladder block bench: 11.44 / 8.98 / 14.35 uA and net VREF current 0.04 / 1.56 / -1.75 uA at typical / slow_cold / fast_hot
   * - R10: alert energy and current disagreed
     - minor
     - budget of 60 fJ and 25 uA each
     - comparator block bench energy at every corner open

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
     - while a direction is blocked the ladder switches that alert comparator to the +-100 mV tap (EMG_UP, EMG_DN), and its decision launches the burst
     - ladder block bench shows both taps; release bench open
   * - 3: undershoot is simulated with assumed logic delays
     - serious
     - none yet: the cosim delays are typical estimates
     - flow report of routed delays open
   * - 4: a clocked borrow can collide with an asynchronous burst
     - serious
     - the shift register alone writes the coarse code; a carry or borrow is a one-unit request granted only when no alert arms a burst, and void once the code has moved
     - logic bench sweep of the overlap open

CPU time of the benches
-----------------------

CPU time of one ngspice run at typical, from the ``time`` of ``signoff sim`` on this machine (8 cores, one thread a run), beside the budget of 10 CPU-minutes a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU at typical
     - Budget
   * - load_step
     - 1.5 us
     - 44.1 CPU-minutes
     - 10 CPU-minutes, missed
   * - wake
     - 1.2 us
     - 30.0 CPU-minutes
     - 10 CPU-minutes, missed
   * - quiescent
     - 0.7 us
     - 19.3 CPU-minutes
     - 10 CPU-minutes, missed
   * - powerdown
     - 0.2 us
     - 49 s
     - 10 CPU-minutes
   * - matching
     - 0.5 us a sample, 8 samples
     - 6.4 CPU-minutes for the 8 samples, about 48 s each
     - 10 CPU-minutes a run

The regulator benches cost 1.5 to 2.5 CPU-minutes a simulated 100 ns: about 400 PSP devices, the 500 MHz alert clock with 50 ps edges, and time steps that the controller's events cut. A looser charge tolerance halved the cost but broke the comparators' decisions (doc/failures.rst, "Loose charge tolerance"), so the budget stays missed and is listed in signoff/pending.
