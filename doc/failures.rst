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
