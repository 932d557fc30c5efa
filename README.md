# siamaccolumn

A binary compute-in-memory column for IHP SG13G2. Sixteen 9T1C cells store binary weights, and the column returns how many rows have both weight and activation at 1, as a count from 0 to 16. Each cell drives the bottom plate of a 20 fF MIM unit on the compute line (CL). A 4-bit binary-weighted DAC with a half unit on the same line and a dynamic comparator against a replica line (REF) resolve the 17 levels in five decisions. The column converts at 25 MS/s from a 1.2 V column supply and at 5 MS/s from 0.9 V, while its SAR logic stays on a 1.2 V rail. Between inferences a PMOS header switches off the read-out rail and the weights are kept.

```
 act[15:0] from the SAR logic                   VDDC ──┬──────────── 16 stores (always on)
        │                                             └─ power_header ── VDDR (read-out rail)
 ┌──────▼────────┐    a     ┌──────────────┐
 │ row_driver x16├─────────►│ bitcell x16  ├── plate ─┤├─ CL ──┬─────────► comparator inp
 └───────────────┘ wl[15:0]►└──────▲───────┘                   │
 wdata, wen ─► write_driver ─► bl, blb                 cap_dac ┤ 8, 4, 2, 1, ½ Cu
 dac[3:0], dac_half ──────────────────────────────────────────►│
 rst ─► line_switches: CL and REF to VMID ◄── VMID (VDDC/2 from outside, 1 kΩ)
                 REF ── 15.5 Cu held at VDDR, 16 Cu at VSS ──────────► comparator inn
 comp_clk ─► comparator ─► dout (VDDL) ─► SAR logic ─► count[4:0]
```

With k active products and DAC code c (plates of the engaged bits pulled to VSS, half unit engaged), CL − REF = (k − c − ½)·Cu·VDDR/C_CL. The first decision tests c = 15 and reads a count of 16 directly. The next four are a binary search with c = trial − 1. The 15.5 units on REF stay on VDDR, so a droop of VDDR behind the header scales the step but never moves a threshold.

## Results

Every figure is from transistor-level schematics with estimated wire loads (no block is drawn yet), simulated in ngspice 45 with the PDK's models. Unless a row says otherwise, it comes from the full sign-off run `signoff run signoff/column.toml -j 8` of 2026-12-25 on the circuits of commit 1175e05 (56 minutes on 8 cores; its single-threaded runs add up to 334 minutes), at the corners that the specification sets for the row. Rows whose limit asks for an extracted layout are met on the schematic only; the extraction stays open in the pending list.

| Row | Limit | Result | Bench, corner | Status |
|---|---|---|---|---|
| function_typical | 0 count errors, 1.2 V mode, tt | 0 errors in 40 conversions, smallest decision margin 17.25 mV | column_1v2, tt | met |
| counts_1v2 | 0 count errors, every corner, extracted comparator | 0 errors at all five corners, smallest margin 15.16 mV at ss_cold | column_1v2 | met on the schematic |
| counts_0v9 | 0 count errors, every corner, extracted comparator | 0 errors at all five corners, smallest margin 12.50 mV at sf_cold | column_0v9 | met on the schematic |
| cl_step_0v85 | at least 20 mV, extracted | 24.76 mV (ff_hot) to 25.24 mV (ss_cold) | cl_step, five corners | met on the schematic |
| comp_offset_sigma | at most 3 mV | 8.35 mV at tt (30 samples); 7.48 mV at ss_cold and 9.91 mV at ff_hot from the comparator note's runs | comp_offset | open: unmet after three attempts |
| comp_delay_1v08 | at most 1.5 ns, extracted | 1.464 ns | comp_delay, ss_cold | met on the schematic |
| comp_delay_0v85 | at most 4 ns, extracted | 2.476 ns | comp_delay, ss_cold | met on the schematic |
| energy_1v2 | at most 6 pJ | 2.19 pJ | column_energy, tt | met |
| sleep_current | at most 150 nA | 69.8 nA | sleep, ff_hot | met |
| wake_1v2 | at most 80 ns | 55.0 ns at all five corners | wake | met |
| wake_first_count | 0 errors | 0 at all five corners | wake | met |
| model_step | within 5 % | | model | open: model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | sar_logic (Icarus) | met |
| logic_setup_slack, logic_hold_slack, logic_route | no negative slack, no violation | | sar_flow | open: flow not built |
| counts_0v8 (stretch) | 0 count errors at 0.8 V, 2 MS/s, tt | 0 errors, smallest margin 11.55 mV | column_0v9, tt, 0.8 V | met on the schematic |
| sleep_current_50na (stretch) | at most 50 nA | 69.8 nA | sleep, ff_hot | missed |

The project adds rows of its own for cases of its design review, all met in the same run: the reset residual after a wake (0.0033 mV at worst, ss_cold), the same with VDDC at 1.32 V and VDDL at 1.08 V (0.45 mV at ss_cold), every weight write at every corner (no error at any of the five corners), and the weights kept through sleep (every count after sleep right at ff_hot).

The rows still open are listed, with their best figures and reasons, in [signoff/pending](signoff/pending), which CI prints. The column has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

## Using it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the SAR logic inside the SPICE benches, and its own testbench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests (`requirements.txt`) |

One conversion run of the whole column in the 1.2 V mode at the typical corner (SAR logic in Icarus, every analog block as transistors):

```
make convert
```

The tests (pytest for the Python measurement code, the Icarus testbench and reset test of the SAR logic):

```
make test
```

The full sign-off, as CI runs it, is `make signoff` (`signoff run signoff/column.toml`). It took 56 minutes on 8 cores in the run above.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and `column.spice`, which ties them together |
| `benches/` | ngspice testbenches, named as the rows they feed, and the measurement script `margin.py` |
| `benches/cosim/` | the bench-side sequencer that plays each testbench's program around the SAR logic, and the SPICE harness of bridges and kit buffers |
| `rtl/` | the SAR logic in SystemVerilog |
| `tests/` | pytest tests, and the Icarus testbench and reset test of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the list of open rows |
| `doc/` | design notes, the design review table, design failures and CPU times |
