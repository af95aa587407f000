# AlacrityRail

AlacrityRail is a capless digital LDO hard macro for the CPU and always-on domains of a microcontroller on IHP SG13G2. It regulates VOUT to a 0.8 V reference from a 1.14 to 1.26 V input, for loads of 1 to 10 mA, with 200 pF of on-chip cap_cmim and no external capacitor, from -40 to 105 C.

Two loops drive one array of sg13_lv PMOS switches. An asynchronous-flash coarse loop moves eight unary units of about 2 mA as soon as a clocked dead-zone alert sees VOUT leave its window: the alert latch launches a burst that ripples through a bidirectional shift register from the present boundary of the thermometer code, one step comparator deciding each step. A fine loop of thirty-six units of 1/32 of a coarse unit, clocked at 25 MHz, restores accuracy after each coarse move and then freezes, so that only the alert runs in steady state.

```
 VIN ─┬──────────────┬────────────────────────────────────────────────────┐
      │   ladder ─ V_UP/V_DN, EMG_UP/EMG_DN ─► alert comparators (2) ───►│ controller (SystemVerilog, d_cosim)
 VREF ┼─► (rppd)  ─ STEP_LO/HI[7:1] ─► step comparators (7) ─ OUT, DONE ►│  alert launch, AF shift register
      │          └─ VREF, FINE_UP/FINE_DN ─► fine comparator ─ OUT ──────►│  fine loop, freeze, test mode
 CLK_ALERT, CLK_FINE ─► clock input (PD gated) ─► comparator clocks ─────►│  pair selects, step enable
      └─► power stage: 44 gate buffers ─► 44 PMOS ◄── COARSE_ON[8:1], FINE_ON[35:0]
                                │
                    VOUT ───────┴──── output cap (200 pF) ── load
```

Every threshold is its own decoupled ladder tap with no selector. Each comparator has one input pair a threshold behind a static preamplifier and one latch. Each pair of the alert and step comparators has its own loads, and the selected pair's output is passed to the latch. The alert comparator switches on only the selected pair's tail, to keep its energy, so its select still kicks the newly selected tap (listed in signoff/pending). The step comparator keeps both pairs biased, and the fine comparator keeps all three pairs on and steers their drains, so that their taps are not disturbed when the select changes. Every comparator's reference stays on while PD is low and EN switches only its tails, so that its first decision after EN is right from any earlier state; the step and fine comparators' tails are off in freeze. Each unit's code flops are clocked from its comparator's DONE through a kit delay cell, so that the data computed from OUT settles first.

## Results

Each figure says where it comes from (schematic: transistors with estimated wire loads and the controller in d_cosim; model: the loop model) and names the run that made it. `signoff sim` runs are of signoff/alacrityrail.toml; each row's figure is the one its own bench prints.

### Rows of the specification

| Row | Figure at typical / slow_cold / fast_hot | Limit | Source, run |
|---|---|---|---|
| function_typical, function_corners (settled error after the load step) | 1.922 / 2.234 / 3.439 mV, each frozen at its own 1 mA code over the whole baseline and frozen at the end | 35 mV | schematic, `.ci/run` on fresh clones of 48f8fa6, f336d93, 3925b97 and 512d0a0, which gave the same figures |
| undershoot | 99.49 / 98.32 / 128.0 mV below each corner's frozen 1 mA baseline (the row wants the extracted array, not drawn yet) | 130 mV | schematic, `signoff sim ... load_step` at each corner and `.ci/run` on a fresh clone of 512d0a0 |
| recovery | 161.1 / 69.3 / 228.4 ns | 1000 ns | schematic, `signoff sim ... load_step` at each corner and `.ci/run` on a fresh clone of 512d0a0 |
| overshoot above VREF after the step (no row) | 115.8 / 9.8 / 189.7 mV | none; the emergency tap sits at +200 mV | schematic, `signoff sim ... load_step` at each corner and `.ci/run` on a fresh clone of 512d0a0 |
| undershoot_after_release (project row): the load step's run goes on from its 10 mA freeze with 10 to 1 mA in 50 ns and, 100 ns later, 1 to 10 mA in 50 ns | 106.8 / 123.2 / 126.4 mV below the mean of the 100 ns before the second step, 89.9 / 114.6 / 114.1 mV below VREF | 130 mV | schematic, `signoff sim ... load_step` at each corner and `.ci/run` on a fresh clone of 512d0a0 |
| undershoot_after_light_release (project row): from the frozen 3.5 mA state, 3.5 to 1 mA in 50 ns and, 100 ns later, 1 to 10 mA in 50 ns | 91.76 / 110.5 / 101.8 mV, 87.6 / 110.2 / 98.4 mV below VREF | 130 mV | schematic, `signoff sim ... light_release` at each corner and `.ci/run` on a fresh clone of 512d0a0 |
| undershoot_soon_after_release (project row): from the frozen 10 mA state, 10 to 1 mA in 50 ns and, 50 ns later, 1 to 10 mA in 50 ns, measured from the mean of the 50 ns before the step or from VREF where that mean lies above it | 82.17 / 112.5 / 62.19 mV (the mean lies above VREF at every corner), against 278.8 / 299.1 / 249.7 mV on the controller before the window after a removal | 130 mV | schematic, `signoff sim ... early_step` at each corner and `.ci/run` on a fresh clone of 512d0a0; the earlier controller's figures from the bench's first version, which preloaded the switch tables' 10 mA codes |
| wake_up | 231.8 / 424.3 / 288.0 ns, frozen at the end; the runs stop 400 ns into the freeze, at 817 / 1137 / 889 ns; at fast_hot the loop froze at 489 ns and VOUT stayed within 12.7 mV of VREF to the end (within 13.5 mV to 1.2 us in a signoff sim run that did not stop early), inside V_UP (+20.7 mV there) | 1000 ns | schematic, `signoff sim ... wake` at each corner and `.ci/run` on a fresh clone of 512d0a0, which stops the run once the loop has stayed frozen for 400 ns |
| static_accuracy, 4 samples | no figure: the bench stops at 0.05 us, before phase A's first freeze, to keep the sign-off within its CPU budget; the two phases take 1.3 to 1.5 us (signoff/pending) | 35 mV | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| release_settled (project row, slow_cold) | 2.8 mV over the last 200 ns, frozen from 285 ns to the end | 35 mV | schematic, `signoff sim ... release` and `.ci/run` on a fresh clone of 512d0a0 |
| quiescent, typical | 133.0 uA, frozen over the whole window | 200 uA | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| power_down, typical | 0.0448 uA (0.0468 with the removal gap's six more delay cells) | 2 uA | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| power_down_hot (stretch), fast_hot | 3.56 uA (3.70 with the six more delay cells) | 20 uA | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| coarse_matching, 8 samples | at most 5.2 / 3.6 / 6.7 % | 10 % | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| fine_range, 8 samples | 1.11 to 1.14 units over the three corners | 1.0 to 1.25 | schematic, `.ci/run` on a fresh clone of 512d0a0 |

The load step starts as a part does: test mode preloads each corner's own 1 mA code (12/13 at typical, 17/18 at slow_cold, 8/9 at fast_hot, the codes at which a wake into 1 mA froze at each corner), releases it at 20 ns, and the step starts 110 ns after the loop's first freeze, so the 100 ns baseline lies inside it. The deck sees its corner only through the supply, and the post script fails when supply and corner disagree.

Once the loop has stayed frozen for 200 ns after the step, the same run releases the load to 1 mA in 50 ns and steps it back to 10 mA in 50 ns 100 ns later, while the loop still settles the release. The step's own figures end where the release begins. The light-load release bench does the same from the loop's own 3.5 mA freeze (a test-mode preload of coarse 1 and fine 12 at typical, coarse 1 and fine 30 at slow_cold, and coarse 0 and fine 30 at fast_hot, released at 20 ns; the loop froze on those codes and the one above them at every corner, and the load is released once it has stayed frozen for 110 ns). PD is high for the first 3 ns and TEST_EN rises at 5 ns, so that the shift register takes the forced coarse code. The bench of a step soon after a release does the same from the loop's own 10 mA freeze (coarse 3 and fine 32 at typical, coarse 5 and fine 23 at slow_cold, coarse 2 and fine 24 at fast_hot, the lower dither codes at which each corner's loop froze at 10 mA from the switch tables' codes), with the step 50 ns after the release ends.

The plot is the load step at typical. The loop freezes 123 ns after the release and holds VOUT within 1 mV of VREF. The alert wakes it on the ramp, and one burst adds three units 13 to 16 ns in while the load is near 3 mA, so VOUT overshoots. The fine code pins at 0 and borrows one unit back. As the ramp goes on to 10 mA, VOUT falls to 698 mV and a second burst adds three units. Two borrows follow at 350 and 396 ns, and the loop freezes at coarse code 3 from 777 ns, within 1.9 mV of VREF over the 200 ns before the release at 978 ns. The release removes the three units at 997, 1002 and 1025 ns, and the lower alert stays on its window tap. At coarse code 0 the fine code runs down to 0 while VOUT comes back from 85 mV above VREF, and the acquisition's floor holds VOUT's swing to 35 mV below VREF, with no unit back. The step that starts at 1128 ns is caught at the window: unit 1 comes in at 1139 ns with VOUT 69 mV low, unit 2 at 1140 ns, units 3 and 4 at 1169 and 1170 ns, and VOUT falls no lower than 710 mV.

The loop model's case (a), measured as the bench measures it (from the frozen baseline), beside the transistors:

| | Model, no offsets | Model, worst of eleven offset combinations | Transistors (schematic) |
|---|---|---|---|
| Undershoot, typical / slow_cold / fast_hot | 75.7 / 92.5 / 77.6 mV | 102.8 / 106.4 / 86.3 mV | 99.49 / 98.32 / 128.0 mV |
| Overshoot above VREF | 12.8 / 20.0 / 28.4 mV | 54.8 / 24.3 / 153.9 mV | 115.8 / 9.8 / 189.7 mV |
| Units on after the step start, typical | 11.6, 25.6, 43.6 ns | | 13.2, 14.4, 15.8, then 56.4, 57.7 ns |
| slow_cold | 11.8, 13.1, 33.8, 37.8, 55.8 ns | | 13.5, 15.2, 17.2, then 43.5, 45.3 ns |
| fast_hot | 11.5, 35.5 ns | | 13.1, 14.3, then 54.0, 55.1 ns |

At typical and fast_hot the transistors differ from the model by more than 15 mV. The model adds the first units one a burst, while the transistors add two or three in the first burst with the load still near 3 mA, borrow one back and fall further before the second burst. The model of the loop's errors, not built yet, is to close that gap (listed as model_agreement).

![Load step at typical: VOUT, coarse code and FROZEN](doc/load_step_typical.png)

The plot is drawn by benches/load_step_plot.py from the waveforms of `signoff sim signoff/alacrityrail.toml load_step --corner typical` on the present law (`make load-step` runs both).

### Blocks against the plan's budgets

| Block figure | typical / slow_cold / fast_hot | Budget | Source, run |
|---|---|---|---|
| Alert decision, 5 mV, worst pair and direction | 370 / 485 / 325 ps | 500 ps at slow_cold | schematic, `signoff sim ... comparator` |
| Step decision, 5 mV | 385 / 495 / 326 ps | 500 ps at slow_cold | schematic, same |
| DONE after OUT, and the code clock's delay cell (sg13g2_dlygate4sd1_1, 4 fF) | 115 / 170 / 75 ps, and 117 / 158 / 92 ps more to the code flops | DONE after OUT | schematic, same; the cell from a deck of the kit cells outside the sign-off |
| Alert energy a decision at 500 MHz | 94.9 / 68.5 / 123.5 fJ | 100 fJ at typical | schematic, same |
| Kick left on the tap at the next decision | 0.27 mV at typical (clocked pair), 0.09 mV (idle pair) | 1 mV | schematic, same |
| Step comparator right after its pair select changes | from 1 ns (upper pair) and 0.5 ns (lower pair) at every corner | 2 ns, one alert period after its unit moved | schematic, `signoff sim ... comparator_select` |
| Alert comparator right after its pair select changes | from 1.75 / 1.75 / 1.5 ns, both alerts and directions, eight clock phases | 2 ns | schematic, `signoff sim ... comparator_select` |
| Step, alert and fine comparators right at the first strobe or clock after EN | step and alert 5 mV at 0.5 ns, fine 1 mV at 2 ns, from EN low since the operating point, after 1 us off and after power-down, at every corner; each reference stays on while PD is low and EN switches only the tails, for 1.8 uA an alert or step comparator and 14.4 uA for the fine comparator at typical | before the controller's first strobe (Delay2, 0.5 ns) or fine clock | schematic, `signoff sim ... comparator_startup` |
| Kick left on a step tap at the first strobe after enable | 0.26 mV at typical, 1.68 / 1.21 mV at slow_cold / fast_hot | 1 mV at typical | schematic, same |
| Alert and step offset sigma, 8 samples | alert window 2.1 to 2.5 mV, emergency 3.5 to 3.8 mV, step 3.0 to 5.3 mV by pair and corner | 3 mV, emergency and step pairs missed | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| Fine decision, 1 mV at 250 MHz | 716 / 862 / 743 ps, every decision right, the first after a select change and after EN included | 1 ns at slow_cold | schematic, `signoff sim ... comparator_fine` |
| Fine comparator current, EN high / EN low (PD low) | 117 / 85 / 157 uA, 14.4 / 10.0 / 20.1 uA | off in freeze | schematic, same |
| Fine offset sigma, VREF pair, 8 samples | 0.86 / 0.91 / 0.94 mV | 1.5 mV | schematic, `.ci/run` on a fresh clone of 512d0a0 |
| Clock input current, both clocks | 17.2 / 16.6 / 18.3 uA | 20 uA at typical | schematic, `signoff sim ... clock_input` |
| Clock edges | 37 / 44 / 32 ps | 50 ps at slow_cold | schematic, same |
| Ladder current / net current into VREF | 11.1 / 8.7 / 14.0 uA, 0.12 / 1.57 / -1.63 uA (at most 1.96 uA at the corner crossings) | 20 uA typical, 26 uA; 2 uA | schematic, `signoff sim ... ladder`, `make crossings` |
| Slowest tap within 1 mV after enable | 14 / 63 / 46 ns (78 ns at the worst crossing) | 100 ns | schematic, same |
| Window tap V_UP / V_DN | +18.0 / +15.4 / +20.7 mV, -18.0 / -17.9 / -18.1 mV | about +-18 mV | schematic, same |
| Code edge to 90 % of coarse unit current | 105 / 139 / 85 ps | 200 ps at slow_cold | schematic, `signoff sim ... power_stage` |
| Array current, all units on, VOUT 0.8 V | 21.9 / 15.6 / 31.2 mA | 14 mA at slow_cold | schematic, same |

The block benches also run outside the sign-off at the corner crossings that the specification's ranges allow: slow devices with bcs passives at 1.14 V and -40 C, and fast devices at 105 C with bcs or wcs passives at 1.14 V and with wcs passives at 1.26 V (`make crossings`, schematic). Every row of the power stage, ladder, clock input, comparator, start-up and fine comparator benches holds at each of them (doc/corner_crossings.txt, generated); the ladder's net current into VREF did not before its strings were lengthened (Design failures, "Ladder reference current at the crossings").

Every row that is not met at every corner, and every part not built yet, is listed with its reason in signoff/pending, which CI prints. The design failures met so far are in Design failures, and the review findings with their tests in Design review (both under doc/).

## Control law

The plan's law (AlacrityRail architecture, "Control law") as the loop model (alacrity/loop_model.py) and the controller (rtl/alacrityrail_controller.sv) run it, rule by rule. The controller reads each fine decision on the CLK_ALERT edge where the fine comparator's clock falls, one alert period (2 ns) after the comparator's sample, on the fast clock and in tracking alike, and the model runs the same clock edges. The model takes the launch, strobe, Delay2 and removal gap from the kit delay cells' delays at each corner (the delay_cells bench: launch and Delay2 an sg13g2_dlygate4sd3_1 and an sg13g2_buf_1, 398 / 455 / 372 ps rising and 415 / 489 / 378 ps falling at typical / slow_cold / fast_hot; strobe an sg13g2_buf_1, 51 / 67 / 41 ps; gap 11 sg13g2_dlygate4sd3_1, 3.75 to 3.90 / 4.18 to 4.50 / 3.59 to 3.64 ns), with the bridges of the cosimulation on top, the step comparators' start from EN (0.4 ns, the comparator_startup bench), and each comparator pair's offset at 3 of its own sigma and in two seeded draws from it. With the rules below every binding case of the model passes at every corner in all eleven offset combinations, the light-load return of the review's S9 (case d2) included, but for two of case (l), coarse code 0 from the load step bench's start: at typical with the alerts at -3 sigma and the fine pair at +3 sigma (two combinations), V_UP sits 10.8 mV above VREF, the freeze at 254 ns drifts up onto it by 510 ns, and the tracking cycle of code 0 (about 11 mV) then reaches it in each duty count. Case (r), the step 100 ns after a release from 10 mA and from 3.5 mA as the load step measures it, passes in every combination, at worst 120.7 / 112.4 / 113.6 mV at typical / slow_cold / fast_hot, and with the step 20 to 100 ns after the release, measured from the mean of the 50 ns before the step or from VREF where that mean lies above it, at worst 105 / 112 / 93 mV (Design failures, "Settling rule against a step soon after a release" and "Removal gap against a release"). Seventeen loads from 2.4 to 3.2 mA of (b) at slow_cold in seven combinations and six from 1.8 to 3.5 mA at fast_hot in five are listed misses; in several of them the loop does not freeze and moves a unit in and out (the file prints the first three misses of each combination), among them 3.0 mA at fast_hot with every pair at +3 sigma (doc/loop_model_cases.txt, `make loop-model`). Where the model showed that a rule as planned cannot pass, the rule below says what was changed, and Design failures, "Loop model of the revised law", says why.

- R1 Alert. After 16 alert cycles from PD falling, both alert comparators decide at every CLK_ALERT edge; a decision below V_DN (about VREF - 18 mV) arms a right (adding) burst and one above V_UP a left (removing) burst, straight from the latches.
- R2 Masks. Bursts are masked during the wake (R12).
- R3 Settling. The first coarse move after a freeze, a wake or the end of an acquisition sets the settling direction, which holds until the acquisition after the last coarse move ends (R6). After an adding move the upper side of the alert reads its emergency tap (about +200 mV) meanwhile, so that the overshoot of the fine restart cannot undo the move. After a removal the lower side stays on its window tap, so that a step at any time after a release is caught at the window (the plan: the side against the first move reads its emergency tap, after a removal too); the removed unit can come back only below its step comparator's lower tap (50 mV or more below VREF, R4), and at coarse code 0 the acquisition's floor (R6) keeps the fine restart's swing inside that tap. After a move against the settling direction (a carry, a borrow or a burst past the emergency tap) that leaves no coarse unit on, both sides read their emergency taps until that acquisition ends (the plan: only the side against the first move), so that the unit just moved cannot come straight back. When the acquisition ends both sides read their window taps again, and bursts either way move every unit that their step comparators pass (the plan: the emergency side until the next freeze, and a reverse burst limited to the units moved by the settling).
- R4 Steps. A right burst strobes the comparator of unit C + 1 on its lower tap and adds the unit if VOUT is below it, then waits Delay2 (0.4 to 0.5 ns); a left burst strobes unit C's comparator on its upper tap and removes the unit if VOUT is above it, then waits the removal gap (3.6 to 4.5 ns; the plan: about 6 ns, shortened so that a release's removals keep pace with the load's ramp); unit 8 moves on the alert alone. A step that disagrees halts the burst until the next alert decision, which releases it on CLK_ALERT's falling edge; an arm that stays high keeps its launch, so the halted step is strobed again after the strobe delay alone. In freeze the step comparators are off, and the alert's output enables them; the launch (0.4 to 0.5 ns) covers their 0.4 ns start.
- R5 Carry and borrow. With the fine code at 36 (0) for two VREF decisions (four for a carry or borrow against the move being settled), the fine comparator alternates VREF and its pinned pair (VREF -+ 12 mV); a decision past the pinned threshold launches a one-step burst whose step is forced (the step comparator is strobed and its answer ignored); if the alert arms a burst that way first, that burst's boundary step is forced.
- R6 Restart and acquisition. At every coarse move the fine code restarts at 18 and acquires for 24 decisions on CLK_ALERT / 2: the integrator's first step is 8 (the plan: 2), halving at each reversal, with a proportional term of 4 units; for 3 decisions after the move (the plan: none; 4 until the model ran the kit cells' delays), decisions in the move's own direction are ignored, since VOUT has not yet crossed VREF. After a move that lands at coarse code 0, where the output integrates the code, the integrator's step stays at 2 (no halving) and the proportional term is 8 units (added: with the halving step of 8 the code ran to a rail while VOUT came back from a removal, and the fine loop swung 100 mV for hundreds of ns). In the acquisition after a removal that lands at coarse code 0 the integrator stays at 6 or above, below each corner's 1 mA code (8 at fast_hot) (added: without it the code ran down to 0 while VOUT came down from a release, and at slow_cold VOUT then swung 55 mV below VREF and unit 1 came back). The controller sees a move at the next CLK_ALERT edge and samples at the one after.
- R7 Tracking. One unit a CLK_FINE period: the fine comparator is clocked for one CLK_ALERT period from the second CLK_ALERT edge after each CLK_FINE rise (a two-flop synchroniser) and its decision is read 2 ns after its sample; at coarse code 0 tracking runs on CLK_ALERT / 2 (the plan: CLK_FINE) with a 3-unit proportional term (the plan: 1; 2 until the release at slow_cold on transistors).
- R8 Dithered freeze. After three reversals in tracking the fine code alternates on CLK_ALERT / 2 between n and n + 2 (the plan: n + 1), n the lower of the last two tracking codes (at coarse code 0 the middle of the integrator's last two turning points less one, so that the pair straddles the cycle's mean: added, the lower code left the pair up to two units off the load and the duty count began with VOUT running); until its first reversal, 8 equal decisions move the pair by one unit (past a rail the loop goes back to tracking); at coarse code 0 an alert ends the duty count before its first reversal too, back to tracking, and 8 equal decisions while it counts move the pair by one unit and restart the count at the next reversal, but for the pair 0 and 2 going down, where the bleeder alone pulls VOUT back (added: the output integrates, so a count that runs while VOUT is off VREF freezes VOUT there); if k of the next 16 decisions chose n + 2, the load is k eighths above n, and the freeze holds n + k div 8 with the code above it in k mod 8 of eight slots, with the comparator stopped, if neither alert fired meanwhile.
- R9 Pinned freeze. Eight VREF decisions at 0 or 36, with both alerts quiet, the last pinned-pair decision inside its threshold (VOUT within 12 mV of VREF on the pinned side) and no carry or borrow launched, freeze at that code; at fine 0 of coarse code 0, where there is nothing to borrow and the bleeder is the load, the duty of 0 and 2 is counted instead (R8), and the pair does not move below 0 (the plan: freeze at 0).
- R10 Wake from freeze. An alert while frozen wakes the fine loop, if the lower dither code, or a carry or borrow, has room in that direction, into acquisition (R6) on the fast clock from the lower dither code with a first step of 2 (the plan: tracking at step 1, which at 25 MHz lets a 1 mA step reach the next unit's lower tap); at coarse code 0 the step stays at 2 and the proportional term is 8, as after a move there (added: with the halving step a fine-only release from 3.5 mA at fast_hot swung VOUT 51 mV below VREF, past unit 1's lower tap); its burst goes on as in R4. Latency, counted from the alert's sampling edge: the controller leaves freeze and raises FINE_EN at the next CLK_ALERT edge (2 ns), the fine comparator, its bias kept ready, samples at the edge after (4 ns, 2 ns after FINE_EN), and the fine code follows that decision at the next edge (6 ns); the model runs the same edges.
- R11 Power-down holds reset: C = 0, fine 18, not frozen, every comparator off. Hold PD high until VIN is within 1.14 to 1.26 V, since PD is the controller's only reset: with PD tied low the registers start wherever the supply's rise leaves them.
- R12 Wake from power-down (changed from the plan's doubling step). The fine code starts at 18. Below every lower threshold (the seven step taps and V_DN, strobed on the fast clock) it grows by 4 units every 16 decisions up to 36; above the lowest one it drops one unit at each decision that sees a new threshold crossed and grows one unit after 4 decisions with none, which holds the slope near 2.5 mV/ns; at 36 with no new threshold for 16 decisions a unit is added as a carry. The first decision above VREF starts the acquisition (R6) from the code reached, without a restart.
- R13 Test-mode release. When TEST_EN falls the loop tracks at step 1 from the forced codes (R7; on CLK_ALERT / 2 at coarse code 0), as the benches' preload needs, if TEST_EN rose with PD low and the forced coarse code already set: the coarse code is loaded only on the rise of PD or TEST_EN. If PD falls while TEST_EN is high, the forced codes drive the switches while TEST_EN stays high, but the coarse code after the release is 0, with the forced fine code, and the lower alert reads its emergency tap (R3), since the settling base is the forced coarse code.

## Running it

You need ngspice 45 with d_cosim, Verilator, Python 3.11 with NumPy and Matplotlib, and `signoff`, the sign-off command installed on this machine. `signoff` is a tool the project needs: it judges every figure against the locked limits, and only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met, the last line reads SIGNOFF OPEN.

The main job, the load step at typical, which also draws doc/load_step_typical.png:

    make load-step

The tests of the measurement code:

    make test

`make blocks` runs every block bench at the three corners, `make loop-model` prints the loop model's cases at the three corners, `make tables` rebuilds the device tables, and `bash .ci/run` runs the whole sign-off as CI does and prints the CPU-minutes it used: 193.0 CPU-minutes in 28.5 minutes on 8 cores on a fresh clone of 512d0a0, inside the 200 CPU-minute budget with 7 to spare, and 228.3 in 34.2 minutes an hour later on a fresh clone of f1c09f5, which runs the same benches, over the budget (signoff/pending, ci_cpu_budget); the same machine took 222.8 on 61af2a3 that day, before the matching, offset and static benches were cut, and 174.2 on 3925b97 the day before: its speed varies from day to day and within a day. There one load step, with its release and second step, takes 11 to 14 CPU-minutes (about 10 to 11 CPU-minutes a simulated microsecond, against the plan's 6), with trapezoidal integration in the closed-loop benches and gear in the block benches; Design review, "CPU time of the benches", lists each bench. `make crossings` runs the block benches at the corner crossings.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: power_stage, comparator (alert, and comparator_step), comparator_fine, ladder, clock_input, output_cap |
| top/ | the top subcircuit alacrityrail, with the controller in d_cosim |
| rtl/ | the controller and its cosim wrapper |
| benches/ | the regulator benches and their post scripts; benches/blocks/ holds block benches |
| alacrity/ | device tables, loop model, ngspice runner for block benches, measurement code |
| tables/ | device tables generated by alacrity/tables.py (`make tables`) |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design failures, bench CPU times, plots |
