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
  A 4/2 um output inverter gave 124 ps edges into 45 fF at slow_cold; 10/5 um gives 75 ps, still over the 50 ps budget. Its current, 72 uA at typical with both clocks running, is over the 20 uA budget, which the load alone (45 fF at 1.2 V and 500 MHz, 27 uA) cannot meet. Open, listed in signoff/pending.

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
