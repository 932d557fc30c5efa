# Column model

The column model (`model/column_model.sv`) is a real-valued SystemVerilog module with the column's ports as the SAR logic sees them. It runs in Icarus (`iverilog -g2012`) around the SAR logic in the logic testbenches, and against the transistors in the model bench.

## Equations

During reset both lines sit at VMID. Once `rst_cl` falls, each line is floating and keeps its charge, so it moves by the change of the charge that its plates couple onto it. The lines run side by side and couple to each other through C_m. C_CL and C_REF are each line's whole capacitance with the other line held, so each holds C_m once, and the two line voltages follow from

C_CL · ΔCL − C_m · ΔREF = Q_CL − Q_CL,reset

C_REF · ΔREF − C_m · ΔCL = Q_REF − Q_REF,reset

The plate charge on CL is the sum over the sixteen cells of C_cell,i · V_plate,i plus the sum over the DAC bits of C_bit,b · V_plate,b. A cell's plate is at VDDR when its weight and activation are both 1 and at VSS otherwise. A DAC plate sits at VDDR until its bit is 1, which pulls it to VSS. REF carries only the 15.5 units that stay at VDDR, so Q_REF = C_REF,plate · VDDR. With k active cells of Cu each and DAC code c with the half unit engaged, this gives the plan's equation:

CL − REF = (k − c − ½) · Cu · VDDR / C_CL

with C_m = 0. With equal lines the coupling makes the step Cu · VDDR / (C_CL + C_m). In sleep the row clamps hold every plate at VSS, and the lines are in reset, so nothing moves.

The comparator samples CL − REF on the rising edge of `comp_clk`, drives `dout` unknown while it resolves and, after DELAY, drives 1 when CL − REF is above OFFSET. Between decisions `dout` holds its value, as the output latch does, and `pd` forces it low. If an active row has an unknown weight, or a control input is unknown, the decision is unknown too, so a stray X shows up in the count.

The stores power up unknown and take `wdata` while their word line and `wen` are high.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | SAR clock (unused by the charge model, kept for the port list) |
| act[15:0], wl[15:0] | in | row activations and word lines |
| wdata, wen | in | write data and enable |
| dac[3:0], dac_half | in | DAC code and half unit, a 1 pulls that bit's plates to VSS |
| rst_cl | in | line reset, both lines at VMID while high |
| comp_clk | in | comparator clock |
| pd | in | power-down, `dout` low and plates at VSS while high |
| dout | out | 1 when CL − REF is above the offset |

## Parameters

| Parameter | Meaning | Source in the model bench (deck in `benches/model/`) |
|---|---|---|
| UNIT_CAP | charge of one cell plate onto CL, over VDDR | `array_charge.sp`: the array with every weight written 1, its sixteen row lines stepped to VDDR together with CL held at VMID, over sixteen |
| DAC_BIT3_CAP to DAC_BIT0_CAP, DAC_HALF_CAP | charge of each DAC bit onto CL, over VDDR | `dac_charge.sp`: bits engaged one at a time, CL held |
| CL_CAP | whole capacitance of CL, REF held | the array's share (`array_charge.sp`, CL stepped by 50 mV), plus the DAC's share (`dac_charge.sp`), the open switch's and the comparator input's in reset (`line_load.sp`). The top cell's links between the blocks are not in this sum, so the whole column's line is a few fF larger (row `line_balance`, testbench note) |
| REF_CAP | whole capacitance of REF, CL held | the array's share with the sixteen stand-ins (`array_charge.sp`, REF stepped by 50 mV), the DAC's share, the open switch's and the comparator's (`dac_charge.sp`, `line_load.sp`) |
| LINE_COUPLING_CAP | coupling between CL and REF | the charge that the held REF takes while CL is stepped, in each of the three decks |
| REF_PLATE_CAP | REF's units held at VDDR | `dac_charge.sp`: VDDR stepped by 50 mV at full-scale code |
| VDDR, VMID | read-out rail and reset level | 0.85 V and half of it |
| OFFSET | comparator offset (V) | 0 in the model bench; drawn in the records |
| DELAY | comparator delay (ns) | `comp_delay.sp`: one comparator at VDDR between 705 fF lines, 5 mV of either sign, the worse edge |

Every capacitance is taken as a charge over a known swing, with the line held by an ideal source, so it includes the MIM caps, the extracted wiring of the drawn blocks, the wire estimates of the others and whatever the devices add. The blocks come from the sign-off's netlist, so the array, the DAC, the line switches and the comparator are extracted there. The module's defaults are drawn values (20 fF units, 705 fF lines, 1.2 V, and the comparator's specified 1.5 ns), which is what the logic testbenches use. The per-instance capacitances and the offset are variables (`cell_cap`, `dac_cap`, `offset`, `vddr`) set from the parameters at time zero, so a testbench can draw mismatch into them before the first conversion.

## Model bench

`benches/model/run.py` is the sign-off's command bench `model`. It lists the column's leaf blocks as its cells, so the sign-off's netlist holds the drawn blocks extracted, and it adds the column's own wiring of them from `cells/column.spice`. A listed `column` would hide the layouts under it. At each corner it runs the four block decks above and `line_step.sp`, a transient of the whole column with every weight set by initial condition, the reset opened, the DAC at full scale and one row more switched on every 10 ns. The extracted array names its stores `xcellN_q` where the schematic has `xcellN.q`, and `run.py` renames the initial conditions to match. It then writes the parameters into `model_params.svh` in the run folder, runs `benches/model/model_step_tb.sv` around the model in Icarus, and compares the two sets of levels.

`step_error_pct` is the worst over the sixteen counts of |model step − transistor step| / transistor step. We take the worst count rather than the mean step, because each decision is read against one level, and a mean would hide a step that bends at one end of the line's swing. The mean-step error is printed beside it as `step_error_mean_pct`. The levels are read a whole row time after each edge, because VDDR recovers from the DAC's and each row's draw over tens of nanoseconds and REF follows it through its 15.5 units. With 6 ns per row the first step came out 0.8 % larger than the rest at ss_cold.

The bench also prints every parameter it used (in fF, ns and V), the difference between the lines' capacitances in percent of REF's (`line_cap_mismatch_pct`), the transistor steps and its own CPU time (`bench_cpu_s`). A coupling that comes out below −0.05 fF means a deck probed the wrong line and fails the bench, and a smaller negative one is taken as zero. It prints as well `unit_ratio_error_pct`, |cell unit / mean DAC unit − 1| with the DAC unit the mean of its fifteen whole units, and `line_cap_difference_ff`, C_CL − C_REF with its sign. Every ngspice or Icarus run that fails, every measure that is missing or not a number, a charge of the wrong sign, a step that is not positive, or a model that reads count 16 below full scale makes the bench exit non-zero.

`tests/test_model_bench.py` checks the parameter arithmetic and the step error on known answers, a swapped charge sign, a negative coupling, falling levels, a failed or missing measure, the store names for the drawn and the schematic array, and the model's levels in Icarus for 20 fF over 800 fF at 0.8 V (a 20 mV step and −310 mV at count 0) and with 8 fF between two such lines (19.80 mV).

### Results

From the CI run on commit 4bbcab3 (2026-12-27). The block decks simulate the array, the DAC, the comparator and the line switches, each extracted on its own, and `line_step` the whole extracted column.

| Corner | step_error_pct | mean-step error (%) | model step (mV) | transistor step, min to max (mV) | UNIT_CAP (fF) | DAC unit (fF) | CL_CAP (fF) | C_CL − C_REF (%) | coupling (fF) | DELAY (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.59 | 1.40 | 23.55 | 23.18 to 23.25 | 20.34 | 20.33 | 722.3 | −0.020 | 12.08 | 2.01 | 30.5 |
| ss_cold | 1.45 | 1.29 | 23.82 | 23.48 to 23.54 | 22.29 | 22.21 | 783.3 | −0.001 | 11.93 | 2.54 | 28.2 |
| ff_hot | 1.64 | 1.53 | 23.22 | 22.84 to 22.90 | 18.40 | 18.47 | 661.6 | −0.001 | 12.02 | 1.74 | 25.5 |
| sf_cold | 1.54 | 1.36 | 23.55 | 23.19 to 23.26 | 20.33 | 20.24 | 721.9 | −0.017 | 12.03 | 2.09 | 29.1 |
| fs_hot | 1.58 | 1.44 | 23.54 | 23.17 to 23.23 | 20.35 | 20.39 | 722.9 | −0.023 | 12.13 | 2.02 | 25.9 |

The DAC unit is bit 0's charge, and both it and the cell's unit come from extraction. The row `unit_ratio` compares the cell's unit with the mean of the DAC's fifteen whole units: 0.008 % at tt, 0.04 to 0.085 % at fs_hot, sf_cold and ss_cold, and 0.14 % at ff_hot, against its 0.15 %. The blocks' lines agree within 0.023 % and couple by 11.9 to 12.1 fF. The model's step is 1.45 to 1.64 % above the whole column's, against 0.66 to 0.75 % above that of the column built from the same blocks under the schematic top cell in the CI run on commit aa2c3ad. The drawn links of the top cell add a few fF to each line, which the model's sum of the blocks leaves out, and the drawn row drivers and header change how VDDR recovers. The CPU time is that of the bench's own ngspice and Icarus runs.

The row `model_step` was planted with `tests/faults/row_clamp_gate.patch` while the row driver was a schematic. That fault now patches the drawn driver's netlist and layout together and is caught by the driver's own row `row_settle` (layout note, section Planted faults). A DAC unit drawn at the wrong size is not a fault of this row, because the DAC deck reads it from the same netlist and the step per count does not depend on the DAC. Such a slip is caught by the count rows and by the DAC's own `bit_weights`.

## Count records

`make model-records` runs the model around the SAR logic for many columns, each with its own mismatch, and counts the conversions that read wrong, count by count. It first runs the comparator's offset bench and the model bench at the same corner (`MODEL_CONFIG`, default the sign-off configuration, and `MODEL_CORNER`, default tt), and takes from them:

| Input | Source |
|---|---|
| offset sigma, 0.9 V mode | `offset_mv` of 30 comp_offset samples, VDDR at 0.85 V |
| offset sigma, 1.2 V mode | `offset_high_mv` of the same samples, VDDR on `vdd` |
| unit cap mismatch | the kit's MIM area mismatch (1 % um over the root of the area) at the DAC's drawn unit (3.6 x 3.6 um), 0.278 %, and half unit (3.6 x 1.765 um), 0.397 % |
| capacitances and delay | the model bench's figures at the corner |

Each column draws an offset, a mismatch for each of the sixteen cell units, for each unit of every DAC bit and for the half unit, then writes random weights and converts random activations for every count from 0 to 16 (fixed seed, 200 columns and three conversions a count by default). The 0.9 V mode runs at VDDR 0.85 V with a 25 ns clock and the 1.2 V mode at the corner's `vdd` with a 5 ns clock. Both use the capacitances and the comparator delay measured at 0.85 V. The script is `benches/model/records.py`, tested by `tests/test_model_records.py`, and its run folder is `build/model/records`.

### Results

Run with `make model-records` on 2026-12-26 from 17:20 to 17:23 UTC (198 s, 292 CPU-s, most of it in the 30 offset samples), at tt with the defaults, on commit 1e6144a. Its parameters came from the drawn blocks, each extracted, and the offsets from the extracted comparator. A run at 14:22 UTC, before the row driver was resized, gave the same figures, since the row driver is not in the model's parameters. The run of 2026-12-25 at 23:17 UTC, on the schematics of the array and the DAC, gave the steps in brackets.

| Mode | VDDR (V) | offset sigma (mV) | model step (mV) | half step over sigma | count errors |
|---|---|---|---|---|---|
| 1.2 V | 1.2 | 1.89 | 33.80 (34.36) | 8.9 | 0 in 10200 |
| 0.9 V | 0.85 | 2.27 | 23.94 (24.34) | 5.3 | 0 in 10200 |

The step fell by about 1.6 %, since the drawn DAC and the larger switches add capacitance to the lines.

Every count from 0 to 16 read right in all 600 of its conversions in both modes. Note that the offset and the mismatch are drawn once a column, so the record holds 200 independent draws and not 10200. It shows that no column of 200 fails, which bounds the rate of failing columns at about 1.5 % (95 % confidence) and no lower. With a Gaussian offset and the smallest margin at half a step, the expected rate in the 0.9 V mode is about 1e-7, far below what the record can see.

## Not modelled

- VDDR is a constant. The header's drop, its droop under the DAC's and the rows' draw and its recovery are left out, although the model moves REF with `vddr` if a testbench changes it.
- Capacitances are linear, taken around VMID with the comparator in reset. The comparator's input capacitance while it evaluates, its kickback and its hysteresis are not modelled.
- The plates settle at once. The row drivers' and DAC drivers' delay is not modelled, and the comparator's delay does not depend on its input.
- Charge injection of the line switches is left out, since it is alike on both lines.
- Noise, leakage of the floating lines and the level shifters are not modelled.
