# AlacrityRail

AlacrityRail is a capless digital LDO hard macro for the CPU and always-on domains of a microcontroller on IHP SG13G2. It regulates VOUT to a 0.8 V reference from a 1.14 to 1.26 V input, for loads of 1 to 10 mA, with 200 pF of on-chip cap_cmim and no external capacitor, from -40 to 105 C.

Two loops drive one array of sg13_lv PMOS switches. An asynchronous-flash coarse loop moves eight unary units of about 2 mA as soon as a clocked dead-zone alert sees VOUT leave its window: the alert latch launches a burst that ripples through a bidirectional shift register from the present boundary of the thermometer code, one step comparator deciding each step. A fine loop of thirty-six units of 1/32 of a coarse unit, clocked at 25 MHz, restores accuracy after each coarse move and then freezes, so that only the alert runs in steady state.

```
 VIN ─┬──────────────┬───────────────────────────────────────────────┐
      │   ladder ─ V_UP, V_DN ─────► alert comparators (2) ─────────►│ controller (SystemVerilog, d_cosim)
 VREF ┼─► (rppd)  ─ STEP_REF[7:1] ─► step comparators (7) ─ OUT, DONE►│  alert launch, AF shift register
      │          └─ VREF ──────────► fine comparator ─ OUT ─────────►│  fine loop, freeze, test mode
 CLK_ALERT, CLK_FINE ─► clock input (PD gated) ─► comparator clocks ─►│
      └─► power stage: 44 gate buffers ─► 44 PMOS ◄── COARSE_ON[8:1], FINE_ON[35:0]
                                │
                    VOUT ───────┴──── output cap (200 pF) ── load
```

## Results

Each figure says where it comes from (schematic: transistors with estimated wire loads and the controller in d_cosim; model: the loop model) and names the run that made it. `signoff sim` runs are of signoff/alacrityrail.toml.

| Figure | Value | Limit | Source, run |
|---|---|---|---|
| Output error after the 1 to 10 mA step, typical | no figure: the 1 mA preload never froze before the step; VOUT over the last 200 ns averaged 11.1 mV above vref | 35 mV | schematic, `signoff sim ... load_step --corner typical` |
| Lowest VOUT after that step, typical | 125.8 mV below vref (164 mV below the 100 ns before the step) | 130 mV undershoot, on the extracted array | schematic, same run |
| Wake-up into 1 mA, typical | 1157 ns; no figure at slow_cold and fast_hot, still outside 35 mV at 1.2 us | 1000 ns | schematic, `signoff sim ... wake --corner typical` and `.ci/run` |
| Quiescent current in freeze, typical | no figure: FROZEN never held for 200 ns; 212 to 223 uA unfrozen | 200 uA | schematic, `signoff sim ... quiescent --corner typical` |
| Power-down current, clocks running, typical | 0.024 uA | 2 uA | schematic, `signoff sim ... powerdown --corner typical` |
| Worst coarse unit against the mean, 8 mismatch samples | 4.1 / 3.9 / 7.1 % at typical / slow_cold / fast_hot | 10 % | schematic, `signoff sim ... matching` at each corner |
| Fine units together | 1.11 to 1.14 coarse units over the three corners | 1.0 to 1.25 | schematic, same runs |
| Coarse unit at VOUT = 0.7 V | 2.0 / 2.8 / 4.1 mA at slow_cold / typical / fast_hot | about 2 mA at slow_cold | schematic, same runs |
| Undershoot of the 1 to 10 mA step, loop model | 66 / 90 / 43 mV at typical / slow_cold / fast_hot | 90 mV budget | model, `make loop-model` |

The loop model's static cases, and its light-load and wake cases at typical and fast_hot, miss: after any coarse move the residual drives VOUT past the emergency tap before the 25 MHz fine loop can absorb it. The three laws tried, and the other design failures met so far, are in doc/failures.rst.

Every row that is not met at every corner, and every part not built yet, is listed with its reason in signoff/pending, which CI prints.

![Load step at typical: VOUT, coarse code and FROZEN](doc/load_step_typical.png)

The plot is drawn by benches/load_step_plot.py from the run above (`make load-step` redraws it).

## Running it

You need ngspice 45 with d_cosim, Verilator, Python 3.11 with NumPy and Matplotlib, and `signoff`, the sign-off command installed on this machine. `signoff` is a tool the project needs: it judges every figure against the locked limits, and only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met, the last line reads SIGNOFF OPEN.

The main job, the load step at typical, which also draws doc/load_step_typical.png:

    make load-step

The tests of the measurement code:

    make test

`make loop-model` prints the loop model's cases at the three corners, `make tables` rebuilds the device tables, and `bash .ci/run` runs the whole sign-off as CI does. The whole run took 47 minutes and 245 CPU-minutes on 8 cores, and one load step takes about 44 CPU-minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: power_stage, comparator, comparator_fine, ladder, clock_input, output_cap |
| top/ | the top subcircuit alacrityrail, with the controller in d_cosim |
| rtl/ | the controller and its cosim wrapper |
| benches/ | the regulator benches and their post scripts; benches/blocks/ holds block benches |
| alacrity/ | device tables, loop model, ngspice runner for block benches, measurement code |
| tables/ | device tables generated by alacrity/tables.py (`make tables`) |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design failures, bench CPU times, plots |
