# siamaccolumn

A binary compute-in-memory column for IHP SG13G2. Sixteen 9T1C cells store binary weights, and the column returns how many rows have both weight and activation at 1, as a count from 0 to 16. Each cell drives the bottom plate of a 20 fF MIM unit on the compute line (CL). A 4-bit binary-weighted DAC with a half unit on the same line and a dynamic comparator against a replica line (REF) resolve the 17 levels in five decisions. The column converts at 25 MS/s from a 1.2 V column supply and at 5 MS/s from 0.9 V, while its SAR logic stays on a 1.2 V rail. Between inferences a PMOS header switches off the read-out rail and the weights are kept.

```
 act[15:0], wl[15:0] from the SAR logic        VDDC ──┬──────────── 16 stores (always on)
        │                                             └─ power_header ── VDDR (read-out rail)
 ┌──────▼────────┐  a, wl   ┌──────────────┐
 │ row_driver x16├─────────►│ bitcell x16  ├── plate ─┤├─ CL ──┬─────────► comparator inp
 └───────────────┘          └──────▲───────┘                   │
 wdata, wen ─► write_driver ─► bl, blb                 cap_dac ┤ 8, 4, 2, 1, ½ Cu
 dac[3:0], dac_half ──────────────────────────────────────────►│
 rst ─► line_switches: CL and REF to VMID ◄── VMID (VDDC/2 from outside, 1 kΩ)
                 REF ── 15.5 Cu held at VDDR, 16 Cu at VSS ──────────► comparator inn
 comp_clk ─► comparator ─► dout (VDDL) ─► SAR logic ─► count[4:0]
```

With k active products and DAC code c (plates of the engaged bits pulled to VSS, half unit engaged), CL − REF = (k − c − ½)·Cu·VDDR/C_CL. The first decision tests c = 15 and reads a count of 16 directly. The next four are a binary search with c = trial − 1. The 15.5 units on REF stay on VDDR, so a droop of VDDR behind the header scales the step but never moves a threshold.

## Results

RESULTS_TABLE

Every figure above comes from transistor-level schematics with estimated wire loads, simulated in ngspice 45 with the PDK's models. No block is drawn yet, so no figure is from an extracted layout. The rows still open are listed, with their best figures and reasons, in [signoff/pending](signoff/pending), which CI prints.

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

The full sign-off, as CI runs it, is `make signoff` (`signoff run signoff/column.toml`). It takes tens of minutes on 8 cores.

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
