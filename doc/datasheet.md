# siamaccolumn datasheet

siamaccolumn is a binary compute-in-memory column for IHP SG13G2. It stores sixteen binary weights and returns how many rows have both weight and activation at 1, as a count from 0 to 16, every count exact. Each of the sixteen 9T1C cells drives the bottom plate of a 20 fF MIM unit on the compute line (CL). A 4-bit binary-weighted DAC with a half unit on the same line and a dynamic comparator against a replica line (REF) resolve the 17 levels in five decisions, under the SAR logic. The column converts at 25 MS/s from a 1.2 V column supply and at 5 MS/s from 0.9 V, while the logic stays on a 1.2 V rail. Between inferences the read-out rail is switched off and the weights are kept.

Every figure below names the run that made it and says whether it comes from the schematic, from an extracted layout or from the real-number model. Unless stated otherwise, figures come from the CI run `bash .ci/run` on a clean clone of commit 8d93cbf (2026-12-26), in which `signoff run signoff/column.toml` simulated the drawn comparator and line switches extracted and every other block on its schematic (transistors, with the PDK's ngspice models).

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| act0 to act15 | in | VDDL | row activations |
| wl0 to wl15 | in | VDDL | word lines of the weight stores |
| wdata, wen | in | VDDL | write data and bit-line enable |
| dac3 to dac0, dach | in | VDDL | DAC code and half unit |
| rst | in | VDDL | line reset, CL and REF to VMID while high |
| cclk | in | VDDL | comparator clock, evaluate while high |
| pd | in | VDDL | power-down: read-out rail off, `dout` low |
| dout | out | VDDL | 1 when CL is above REF, held through the clock's low half |
| vmid | in | VDDC / 2 | reset level, from outside through about 1 kohm |
| vddc | supply | | column supply, always on |
| vddl | supply | | logic rail |
| vss | supply | | ground |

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
| Count errors, 1.2 V mode | counts 0 to 16, five corners | 0 | column_1v2, extracted blocks |
| Count errors, 0.9 V mode | counts 0 to 16, five corners | 0 | column_0v9, extracted blocks |
| Count errors, 0.8 V and 2 MS/s | tt | 0 | column_0v9, extracted blocks |
| Smallest decision margin, 1.2 V mode | five corners | 14.50 mV (ss_cold) | column_1v2, extracted blocks |
| Smallest decision margin, 0.9 V mode | five corners | 12.05 mV (sf_cold) | column_0v9, extracted blocks |
| Step per count | VDDR 0.85 V, five corners | 23.78 to 24.49 mV | cl_step, extracted blocks |
| Step per count, model | VDDR 0.85 V, five corners | within 0.71 to 0.88 % of the transistors | model bench, model against schematics |
| Energy per conversion | 1.2 V, tt, 25 C, all ones, logic excluded | 2.58 pJ | column_energy, extracted blocks |
| Wake-up, power-down release to the first correct count | 1.2 V mode, five corners, from a short sleep and from a collapsed read-out rail | 55 ns | wake, extracted blocks |
| Sleep current, settled | ff, 1.32 V, 70 C, weights kept, VDDR settled at 6.8 mV | 39.1 nA (VDDC 18.4, VDDL 17.4, VMID 3.3 nA) | sleep, extracted blocks |
| Comparator offset sigma | VDDR 0.85 V, 30 samples, untrimmed, tt | 2.27 mV | comp_offset, comparator extracted |
| Comparator offset sigma | five corners, VDDR 0.85 V and VDDR = vdd | 2.06 to 2.69 mV and 1.64 to 2.27 mV | comp_offset, comparator extracted |
| Comparator systematic offset | no mismatch, tt, ss_cold, ff_hot, both supplies | -0.10 to -0.12 mV | comp_offset in `signoff/comparator.toml`, extracted |
| Comparator delay, 5 mV input | ss, 0 C, 1.08 V and 0.85 V | 1.38 ns and 2.54 ns | comp_delay, extracted |
| Comparator input noise, estimate | integration window, VDDR 0.85 V and vdd, tt, ss_cold, ff_hot | 0.12 to 0.15 mV rms | comp_noise in `signoff/comparator.toml`, extracted window, estimate from .noise |
| SAR logic timing | slow and fast Liberty, 5 % derate, routed | 0.124 ns setup and 0.155 ns hold slack, 0 routing violations | sar_flow, routed logic |

Every figure is met against the specification. The noise estimate comes from `.noise` on the input pair over the integration window, because ngspice has no periodic noise analysis (comparator note, section Noise). Against the smallest decision margin it is about 80 sigma, and the offset's worst corner about 4.5 sigma. Offsets are untrimmed.

## Plots

![CL − REF against count](datasheet_step.png)

![Comparator delay against input](datasheet_delay.png)

![Comparator offset](datasheet_offset.png)

The step and offset plots come from the cl_step and comp_offset runs of that CI run. The delay plot comes from a sweep of the input difference that `make datasheet-plots` runs on its own (`signoff sim signoff/column.toml comp_delay --corner tt,ss_cold --at vdiff=...`, comparator extracted), run on 2026-12-26 at 02:02 UTC on commit 8d93cbf. At ss_cold, 1.08 V, the delay grows from 1.21 ns at 30 mV to 2.20 ns at 0.1 mV, and at 0.85 V from 2.24 ns to 3.84 ns, still inside the 4 ns of the specification. Below about 2 mV at 1.08 V it exceeds the 1.5 ns that the specification sets at 5 mV and the 1.65 ns that the logic's constraints budget for `dout`. In the 1.2 V mode the smallest input at a decision is the margin above, 14.5 mV or more, where the delay at ss_cold is about 1.3 ns, and the latest `dout` seen by the logic in the whole-column run was 1.12 ns. The plots are written by `doc/plots.py`.

## Area

Area is reported, not specified. The array, the comparator and the line switches are drawn, and their areas are measured. The rest is an estimate from the schematics.

| Part | Area (um²) | How |
|---|---|---|
| array, 16 cells of 9 devices and 2 MIM units, with its edge shields | TBD_AREA_ARRAY | drawn, LVS figure `array.area_um2` of that CI run |
| comparator, 48 devices | TBD_AREA_COMP | drawn, LVS figure `comparator.area_um2` of that CI run |
| line switches and their shifter, 14 devices | TBD_AREA_SW | drawn, LVS figure `line_switches.area_um2` of that CI run |
| the other 283 devices (row and write drivers, DAC drivers and shifters, header) | about 8,200, estimated | at the density of the drawn line switches, 29 um² a device with its wiring |
| 32 MIM units of the DAC on CL and REF (30 whole, 2 half) | 402 of plate area, estimated | the cap_cmim sizes of the schematic; the MIM lies between the top metals and can sit over the devices |
| column | about 11,700, estimated | the sum of the rows above without the DAC's MIM |

The device counts come from the schematics. The estimate for the undrawn blocks is rough, because the drivers are regular rows that draw denser than a block of mixed switches.

## Layout

![Array](array_layout.png)

![One cell of the array](array_cell.png)

![Comparator](comparator_layout.png)

![Line switches](line_switches.png)

The array (14.12 x 80.64 um with its shields), the comparator (56.9 x 34.8 um) and the line switches are drawn by short klayout.db scripts (layout note). The DAC, the drivers and the header are not drawn.
