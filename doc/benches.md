# Testbenches

Every row of the specification has a plain ngspice deck in `benches/`, named as the bench of the row. The whole-column decks share `benches/column_rig.inc`, which feeds VDDC and VDDL through 0.5 ohm and 100 pF of board decoupling, VMID (half of VDDC) through 1 kohm, the SAR clock through a kit buffer, and runs the SAR logic in Icarus through d_cosim with an sg13g2_buf_2 in front of every column input. The DAC, row, write and line-reset outputs of the logic reach the column 0.7 ns after the comparator clock's own edges would, as the logic's constraints allow (logic note, section Place and route). A bench-side sequencer (`benches/cosim/column_seq.sv`) plays a fixed program around the logic and counts the errors. The other decks drive their block through kit buffers from pulse sources.

## Benches and figures

| Bench | What it runs | Figures |
|---|---|---|
| column_1v2 | whole column at 25 MS/s from `vdd`: twelve weights written, counts 0 to 12 by activations with the four zero-weight rows always active, the last four weights written, then counts 16, 0, 15, 13 and 14 (18 conversions) | count_errors, flag_errors, and from `benches/margin.py` the smallest decision margin, VDDR at the decisions and the comparator delay seen at the logic |
| column_0v9 | the same program at 5 MS/s from `vdd_low`, eight SAR cycles of 25 ns a conversion, period from `conv_period` | the same |
| column_cases | at tt only: two all-ones conversions in a row, activations moving mid-conversion, counts 16 down to 0 by weights (two rows cleared before each conversion), a start during a write and one during sleep, and a conversion after the wake | the same |
| cl_step | the extracted column with all weights 1, driven by kit buffers with no logic, stepped through counts 0 to 16 at `vdd_low` | step_min_mv, step_max_mv, and CL − REF at counts 0 and 16 |
| comp_offset | two comparators between 705 fF lines fed through 1 kohm, one on `vdd_low` and one on `vdd`, each searched for its switching point | offset_mv and offset_high_mv (signed, one a sample each) |
| comp_delay | the comparator at 5 mV input of either sign, on `vdd` and `vdd_low` | delay_high_ns, delay_low_ns, and each edge on its own |
| comp_noise | the comparator's integration window from a transient, then `.noise` on a copy of its input pair and tail biased as during the fall of Vi (in `signoff/comparator.toml`) | window_low_ns, window_high_ns, noise_low_mv and noise_high_mv, an estimate |
| column_energy | ten all-ones conversions at 25 MS/s on the extracted column | energy_pj (VDDC, VDDL and VMID pins, logic excluded) and the energy of each pin |
| energy_split | the same on a copy of the column built from the extracted blocks, with a meter in each block's supply (`make energy-split`, outside CI) | the energy of each pin, and of the row drivers, DAC, comparator, line switches, write driver and stores, each as its charge times VDDC |
| line_balance | CL and REF of the extracted column stepped by 50 mV in turn, each with the other held by a source on the column's inner net | cl_cap_ff, ref_cap_ff, coupling_cap_ff and line_cap_mismatch_pct |
| feedthrough | the column with every weight written 0 at `vdd_low`, the reset opened and the sixteen activations switched up together and back down 25 ns later, from kit buffers with no logic | feedthrough_mv, the larger change of CL − REF over a rising or a falling edge of the row lines |
| array_plate | the array alone (in `signoff/array.toml`), row 0 holding 1, its row line lifted from a kit buffer with CL and REF held | plate_settle_ns in the 1.2 V mode and plate_settle_low_ns at 0.85 V, from the row line's midpoint to the plate within 1 % |
| dac_ratio | the DAC alone (in `signoff/cap_dac.toml`), its bits engaged one at a time 4 ns apart from kit buffers on the logic rail, CL and REF held at mid-supply | step_error_pct, the worst difference between a bit's charge Q and its weight times bit 0's charge Q0, over bits 3, 2, 1 and the half unit, in percent of Q0, and each bit's ratio error |
| sleep | a pattern of weights, 150 us of sleep with the SAR clock stopped, then one conversion after wake | sleep_na once VDDR has settled (sum of the magnitudes per pin), the current of each pin, VDDR settled, the time it took, sleep_count_errors |
| wake | a start from a collapsed read-out rail, then a count of 0 and a 300 ns sleep, each released with a start held, the first count after each checked | wake_ns (the worse of the two), first_count_errors |
| write | two copies of the write path (1.2 V mode and 0.9 V mode) with the drawn array, its far cell written 1, 0, 1 among fifteen that must keep their weights | write_errors, write_margin_v |
| reset_settle | the line switches pulling CL and REF back to VMID from 0.5 V apart | reset_residual_mv after 25 ns |
| layout_rules | `layout/rules.py --blocks` on the column's top cell and on every drawn block | lu_b_errors, wide_space_errors, summed over the blocks, and each block's own |
| sar_logic | `make logic-test`: the Icarus testbench and reset test of the logic | failures, unknown_outputs |
| row_plate, write_far, header_wake, column_power_up | each drawn block's own bench in its own configuration (layout note) | row_settle_ns and row_release_ns, far_write_errors, header_settle_ns, vddr_settle_ns and reset_residual_mv |

The whole-column benches capture `dout` and the comparator clock, and `benches/margin.py` reads them back. It reports CL − REF at each rising comparator clock edge, which is the analog quantity behind every count, and it counts decisions whose `dout` settled after the falling edge that captures them. A count that reads right with a late decision would only be luck of the previous state. It also reports the latest `dout` edge after the comparator clock's rise at the column pin (`dout_delay_max_ns`). The logic's constraints give `dout` 1.65 ns from their `comp_clk` port, of which the port's kit buffer takes 0.15 ns, so the row `dout_at_logic_1v2` holds it to 1.5 ns at every corner in the 1.2 V mode.

The corner program of `column_1v2` and `column_0v9` reaches every count once or more, and every count up to 12 with four rows whose weight is 0 and activation is 1, so every count is also a masking case. The cases that exercise the logic rather than the analog path (refusals, the mid-conversion change, counts built up by weights) run at tt alone in `column_cases`. The first cut ran all of them at every corner, at 22 to 31 CPU-minutes a run.

### Sleep

The sleep bench writes the weights, asks for power-down and lets the SAR clock source stop after 100 periods, once `pd` is high. A second pulse source in series starts the clock again 150 us later. Stopping the source, rather than gating its output, matters here because a running pulse source keeps its breakpoints and the simulator then takes steps of about 0.2 ns through the whole sleep. The sequencer ends the sleep at the first clock edge after a gap of more than ten periods. The sign-off runs it twice at ff_hot, with VDDL at 1.32 V and at 1.08 V, because `pd` sits at VDDL through sleep and the low end puts it 0.24 V below VDDC.

VDDR falls for tens of microseconds after the header opens, so the current is read only once VDDR has settled. The deck steps through the sleep in 0.5 us steps and takes the first point where VDDR has moved by less than 1 mV over the past 1 us, which leaves less than 2.5 nA of displacement current in the 2.5 pF of the rail. The currents are averaged over the 2 us after that point. If VDDR does not settle within the sleep, the deck prints no figure and the rows fail.

### Wake

The wake bench starts the column asleep, with VDDC and VDDL at their values from time zero, every store holding 1 by initial condition, and VDDR, CL, REF and the DAC plates at 0 V, as after a long sleep. The sequencer holds `pd` high until the logic has reached sleep, so the header never opens before the release. CL and REF are pulled to VMID by the reset switches, whose gates come from the logic rail, before the release. The second wake follows a 300 ns sleep after a count of 0. `wake_ns` runs from the fall of `pd` to the first valid count and is the worse of the two.

## Simulation time

The whole-column decks take `reltol=1e-3`, start from zero (`uic`) with the supplies ramped over 5 ns, and limit the step to 1 ns in `column_cases`, `column_energy` and `wake`, 2 ns in `column_1v2`, 8 ns in `column_0v9`, whose cycles are 25 ns and longer, and 50 ns in `sleep`, where the clock is stopped. Raising the limit of `column_1v2` from 1 ns to 2 ns left its smallest margin at tt unchanged (16.577 mV). `column_0v9` took 10 ns until one of its runs stopped on "timestep too small" (section Design failures), and 8 ns left every smallest margin within 0.002 mV of the 10 ns runs that ran through. The step limit barely matters while the clock runs, since the steps are then set by the clock edges. Over 400 ns of the first cut's program at tt, a 100 ps limit took 103 s, 500 ps took 89 s and 1 ns took 90 s.

ngspice cuts `trtol` from 7 to 1 for circuits with XSPICE devices. At the full 7 (`.option xtrtol=7`) the first tries stopped with d_cosim "time reversal" errors, which were then traced (design review, finding 30). d_cosim runs the logic only on steps that ngspice has accepted. When such a step passes a clock event by more than the d_cosim delay, d_cosim cuts it back to a breakpoint just after the event, and if ngspice then rejects that step, its shorter retry can land behind the time the logic has already reached. The rig (`benches/cosim/logic_io.inc`) now puts a breakpoint 5 ps after every clock event that reaches the logic, through a digital buffer and a DAC bridge on a 1 Mohm load, so no accepted step passes a clock-driven output by more than the delay. The marker adds 5 to 8 % to a run at the cut trtol.

With the marker, the whole-column benches with logic ran at every corner at both settings on the drawn column (`signoff sim` of `column_1v2`, `column_0v9` with its 0.8 V run, `column_cases`, `wake`, `sleep` and `column_energy`, 2026-12-26, 15:25 to 16:05 UTC):

| Figure | Cut trtol | Full trtol |
|---|---|---|
| counts and refusals | all right | all right, the same |
| smallest margin, 1.2 V mode, five corners | 11.415 to 17.353 mV | 11.357 to 17.388 mV, each within 0.06 mV |
| smallest margin, 0.9 V mode, five corners and 0.8 V | 10.785 to 12.849 mV | 10.785 to 12.845 mV, each within 0.04 mV |
| latest `dout`, 1.2 V mode | 0.925 to 1.433 ns | 0.898 to 1.396 ns, each within 0.04 ns |
| wake, first counts and time | 55 ns, all right | the same |
| sleep current at ff_hot | 41.5905 nA | 41.5862 nA |
| energy per conversion at tt | 4.202 pJ | 4.259 pJ |
| `column_1v2` at ss_cold | 518 CPU-s | 305 CPU-s |

`column_1v2`, `column_0v9`, `column_cases`, `wake` and `sleep` take the full trtol in their decks. `column_energy` keeps the cut, since its integral moved by 1.4 %.

The table gives the time of every run of the CI run `bash .ci/run` on a clean clone of commit 4bbcab3 with `../shared` beside it (2026-12-27, 06:07 to 06:48 UTC, 8 cores, at most four sign-off runs at once, nothing else running), taken from the times of each run's deck and log. Every run is single-threaded except `sar_flow`, whose flow uses two cores. The whole CI run took 41 min 24 s and 9048 CPU-s.

| Bench | Runs | Time of each run (s) | Sum (s) |
|---|---|---|---|
| column_1v2 | five corners | 311 to 366 | 1657 |
| column_0v9 | five corners and the 0.8 V stretch run at tt | 317 to 379 | 2057 |
| column_cases | tt | 287 | 287 |
| column_energy | tt, at the cut trtol | 338 | 338 |
| sleep | ff_hot with VDDL at 1.32 V and at 1.08 V | 177 to 220 | 397 |
| wake | five corners | 123 to 157 | 714 |
| cl_step | five corners and five mismatch samples at tt | 127 to 149 | 1340 |
| feedthrough | five corners | 27 to 35 | 154 |
| comp_offset | 30 samples at each of five corners | 6 to 11 | 1209 |
| comp_delay | ss_cold | 10 | 10 |
| model | five corners | 25.5 to 30.5 | 139.2 |
| line_balance | five corners | 8 to 10 | 45 |
| write | five corners | 20 to 28 | 114 |
| reset_settle | six runs | 0 to 1 | 3 |
| sar_flow | once, two cores | 113 (wall) | about 226 (CPU) |
| layout_rules, sar_logic | | under 1 each | under 2 |
| the two planted faults of `signoff/column.toml` | the logic bench, the rule script | | 26 (check time) |
| the other eight configurations | each block's own rows and faults, and the drawn column's DRC, LVS, LEF and wake | 1 to 84 a configuration | 175, and 80 s of fault checks |

The runs of `signoff/column.toml` add up to about 8720 s, or 145 CPU-minutes, against the budget of 150, and the longest whole-column run, the 0.8 V stretch run, takes 379 s against 480. A machine with two cores runs two at a time, so the sign-off would take about 75 minutes there. This has not been run on such a machine.

The machine ran slower that day than in the CI run on commit 2331757 the day before, which took 112 CPU-minutes for the same sign-off. `comp_delay` at ss_cold, whose deck and extracted comparator did not change, took 10 s against 7.7 s, and the other benches took 23 to 46 % longer, except `column_0v9` at 15 % and the sleep run with VDDL at 1.32 V at 72 % (220 s against 127.7 s), which this run does not separate from the header's change. The sign-off's own additions since then are the second sleep run (177 s) and the 8 ns step limit of `column_0v9`, whose six runs took 2057 s against 2089 s at 10 ns in the first CI run on commit af342f4, where the tt run stopped at 4.80 of its 5.40 us. With the budget this close, a slower machine can take the sign-off past 150 CPU-minutes.

Before the benches moved onto the extracted column, `column_1v2` at tt took 481 CPU-s with the row drivers, the write driver and the header on their schematics and 534 CPU-s with the whole column extracted, both at the cut trtol and side by side on a busy machine (2026-12-26, 14:02 to 14:11 UTC). That is 11 % more, which would have taken the sign-off over its 150 minutes and the longest run over 480 s. The full trtol gave that back and more. The CI run on commit aa2c3ad, with the blocks extracted under the schematic top cell and the cut trtol, took 407.3 to 464.8 s a whole-column run and 141 CPU-minutes.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| `.meas` on the difference of two subcircuit nodes was rejected | ngspice does not take `v(a,b)` of hierarchical nodes in a measure | the difference is built as a vector in the control section and measured from there |
| Corner parameters could not be read in the control section | `.param` values are not visible to control-section expressions | levels are measured from saved vectors, such as the high level of the mark signal |
| A whole-column run at `reltol=1e-4` with a 50 ps step limit took more than 23 CPU-minutes | about 1000 PSP devices solved at every clock edge | `reltol=1e-3` with a 100 ps step limit, checked against `3e-3` as above |
| The whole-column runs at ss_cold stopped in the operating point | the DC solution of the column with the logic's bridges did not converge at ss_cold; not traced further | the decks start from zero (`uic`) and the rig ramps every bench supply and VMID over 5 ns; the programs write every weight first |
| A whole-column run at ss_cold stopped with "time reversal" errors from d_cosim | at `reltol=3e-3` ngspice retried a step at a time before one the logic had already reached; not traced further | `reltol=1e-3` |
| The same errors with `set xtrtol=7` | larger steps let ngspice reject a step after the logic had moved past it | first left out; once traced (below), the clock marker of the rig let five of the whole-column benches take the full trtol |
| A gated SAR clock saved no time in sleep, and a 20 us sleep ran for more than 17 CPU-minutes | the free-running source behind the gate kept its breakpoints, so steps stayed near 0.2 ns | the sleep bench stops the source itself (pulse count) and starts a second one in series |
| The first settled-current reading failed at ff_hot | VDDR was still falling 32 mV/us after 20 us of sleep | the sleep lasts 150 us; VDDR settled at 6 mV after 45.5 us at ff_hot |
| Every whole-column run stopped with d_cosim "time reversal" errors once the sequencer delayed the column lines by 0.7 ns with Verilog delays | Icarus had already passed a scheduled event when ngspice rejected a step and went back before it | the delay is an XSPICE `d_buffer` on each line in `benches/cosim/logic_io.inc`, which the event simulator can take back with the step |
| Four whole-column runs of the CI run on commit c3c1c31 took 481 to 495 s against 480 | the extracted comparator and the delayed lines, and about 50 idle SAR cycles simulated after each program had ended | each run ends six cycles after its program: 354 to 407 s in the CI run on commit 8d93cbf |
| Every count of the energy bench read 0, and the first count of the wake bench | the comparator powered up holding a 1, the input bridge held that level from time zero, and the sequencer saw no event, so the logic read 0 | the sequencer reads `dout` again at every clock event |
| `cl_step` at ff_hot stopped with "timestep too small" on `vmid` at 6.1 ns, the first write, in the CI run on commit e7e564e | not traced; it came with the shared junctions of the undrawn blocks, and either half of that change alone ran through | the deck's step limit from 500 ps to 200 ps |
| Two planted faults of that CI run failed to apply | their patches still carried the device lines from before the junction areas were added | both patches made again on the present lines, with the same slips |
| `make column-0v8` stopped at sf_cold with d_cosim "time reversal" on two intermediate designs of the drawn DAC (column note, section The 0.8 V mode at every corner) | ngspice rejected a step after the logic had moved 3 ps past it | traced on the first recorded design: a clock edge inside a 102 ps step, a breakpoint 3.3 ps after it that ngspice rejected, and a retry 3.2 ps behind the logic (design review, finding 30). The rig puts a breakpoint 5 ps after every clock event, and the failing run then passed with the same counts |
| `line_balance` read 17.83 % at ss_cold and 2.86 % at sf_cold in the CI run on commit 2611c35, and 0.047 to 0.171 % at the other corners | the deck set no weights, so the operating point left the sixteen stores at their balance points. At the cold corners they resolved slowly through the first tens of nanoseconds and moved the plates under CL, and CL's source kept delivering 1.2 to 1.5 uA long after its step. REF's stand-ins sit on vss, so REF did not see it | every weight set to 0 by `.ic` before the operating point: 0.126 % at ss_cold, 0.068 % at sf_cold and 0.047 % at tt (`signoff sim`, 2026-12-26, about 16:44 UTC) |
| `column_0v9` at tt stopped with "timestep too small; cause unrecorded" at 4.802 us in the CI run on commit af342f4, every count until then right. Every node of the column, saved on a rerun, showed the comparator's latch regenerating under steps of 0.2 ns | not traced. The deck and the comparator were those of the CI run on commit 2331757, which ran through, so the failure came with the column's new extraction after the header's change. The reported step is an eighth of the least step, so the last try at the least step failed to converge, and ngspice named no node. `xtrtol=5` ran tt through but stopped the ss_cold run at 19.3 ns, while the sixteen stores resolved from their balance points, and there `gmin=1e-10` and `itl4=100` left the failure at the same time point. A 5 ns step limit stopped the fs_hot run at 2.903 us, again inside a decision | the deck's step limit from 10 ns to 8 ns, with which all six runs of the deck ran through, every smallest margin within 0.002 mV of the 10 ns runs (`signoff sim signoff/column.toml column_0v9`, 2026-12-27 at about 06:25 UTC, column extracted). A 1 ns limit ran them through as well, but the 0.8 V run then took 493 s against its 480 s in the CI run on commit 102514e, and the same 1 ns taken from a parameter stopped the tt run at 3.70 us. Whether 8 ns holds on the next change of the column's netlist is open |
