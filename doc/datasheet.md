# siamaccolumn datasheet

siamaccolumn is a binary compute-in-memory column for IHP SG13G2. It stores sixteen binary weights and returns how many rows have both weight and activation at 1, as a count from 0 to 16, every count exact. Each of the sixteen 9T1C cells drives the bottom plate of a 20 fF MIM unit on the compute line (CL). A 4-bit binary-weighted DAC with a half unit on the same line and a dynamic comparator against a replica line (REF) resolve the 17 levels in five decisions, under the SAR logic. The column converts at 25 MS/s from a 1.2 V column supply and at 5 MS/s from 0.9 V, while the logic stays on a 1.2 V rail. Between inferences the read-out rail is switched off and the weights are kept.

Every figure below names the run that made it and says whether it comes from the schematic, from an extracted layout or from the real-number model. Unless stated otherwise, figures come from the CI run `bash .ci/run` on a clean clone of commit 4bbcab3 (2026-12-27), in which `signoff run signoff/column.toml` simulated the whole column as one netlist extracted from its drawn top cell, with the PDK's ngspice models. "Column extracted" below means exactly that, and "blocks extracted" means each drawn block extracted on its own.

## Pins

| Pin | Direction | Level | Meaning | Edge of the drawn column, metal |
|---|---|---|---|---|
| act0 to act15 | in | VDDL | row activations | left, Metal3, one a row at the row's pitch |
| wl0 to wl15 | in | VDDL | word lines of the weight stores | left, Metal3, one a row |
| wdata, wen | in | VDDL | write data and bit-line enable | bottom, Metal4 |
| dac3 to dac0, dach | in | VDDL | DAC code and half unit | left, Metal3, beside the DAC |
| rst | in | VDDL | line reset, CL and REF to VMID while high | top, Metal4 |
| cclk | in | VDDL | comparator clock, evaluate while high | top, Metal4 |
| pd | in | VDDL | power-down: read-out rail off, `dout` low | top, Metal4 |
| dout | out | VDDL | 1 when CL is above REF, held through the clock's low half. It drives the SAR logic's input buffer (one sg13g2_buf_8 in the routed logic) through at most 10 fF of wire, so the logic is placed next to the column's top edge | top, Metal4 |
| vmid | in | VDDC / 2 | reset level, from outside through about 1 kohm | top, Metal4 |
| vddc | supply | | column supply, always on | bottom, Metal4 |
| vddl | supply | | logic rail | top, Metal4 |
| vss | supply | | ground | bottom, Metal4, two pins |

The SAR logic (`rtl/sar_logic.sv`) drives every input but `vmid` and reads `dout`. Its own ports are in the logic note.

## Supplies and modes

| Mode | VDDC | VDDL | Conversion rate | SAR clock |
|---|---|---|---|---|
| 1.2 V | 1.08 to 1.32 V | 1.08 to 1.32 V | 25 MS/s | 200 MHz, eight cycles a conversion |
| 0.9 V | 0.85 to 0.95 V | 1.08 to 1.32 V | 5 MS/s | 40 MHz, eight cycles a conversion |

The read-out rail VDDR follows VDDC through a PMOS header while `pd` is low. The stores sit on VDDC and keep their weights while VDDR is off. Temperature ranges from 0 to 70 C.

## Conversion

A conversion takes eight cycles of the SAR clock. The line reset opens on the rising edge that starts the second cycle, and everything else that reaches the column changes on falling edges, so the column has half a cycle to settle before each comparator clock. The decision is captured on the falling edge after it.

| Cycle | Falling edge |
|---|---|
| 1 | rows driven with the registered activations |
| 2 | DAC to 15 with the half unit, comparator clock enabled |
| 3 | decision 1: a count of 16, or DAC to 7 |
| 4 to 6 | decisions 2 to 4, DAC to the next trial minus one |
| 7 | decision 5, count and valid, DAC and rows released, line reset |

With k active products and DAC code c, CL − REF = (k − c − ½)·Cu·VDDR/C_CL, so each decision sees at least half a step.

## Performance

| Figure | Conditions | Value | Run, netlist |
|---|---|---|---|
| Conversion rate | 1.2 V mode, SAR clock 200 MHz | 25 MS/s | design |
| Conversion rate | 0.9 V mode, SAR clock 40 MHz | 5 MS/s | design |
| Count errors, 1.2 V mode | counts 0 to 16, five corners | 0 | column_1v2, column extracted |
| Count errors, 0.9 V mode | counts 0 to 16, five corners | 0 | column_0v9, column extracted |
| Count errors, 0.8 V and 2 MS/s | tt in CI, and every corner in `make column-0v8` on an earlier design | 0 | column_0v9, column extracted in CI |
| Smallest decision margin, 1.2 V mode | five corners | 11.36 mV (ss_cold) | column_1v2, column extracted |
| Smallest decision margin, 0.9 V mode | five corners | 11.42 mV (sf_cold) | column_0v9, column extracted |
| Smallest decision margin, 0.8 V | tt in CI, and five corners on an earlier design | 10.79 mV at tt, and 9.97 mV (ff_hot) | column_0v9 in CI, column extracted, and `make column-0v8` on 2026-12-26 at 09:21 UTC with the array, the DAC, the comparator and the switches extracted (column note) |
| Step per count | VDDR 0.85 V, five corners | 22.78 to 23.56 mV | cl_step, column extracted |
| Step per count, model | VDDR 0.85 V, five corners | within 1.45 to 1.64 % of the transistors | model bench, blocks and column extracted |
| Row-line feedthrough onto CL − REF | all weights 0, VDDR 0.85 V, five corners | 0.023 mV at worst | feedthrough, column extracted |
| DAC unit against a cell's unit | five corners | within 0.14 % (ff_hot), 0.085 % at the other corners | model bench, blocks extracted |
| C_CL − C_REF | five corners | within 0.126 % (ss_cold) | line_balance, column extracted |
| Energy per conversion | 1.2 V, tt, 25 C, all ones, logic excluded | 4.20 pJ | column_energy, column extracted |
| Wake-up, power-down release to the first correct count | 1.2 V mode, five corners, from a short sleep and from a collapsed read-out rail | 55 ns | wake, column extracted |
| Sleep current, settled | ff, VDDC 1.32 V, 70 C, weights kept, VDDL 1.08 to 1.32 V, VDDR settled at 10.1 to 10.3 mV | 38.5 nA at VDDL 1.32 V, the worst of the range (VDDC 19.1, VDDL 16.3, VMID 3.1 nA), and 36.4 nA at VDDL 1.08 V | sleep, column extracted, at both ends of the range, and at 1.14 and 1.20 V in `signoff sim` on commit 9254c55 (array note, section Sleep) |
| Comparator offset sigma | VDDR 0.85 V, 30 samples, untrimmed, tt | 2.27 mV | comp_offset, comparator extracted |
| Comparator offset sigma | five corners, VDDR 0.85 V and VDDR = vdd, 30 samples | 2.06 to 2.69 mV and 1.64 to 2.27 mV | comp_offset, comparator extracted |
| Comparator offset sigma | five corners, VDDR 0.85 V and VDDR = vdd, 200 samples | 1.66 to 2.18 mV and 1.72 to 2.23 mV (fs_hot the worst in both) | `make offset-samples` on 2026-12-26 (comparator note), comparator extracted |
| Comparator systematic offset | no mismatch, tt, ss_cold, ff_hot, both supplies | -0.10 to -0.12 mV | comp_offset in `signoff/comparator.toml`, extracted |
| Comparator delay, 5 mV input | ss, 0 C, 1.08 V and 0.85 V, one sg13g2_inv_1 on `dout` | 1.38 ns and 2.54 ns | comp_delay, extracted |
| Latest `dout` after the comparator clock in the column | 1.2 V mode, five corners | 1.40 ns (ss_cold) | column_1v2, column extracted |
| Comparator input noise, estimate | integration window, VDDR 0.85 V and vdd, tt, ss_cold, ff_hot | 0.12 to 0.15 mV rms | comp_noise in `signoff/comparator.toml`, extracted window, estimate from .noise |
| SAR logic timing | slow and fast Liberty, 5 % derate, routed | 0.124 ns setup and 0.155 ns hold slack, 0 routing violations | sar_flow, routed logic |
| SAR logic, routed netlist | logic bench and reset test with the kit's cell models | 0 failures, 0 unknown outputs | sar_flow, routed logic |

Every figure is met against the specification. The noise estimate comes from `.noise` on the input pair over the integration window, because ngspice has no periodic noise analysis (comparator note, section Noise). Against the smallest decision margin it is about 75 sigma, and the offset's worst corner about 4 sigma in the 0.9 V mode. Offsets are untrimmed.

## Energy

An all-ones conversion at tt takes 4.20 pJ from the pins in the CI run on commit 4bbcab3, almost all of it from VDDC, with the whole column extracted. The split by block comes from `make energy-split`, which runs the same program on a copy of the column built from the extracted blocks with a meter in each block's supply (2026-12-26, 17:20 to 17:24 UTC, on commit 1e6144a). That copy lacks the top cell's wiring and reads 4.13 pJ. Each block's share is its charge times VDDC, because the header passes it from VDDC. The row drivers' share holds the sixteen plates with their drawn wiring, the row lines and the row shifters, and the DAC's holds its plates with their drawn wiring, the plate drivers and the bit shifters.

| Pin or block | Energy per conversion (pJ) |
|---|---|
| VDDC pin, whole column extracted (CI) | 4.20 |
| VDDC pin, copy of blocks | 4.126 |
| VDDL pin | below 0.001 |
| VMID pin | below 0.001 |
| row drivers, plates and row lines | 2.033 |
| DAC, plates, plate drivers and bit shifters | 0.990 |
| comparator with its clock shifter, on VDDR | 0.986 |
| line switches' shifter | 0.117 |
| header and its shifter, by difference | −0.001, within the meters' error |
| write driver and stores | below 0.001 |

The row drivers' share rose from 1.32 pJ, in the CI run on commit aa2c3ad with their schematics, to 2.03 pJ drawn. The drawn driver charges its own wiring and its wider devices every conversion, which the reset at ss_cold needed (layout note, section Problems met). How the 0.71 pJ divides between wiring, gates and the shifter's crossover current has not been split.

## Plots

![CL − REF against count](datasheet_step.png)

![Comparator delay against input](datasheet_delay.png)

![Comparator offset](datasheet_offset.png)

The step and offset plots come from the cl_step and comp_offset runs of the CI run on commit 1e6144a, drawn by `make datasheet-plots` on 2026-12-26 at about 17:35 UTC. The delay plot comes from a sweep of the input difference that the same target runs on its own (`signoff sim signoff/column.toml comp_delay --corner tt,ss_cold --at vdiff=...`, comparator extracted). The comparator has not changed since the run of 10:33 UTC on the tree of commit aa2c3ad, and the offset and delay pictures came out the same. At ss_cold, 1.08 V, the delay grows from 1.21 ns at 30 mV to 2.20 ns at 0.1 mV, and at 0.85 V from 2.24 ns to 3.84 ns, still inside the 4 ns of the specification. Below about 2 mV at 1.08 V it exceeds the 1.5 ns that the specification sets at 5 mV and the 1.65 ns that the logic's constraints budget for `dout`. In the 1.2 V mode the smallest input at a decision is the margin above, 11.3 mV or more, where the delay at ss_cold is about 1.3 ns (1.32 ns at 10 mV), and the latest `dout` in the whole-column runs came 1.40 ns after the comparator clock at ss_cold (column note). The plots are written by `doc/plots.py`.

## Area

Area is reported, not specified. Every block is drawn, and the areas are the LVS figures of the sign-off runs of 2026-12-26 on commit bf6df7f (`signoff run` of `signoff/column_layout.toml` and of each block's configuration).

| Part | Area (um²) |
|---|---|
| array, 16 cells of 9 devices and 2 MIM units, with its edge shields | 1138.6 |
| DAC, 70 devices under 32 MIM units and 2 dummies, with its edge shields | 1183.9 |
| comparator, 48 devices | 1981.1 |
| line switches and their shifter, 14 devices | 611.6 |
| row drivers, 16 of 9 devices | 1275.7 |
| write driver, 28 devices | 220.0 |
| header, its PMOS in five fingers, its shifter of 8 devices and 4 MIM units of 18 x 18 um | 1766.2 |
| column, the drawn top cell (64.3 x 252.97 um) | 16266 |

The blocks take half of the top cell's box. The rest is the bus band, the channels between the strip and its periphery, and the space that the 56.9 um wide comparator leaves beside the 14.12 um wide line. The compute line, the array with the DAC on top of it, is 14.12 um wide and 164.5 um long. Columns at the line's pitch need the comparator and the switches drawn in the line's width, which has not been done.

## Layout

![The column](column_layout.png)

![The compute line: the array below and the DAC above](compute_line.png)

![Array](array_layout.png)

![One cell of the array](array_cell.png)

![Comparator](comparator_layout.png)

![Line switches](line_switches.png)

The array (14.12 x 80.64 um with its shields), the DAC (14.12 x 83.85 um), the comparator (56.9 x 34.8 um) and the line switches the row and write drivers and the header are drawn by short klayout.db scripts, and the column's top cell places them and wires them with straight wires (layout note).
