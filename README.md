# siamaccolumn

A binary compute-in-memory column for IHP SG13G2. Sixteen 9T1C cells store binary weights, and the column returns how many rows have both weight and activation at 1, as a count from 0 to 16. Each cell drives the bottom plate of a 20 fF MIM unit on the compute line (CL). A 4-bit binary-weighted DAC with a half unit on the same line and a dynamic comparator against a replica line (REF) resolve the 17 levels in five decisions. The column converts at 25 MS/s from a 1.2 V column supply and at 5 MS/s from 0.9 V, while its SAR logic stays on a 1.2 V rail. Between inferences a PMOS header switches off the read-out rail and the weights are kept.

```
 act[15:0] from the SAR logic                   VDDC ──┬──────────── 16 stores (always on)
        │                                             └─ power_header ── VDDR (read-out rail)
 ┌──────▼────────┐    a     ┌──────────────┐
 │ row_driver x16├─────────►│ array:       ├── plate ─┤├─ CL ───┬──────────► comparator inp
 └───────────────┘ wl[15:0]►│ bitcell x16  ├── VSS ───┤├─ REF ──│──┬───────► comparator inn
                            └──────▲───────┘                    │  │
 wdata, wen ─► write_driver ─► bl, blb                  cap_dac ┤  ├ 8, 4, 2, 1, ½ Cu on CL,
 dac[3:0], dac_half ───────────────────────────────────────────►│  │ 15.5 Cu on REF at VDDR
 rst ─► line_switches: CL and REF to VMID ◄── VMID (VDDC/2 from outside, 1 kΩ)
 comp_clk ─► comparator ─► dout (VDDL) ─► SAR logic ─► count[4:0]
```

With k active products and DAC code c (plates of the engaged bits pulled to VSS, half unit engaged), CL − REF = (k − c − ½)·Cu·VDDR/C_CL. The first decision tests c = 15 and reads a count of 16 directly. The next four are a binary search with c = trial − 1. The 15.5 units on REF stay on VDDR, so a droop of VDDR behind the header scales the step but never moves a threshold.

## Results

The figures come from the CI run `bash .ci/run` on a clean clone of commit 4bbcab3 with `../shared` beside it on 2026-12-27 (41 minutes on 8 cores, at most four sign-off runs at once, exit 0), at the corners that the specification sets for each row, simulated in ngspice 45 with the PDK's models. Every block is drawn, and the column is one drawn top cell. Every whole-column bench simulates the one extracted netlist of the whole column, and the run's notes name only the kit's standard cells of the benches as simulated from the SPICE netlist. All nine configurations end in SIGNOFF PASS.

| Row | Limit | Result | Bench, corners |
|---|---|---|---|
| function_typical | 0 count errors, 1.2 V mode, tt | 0 errors in 18 conversions, smallest decision margin 15.36 mV | column_1v2, tt |
| counts_1v2 | 0 count errors, every corner | 0 errors at all five corners, smallest margin 11.36 mV at ss_cold | column_1v2 |
| counts_0v9 | 0 count errors, every corner | 0 errors at all five corners, smallest margin 11.42 mV at sf_cold | column_0v9 |
| cl_step_0v85 | at least 20 mV | 22.78 mV (ff_hot) to 23.56 mV | cl_step, five corners |
| comp_offset_sigma | at most 3 mV | 2.27 mV at tt (30 samples) | comp_offset, tt |
| comp_delay_1v08 | at most 1.5 ns | 1.38 ns | comp_delay, ss_cold |
| comp_delay_0v85 | at most 4 ns | 2.54 ns | comp_delay, ss_cold |
| energy_1v2 | at most 6 pJ | 4.20 pJ | column_energy, tt |
| sleep_current | at most 150 nA | 38.5 nA with VDDL at 1.32 V, the worst of VDDL 1.08 to 1.32 V (array note, section Sleep), once VDDR has settled at 10.1 mV (VDDC 19.1, VDDL 16.3, VMID 3.1 nA) | sleep, ff_hot |
| wake_1v2 | at most 80 ns | 55 ns at all five corners, the worse of a collapsed rail and a short sleep | wake |
| wake_first_count | 0 errors | 0 at all five corners | wake |
| model_step | within 5 % | 1.45 % (ss_cold) to 1.64 % (ff_hot) | model, five corners |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | sar_logic (Icarus, around the model) |
| logic_setup_slack, logic_hold_slack | no negative slack | 0.124 ns setup, 0.155 ns hold, slow and fast Liberty, 5 % derate | sar_flow |
| logic_route | no violation | 0 | sar_flow |
| counts_0v8 (stretch) | 0 count errors at 0.8 V, 2 MS/s, tt | 0 errors, smallest margin 10.79 mV | column_0v9, tt, 0.8 V |
| sleep_current_50na (stretch) | at most 50 nA | 38.5 nA with VDDL at 1.32 V, the worst of VDDL 1.08 to 1.32 V | sleep, ff_hot |

The comparator's rows come from its extracted netlist, and every other row from the extracted column. `signoff/comparator.toml` in the same run holds the extracted comparator's systematic offset within -0.10 to -0.12 mV at tt, ss_cold and ff_hot in both modes, and its input-referred noise estimate at 0.12 to 0.15 mV (comparator note). Each drawn block has its own configuration with one short row: the array's plate settles in 1.10 ns at ss_cold, the DAC's bit weights are within 0.30 % of a step, a row driver takes its row line within 1 % of VDDR in 1.22 ns and back to VSS in 1.38 ns, the write driver writes the far cell at sf_cold with both values, the header brings VDDR within 1 % in 7.25 ns after `pd` falls, and the switches reset the lines. `signoff/column_layout.toml` checks the drawn column's DRC, LVS, extraction and LEF, and wakes it from sleep: VDDR within 1 % in 7.40 ns at ss_cold.

The project adds rows of its own, all met in the same run:

| Row | Limit | Result |
|---|---|---|
| margin_1v2_every_corner, margin_0v9_every_corner | at least 11 and 10 mV | 11.36 mV (ss_cold) and 11.42 mV (sf_cold) at worst |
| dout_at_logic_1v2 | at most 1.5 ns after the comparator clock at the column | 1.40 ns at ss_cold |
| feedthrough_0v85 | at most 0.5 mV | 0.023 mV at worst |
| comp_offset_0v85_every_corner, comp_offset_1v2_every_corner | at most 3 mV, 30 samples | 2.06 to 2.69 mV and 1.64 to 2.27 mV |
| cl_step_mismatch | at least 20 mV, five samples | 23.09 mV at worst |
| cases_typical, refusals_typical | 0 errors | 0, 0 |
| reset_after_wake, reset_high_vddc_low_vddl | at most 2 mV | 0.00082 and 0.00011 mV |
| write_every_corner | 0 errors | 0 |
| sleep_current_low_logic | at most 150 nA, VDDC 1.32 V with VDDL 1.08 V, ff, 70 C | 36.4 nA (VDDC 19.1, VDDL 13.8, VMID 3.5 nA) |
| sleep_weights_kept | 0 errors after 150 us of sleep | 0 |
| latchup_ties, wide_metal_space | 0 | 0 on the column's top cell and on every drawn block |
| unit_ratio | at most 0.15 % | 0.14 % at ff_hot, 0.008 to 0.085 % at the other corners |
| line_balance | at most 0.5 % | 0.126 % at worst (ss_cold), on the whole extracted column |
| logic_routed_bench, logic_routed_reset | 0 failures, 0 unknown outputs | 0, 0 on the routed netlist |

Seven planted faults are caught, each on the block it belongs to: swapped DAC candidates in the logic (by the logic bench), a plate gap at the plain Metal5 minimum in the array and the DAC (by the wide-metal rule), the DAC's half unit drawn at a full unit (by the DAC's bit weights), a missing via in the line switches (by LVS), and, patched into netlist and layout together, a row driver's clamp gated by the activation (by `row_settle`), the write driver's polarity (by `far_write`) and the header drawn with two fingers (by `header_settle`). The extracted comparator's offset with 200 samples a corner, outside CI, is 2.18 mV at fs_hot with VDDR at 0.85 V and 2.23 mV on `vdd` at worst (comparator note).

Nothing is open in [signoff/pending](signoff/pending), which CI prints. Drawing the row drivers first cost the column 5 mV of margin at ss_cold, because their fall was slow enough to leave a large bump for the lines' reset. They now have their own shifter and a stronger pull-down (layout note, section Problems met). Outside CI, `make column-0v8` on an earlier design read every count right at every corner at 0.8 V, with a smallest margin of 9.97 mV at ff_hot (column note, section The 0.8 V mode at every corner). The column has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The datasheet is in the datasheet note.

## Using it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the SAR logic inside the SPICE benches, its own testbench around the real-number model, and the model bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, standard cells and the KLayout PCells |
| KLayout with its Python module | the layout scripts and the project's rule script |
| Magic and Netgen | extraction and LVS, run by `signoff`, and the column's LEF (`make layout`) |
| OpenROAD-flow-scripts with OpenROAD and Yosys | place and route of the SAR logic on sg13g2_stdcell (`make sar-flow`) |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests (`requirements.txt`) |

`make` builds the co-simulation programs, the layouts of the drawn blocks and of the column, and the column's LEF into `build/`. An integrator places the one top cell `column` and takes these views of it:

| View | File |
|---|---|
| layout | `build/gds/column.gds`, written by `layout/column.py` from the drawn blocks |
| abstract | `build/lef/column.lef`, written by Magic's `lef write` from that GDS. Every pin in the LEF is a signal pin without direction, so vddc and vddl must be declared as power and vss as ground in the integrator's flow. |
| netlist | `cells/column.spice` with the block subcircuits in `cells/` |
| model | `model/column_model.sv`, the real-number model (model note) |
| datasheet | the datasheet note, with pins, modes, performance and area |

One conversion run of the whole column in the 1.2 V mode at the typical corner (SAR logic in Icarus, every analog block as transistors):

```
make convert
```

The tests (pytest for the Python measurement code and the rule script, the Icarus testbench and reset test of the SAR logic):

```
make test
```

CI runs `make all`, `make test` and then `signoff run` on every configuration in `signoff/` (`signoff/column.toml`, `signoff/column_layout.toml`, and one for each drawn block: `array`, `cap_dac`, `comparator`, `line_switches`, `row_driver`, `write_driver`, `power_header`), and prints `signoff/pending`. Sweeps that CI does not run are make targets: `make crossings` (each block's shortest bench at the crossings of the supply, temperature and passive ranges, recorded in the crossings note), `make column-mismatch` (the whole column with device mismatch at tt, recorded in the column note), `make column-0v8` (the 0.8 V mode at 2 MS/s at every corner, recorded in the column note), `make model-records` (the real-number model over many random columns with mismatch, recorded in the model note), `make energy-split` (the energy of a conversion split by block, on a metered copy of the column built from the drawn blocks) and `make offset-samples` (the extracted comparator's offset with 200 samples a corner, recorded in the comparator note). Every target that simulates the column builds the layouts first. `make datasheet-plots` draws the datasheet's plots from a sign-off of the column.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, `array.spice` (sixteen bitcells, typed out by `cells/array.py`), and `column.spice`, which ties them together |
| `benches/` | ngspice testbenches, named as the rows they feed, and the measurement script `margin.py`; `benches/model/` holds the model bench, its block decks and the count records |
| `benches/cosim/` | the bench-side sequencer that plays each testbench's program around the SAR logic, and the SPICE harness of bridges and kit buffers |
| `rtl/` | the SAR logic in SystemVerilog |
| `model/` | the real-number model of the column in SystemVerilog |
| `flow/` | the OpenROAD flow of the SAR logic: configuration, constraints and the script that runs it and reads its slack |
| `layout/` | the klayout.db scripts of every block and of the column's top cell (`column.py`), with their shared PCell and tie drawing (`shapes.py`) and the cross-section that the array and the DAC share (`line_section.py`), the Magic script of the column's LEF, the rule script for LU.b and the wide-metal spacing, and the script that draws the layout pictures |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the Icarus testbench and reset test of the logic |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `sweeps/` | configurations of the sweeps that CI does not run |
| `doc/` | design notes, the design review table, design failures, CPU times and the layout pictures |
