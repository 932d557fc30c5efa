# Testbenches

Every row of the specification has a plain ngspice deck in `benches/`, named as the bench of the row. The whole-column decks share `benches/column_rig.inc`, which feeds VDDC and VDDL through 0.5 ohm and 100 pF of board decoupling, VMID (half of VDDC) through 1 kohm, the SAR clock through a kit buffer, and runs the SAR logic in Icarus through d_cosim with an sg13g2_buf_2 in front of every column input. A bench-side sequencer (`benches/cosim/column_seq.sv`) plays a fixed program around the logic and counts the errors. The other decks drive their block through kit buffers from pulse sources.

## Benches and figures

| Bench | What it runs | Figures |
|---|---|---|
| column_1v2 | whole column at 25 MS/s from `vdd`: every count 0 to 16 by weights and by activations, two all-ones conversions in a row, a change of the activations in mid-conversion, the masking cases, a start during a write and one during sleep | count_errors, flag_errors, and from `benches/margin.py` the smallest decision margin, VDDR at the decisions and the comparator delay seen at the logic |
| column_0v9 | the same program at 5 MS/s from `vdd_low`, ten SAR cycles a conversion, period from `conv_period` | the same |
| cl_step | the array and DAC with all weights 1, driven by kit buffers with no logic, stepped through counts 0 to 16 at `vdd_low` | step_min_mv, step_max_mv, and CL − REF at counts 0 and 16 |
| comp_offset | the comparator between two 705 fF lines fed through 1 kohm, at `vdd_low` | offset_mv (signed, one a sample) |
| comp_delay | the comparator at 5 mV input of either sign, on `vdd` and `vdd_low` | delay_high_ns, delay_low_ns, and each edge on its own |
| column_energy | ten all-ones conversions at 25 MS/s | energy_pj (VDDC, VDDL and VMID pins, logic excluded), energy_vddc_pj |
| sleep | 1 us of pin current late in a 2 us sleep with a pattern of weights, then one conversion after wake | sleep_na (sum of the magnitudes per pin), the current of each pin, VDDR in sleep, sleep_count_errors |
| wake | two sleeps, each released with a start held, the first count after each checked | wake_ns, first_count_errors |
| write | two copies of the write path (1.2 V mode and 0.9 V mode), a cell written 1, 0, 1 among fifteen that must keep their weights | write_errors, write_margin_v |
| reset_settle | the line switches pulling CL and REF back to VMID from 0.5 V apart | reset_residual_mv after 25 ns |
| sar_logic | `make logic-test`: the Icarus testbench and reset test of the logic | failures, unknown_outputs |

The whole-column benches capture `dout` and the comparator clock, and `benches/margin.py` reads them back. It reports CL − REF at each rising comparator clock edge, which is the analog quantity behind every count, and it counts decisions whose `dout` settled after the falling edge that captures them. A count that reads right with a late decision would only be luck of the previous state.

## Simulation time

The whole-column decks take `reltol=1e-3` and a 100 ps step limit from the rig, and start from zero (`uic`) with the supplies ramped over 5 ns, because the operating point did not converge at ss_cold. Over the first 400 ns of `column_1v2` at tt we compared settings in scratch copies of the deck. The decision margin was 17.470 mV at `reltol=1e-3` and 17.505 mV at `3e-3`, and the time fell from 140 s to 82 s, but at ss_cold `3e-3` stopped the run with d_cosim "time reversal" errors, so `1e-3` is kept. Trapezoidal integration (103 s) and a 250 ps step limit (211 s) were slower. Raising `abstol` and `vntol` made the comparator resolve about 3 ns late, which is a numerical artifact, so those options are not used.

The table gives the wall time of each single-threaded ngspice run in the full sign-off run `signoff run signoff/column.toml -j 8` of 2026-12-25 (circuits of commit 1175e05), taken from the times of each run's deck and log, with up to eight runs at once on 8 cores. The whole run took 56 minutes; its runs add up to 334 minutes.

| Bench | Corner | Time (s) |
|---|---|---|
| column_1v2 | each of five corners | 1301 to 1356 |
| column_0v9 | each of five corners | 1550 to 1825 |
| column_0v9 | tt at 0.8 V, 2 MS/s (stretch row) | 1496 |
| column_energy | tt | 281 |
| sleep | ff_hot | 686 |
| wake | each of five corners | 306 to 333 |
| cl_step | each of five corners, `vdd_low` 0.85 V | 91 to 102 |
| write | each of five corners | 16 to 21 |
| comp_delay | ss_cold | 9 |
| comp_offset | tt, each of 30 samples | 2 to 4 |
| reset_settle | each corner | under 2 |

The design review set a budget of 8 CPU-minutes for a whole-column run. `column_1v2` and `column_0v9` miss it, at 22 to 31 minutes a run, and the full sign-off misses the aim of 30 minutes on 8 cores: its eleven whole-column runs need two rounds of the eight cores. Most of the time goes into the SAR clock edges, where about 1000 PSP devices are solved in steps of a few tens of picoseconds. Removing the word-line shifter from each row driver saved 176 devices.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| `.meas` on the difference of two subcircuit nodes was rejected | ngspice does not take `v(a,b)` of hierarchical nodes in a measure | the difference is built as a vector in the control section and measured from there |
| Corner parameters could not be read in the control section | `.param` values are not visible to control-section expressions | levels are measured from saved vectors, such as the high level of the mark signal |
| A whole-column run at `reltol=1e-4` with a 50 ps step limit took more than 23 CPU-minutes | about 1000 PSP devices solved at every clock edge | `reltol=1e-3` with a 100 ps step limit, checked against `3e-3` as above |
| The whole-column runs at ss_cold stopped in the operating point | the DC solution of the column with the logic's bridges did not converge at ss_cold; not traced further | the decks start from zero (`uic`) and the rig ramps every bench supply and VMID over 5 ns; the programs write every weight first |
| A whole-column run at ss_cold stopped with "time reversal" errors from d_cosim | at `reltol=3e-3` ngspice retried a step at a time before one the logic had already reached; not traced further | `reltol=1e-3` |
| Every count of the energy bench read 0, and the first count of the wake bench | the comparator powered up holding a 1, the input bridge held that level from time zero, and the sequencer saw no event, so the logic read 0 | the sequencer reads `dout` again at every clock event |
