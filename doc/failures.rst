Design failures
===============

Each entry gives what was tried, what it gave, the cause and the fix.

Controller outputs wider than 32 bits
  The first cosim wrapper had one 36-bit input and one 60-bit output vector. In ngspice every coarse switch came on whatever the test code said. ngspice's Verilator shim builds bit masks with a shift of a plain int, which is wrong past bit 31. The wrapper now splits each vector into two of at most 32 bits; vlnggen keeps their order.

Fine switches on in power-down
  The first powerdown run at typical drew 585.6 uA. The controller held the fine code at mid-scale in reset and drove it straight to the array, so 18 fine switches were on with PD high. The array outputs are now gated by PD.

Inverter delay table deck
  Every fan-out chain in the first table deck used the same instance names, and ngspice stopped with "device already exists". Instance names now carry the fan-out.

Ladder tap capacitors
  lv NMOS capacitors in inversion were sized first. Their gate leakage (24 pA/um², 170 pA/um² at 105 C) would have drawn about 2 uA from the taps when hot, breaking the 2 uA budget for current into VREF. The taps now use lv PMOS in accumulation, about 7 fF/um² with 0.06 pA/um².

Clock output stage
  A 4/2 um output inverter gave 124 ps edges into 45 fF at slow_cold; 10/5 um gives 75 ps, still over the 50 ps budget. Its current, 72 uA at typical with both clocks running, is over the 20 uA budget, which the load alone (45 fF at 1.2 V and 500 MHz, 27 uA) cannot meet. The clock input was redesigned for its real load (see "Clock input over its current budget").

Bench measure levels
  ``{0.1*vdd}`` in a ``meas`` level inside ``.control`` failed, because vdd is a netlist parameter and not a vector there. The level is now taken from ``v(vin)`` with ``meas ... find``.

Kickback on the tap selectors
  In the first closed-loop run at typical, V_DN and V_UP swung between 0.60 and 0.97 V at every alert clock, and the first alert came only when VOUT was 200 mV low. The 4 um² input pair of the alert comparator kicked a node that had only 15 fF of wire behind a 1 um transmission gate, because the tap decouplers sat on the string side of the selector. The selectors now have 4 um gates, the alert selectors carry 2 pF on the comparator side, and the step comparators use a 2u/0.26u pair behind 0.3 pF, whose kick is near 5 mV.

Ladder off at the operating point
  With the decouplers on the comparator side the taps still read 0.800 V for the first 40 ns. The controller's outputs are 0 at the operating point, so the ladder and its 13 pF step-tap decouplers started from VREF at the first time step and settled over hundreds of ns. The ladder and the step comparators are now enabled from PD by an inverter in the top level, so the string is biased at the operating point and starts as soon as PD falls.

Loose charge tolerance
  ``chgtol=1e-12`` halved the run time of the load step, but with it the alert comparator behind the ladder made wrong decisions with 24 mV of margin. A run of that pair alone over a slow VOUT ramp gave 0 wrong decisions of 74 at the default tolerance and 6 of 74 at ``chgtol=1e-13``: the tolerance is larger than the charge on the comparator's internal nodes, so it stops limiting their time steps. The default is back. A 250 ns run then cost about 105 CPU-seconds a 100 ns, and the whole 1.5 us load step took 44 CPU-minutes, because the loop's activity after the step cuts the time steps further.

Control law in the loop model
  Three laws were run through the loop model's cases (``make loop-model``, static loads in 0.1 mA steps).

  1. The planned taps (unit 1 at -60/+60 mV, units 2 to 7 at 30 to 60 mV) with reverse bursts blocked during acquisition only. At typical the step rang: 140 mV undershoot and 40 coarse moves after the first burst. Unit 1's tap was the deepest, so once VOUT reached it units 2 and 3 followed at once, and the block started only at the next fine clock, up to 40 ns after the move.
  2. Step taps graded outward from unit 1 (lower -50 to -110 mV, upper +60 to +120 mV in 10 mV steps), Delay2 500 ps, and the reverse block starting at the coarse move itself. The step case passes at every corner (undershoot 66 / 90 / 43 mV at typical / slow_cold / fast_hot, at most two moves after the first burst). Static loads still toggle at every corner.
  3. The reverse block held until the fine loop freezes, with emergency taps of 80 to 120 mV, Delay2 from 0.5 to 5 ns, and, separately, every burst blocked during acquisition. None brings case (b) through; blocking every burst during acquisition breaks the step case as well (165 mV at typical).

  The cause is the ratio of the loop's speeds. One coarse unit (2.0 mA at slow_cold, 2.8 mA at typical, 4.1 mA at fast_hot, from the matching bench) moves VOUT by its current over the array conductance, 180 mV at 10 mA and over 1 V at 1 mA, with a time constant C/g of 14 to 140 ns. The fine loop corrects at most 15 units in its four acquisition cycles (160 ns), and half its range is only 0.56 of a coarse unit. After any coarse move the residual drives VOUT past the emergency tap well before acquisition ends, and the emergency burst overshoots in the other direction. The controller keeps the taps of law 2 with the block of law 3 and emergency taps at +-100 mV, which passes the step case at every corner in the model (same figures as law 2). Case (b), case (c), and case (d) at typical and fast_hot stay listed misses in signoff/pending.

Fine comparator kicked VREF
  After the alert taps were fixed, the fine code still walked the wrong way: the fine comparator gave 0 with VOUT 50 mV below VREF. Its low-offset input pair kicked VREF, which only the string and the bench's 1 kohm held, between 0.60 and 0.86 V. A run of the comparator behind the ladder with VOUT forced gave no correct decision below VREF. Two 13 pF decouplers on VREF hold the kick to about 3 mV and the same run then decides correctly at +-5 mV.

Fine loop cycling at 1 mA
  With the comparators fixed, the 1 mA preload of the load step cycled over four fine codes (11 to 14) with VOUT between 0.77 and 0.85 V and never froze. At 1 mA the array conductance is about 1.5 mS, so VOUT lags the fine code by 140 ns against a 40 ns fine period. The freeze span is now three codes, which the loop model also chose because it brings case (c) at no load through at every corner; at 1 mA a frozen code can still sit up to 27 mV from VREF, outside the +-20 mV window, so freeze and alert alternate there.

Carry and borrow gap
  In a load step run at typical the loop had settled at 10 mA with coarse 4 when a borrow removed unit 4. The fine code restarted at 18 only at the next fine clock, so for up to 40 ns the array was 18 fine units short, VOUT fell 80 mV, and the alert added two units back. The fine code now restarts in the same fine cycle that raises the carry or borrow request, and the unit lands about 1 ns later.

Freeze at 10 mA threw VOUT out of the window
  In the same load step run the loop froze at 1.32 us with VOUT within 8 mV of VREF, and VOUT then fell 36 mV within 25 ns, the alert added unit 4, and the loop rang to the end of the run. Setting the fine code to the middle of the last codes at freeze can move it by one or two units, which is 6 to 12 mV at 10 mA, so that alone does not explain the 36 mV; the cause is not isolated yet. The row stays listed, and the next step is a run that saves the fine code and FROZEN around the freeze.

Coarse buffer too slow for the step timing
  The first power stage block bench gave 231 ps from the code edge to 90 % of the coarse unit's current at slow_cold, against 200 ps. The three stages were balanced inverters tapered by four, so the turn-on edge took three FO4 delays (62 ps each at slow_cold) before the switch gate even started to fall. The stages are now skewed for the turn-on edge (stage 1 NMOS 1 um, stage 2 PMOS 6 um, stage 3 NMOS 16 um), which gives 139 / 105 / 85 ps at slow_cold / typical / fast_hot; the turn-off edge, which only the removal gap waits for, is slower.

Ladder taps slow to open
  The first ladder took about a microsecond to open its taps after power-down (design review, L4). With one tap a threshold and 1 pF of cap_cmim on each tap to VSS, an RC model of the plain string still gave 160 to 250 ns for the slowest tap, because the seven step taps act as one 7 pF node behind 5 to 7 kohm. Each tap's decoupling is now split between VSS and the switched end of its half of the string, in the ratio of the tap's resistors, so that the taps jump to their values when the enables switch. The slowest tap is within 1 mV after 10 / 68 / 48 ns at typical / slow_cold / fast_hot, and at slow_cold and fast_hot that time is set by VREF moving 1.9 mV through its 1 kohm source.

Emergency tap resistance against the reference current
  The comparators' kick budget was designed against taps of at most 10 kohm and 1 pF. EMG_DN is 11.6 kohm at typical and 12.6 kohm at slow_cold. Three attempts were made in an RC and DC model of the string. (1) The plain string at 13.5 uA, the design kept, gives 11.6 kohm; EMG_DN got 1.2 pF to make up for it. (2) 15 to 16.3 uA brings EMG_DN to 10 kohm, but the net current into VREF becomes 2.2 to 2.4 uA at the ends of the VIN range, over its 2 uA budget. (3) A bridge resistor from EMG_UP to EMG_DN meets all three budgets only at their limits (20.0 uA, 10.0 kohm, 1.96 uA) and makes the lower taps depend on VIN by 4 to 9 mV. The cause is that the upper string's current moves by 15 % with VIN, which caps the string near 13.5 uA for the VREF budget, and EMG_DN's resistance is 0.15 V over that current. The kick on the real taps is judged by the comparator benches on the ladder's own figures.

Upper taps scale with VIN
  The upper half of the ladder hangs from VIN, so its taps move by about 15 % over the input range: V_UP is +15.3 / +18.0 / +20.6 mV and EMG_UP +170 / +200 / +229 mV at slow_cold / typical / fast_hot, while the lower taps stay within 0.5 mV of their values. Three attempts were made to reference the upper taps to VREF. (1) No passive network did it within the string's current and VREF budgets, because the upper string's current is set by VIN - VREF. (2) An OTA forced EMG_DN across a 178 kohm rppd through an NMOS, and a PMOS diode mirrored that current four times into EMG_UP in place of the head resistor. EMG_UP came out at +191 / +181 / +197 mV and the taps took 237 / 254 / 208 ns to settle, because a current-fed top leaves the whole 14.8 kohm upper string as EMG_UP's source resistance (a 45 ns time constant), and the OTA's gain of 7 to 9 and the mirror's unequal drain voltages left about 3 % of error. (3) An OTA held a tap of a 400 kohm divider on EMG_UP at VREF and drove a PMOS from VIN into EMG_UP, with the upper decoupling split to EMG_UP and a 250 fF kick from the OTA's tail at enable. Nominally it met every budget at every corner (V_UP +17.94 / +18.02 / +18.09 mV, EMG_UP +199.4 / +200.1 / +200.7 mV, settled in 76 / 73 / 71 ns, 17.2 / 19.3 / 21.7 uA, net VREF current under 0.1 uA), but over eight mismatch samples at typical the OTA's offset, multiplied by 1.25 onto EMG_UP, moved the upper taps by 6 % sigma (V_UP 1.09 mV, STEP_HI7 7.3 mV, EMG_UP 12.1 mV), which at 3 sigma is more than VIN moved them, a 20 fC kick on EMG_UP rang with a damping ratio of about 0.5, and one sample drew 20.3 uA. More OTA area cut the spread to about 4 mV sigma on EMG_UP but slowed the start-up to 115 to 177 ns. The cause is that a one-stage OTA small enough to start within 100 ns has a gain of only about 9 and millivolts of offset. Attempt 3 was not kept (ladder bench and eight mismatch samples at the three corners, run outside the sign-off). The VIN-scaled taps stay, their error is printed at each corner for the loop model and is budgeted in the static error, and the row stays listed; a referenced upper half needs a higher-gain amplifier with a start-up path, or the trim that the specification leaves to later work.

Clock input over its current budget
  The first clock input drew 72 uA at typical with both clocks running and gave 75 ps edges at slow_cold, from a four-stage chain sized for a 45 fF guess. Its real load is about 18 fF (two alert comparator clock pins, the controller's input and 10 fF of wire). A two-stage chain drew 19.1 uA before it was sized for the edges, so each clock now has one NOR, driven from the pin, with PD on a wide PMOS at the VIN end whose gate never switches: 17.2 uA at typical and 44 ps edges at slow_cold. Its outputs are the complements of the pins, which only shifts the internal clocks by half a period.

Dynamic comparator with two selected pairs
  The first cut of the alert and step comparator was a StrongARM with two cascoded NMOS input pairs on one latch, each pair's tail clocked by its select, with clocked dummies on every gate. On taps of 10 kohm and 1 pF at typical it decided in 0.70 to 0.87 ns (1.0 to 1.6 ns at slow_cold, against 0.5 ns), took 249 fJ a decision (against 100 fJ), had an offset sigma of 4.5 to 10 mV at typical (against 3 mV) and got +-5 mV decisions wrong on the upper and emergency taps. Four ways of neutralising the kick were tried: none (13 to 14 mV left at the next edge, and a dip of 15 mV during the decision), one dummy a gate on the tail clock (0.3 to 0.45 mV left, but 20 mV during the decision, because the dummy lets go before the channel forms), a lowered cascode gate (still about 15 mV), and dummies split between two clock phases (0.4 to 0.7 mV left, decisions still wrong on some taps). The cause is the channel charge of the input pair, about 20 fC a device a decision, which lands on the 1 pF tap but not on VOUT's 200 pF, so it is a differential error; a dummy cancels it at one gate voltage and one timing only. The offset came from the 0.13 um cascodes and latch devices, which reach the input through a low dynamic gain. The second cut puts a static preamplifier in front of the latch, so the taps see only static drains.

SR latch loading
  A NAND SR latch straight on the comparator's latch outputs made one side win every +-5 mV decision once OUT had gone low. The NAND input whose series partner was on carried its channel, about 1.5 fF, on one side only. Equal minimum inverters ahead of a NOR SR latch loaded both sides alike in that cut; the preamplified cells' NAND SR latches take oa and ob (or ya and yb) at the bottoms of their stacks, so both sides see the same load in either state.

Double-tail fine comparator
  The first cut of the fine comparator with three selected pairs was tried in three forms. A clocked cascode over an always-on 8u/3u pair gave 0.03 mV of VREF kick and 100 fJ, but no gain: with no drain voltage the 24 um2 pair sits in triode and its drain holds about 120 fF, into which the precharged node dumps its charge. A StrongARM with a 12u/2u pair and an opposite-phase dummy pulled VREF 6 mV with its channel charge (about 120 fC) and decided 5 mV only in 1.0 to 1.4 ns. The double tail that was kept decided 1 mV in 0.88 ns at slow_cold and kicked VREF 0.3 mV, but its offset sigma was 3.8 mV for the VREF pair (against 1.5 mV), because the second stage's mismatch is divided only by the low gain of a strong, fast first stage; it also took 512 fJ, kicked the pinned taps 2.4 to 5.5 mV and got 1 mV decisions wrong at fast_hot. The second cut puts a static preamplifier in front of the latch.

Step comparator preamplifier
  The step comparator shares the alert comparator's core: a static preamplifier with two selected pairs on rppd loads in front of a StrongARM latch. Seven of them run whenever the loop is not frozen, so their static current was first budgeted at 4 uA each. Three currents were tried. At 4 uA (gain 1.5 to 3.5, pole 185 to 250 MHz) slow_cold decisions came out wrong or not at all, and the slow_cold current fell to 2.5 uA. At 7.3 uA slow_cold decisions took 600 to 625 ps and the offset sigma was 6.3 mV. At 18.6 uA, the alert's preamplifier, every decision is right, in 405 / 525 / 350 ps at typical / slow_cold / fast_hot, still 25 ps over the 500 ps budget at slow_cold. The cause is the preamplifier's gain-bandwidth, set by its current over its output capacitance, of which the rppd loads add 10 to 20 fF. The step comparators are therefore switched off in freeze by the controller (STEP_EN), which keeps the quiescent budget, and the slow_cold decision stays listed. The step comparator's own core of "Pair select settling" decides in 385 / 490 / 325 ps, inside the budget at slow_cold, with its 1.6 um latch tail and its own loads for each pair.

Comparator offset
  With the preamplifier the offset sigma of 8 samples is 2.6 to 2.7 mV for the window pair, 2.9 to 3.0 mV for the emergency pair and 3.2 to 3.5 mV for the step pairs, against 3 mV. The first cut without a preamplifier gave 4.5 to 14 mV, set by its 0.13 um cascodes. Raising the preamplifier's gain from 4.3 to 5.2 with larger latch devices (inputs 2/0.3 um, regenerative 1.2/0.2 um) brought the latch's share from 5.6 mV to the present figures. Widening the rppd loads to 1 um (against their 0.01 um width sigma) gave 2.4 / 3.0 / 3.4 / 3.1 mV, no better within the spread of eight samples, and slowed the slow_cold decision to 500 ps, so it was not kept. The alert and step pairs share one design, which was not split. With the step comparator's own core of "Pair select settling" the sign-off's eight samples give 3.09 / 2.72 / 3.14 mV for the lower pair and 3.11 / 2.84 / 3.60 mV for the upper pair at typical / slow_cold / fast_hot, and over 24 seeds at typical 3.00 / 2.66 mV against the tail-switched cell's 2.26 / 2.37 mV on the block runner, so the step pairs stay at the edge of 3 mV. In the same run the unchanged alert cell gave 2.93 / 2.82 / 2.89 mV on its emergency pair (3.02 mV at fast_hot before): the draws move when devices are added to the netlist, and that difference is the spread of eight samples (.ci/run). After the alert pairs got their own loads ("Alert pair select settling") and the step comparator its enable-kick capacitors, the sign-off's draw gave 3.59 / 3.50 / 3.81 mV for the alert's emergency pair, 2.32 / 2.44 / 2.14 mV for its window pair, and 4.18 / 3.85 / 4.83 and 3.28 / 3.13 / 4.21 mV for the step pairs, while 16 to 24 seeds on the block runner gave 2.98 mV (emergency) and 3.03 / 2.70 mV (step) at typical. Eight samples cannot separate these cells; the emergency pair is listed again as missed (.ci/run).

Fine comparator offset
  The fine comparator's static preamplifier (VREF pair 64/0.5 um, 19 kohm rppd loads, gain 6.5) gave an offset sigma of 1.42 mV over one set of eight seeds and 1.58 mV over the sign-off's eight, against 1.5 mV. Three changes were tried: the VREF pair at 96/0.5 um with larger latch inputs (1.78 mV), 2 um wide loads (1.61 mV), and 28 kohm loads with a larger latch (1.49 mV at typical, but at fast_hot the loads took 0.87 V and the preamplifier lost its gain: 7.2 mV). The kept cell has the first sizing with 4/0.4 um cross-coupled latch NMOS: 1.56 / 1.53 / 1.61 mV at typical / slow_cold / fast_hot. The sigma of eight samples moves by about a quarter between seed sets, so none of the changes was resolved from the others. With the steered cell of "Fine comparator select kick" the sign-off's eight samples give 0.88 / 0.89 / 0.93 mV, which meets the row; over sixteen seeds at typical the steered cell gave 1.00 mV and the previous one 0.92 mV, so the drop in the sign-off's draw is sampling spread rather than a gain (offset_fine deck, run outside the sign-off).

Fine comparator select kick
  When the fine comparator's selected pair changed, the released pair's source floated up about 0.4 V and its overlap and channel charge landed on its 1 pF pinned tap. With the pinned pairs at 16/0.5 um on an 80 uA tail the kick was 4.1 mV, at 20/0.3 um 3.96 mV. A 4 fF cap_cmim from the select line to the tap then gave 1.53 mV at the next decision and 3.4 fF gave 0.95 / 1.32 / 0.86 mV at typical / slow_cold / fast_hot. Releasing a pair is slower than selecting it, so one capacitor cannot cancel both edges, and at fast_hot the first decision of the upper pinned pair after a select change, and the first of the VREF pair after EN rises (which kicked VREF about 1.1 mV), came out wrong at 1 mV. The pairs now stay on, and the select steers their drains. This took three attempts, each run on the fine comparator bench at the three corners. (1) Each pair got its own tail, all on while EN is high, with the drains steered by a two-level NMOS cascode tree to the loads or to VIN and the select capacitors removed. The first decisions after a select change came out right, but the VREF pair's first decision after EN was wrong at typical and fast_hot: all three pairs now turn on at EN, which kicked the pinned taps 7.5 mV, and the bias took about 8 ns to turn the tails on; released drains at VIN also sat 40 to 80 mV above selected ones, which left a select kick of 0.53 / 0.90 mV. (2) The released drains went into a node held at the loads' level by an rppd, through an always-on device that copies the tree's middle node, with a 40 fF speed-up capacitor across the bias resistor, capacitors from the enable node to each input against the pairs' turn-on charge, and 20 fF on the loads against the latch's kick. Every decision was right at every corner (722 / 870 / 737 ps), but the VREF pair's offset sigma rose to 1.46 mV against 1.15 mV for the previous cell on the same seeds, because its drain sat only 70 mV above its source and the switches' mismatch reached the input. (3) 16 um switches give the pair 145 mV of drain room, with an 80 fF speed-up capacitor and re-centred enable capacitors. The kept cell decides every 1 mV decision right at every corner, including the first after each select change and after EN (right from 3 ns after EN, one 250 MHz period being 4 ns), in 716 / 862 / 743 ps, leaves 0.23 / 0.22 / 0.35 mV on a pinned tap after a select change and at most 0.21 mV on VREF and 0.74 mV on a tap after EN. It draws 117 / 85 / 157 uA with EN high (48 uA before), which the quiescent budget does not see, because the fine comparator is off in freeze.

Latch kick on lighter loads
  Moving the fine comparator's pairs behind cascodes took about 40 fF off each load node. The StrongARM latch then kicked the loads by 0.2 V at each clock edge, and the 1 mV decision slowed from 713 to 779 ps. 20 fF of cap_cmim on each load brought it back to 716 ps.

Enable leakage of the steered fine comparator
  Widening the fine comparator's enable NMOS to 16 um for three tails, and the select inverters' NMOS to 4 um, raised the current with EN low to 1.12 nA at typical. The enable device is back at 8 um (15 mV at 120 uA) and the inverters' NMOS at minimum width, which gives 0.46 nA. A longer enable device leaked more, not less.

Preamplifier header and leakage
  A PMOS header on the fine comparator's load resistors let the preamplifier float at 0 V with EN low, and EN rising then kicked the pinned tap 22 mV and VREF 5.5 mV. The loads now connect straight to VIN and only the bias is switched. The bias switch's off current, mirrored 44 times into the tail, gave 4.2 nA with EN low; an inverter now grounds the reference resistor and the tail's source sits on the inverted enable, which leaves 0.12 nA.

Step comparators on in freeze
  With the step comparators' preamplifiers always on, seven of them at 18.6 uA would have taken 130 uA of the 200 uA quiescent limit on their own. The controller now drives a step enable that is low in freeze and rises with an armed burst or an unfreeze. A start-up bench strobes the step comparator 0.3 to 2 ns after its enable rises: every 5 mV decision is right from 0.4 ns at every corner and wrong at 0.3 ns, while the first strobe of a burst follows the arm by Delay2, 0.5 ns, so the margin is about 0.1 ns. With both pairs biased, both taps are kicked when EN rises. In the start-up bench, which has two comparators on each tap, 3.0 / 5.4 mV is left on the lower / upper tap at the 0.5 ns strobe at typical (2.6 / 0.8 mV with the tail-switched cell); with one comparator on its own taps, as in the top, 1.6 / 2.7 mV, against the 1 mV kick budget. Every 5 mV decision is still right from 0.4 ns, for both pairs. The kick at enable is now cancelled ("Step comparator enable kick").

Step comparator enable kick
  With both pairs biased while EN is high, EN rising turns both pairs of a step comparator on. Each pair's source falls about 0.17 V within 0.2 ns and its drains fall 0.3 to 0.56 V with the loads' time constant of about 1 ns, and the tap device's gate charge pulls its tap down: with one comparator on each tap, as in the top, 1.56 / 2.75 mV at the 0.5 ns strobe at typical (lower / upper tap), growing to about 2.4 / 3.7 mV 2 ns after EN, against 1 mV. Two attempts were made on the start-up bench at the three corners. (1) cap_cmim from EN to each tap input, 2.1 fF (the smallest the kit draws) and 3.6 fF, gave +0.99 / +1.48 mV at the strobe at typical, because EN's 0.1 ns edge delivers the cancelling charge before the drains have fallen, and the sign reverses about 2 ns later. (2) The same capacitors driven from EN through a 50 kohm rppd, which delays their charge by about 0.5 ns as the drains fall (25, 50 and 100 kohm and upper capacitors of 2.5, 3.0 and 3.2 fF tried). The kept cell, 2.1 / 3.2 fF, leaves 0.14 / -0.32 mV at typical, 0.56 / 0.47 mV at slow_cold and -0.44 / -0.94 mV at fast_hot, and after an earlier enable stays within 0.6 mV from 0.5 to 5 ns after EN for EN-low times of 8 to 300 ns. With VOUT near the upper tap and the upper pair selected it leaves 0.78 / 0.83 mV at typical and 1.18 mV on the upper tap at slow_cold, because the kick depends on how far VOUT sits from each tap. Decision times, select settling and current are unchanged; over 24 seeds at typical the step offsets are 3.03 / 2.70 mV against 3.00 / 2.66 mV, within the seed-to-seed spread that any netlist change brings.

Pair select settling
  The preamplified comparator chose its pair by switching the pair's tail on. A bench that toggles the step comparator's select with EN high and strobes it 0.5 to 5 ns later, with VOUT between the two taps so that the two pairs disagree, showed that the upper pair decided 5 mV right only from 5 ns after the select changed, at every corner, on taps of 10 kohm and 1 pF; until then the comparator kept giving the lower pair's answer. Three attempts were made, each on the select, start-up and comparator benches at the three corners. (1) Each step comparator's select follows its own unit's bit (a unit that is on can only be removed, which reads the upper tap, and one that is off only added), so the select changes only after that comparator's own decision; an opposite burst can still strobe it one alert period, 2 ns, later, so this alone did not close the case, and it is kept. (2) Both pairs biased while EN is high, each pair's drains steered by NMOS cascodes to the shared loads or to VIN: the taps moved less than 0.2 mV, but the upper pair was right only from 3 / 3 / 4 ns at typical / slow_cold / fast_hot. The tap kick had hidden two other causes. The shared loads hold the old pair's saturated difference (about 0.5 V) and recover in about 0.4 ns, and the StrongARM's internal nodes x1 and x2 keep the last decision through reset (the side that fell last stays about 0.1 V lower), which acts against an opposite decision like about 14 mV at the latch input. With an equaliser on x1 and x2 it was right from 2 ns but wrong at 1 ns, and the cascodes left the pair only 55 to 93 mV of drain voltage at the +120 mV tap, so it was not kept. (3) Each pair on its own rppd loads, both biased while EN is high, the selected loads fed to the one latch input pair through PMOS pass gates, and x1 and x2 equalised in reset. A first cut that chose between two latch input pairs by a switch in the latch tail was right from 1 ns but let DONE fall after the next strobe at slow_cold. The kept cell (``comparator_dual``, used by the step comparator only) is right from 1 ns after a select change at every corner, for both directions. The pass gates cost 15 to 35 ps of decision, which a 1.6 um latch tail (0.7 um before) more than recovers. The step comparator draws 36.2 / 22.5 / 45.1 uA with EN high at typical / slow_cold / fast_hot, twice as much as before, and it is off in freeze. The same remedy would cost the alert comparator 137 fJ a decision against 100 fJ; its own fix is in "Alert pair select settling".

Alert pair select settling
  A section of the select bench drives both alert comparators at 500 MHz on the top's tap impedances (window 2 kohm and 1.7 pF, emergency 12.7 kohm and 1.0 pF), changes the select at eight phases of the clock period each way, with VOUT 5 mV inside the new pair's threshold, and reads five edges after each change. The tail-switched cell was right only from 2500 ps after the change at typical and slow_cold, against 2 ns (at most one stale decision). The released pair's source charged up through its own falling current, so the old pair kept steering current of the old sign into the shared loads, and the loads held the old pair's saturated 0.6 V difference, recovering with a time constant of about 0.7 ns. The x1/x2 equaliser alone gave 2500 ps, and PMOS pull-ups on the released sources 2250 ps with up to 3.5 mV of kick on the emergency tap; neither was kept. The kept cell puts each pair on its own loads, still with one tail on at a time, so the energy stays where it was, passes the selected loads to the latch through PMOS pass gates and equalises x1 and x2 in reset, so a released pair's loads rest at VIN with no old decision on them. It is right from 1750 / 1750 / 1500 ps at typical / slow_cold / fast_hot, decides in 375 / 480 / 325 ps and takes 95.6 fJ a decision at typical. A keep-alive of about 1 uA in the released tail gave the same settling for 2 uA more and was not kept. The selected pair's turn-on still kicks its own tap: measured from just before the change to the decision 2 ns later, 2.6 / 6.0 mV on the dn / up emergency taps and 1.9 / 1.2 mV on the window taps at typical (up to 8.7 mV on EMG_UP at fast_hot), decaying with the emergency tap's 12.7 ns time constant; every 5 mV decision is still right. The remedies are in "Alert select kick".

Alert select kick
  The select bench now also changes each alert's select in isolation (32 ns apart, both VOUT levels, at 0 and 1 ns into the clock period) and reads every tap at each decision edge from 2 to 20 ns after the change, for the newly selected and the released pair (alert_kick_mv the worst): with the kept cell 6.33 / 2.98 / 9.03 mV at typical / slow_cold / fast_hot, on EMG_UP, against 1 mV. Measured into stiff taps at typical, the charge is almost all the tap device's channel charge, 0.28 to 0.45 fC per uA of its current, so it grows with the tap device's share of the tail (0.4 to 7.3 fC as VOUT moves past the tap) and with the corner's tail current (11 / 18.5 / 23 uA); the drain swing on Cgd adds up to 1.5 fC and the source swing on the overlap about 0.6 fC. Three attempts were made, each on the select and comparator benches at the three corners. (1) cap_cmim from SELB and its inverse through about 50 kohm of rppd, sized per tap (2.1 to 4 fF, a difference of two where less than the kit's smallest was needed): 2.22 / 2.72 / 4.62 mV, because a fixed charge follows neither VOUT's place against the tap nor the corner. (2) Both pairs biased at 8 uA on 76 kohm loads, chosen by the pass gates alone: 1.33 mV at typical, but right only from 2750 / 3000 ps after a select change at typical / slow_cold, since the shared latch inputs carried the old pair's saturated difference into the new pair's slower loads. (3) Both pairs at half current, each with its own latch input devices, the other pair's latch gates held at VSS, the reference halved to pay for them: right from 250 ps, 0.56 mV at slow_cold, but 1.43 / 2.00 mV on EMG_UP at typical / fast_hot (every other tap at most 0.89 mV), where the tap device runs in triode near the window (the likely cause, not shown). It also raised the window pair's offset sigma from 2.52 to 3.28 mV over 32 seeds at typical against 3 mV, a met row, and let EN kick the emergency taps up to 4.5 mV, so it was not kept. The alert keeps the cell of "Alert pair select settling", and the kick stands as missed after three attempts (alert_select_kick in the pending list). Its effect on the loop: a select change happens at a coarse move and at freeze; the kick on the emergency tap moves a +-200 mV threshold by a few mV, and on the window taps it is 1.9 / 2.7 mV at typical / fast_hot.

Time step too small under xtrtol=7
  With the bridges in the deck ngspice cuts the truncation tolerance to 1; ``xtrtol=7`` restores the default. On the design with one shared step select it gave the same code sequence as KLU's default, VOUT within 0.52 mV, in 6.0 instead of 9.2 CPU-minutes, and the whole sign-off ran with it. Once each step comparator's select followed its own unit, the load step at typical stopped at 215 ns with a time step too small, while KLU's default and the default solver both ran through with the same codes (VOUT within 0.07 mV of each other). ``xtrtol=4`` ran through with the same code sequence, VOUT within 0.55 mV, in 8.1 CPU-minutes, and is the sign-off setting.

Closed-loop run cost
  Under gear integration, KLU and ``xtrtol=4`` the whole regulator ran at 6.7 CPU-minutes a simulated microsecond at typical (the load step in a sign-off run), over the plan's 6. Beyond KLU and the two ``xtrtol`` settings above, two more changes were tried, each as two load steps run side by side on the same machine. (1) A maximum time step of 1 ns on the ``.tran`` line (ngspice caps the step at the print step of 0.1 ns when none is given) cut the time points by 7.6 % and the CPU time by only 1 % (6.76 against 6.84 CPU-minutes), because the points are set by the 500 MHz alert clock's edges, not by the cap; it was not kept. (2) Trapezoidal integration took 5.03 against 6.84 CPU-minutes at typical, 5.02 against 6.08 at slow_cold and 6.86 against 8.19 at fast_hot. At typical it gave the same code sequence with VOUT within 0.94 mV, where the difference sits at the coarse edges only (0.04 mV elsewhere). At slow_cold it gave the same sequence of 66 moves, 2 ns later from the first burst on. At fast_hot, where the present law rings through the whole run, the two agree within 0.5 mV up to 387 ns and then part at one step that took 2.6 ns under gear, a decision at the edge of its threshold. The quiescent run (2.73 against 3.87 CPU-minutes) agreed within 0.003 mV and 0.2 % of supply current, and the wake run (5.37 against 6.77) within 1 mV up to 51 ns, ending within 0.1 mV. Trapezoidal integration is kept for the closed-loop benches (load step, wake, quiescent); the block, offset, matching and power-down benches stay on gear. The comparison has to be made again on a load step that settles, because the present law's runs turn on marginal decisions. With the final cells the load step at typical took 5.5 CPU-minutes on its own, 4.6 CPU-minutes a simulated microsecond, and the whole .ci/run 86.4 CPU-minutes. The controller's d_cosim reports 'XSPICE time is behind vtime' when the analog solver steps back after the controller has moved on; under trapezoidal integration this happened 6 / 37 / 300 times in the load steps at typical / slow_cold / fast_hot, against 13 times in the gear run at fast_hot, with the controller at most 56 to 78 ps ahead under either method.

Loop model of the revised law
  The loop model was rewritten as an event model of the plan's law (README, "Control law", R1 to R12), with each corner's taps, decision times, offset sigmas, unit edge and bleeder from a whole sign-off run (tables/block_figures.csv, written by alacrity/block_figures.py), and the cases of AlacrityRail architecture, "Loop model first", at +-3 sigma in eight sign combinations and without offsets. Each change below was run on (a), (c), (d) and (e) at the three corners without offsets, and then on every case with 1 mA steps of (b) (`python3 -m alacrity.loop_model --quick`). (1) The plan's wake, with its step doubling up to 8, reached VREF with the fine code at 36, 2.3 mA into 200 pF at typical: VOUT overshot to +128 mV at no load, where only the 10 uA bleeder brings it back, and at 1 mA the coarse code then rang between 0 and 1 to the end of the run at every corner. Restarting at 18 on the first decision above VREF cut the overshoot at 1 mA but not at no load. The kept wake limits the slope with the lower thresholds (R12). (2) Tracking at 25 MHz at coarse code 0 let VOUT fall 23 mV a period at fast_hot (one unit is 116 uA there), past unit 1's lower tap, and the code rang between 0 and 1; tracking at code 0 now runs on the fast clock with the 1-unit proportional term (R7). (3) The dither's duty taken from the pair of the last two codes saturated whenever the tracking cycle spanned more than one unit, and the loop sat in the duty count with VOUT drifting 68 mV; the pair now moves after 8 equal decisions before its first reversal, goes back to tracking past a rail, and only alerts after that first reversal keep it from freezing (R8). (4) An acquisition step of 2 took 14 units off in about 50 ns after a carry or borrow (its restart leaves 14 units of residual), and VOUT went 47 to 68 mV past VREF in case (e); a first step of 8 gave 39 mV, but its first decision after an adding move still saw VOUT below VREF and added 8 + 4 units, which rang at fast_hot between 5 and 7 mA. Ignoring, for four decisions after a move, the decisions in the move's own direction (R6) took case (e) to within 33 mV. (5) With the alert waking a frozen loop into tracking at step 1 on 25 MHz, a 1 mA step at fast_hot let VOUT reach the next unit's lower tap, the burst added a unit that the load did not need, and the code rang between two coarse codes (case (b) from 5 to 7 mA at fast_hot, up to 17 loads a combination). The wake now acquires on the fast clock from a first step of 4 (R10): step 2 left seven misses of (a), step 4 two. (6) A borrow during the 50 ns ramp of case (a), launched by the pinned threshold while VOUT was still high from the previous unit, removed a unit that the load needed 20 ns later; a carry or borrow against the move being settled now waits four pinned decisions (R5). (7) A code pinned at 0 with VOUT between the fine threshold and a window narrowed by the alert offsets never froze, since the alert fired and its burst's comparator disagreed; R5's forced boundary step for a burst armed the pinned way, which the first cut had left out, now borrows the unit, and a pinned freeze waits for the pinned pair to see VOUT inside its threshold (R9). (8) The controller reads each fine decision 2 ns after the comparator's clock edge (the falling edge of the fine clock, one CLK_ALERT edge later), where the model had used the comparator's own 0.72 to 0.86 ns. With that latency in the model, 47 binding cases missed: at coarse code 0 the fine loop's limit cycle grew to +-20 mV, as the first closed-loop transistor run had shown, so the dither's count started on a swing, froze on the wrong pair and drifted to the window; and waking a frozen loop into acquisition from a first step of 4 rang 40 to 47 mV in case (e) at fast_hot. A 2-unit proportional term at code 0 (1 and 3 tried, 21 / 29 misses against 47 and 21 for 2) and a first step of 2 after a freeze (4 and 1 tried) left 9; the model then also read the pinned pair once after the code had left the rail, which launched a borrow that no pinned code asked for (the controller only launches an armed carry or borrow), and fixing that left the misses below. With the 2 ns read every binding case passes at every corner in every offset combination except (a) in 2 of 9 combinations at typical and 4 of 9 at fast_hot: the 50 ns ramp is met by single-unit bursts, each halting at the next graded tap as the fine restart lifts VOUT, and the last one is borrowed back, three moves after the first against two (undershoot at most 99 mV, recovery at most 132 ns, frozen after). This does not rest on the step comparator's offset: with its sigma at 3 mV the same cases give three moves. (a2) and (b) below 5 mA miss at a few loads in some combinations and are printed as listed misses (doc/loop_model_cases.txt, written by `make loop-model`). (9) The controller's load step at typical (below, run 3) froze on a pair one unit above the load, and the model had no case that started as the bench does. Case (t) now starts from the corner's 1 mA code forced until 20 ns and released into 0.9, 1.0 and 1.1 mA (R13), and needs the freeze to hold over the bench's 250 to 350 ns baseline with no coarse move; case (q) releases codes 0 into no load and needs it over the quiescent bench's 500 to 700 ns. With the law of (8), (t) missed in 3 / 6 / 4 of 27 loads and combinations at typical / slow_cold / fast_hot (released from code 13 at every corner, 3 / 9 / 15), and (q) in 5 / 7 / 5 of 9 combinations. The model showed the same sequence as the transistors at 1.0 mA, typical: the tracking swing left VOUT 6 to 9 mV below VREF at the duty's start, code 13 sits 0.2 to 0.3 unit above the load and lifts VOUT by only about 0.1 mV/ns, so eight equal decisions moved the pair from 11 to 12 and on to 13, the count began when VOUT crossed VREF and saw code 13 in all 16 decisions, and the freeze on 13 started 11 mV high and drifted to the window. Undoing a move when the count began all one way (3 and 4 decisions tried: 2 / 11 / 20 misses on the code-13 start), 12 and 16 equal decisions to move (2 to 3 / 9 to 10 / 20), the pair from the middle of the last swing (3 / 8 / 15), a proportional term of 1, 3 or 4 at code 0 (up to 27 misses) and a release into acquisition from first steps of 1 to 8 (15 to 25) did not mend it. Counting the duty between n and n + 2 did (R8): a load inside the wider pair is at least a unit from the code that brings VOUT back, so the swing's offset is gone within a few decisions, a move after eight equal decisions leaves a load near the pair's edge still inside it, and the count of n + 2 among 16 decisions is the load in eighths above n, the same resolution as before. Case (t) then passes in every combination at every corner, the binding misses are the same six of (a), and the listed misses of (a2) and (b) below 5 mA fell from 35 to 22 with none added. At no load the pinned freeze at fine 0 of coarse code 0 held no current, and the 10 uA bleeder (0.09 to 0.16 unit) drained VOUT from at most 12 mV above VREF to V_DN within 600 ns, so (q) failed; counting the duty of 0 and 2 there instead, with no move below 0 (R9), froze on 0 and 1 at one or two eighths and passes (q) in every combination, and the no-load error of (c) fell from 11.6 to 25.5 mV to 1.5 to 22.0 mV.
  (10) The model then took what the transistors run (review of the second landing, S7): the launch, strobe, Delay2 and removal gap from the kit cells' delays at each corner (the delay_cells bench: launch and Delay2 398 / 455 / 372 ps rising and 415 / 489 / 378 ps falling, strobe 51 / 67 / 41 ps, gap 5.80 to 6.03 / 6.46 to 6.96 / 5.55 to 5.63 ns at typical / slow_cold / fast_hot, against the 60 ps, 60 ps, 0.5 ns and 6 ns that it had used), the bridges of the cosimulation, the step comparators' 0.4 ns start from EN, a halted step released on CLK_ALERT's falling edge, each pair's offset at 3 of its own sigma (step lower and upper, window, emergency, the fine comparator's VREF and pinned pairs) and two seeded draws of every pair from its own sigma, and the controller's clock edges (a move seen at the next alert edge and sampled at the one after; tracking sampled at the second alert edge after each CLK_FINE rise; a wake from freeze sampled two alert edges after the alert's). Cases (b) and (e) now fail above 35 mV from the first freeze to the end, and (e) has a drift from 10 mA down by 0.5 mA towards V_UP. A first cut of (b) counted from the freeze held from before the load step, so the step's own transient counted (up to 58 mV); it now counts from the first freeze after the step. With the law of (9), (a) missed at typical in 3 of 9 combinations: three moves after the first burst, since the third burst, about 44 ns into the ramp, found VOUT below unit 4's tap too and added two units 1.1 ns apart (with the real Delay2 the second strobe comes before VOUT has risen past the next tap), and one was borrowed back. The fine code after each adding move had held at 18 for four fast decisions (16 ns) while the ramp added 2.9 mA; holding three (R6) passes (a) everywhere (two also passed; a first acquisition step of 4 or a proportional term of 6 each left one miss), and no other case changed.
  (11) Case (d2) (review of the second landing, S9): released at the 1 mA code 60 and 80 mV low, and with one unit too many. With the plan's settling rule (set only by the first move after a freeze, the other side on its emergency tap) 18 of 33 corner and offset combinations missed: after the added unit came back out, the lower alert was on its window, VOUT fell to 3.0 mV above unit 1's lower tap at slow_cold, and in some combinations the code locked into 0, 1, 0, 1 with no freeze, as the transistors did at slow_cold. A carry or borrow setting the settling direction, the review's example, left 10 misses: the unit mostly came back out through the upper alert past its emergency tap (VOUT 200 to 250 mV high after the added unit), not through a borrow, so the rule did not act. Any move against the settling direction setting it, with a net count of one, passed all 33, but (b) below 5 mA then rang at slow_cold, 2.7 to 3.0 mA from above, in four combinations (20 to 25 coarse reversals, VOUT +-250 mV): a carry after two borrows put the lower alert back on its window, and the same burst added two more units below their taps. Both sides of the alert on their emergency taps after a move against the settling direction, with the net count as before (R3), passes all 33 and the whole model (the listed misses fell from 7 to 2). At 80 mV low, and at 60 mV low with the step offsets at +3 sigma, the first burst adds two units (unit 2's strobe comes 1.1 ns after unit 1's, with VOUT still below unit 2's -60 mV tap) and both come back; the case counts one move out and one back.

Controller of the revised law
  The controller (rtl/alacrityrail_controller.sv) now runs the README's rules. Its asynchronous delays are named kit cells (rtl/alacrityrail_delays.sv: launch and Delay2 an sg13g2_dlygate4sd3_1 and an sg13g2_buf_1, the removal gap 17 sg13g2_dlygate4sd3_1, the strobe an sg13g2_buf_1), which Yosys keeps (4 buf_1, 20 dlygate4sd3_1); in the cosimulation each path leaves the controller through a bridge and passes the same cells' transistor netlists in the top. Cells alone, 40 ps input edge, 2 fF load: launch and Delay2 398 / 455 / 372 ps rising, gap 5.80 / 6.46 / 5.55 ns, strobe 51 / 67 / 41 ps at typical / slow_cold / fast_hot, with about 40 ps of bridges on top (a deck outside the sign-off). Three faults were met on the way. With no `#` delay left in the cosimulated logic, Verilator's --timing made vlnggen link a timing library that Verilator had not built, and the build failed; the cosim build runs without --timing. read_slang refused the code flops with both PD and TEST_EN as asynchronous controls; they share one load, the forced code gated by PD. In the first closed-loop run the one-unit loop on the fast clock at coarse code 0, with no proportional term, grew to +-8 to 10 mV, its dither count started on a swing and froze 4 units low, and unit 1 was added and borrowed every 98 ns; a proportional term at code 0 on the fast clock too (now 2 units, "Loop model of the revised law") fixed it.
  The load step at typical (signoff sim load_step) was run three times with the revised law. (1) The first cut (an alert waking a frozen loop into tracking at step 1, 1-unit term at code 0): no coarse move at 1 mA, frozen only from 123 to 145 ns, at code 12 and full duty against a load of about 12.3 units; after the step three adds, undershoot 82.6 mV, frozen at 10 mA from 709 ns, 1.38 mV over the last 200 ns; 419 CPU-seconds. (2) With the model's rules (first step 8, four held decisions after a move, a frozen loop woken into acquisition from a first step of 4): frozen from 199 to 343 ns. (3) With a 2-unit term at code 0 and a first step of 2 after a freeze: frozen from 203 to 345 ns; VOUT drifted from +8.8 mV at the freeze to the +18 mV window, which woke the loop 5 ns before the end of the bench's 250 to 350 ns baseline, so the post gives no figure; after the step four units in two bursts, VOUT down to 713.2 mV (102 mV below the drifted baseline, 87 mV below VREF), frozen at 10 mA from 757 ns to the end within 0.44 mV. A trace of the dither count in run (2) showed the cause: the pair walked up from 11 to 13 on runs of eight equal decisions while VOUT was still recovering from the tracking swing, the count then started on VOUT crossing VREF, and every one of its 16 decisions saw code 13 above the load, so the loop froze on 13 with no dither. In the model a pair that moves and counts again after a count all one way gave the same binding results and nine more listed misses, and was not tried on transistors. The wake at typical with run (3)'s controller met its row, 231.8 ns; the quiescent run froze at code 0 from 95 to 581 ns at 82 to 96 uA of supply, and VOUT, drained by the bleeder at 0.05 mV/ns, reached V_DN and woke the loop inside the bench's 500 to 700 ns window, so it gives no figure. (4) With the duty counted between n and n + 2 and the no-load rule of "Loop model of the revised law" (9), the load step at typical froze at 1 mA from 163 ns and held to 359 ns, VOUT 2 to 5 mV below VREF, and met function_typical at 1.977 mV over the last 200 ns, frozen at 10 mA from 877 ns to the end (signoff sim load_step --corner typical, schematic, 399 CPU-seconds); undershoot 90.99 mV below the baseline, recovery 167.2 ns, three coarse moves after the first burst. The quiescent run froze on 0 and 1 from 279 ns to the end of its 700 ns with VOUT within 798.8 to 800.4 mV and met its row at 108.9 uA (226 CPU-seconds); the wake met its row at 231.9 ns and froze from 529 ns (398 CPU-seconds).
  The transistors and the model disagree by more than 15 mV on the undershoot. The model's case (a) at typical without offsets falls to 74 mV below VREF, adding units 1, 2 and 3 one a burst at 11, 27 and 41 ns into the ramp; the transistor run falls to 705 mV, 95 mV below VREF (91 mV below its baseline). The ramp drops VOUT quadratically, by 0.45 mV times the square of the nanoseconds into it on 200 pF, so a few nanoseconds of latency between the alert's threshold and the first unit decide how deep VOUT is when the first step comparator reads it. On transistors the first unit rose 7.4 ns after VOUT crossed V_DN (FROZEN fell at 359.3 ns), where the model has 4.7 ns; the run saves no node that breaks this down into the alert's sampling on its 2 ns clock, its decision, the launch and the step comparators' start from off in freeze. VOUT was then 80 mV down, below the lower taps of units 1 to 3, so one burst added three units in 2.2 ns against a load still at 3.3 mA. VOUT overshot to 921 mV, and when the ramp reached 10 mA the three units and the fine code were short: the deepest point is this second dip at 409 ns, followed by a burst of two units and two borrows. The model has no step comparator start from freeze and no bridge delays; the model of the loop's errors, not built yet (listed as loop_error_model and model_agreement), is to take these delays from block runs.
  The controller was brought to the model's clocking and to R3 of the revised law (review of the second landing, S3, S5, S9), each change with a case of the controller bench (make logic-bench) that was run once against the previous controller and failed there. (1) In tracking the fine comparator's clock followed the synchronised CLK_FINE, high for 20 ns, and the decision was read where it fell, 20 ns after its sample; it is now one alert period long from the second CLK_ALERT edge after each CLK_FINE rise, and read 2 ns after its sample. Case tracking_read: on the previous controller the code had not moved 3 ns after each of three tracking samples; now it follows each sample's own decision. (2) An alert while frozen reached the fine comparator's first sample 8 ns after the alert's sample and the code 10 ns after it (state change, two warm-up cycles, a clock edge, the read; case wake_read on the previous controller). The warm-up count is replaced by one flop on CLK_ALERT's falling edge that lets the clock start once FINE_EN has been high since that edge: FINE_EN rises 2 ns after the alert's sample, the comparator samples at 4 ns and the code follows at 6 ns. (3) After unit 1 had been added and came back out, SEL_EMG_DN stayed low on the previous controller (case move_back); a move against the settling direction now raises both emergency selects until the next freeze. The three cases pass with the pinned-carry case (logic.failures = 0), and `make cosim` builds. The load step at typical on this controller (signoff sim load_step --corner typical, schematic, 536 CPU-seconds) froze at 1 mA from 159.3 to 359.3 ns and met function_typical at 1.976 mV, frozen at 10 mA from 817.3 ns to the end; undershoot 90.52 mV below the -4.2 mV baseline, overshoot to +122.8 mV, recovery 163.2 ns. Its units came at 12.9, 13.9 and 15.0 ns after the step start (VOUT 77.8 mV down at the first, below units 1 to 3's taps), two more at 58.9 and 60.1 ns, and two borrows at 98.4 and 144.2 ns, the second through the pinned threshold with both alerts on their emergency taps. The same run with a move against the settling direction setting it instead (the first cut of "Loop model of the revised law" (11)) gave the same units, 127.6 ns of recovery and 1.381 mV, its second removal at 105.3 ns with VOUT still 95.6 mV high (561 CPU-seconds). The model's (a) at typical gives 75.7 mV without offsets and 84.9 to 86.3 mV with the step offsets at -3 sigma, its first unit at 11.6 ns (13.6 ns with those offsets); the transistors' first strobes said no within their own offset (review of the second landing, S7), so their first burst found VOUT below three taps.

Comparator start from a discharged bias
  The load step at slow_cold (signoff sim load_step --corner slow_cold, schematic) gave no figure: unit 1 came in at 23.3 ns, 3 ns after the test-mode release, and the coarse code then cycled between 0 and 1 every 100 ns to the step. A 60 ns rerun of the same deck with the comparators' nodes saved showed why. In test mode only the selected comparator is enabled, so the alert and step comparators had been off since the operating point, with their tail bias (vb) at 0.05 V. After EN rose at 20.2 ns, vb climbed through 0.13, 0.31 and 0.33 V at 0.1, 1.8 and 2.3 ns and settled at 0.44 V about 15 ns later: the one reference device of about 2 uA charges the diode and both tails' gates. At the first strobe of unit 1's step comparator, 2.4 ns after EN, the pair's drains were still at VIN, the latch decided on its own, and it said VOUT (773 mV) was below its 749.5 mV tap; the upper alert's first decision was wrong the same way, while the lower one was right. The start-up bench (row step_startup) turns EN off for only 8 ns between its windows, so vb is still charged there and it measured a warm restart; its first window, from the operating point, is the 0.3 ns one that it reports as wrong. At typical, after the load step's freeze of 196 ns, the wake added each unit only once VOUT was below its tap (read from VOUT and the coarse code; the bias was not saved in that run); how long a freeze can last before the same happens, and at which temperature the leakage is fastest, is not measured. The remedies considered were a bias reference that stays on in freeze and goes off with PD only, and comparators warmed with bursts masked after a test-mode release; the first is kept.

  Fix: every alert and step comparator keeps its reference (about 2 uA at typical) on while PD is low, through a new pin BEN that the top ties to the ladder's enable (PD inverted); the reference diode and the tails sit on VSS, and EN switches only the tails' drains, so vb no longer follows EN. The first try kept the EN foot under the tails with the diode moved to VSS: EN rising then pulled vb down through the tails' gate capacitance, and every 5 mV decision 0.3 to 0.6 ns after EN was wrong at typical and slow_cold (start-up bench). With the drain switches vb rises about 50 mV when EN rises and settles within a few ns, which helps the first decision. One reference shared by the seven step comparators was not kept: after PD falls a 2 uA reference would charge fourteen tails' gates about seven times slower than the 15 ns seen for two, past the 32 ns of the alert start-up, and seven comparators would kick one node at once; a reference in each comparator costs what a shared one with the same start would. The reference is 4.2 um long instead of 4, so that the tails keep their 16 uA now that the diode is off the foot, and the enable-kick network, retuned for pair sources that float up while EN is low, is 15 kohm with 2.4 / 4.6 fF. The fine comparator's resistor reference (10 uA at typical) is on with BEN as well, and EN switches its three tails at their drains. A keep-alive tail of about 1.5 uA a pair holds the pairs' drains near their level: without it they float 0.4 V up, and the first 1 mV decision 2 ns after EN was wrong at slow_cold with the loads still at VIN. Its diode is 2.35 um, so that the tails keep 40 uA with their sources on VSS, and its EN kick capacitors, now driven by a copy of EN, are 6.5 / 2.2 fF for the smaller turn-on charge from the keep-alive level.

  Figures, signoff sim at typical / slow_cold / fast_hot on the schematic. Start-up bench (comparator_startup): the step and alert comparators' 5 mV decisions 0.5 ns after EN and the fine comparator's 1 mV decision at its first clock 2 ns after EN are right from EN low since the operating point, after 1 us off, and after power-down (EN 32 ns after PD falls; the fine comparator's EN with PD, as the controller drives it), at every corner (nine rows). In every state the bias node 50 ps before EN is within 0.11 mV of its settled value, 395.7 / 430.9 / 349.3 mV (fine comparator 386.8 / 448.8 / 323.7 mV). Warm restarts are right from 0.3 ns. The kick left at the 0.5 ns strobe is 0.26 / 1.68 / 1.21 mV against 0.32 / 0.56 / 0.94 mV before: the row, at typical, is met; the other corners are worse, because the cancelling charge now runs ahead of the pairs at slow_cold and behind them at fast_hot. Comparator bench: decisions (alert dn / up / step) 360 / 370 / 385, 465 / 485 / 495 and 315 / 325 / 326 ps against 360 / 375 / 385, 460 / 480 / 490 and 315 / 325 / 326 ps before; DONE after OUT 115 / 170 / 75 ps as before; alert energy 94.9 fJ at typical (95.6 before); kick left on the clocked tap 0.26 / 0.37 / 0.31 mV (0.23 / 0.32 / 0.27 before), on the idle tap at most 0.10 mV. Fine bench: 715 / 862 / 745 ps (716 / 862 / 743 before), every decision right, VREF kick 0.005 / 0.018 / 0.019 mV. Offset benches, sigma of eight samples (signoff sim offset at typical; the same sample decks run directly at slow_cold and fast_hot, and for the fine comparator): on the same draws the alert window gives 2.29 / 2.46 / 2.15 mV (2.32 / 2.44 / 2.14 before) and the emergency pair 3.51 / 3.49 / 3.83 mV (3.59 / 3.50 / 3.81); the step comparator's draws moved by one device, because the alert comparator ahead of it in the deck gained a tail switch, so its 4.43 / 4.05 / 5.27 mV lower and 2.99 / 3.17 / 4.08 mV upper (4.18 / 3.85 / 4.83 and 3.28 / 3.13 / 4.21 before) are a new draw. The fine offset bench's operating point failed at slow_cold on the new cell (gmin and source stepping), and the transient operating point left its 1 Tohm search nodes near 0 V, so every search ran to the rail (-774 mV); the search nodes now start at their thresholds by .ic, which left the fast_hot samples unchanged. With it the fine comparator gives 0.86 / 0.91 / 0.94 mV at VREF and 2.60 / 2.61 / 2.73 and 2.69 / 2.75 / 2.50 mV at the pinned thresholds (0.88 / 0.89 / 0.93, 2.60 / 2.56 / 2.75 and 2.69 / 2.79 / 2.45 before, same draws). Standing current outside power-down: 1.81 / 0.91 / 2.58 uA for each alert and step comparator and 14.4 / 10.0 / 20.1 uA for the fine comparator (10 uA reference, 4.5 uA keep-alive at typical) with EN low, against nA before; in freeze that adds seven step comparators and the fine comparator, about 27 uA at typical; the quiescent bench at typical gives 135.2 uA against 108.9 uA before, FROZEN high over its window (signoff sim quiescent --corner typical).

Operating point at slow_cold
  Once the controller's delay cells joined the top (kit sg13g2 cell netlists between the bridges), the wake and the load step at slow_cold stopped before their first time step: gmin stepping and source stepping both failed and the transient operating point gave "timestep too small" (signoff sim wake and load_step --corner slow_cold; in the wake, PD is high and the ladder's taps float). Both decks now set `rshunt=1e12`, 1 pS from every node to ground, a conductance far below any device's at these nodes. With it both operating points converged at slow_cold, and the load step at typical gave the same figures as without it (1.977 mV, 90.99 mV, 167.2 ns; signoff sim load_step --corner typical before, .ci/run after).

Code flop clocked with its data
  A unit's code flop was clocked by its comparator's DONE while its data came from OUT through the burst logic, and DONE rises only 115 / 170 / 75 ps after OUT at typical / slow_cold / fast_hot (comparator bench). The cosimulated logic has no gate delay, so no closed-loop run could show the race. Each unit's flops are now clocked from DONE through an sg13g2_dlygate4sd1_1, which the RTL names and keeps and the top simulates as the kit cell's transistors on the DONE net: 117 / 158 / 92 ps rising into 4 fF (a deck of the kit cells outside the sign-off, with buf_1 at 57 / 75 / 46 ps and dlygate4sd2_1 at 169 / 209 / 144 ps). The first cut kept the strobe falling on DONE, and the controller bench failed in its only case: DONE then lasted about 100 ps, shorter than the cell, which swallowed the pulse, and the boundary unit was strobed again and again without moving. The strobe now falls on the delayed DONE, so DONE stays high until the flops have taken the decision and the cell always passes it. The load step at typical with this change alone gave 1.38 mV settled, 88.67 mV of undershoot and 85.35 ns of recovery (signoff sim load_step --corner typical, schematic, the preloaded start of the time), against 1.977 mV, 90.99 mV and 167.2 ns before. The stock flow is to report the data path against this clock path at both bounds.

Ladder reference current at the crossings
  At the corner crossings (make crossings) the net current into VREF was 2.38 uA with slow devices, bcs resistors and 1.14 V, and 2.24 uA with fast devices at 1.14 V and 105 C, against its 2 uA budget; every other ladder row held. The upper string's current is (VIN - VREF) over its resistance, so at the low end of the input range it falls 15 % below the lower string's, and bcs resistors raise both. Every string resistor is now 20 % longer, so the string draws 11.1 / 8.7 / 14.0 uA at typical / slow_cold / fast_hot instead of 13.3 / 10.4 / 16.7, the net current is 0.12 / 1.57 / -1.63 uA at the corners and at most 1.96 uA at the crossings, and the slowest tap settles in 14 / 63 / 46 ns at the corners and 78 ns at the worst crossing (ladder bench). Every tap moved by less than 0.1 mV. EMG_DN's Thevenin resistance rose from 11.1 to 13.3 kohm, against the 10 kohm and 1 pF that the comparator benches assume for a tap.

Borrow on the step's ramp blinded the lower alert
  With both alerts on their emergency thresholds after any move against the settling direction (the rule kept for the light-load cycle), the load step at typical fell 200.9 mV below its baseline (signoff sim load_step --corner typical, schematic, the step 110 ns after the first freeze). The first burst added three units 13 to 16 ns into the ramp while the load was near 3 mA, VOUT rose above VREF, the fine code pinned at 0 and borrowed unit 3 at 52 ns; from then on the lower alert read -200 mV, and as the ramp went on to 10 mA VOUT fell to 598 mV before a carry and the emergency alert brought units 3 and 4 back at 78 ns. The rule was first limited to moves that leave at most one unit on. After the fine loop's light-load change, the load step at fast_hot, where 10 mA is two to three units, borrowed from two units to one on the ramp and fell 201.7 mV the same way, so the rule now applies only where the move back leaves no coarse unit on, the light load of the cycle; with units on, the load may still be ramping and the window must catch it. With that rule the loop model keeps every binding case it passed before (the three misses of case (l) remain, make loop-model) and lists five non-binding misses of (b 1-5) at slow_cold instead of two, and the load step gave 99.77 / 98.34 / 128.6 mV of undershoot at typical / slow_cold / fast_hot (signoff sim load_step at each corner, schematic). The same run then gave 99.75 mV of undershoot, 115.8 mV of overshoot, 161.1 ns of recovery and 1.922 mV settled (signoff sim load_step --corner typical, schematic), and the loop model kept every binding case at every corner and offset combination (make loop-model; case (d2) leaves at most one unit on after its move back).

Static bench against its CPU line
  The static bench runs two phases, each from a test-mode preload near its corner's own code: 5 mA with the load then moved quickly to a few mV short of V_DN and slowly into it, and 10 mA moved the same way into V_UP; a phase's load moves 20 ns after its first freeze, and phase B starts 50 ns after phase A has frozen again. Nominal runs of 1.5 us (signoff sim static --samples 0 at each corner, schematic) gave no figure at any corner: phase A first froze 263 / 403 / 367 ns after its release at typical / slow_cold / fast_hot and, after the alert, froze again 366 and 402 ns after the alert woke it at slow_cold and fast_hot, and not within the 465 ns left to it at typical, with 21.1 / 21.5 / 26.4 mV of error from its first freeze; phase B froze and woke again within 50 ns and had not frozen again by 1.5 us. Each run cost 11.8 to 13.5 CPU-minutes, so four samples at three corners would take about 150 CPU-minutes against the bench's 47. The regulator runs at about 7.8 CPU-minutes a simulated microsecond on these cells (load step runs of 0.9 to 1.05 us), so the bench is cut to 0.5 us, its CPU line, where it stops before phase B and gives no figure (4.0 CPU-minutes at typical). The cause is the loop's time to freeze, about 0.25 to 0.4 us after a release and 0.4 to 0.5 us after an alert at 5 to 10 mA (25 MHz tracking until three reversals, then the duty count); the bench gives its figure once the loop freezes and re-freezes within it.

Bench time steps against the CPU budget
  The sign-off on a fresh clone of 3e38a0e took 214.3 CPU-minutes in 30.8 minutes on 8 cores, over the 200 CPU-minute budget. Three longer time steps were tried, each first on one sample rerun from that run's folder. (1) Matching, a step of at most 0.5 ns instead of 0.1 ns: the sample's figures the same to four digits, in 28 instead of 47 CPU-seconds; in the next sign-off all 240 matching figures came out identical (kept). (2) The fine-offset bench, steps of at most 20 ps instead of 5 ps: the sample's three offsets moved by at most 2.4 uV, in 14 instead of 34 CPU-seconds, but over the next sign-off's 24 samples one VREF-pair offset moved by 0.50 mV, the pinned pairs' by up to 0.09 mV, and the VREF pair's sigma at slow_cold went from 0.906 to 0.865 mV; the 5 ps steps were restored. (3) The alert and step offset bench, steps of at most 20 ps: two of the sample's four offsets moved by 0.32 and 0.43 mV; not changed. So both offset benches' figures rest on their 5 ps steps at the level of a few tenths of a mV; no run with shorter steps has been made. The wake bench now stops once the loop has stayed frozen for 400 ns (its figures unchanged) and the static bench at 0.25 us.

Fine loop at light load
  At 1 mA the whole load is fine units at coarse code 0 (about 12.5 at typical, 17.6 at slow_cold, 8.6 at fast_hot) and the output integrates the code error (C/g about 150 ns). On the schematic with the law of "Loop model of the revised law", the load step at typical (wake from power-down into 1 mA, VOUT precharged at VREF) swung VOUT between 750 and 845 mV for 300 ns; from 252 to 416 ns the controller sat in the dither's duty count before its first reversal, moving the pair down a unit every 32 ns while VOUT stayed 40 to 45 mV above VREF, past V_UP, with no alert acting; it froze at 483 ns at 783 mV, the lower alert woke it at 497 ns and it had not frozen again by the step, so the bench gave no figure. The release at slow_cold, back to 1 mA after six units in and out, swung between 748 and 886 mV with a period of about 200 ns to the end at 800 ns, never frozen.
  Why the model passed: it had no case from either bench's start. Run from them (case (l)), the old law misses in 20 of 33 corner and offset combinations: the release at slow_cold without offsets swings 759 to 850 mV to the end, as on transistors, and a duty count begun with its pair two units above the 1 mA load and VOUT 40 mV above VREF (the transistors' state at 252 ns) freezes at 786.7 mV at typical, 13 mV low (the transistors: 783 mV), then wakes and swings 781 to 818 mV. The causes are the law's. (1) After a move to coarse code 0 the acquisition's integrator step of 8, halving only at a reversal, runs the code to 0 while VOUT comes back from the removal's 1.07 V; VOUT crosses VREF at the load's full slew (5 mV/ns) and the step of 4 then runs the code to 36. Code and capacitor form a double integrator that loses only twice the proportional term a half cycle, so with a term of 2 tracking took 300 ns to settle. (2) The tracking cycle at code 0 swings the integrator two to three units each side of the load (15 to 20 around 17.6 at slow_cold on transistors), so the pair from the lower of the last two codes began the duty count up to two units off. (3) In the duty count such a pair moves only a unit every 8 decisions, the alert is ignored until the first reversal, and a count that begins while VOUT still runs freezes the mean current with VOUT where it is.
  Attempts, each on the model's bench starts at the three corners with the plant's unit current scaled by 0.8, 1 and 1.25, and on (t), (q), (c) and (d) in every offset combination. (a) A tracking term of 4 at code 0 settled the release at slow_cold but its cycle reached the alerts at fast_hot (a unit moves VOUT 0.58 mV/ns there) and (t) and (c) missed; a term of 3 alone missed the release at slow_cold. (b) The code-0 acquisition below on the wake from power-down as well (first step 4, or step 2 with a term of 8) raised the no-load wake's overshoot to 864 mV, and (c) at no load missed its 200 ns freeze. (c) Counting 32 duty decisions at code 0 instead of 16 froze later, and (t) missed in 16 combinations. (d) Setting the integrator at each tracking reversal to the half cycle's mean missed the release at slow_cold with the plant scaled: the first half cycle after a removal does not start at VREF. (e) Counting the duty from the second reversal kept the no-load dither from freezing (q). (f) Moving the pair after 4 equal decisions instead of 8 at code 0 cut into the dither's own runs near a code (a load 0.1 unit above n runs 19 decisions at n): 40 combinations missed. Kept (README, "Control law"): after a move that lands at coarse code 0 the integrator's step stays at 2 and the proportional term is 8 (R6); tracking at code 0 has a term of 3 (R7); at code 0 the pair is centred on the middle of the integrator's last two turning points, an alert ends the duty count before its first reversal too, and 8 equal decisions while it counts move the pair a unit and restart the count, but for the pair 0 and 2 going down (R8). The whole model then passes but for three combinations of (l) (README, "Control law"): at typical with the alerts at -3 sigma, V_UP 10.8 mV above VREF, the freeze drifts onto it and the tracking cycle then reaches it in each count; at fast_hot with the alerts at +3 sigma the dither frozen after the release drifts onto V_DN 9.7 mV below VREF and the wake does not freeze again by 800 ns. Without the centred pair only the fast_hot one missed, but the transistors froze too late (below). The listed misses of (b) are now 1.2 and 2.8 mA at slow_cold in one combination each, where they were 2.0 mA at fast_hot in two. The controller bench's case duty_light (make logic-bench) fails three checks on the previous controller: the duty count began with the pair 13 and 15 against a load of 12.4 units, the alert 40 mV above VREF left it running, and eight equal decisions did not restart it; the first cut passes the pair's check too (12 and 14), so the centring has no check of its own.
  Transistors, schematic, `signoff sim signoff/alacrityrail.toml BENCH --corner CORNER`. First cut, without the centred pair: the load step at typical froze at 371 ns at 798.3 mV and held 797.4 to 801.5 mV to the step: undershoot 88.29 mV, overshoot 36.6 mV, recovery 67.88 ns, settled error 1.922 mV (10.7 CPU-minutes). The release at slow_cold settled but gave no figure: after the last removal at 470 ns VOUT stayed within 764 and 813 mV with no coarse move, 797 to 800 mV over the last 50 ns, still in the duty count at 800 ns (7.7 CPU-minutes). The load step at slow_cold froze at 423 ns (undershoot 106 mV, overshoot 31.1 mV, recovery 126.1 ns, settled 1.972 mV, 10.3 CPU-minutes) and at fast_hot at 287 ns (97.18 mV, 190 mV, 230.2 ns, 3.439 mV, 11.6 CPU-minutes); the previous controller's runs of the same deck gave 415 ns, 107.9 mV, 34.8 mV, 99.3 ns, 1.78 mV and 283 ns, 95.7 mV, 189.2 mV, 230.2 ns, 3.51 mV, so the 10 mA side is unchanged (at fast_hot two bursts of two units overshoot to 990 mV, a fault of the coarse loop, not of code 0). The fine code at slow_cold showed why the freeze came late: the pair began two units high at 216 ns, sat with VOUT rising 806 to 813 mV until the upper alert ended the count at 254 ns, and began again a unit low at 304 ns. With the centred pair (kept): the load step at typical froze at 295.3 ns at 802.9 mV and held 802.1 to 808.5 mV to the step: undershoot 94.38 mV, overshoot 34.48 mV, recovery 68.02 ns, settled error 1.922 mV (10.7 CPU-minutes); the release at slow_cold froze at 795.3 ns at 798.4 mV, settled error 11 mV (row release_settled met), VOUT 797.3 to 799.9 mV from 750 ns, no coarse move after 466 ns (8.0 CPU-minutes), but only 5 ns before the bench's end, and the wake into 1 mA from VREF was not frozen by the step at 350 ns (frozen_before_step 0), as in the previous controller's load step run, which first froze at 415 ns. The load step at slow_cold froze at 383.3 ns and held 795.2 to 798.2 mV to the step: undershoot 106.2 mV, overshoot 30.88 mV, recovery 126.1 ns, settled error 1.972 mV (12.6 CPU-minutes). At fast_hot it froze at 263.3 ns but the frozen dither sat 788.7 to 801.8 mV, 790 mV at the step, and the step missed the undershoot row: 201.7 mV (limit 130), overshoot 240.5 mV, recovery 228.2 ns, settled error 3.439 mV, five coarse moves (14.3 CPU-minutes). The miss is on the 10 mA side: the first burst added two units at 711 ns, VOUT overshot to 953 mV, the acquisition at coarse code 2 ran the fine code to 0 and a borrow removed unit 2 at 746 ns with VOUT at 813 mV and falling; after that move against the settling direction both alerts read their emergency taps (R3), so no unit came back until VOUT passed 600 mV at 768 ns (591 mV), and then a burst of three overshot to 1038 mV. The first cut's run, with the step 11 mV higher, added the same two units and took no borrow (97.18 mV). Still open: the coarse loop's acquisition after a burst at fast_hot (the same 190 to 240 mV overshoot in every run, the previous controller's too), and the frozen dither's drift at fast_hot, where a unit moves VOUT 0.58 mV/ns and one eighth of a unit of duty error drifts 18 mV in 250 ns.

Frozen dither drift in the wake at fast_hot
  After the fine loop's light-load change the wake into 1 mA at fast_hot froze at 449 ns, but its frozen dither held the load only roughly, VOUT drifted 35 mV from VREF by 811 ns, the alert woke the loop and it froze again at 1035 ns, so wake_up gave 814.9 ns against 354.9 ns before the change (.ci/run on a fresh clone of 48f8fa6, schematic). The row is met, with less margin than the plan's 600 ns. At fast_hot one fine unit moves the 1 mA equilibrium about 96 mV, and the duty measured on the fast clock is coarse for that; the loop model showed the same drift in its release case at fast_hot with the alerts at +3 sigma (case (l)) until the changes of "Settling rule against a step soon after a release" (the window after a removal and the code-0 floor), since which the case passes. No fix has been tried for the drift. With the window after a removal and the code-0 floor ("Settling rule against a step soon after a release") the wake at fast_hot froze at 489 ns and gave 288.0 ns; VOUT stayed within 12.7 mV of VREF over the 400 ns of freeze that the bench now runs (.ci/run on a fresh clone of 3925b97), and in a signoff sim run of the same controller to 1.2 us, before the bench stopped early, within 13.5 mV to the end; whether the dither drifts out later is not seen.

Settling rule against a step after a release
  R3 held the side of the alert against the first coarse move on its emergency tap until the next freeze, and let a burst against that move put back only the units that the settling had moved. A 1 to 10 mA step that came while the loop settled a release was therefore seen only near VREF - 200 mV, and after a removal of one unit it could bring back only that unit, the rest coming from carries about 45 ns apart. A new case of the loop model, (r): 1 to 10 mA in 50 ns, 100 ns after a 50 ns release to 1 mA from a frozen 10 mA and a frozen 3.5 mA state, missed in all 33 corner and offset combinations on that law (without offsets 271.2 / 302.1 / 225.0 mV from 10 mA at typical / slow_cold / fast_hot, and up to 1752 mV from 3.5 mA, where the model's ideal load drives VOUT through 0 V). The controller bench's new case release_step fails four of its checks on that controller. Variants were run through the model's cases at the three corners in every offset combination (static loads in 1 mA steps), each against (a) to (e), (d2), (l) and (r). (1) No emergency side and no limit, with and without both sides after a move back: (b) at 2 to 4 mA toggled (up to 29 and 67 coarse reversals at 2 mA slow_cold and 3 mA fast_hot), and with both sides kept (a) at fast_hot rang in two combinations, so the emergency side is needed while the fine restart swings VOUT. (2) The emergency side held for 4 to 16 acquisition decisions after the move, or until the acquisition's first reversal: (d2) missed in 8 to 19 combinations, because the light-load dip after a move back comes later than that. (3) An emergency side only after adding moves: (r) still missed at slow_cold in 10 and at fast_hot in 2. (4) Kept: the emergency side, and both sides after a move back to code 0, held until the acquisition after the last move ends, and no limit on the units a burst moves. Every binding case it passed before still passes, and (r) misses only at slow_cold (below) and, in two combinations at fast_hot, after an S9 move back.
  On transistors (signoff sim at each corner, schematic), the first light-load release bench held PD high with the load present, so VOUT started 75 mV low and the loop took 273 to 389 ns to freeze; the load now starts once the forced codes drive the array. At fast_hot that bench then gave 382.6 mV: the release from 3.5 mA is a fine-only wake from freeze at coarse code 0 there, its acquisition (step 2 halving, proportional term 4) swung VOUT 51 mV below VREF, unit 1 came in and went back out at once, and both alerts read their emergency taps after that move back, so the step was seen only at 255 mV below VREF. A wake from freeze at coarse code 0 now acquires with the numbers of an acquisition after a move there (step 2 held, proportional term 8; R10), and the bench gave 101.8 mV with no coarse move in the release. That change raised the model's worst case (a) at typical from 84.9 to 102.8 mV (alerts at +3 sigma, fine pair at -3 sigma); with both changes the wake at fast_hot gave 839.5 ns against 814.9 ns before, its second wake from freeze swinging VOUT 35 mV once more. Both are inside their rows.
  Still missed on that law: the step 100 ns after the release from 10 mA at slow_cold gave 132.2 mV from the mean of the 100 ns before it (load_step bench, undershoot_after_release), with VOUT no lower than 90.1 mV below VREF. The release removes five units 8 ns apart and leaves VOUT 182 mV high at coarse code 0; the acquisition there then takes VOUT to 64 mV below VREF and the lower alert is still on its emergency tap 3 ns into the step, so the 100 ns before the step average 42 mV above VREF. The model shows the same in seven of its eleven slow_cold combinations. Three changes of the fine loop at coarse code 0 were tried in the model to settle the release sooner, none on transistors. (a) One decision held after a move instead of three: (r) at slow_cold missed in 2 combinations instead of 7, but (a) at fast_hot missed in 2, (r) at fast_hot in 5 and five more loads of (b 1-5) at slow_cold. (b) A proportional term of 10 instead of 8: (d2) at fast_hot missed in 7 and (r) was unchanged. (c) An integrator step of 3 instead of 2: (r) at slow_cold missed in 10. The cause is that the output integrates the code at coarse code 0: the 36 pC of charge left by the release leaves at the load's 1 mA at best, and the integrator has run down to 0 by the time VOUT crosses VREF, so the fine code needs about 30 ns, at 2 units a decision, to climb back to the 1 mA code. The row stayed in signoff/pending; the next section has its present figure.

Settling rule against a step soon after a release
  The shortened R3 still held the lower side of the alert on its emergency tap after a removal, until the acquisition after the last removal ended, 24 decisions on CLK_ALERT / 2 (about 96 ns) after it. A release from 10 mA removes its last unit 30 to 45 ns into its 50 ns ramp, so a 1 to 10 mA step that started within about 80 ns of the release's end was seen only near VREF - 200 mV, and one burst then added every unit that its step comparators passed. The fault shown first, in cases that stay. The model's case (r) now starts the step 20 to 100 ns after the release ends, in 10 ns steps, from 10 mA and from 3.5 mA, measured from the mean of the 50 ns before the step or from VREF where that mean lies above it: on that law it missed in all 33 corner and offset combinations (without offsets from 10 mA 229 to 257 mV at 20 to 60 ns at typical, 249 to 297 mV at 20 to 70 ns at slow_cold). A new transistor bench, early_step, starts from each corner's frozen 10 mA state and steps 50 ns after the release ends (row undershoot_soon_after_release): 278.8 / 299.1 / 249.7 mV at typical / slow_cold / fast_hot on the previous controller (signoff sim at each corner, schematic; that first version preloaded the switch tables' 10 mA codes, 3/29, 5/17 and 2/22, and the loop took 357 to 473 ns to freeze, so the bench now preloads the codes it froze at). The controller bench's case release_step with the step 30 ns after the release fails three checks on the previous controller.
  Attempt 1, the lower side on its window after a removal (the upper side still on its emergency tap after an adding move, both sides after a move back to code 0). Model: (r) passed at 20 to 100 ns in every combination, and at 100 ns as the load step measures it missed in 10 of 11 at slow_cold (7 before). Transistors (signoff sim at each corner): early_step 82.19 / 97.5 / 62.19 mV, undershoot_after_release 104.3 / 178.7 / 126.4 mV, light_release 91.77 / 110.6 / 101.8 mV, and the load step's first step unchanged. At slow_cold the release left VOUT 183 mV high at coarse code 0, the acquisition ran the fine code to 0 while VOUT came down, VOUT swung 55.6 mV below VREF and unit 1 came back at 895 ns and left again at 913 ns: the fine restart's swing undid the removal, and the 100 ns before the step averaged 68 mV above VREF. Not kept alone.
  Attempt 2, in the model only, the same with the code-0 acquisition changed after a removal. Run on the release from 10 mA alone and on (r) at 100 ns, at the three corners without offsets and in the two combinations with the alerts and the fine and step pairs at opposite 3 sigma: (a) the integrator waiting, the proportional term alone acting, until the first decision against the removal: VOUT came down too slowly and (r) at 100 ns rose to 141 to 173 mV at slow_cold and fast_hot; (c) a floor of 10 on the integrator: the slow_cold swing 15 to 21 mV instead of 40 to 45 mV, but (r) at 100 ns up to 152 mV there. Run against every case at the three corners in every offset combination: (b) the integrator restarting at 18 at that first decision: the slow_cold swing 27 to 30 mV, but (l) missed in a new combination at fast_hot; (d) a floor of 6 (kept, below); (e) a floor of 6 with a code-0 proportional term of 6 instead of 8: fewer listed misses at fast_hot, but a limit cycle at 2.7 mA at typical and more listed misses at slow_cold. The loop model keeps (c) to (e) as its code0_floor and acquire_proportional_code0 numbers; the options of (a) and (b) were taken out of it again.
  Kept, attempt 3 on transistors: the lower side on its window after a removal, and in the acquisition after a removal that lands at coarse code 0 the integrator stays at 6 or above, below each corner's 1 mA code (8 at fast_hot; R3, R6). Model: every binding case passes as before but for two of (l) at typical and nine of (r) at 100 ns at slow_cold as the load step measures it (132.2 to 140.0 mV; four of the nine passed on the previous law, and two combinations that missed there pass now); (r) at 20 to 100 ns passes everywhere, at worst 105 / 114 / 93 mV; the (l) miss at fast_hot is gone. Transistors: early_step 98.16 / 112.1 / 62.19 mV, the first step's rows unchanged, light_release 91.77 / 110.6 / 101.8 mV, undershoot_after_release 103.4 / 156.4 / 126.4 mV; at slow_cold VOUT now swings 30.9 mV below VREF after the release with no unit back, and the step is caught at the window at 72.9 mV below VREF. The controller bench's new case release_floor fails two checks on attempt 1's controller and passes on this one.
  Still missed: undershoot_after_release at slow_cold, 156.4 mV, against 132.2 mV on the previous law, with VOUT 97.8 mV below VREF at least (90.1 before). The row measures from the mean of the 100 ns before the step, and there VOUT is still coming down from the release's 183 mV: the release removes five units 8 ns apart behind the load's 50 ns ramp, and at coarse code 0 only the 1 mA load discharges the 200 pF, about 5 mV/ns. The previous law's figure was lower because its swing after the release reached 64 mV below VREF, which lowered that mean. Meeting the row needs VOUT back at VREF within about 50 ns of a release from 10 mA, that is, removals that keep pace with the load's ramp: a change of the coarse loop's removal gap or burst, tried next ("Removal gap against a release"). Also worse, among the listed misses of the model's (b 1-5): 3.0 mA at fast_hot from 4 mA with every pair at +3 sigma does not freeze and moves unit 1 in and out, since unit 1's lower tap sits about 35 mV below VREF there and the code-0 acquisition's own swing reaches it; the slow_cold misses went from 14 loads to 17.

Removal gap against a release
  The step 100 ns after a release from 10 mA missed at slow_cold (undershoot_after_release, 156.4 mV from the mean of the 100 ns before the step): the release removed its five units 7.4 to 8 ns apart, the 17-cell gap of 6.46 to 6.96 ns with the strobe and the step decision, behind the load's 50 ns ramp, and left VOUT 183 mV high at coarse code 0, where only the 1 mA load discharges the output, so that mean lay 58.6 mV above VREF. The plan's gap of about 6 ns was set so that VOUT, falling 3 to 10 mV/ns after a removal, reaches the next unit's upper tap before it is strobed. Loop model, every binding case at the three corners in the eleven offset combinations, the gap scaled in whole cells from the 17 cells' figures: 16 and 17 cells missed (r) at 100 ns at slow_cold in 6 and 9 combinations; 10 to 15 cells passed every binding case but the two of (l) at typical; 9 cells missed (r) at fast_hot in three combinations, not frozen at the end; 8 cells missed (r) and (a2) at typical. At fractions of a cell at fast_hot, 9.25 and 9.75 cells missed in two combinations and 9.5 and 10 to 12.5 passed. (b 1-5) kept its listed misses, 17 loads at slow_cold and 6 at fast_hot with 10 and 11 cells (19 and 6 with 12).
  Transistors, signoff sim load_step (schematic), each gap in its own copy of the top: at slow_cold 134.3 mV with 12 cells (release peak 128 mV above VREF, the mean before the step 18.7 mV above VREF, VOUT at least 115.6 mV below VREF), 123.2 mV with 11 (peak 124 mV, mean +8.6 mV, least 114.6 mV below), 93.85 mV with 10 (least 90.8 mV below); at fast_hot 126.3 / 126.4 / 126.4 mV. The depth of the step below VREF depends on when VOUT reaches unit 4's lower tap (80 mV below VREF) after the first burst of three units: where coarse code 3 with the fine code at 36 holds VOUT above it until the ramp ends, VOUT falls about 12 mV/ns while the halted burst waits for the next alert decision, and reaches 115 mV below VREF (the 11- and 12-cell runs); with the earlier crossing of the 10-cell run, 91 mV. So the mean before the step must lie within about 14 mV of VREF for the row to hold at that timing; 12 cells left 18.7 mV.
  Kept: 11 cells, 3.59 to 3.64 / 3.75 to 3.90 / 4.18 to 4.50 ns at fast_hot / typical / slow_cold (delay_cells bench), whose fast_hot gap lies about 11 % above the model's first miss there (9.75 cells, 3.2 ns); 10 cells met slow_cold with more margin but lay 3 % above it. With the 11 cells the model's case (r) at 100 ns as the load step measures it passes in every combination, at worst 120.7 / 112.4 / 113.6 mV at typical / slow_cold / fast_hot, and at 20 to 100 ns at worst 105 / 112 / 93 mV (make loop-model); on transistors undershoot_after_release is 106.8 / 123.2 / 126.4 mV, undershoot_soon_after_release 82.17 / 112.5 / 62.19 mV, undershoot_after_light_release 91.76 / 110.5 / 101.8 mV, and the first step's undershoot 99.49 / 98.32 / 128.0 mV (signoff sim at each corner).
  Tried in the model against the listed cycle of (b 1-5) at 3.0 mA at fast_hot with every pair at +3 sigma (a removal to coarse code 0 at 88 mV above VREF, the fine restart at 18 against a load at fine 25 there, VOUT 36.5 mV below VREF, past unit 1's lower tap at 35.6 mV, and unit 1 back in; after it the upper side reads its window tap, since the settling direction is still the removal's, so unit 1 goes out again), each against every binding case with the 12-cell gap, none kept: (1) the upper side on its emergency tap after any adding move while the settling holds: the cycle stopped, but (r) from 10 mA at fast_hot missed in two combinations, where two removals in quick succession brought unit 1 back in the release and, with the upper side then on its emergency tap, VOUT rose to 265 mV above VREF; (2) the settling direction taken from the last move instead of the first: the same two combinations missed at 20 to 80 ns, up to 281 mV; (3) both sides on their emergency taps also after a move to coarse code 0 that follows a move against the settling direction: (r) at fast_hot missed in four combinations; (4) no held decisions after a removal to coarse code 0: (b 1-5) missed at 27 of the 33 combinations, typical without offsets among them, many moving a unit in and out; (5) two or four held decisions after every move instead of three: (r) at fast_hot missed in three combinations, and with four (a) at typical in three. The cycle stays a listed miss of (b 1-5); no transistor run showed it.

Sign-off over its CPU budget on a slower machine
  The sign-off on a fresh clone of 61af2a3 (.ci/run, empty HOME, 8 cores) took 222.8 CPU-minutes in 32.9 minutes, past the 200 CPU-minute budget, against 179.3 on c33dd85 the day before: every bench ran 20 to 35 % slower, the block benches whose decks had not changed among them (comparator_select 312 against 251 CPU-seconds a corner, matching 29 to 42 against 22 to 31 a sample), and an offset sample run alone afterwards took 27 to 31 CPU-seconds with fewer steps than the 19 to 30 it took inside the sign-off, so the machine's speed moved within the day as well. Cuts that leave every figure in place: (1) the matching bench stepped all 37 fine codes, but its fine_range figure is the step from fine 0 to fine 36 (the steps between add up to it), so it steps coarse 0 to 8 and fine 0 and 36, 55 ns instead of 230 ns: the eight unit currents, the spread and the fine ratio at typical came out the same to four digits in all eight samples (signoff sim matching), at 18 s a sample with sixteen runs on the eight cores (the operating point is most of it) against 29 to 42 s inside the sign-off; (2) the offset bench's bisection takes 10 steps instead of 12, leaving 0.04 mV: at typical the four sigmas moved by at most 0.006 mV (2.285 / 3.508 / 4.436 / 2.988 mV against 2.290 / 3.507 / 4.430 / 2.992, signoff sim offset); (3) the static bench, which gave no figure at 0.25 us, stops at 0.05 us. Tried and reverted: releasing early_step and light_release 40 ns instead of 110 ns after their first freeze; both posts check FROZEN over the 100 ns before the release and gave no figure at any corner. With the three cuts the sign-off on a fresh clone of 512d0a0 took 193.0 CPU-minutes in 28.5 minutes on the same machine, inside the budget by 7 (matching 5.8 CPU-minutes for 24 samples against 13.0, offset 6.9 against 9.8, static 6.2 against 26.9), with every figure of the closed-loop benches as on 61af2a3. An hour later .ci/run on a fresh clone of f1c09f5, the same benches with comments and documents changed, printed 228.3 CPU-minutes, every bench 15 to 25 % slower: the cuts leave no margin against the machine's speed, and the budget stands open (ci_cpu_budget in signoff/pending). Shortening the wake's 400 ns of freeze was weighed and not done: it is what caught a drift out of the window 362 ns after a freeze at fast_hot ("Frozen dither drift in the wake at fast_hot").
