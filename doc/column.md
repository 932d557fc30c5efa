# Column

The column (`cells/column.spice`) ties together sixteen row drivers, the array of sixteen cells, the write driver, the DAC, the line switches, the comparator and the power header. The array side is described in the array note and the comparator in its own note. This note covers the compute line and how a count is read.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| act0 to act15 | in | VDDL | row activations, shifted onto VDDR in each row driver |
| wl0 to wl15 | in | VDDL | word lines, straight to the access devices |
| wdata, wen | in | VDDL | write data and enable of the bit lines |
| dac3 to dac0, dach | in | VDDL | DAC code and half unit; a 1 pulls the plates of that bit to VSS |
| rst | in | VDDL | line reset, CL and REF to VMID while high |
| cclk | in | VDDL | comparator clock, evaluate while high |
| pd | in | VDDL | power-down, header off and `dout` low while high |
| dout | out | VDDL | 1 when CL is above REF |
| vmid | in | VDDC / 2 | reset level, from outside through about 1 kohm |
| vddc, vddl, vss | supply | | column supply (always on), logic rail, ground |

## Compute line

During reset both lines sit at VMID with every cell plate at VSS and every DAC plate at VDDR. When the reset opens, each row with weight and activation at 1 lifts its plate to VDDR, and the DAC pulls the plates of its engaged bits down to VSS. With k such rows and DAC code c (half unit engaged), the difference between the lines is

CL − REF = (k − c − ½) · Cu · VDDR / C_CL

where Cu is the unit of about 20 fF and C_CL is the whole capacitance of CL. REF carries the same total capacitance. Its 15.5 units in the DAC stay at VDDR through copies of the DAC drivers, and its sixteen stand-ins for the cell units stay at VSS, so a droop of VDDR moves both lines by the same amount. Each stand-in sits in its bitcell beside the cell's own unit, so REF runs beside CL through the whole array with the same length, neighbours and crossings. The two lines couple to each other by about 5 fF in the drawn array, which the difference sees twice, so the step is C_CL / (C_CL + C_m) of the formula above, about 0.7 % smaller. The first decision tests c = 15 and reads a count of 16 directly. The next four are a binary search with c equal to the trial count minus one.

The DAC units are repeated cap_cmim instances (3.6 x 3.6 um, the half unit 3.6 x 1.765 um, since the kit's perimeter term does not halve) so each carries its own mismatch. Each bit reaches VDDR through its own `dac_shifter` (section Level shifter), and the plate drivers are sized for their drawn load, units, Metal4 line and neighbouring plates, so that each plate settles within 0.2 % about 1 ns after its bit at ss_cold. The array and the DAC are drawn and simulated extracted (layout note, sections Array and DAC), and so is the column's top cell with the links from the DAC to the line switches and the comparator, so the wiring of CL and REF comes from extraction of the whole column.

## Line switches

An NMOS switch of 4 / 0.5 um on each line is gated by `rst` from VDDL, which gives 0.65 V of gate drive at a 0.85 V column supply. A PMOS of 12 / 0.13 um in parallel is gated by `rst` shifted onto VDDR. It carries the reset when VDDC is high and VDDL low, where the NMOS has only 0.42 V of drive (design review case R2). Both lines see identical switches, so their charge injection cancels to first order. The PMOS bodies sit on VDDC rather than VDDR, because in sleep VDDR collapses below VMID and their p+ at VMID, CL and REF would forward-bias into a VDDR well. The switches are drawn mirrored about the CL/REF pair (layout note) and every whole-column bench simulates their extracted netlist. The PMOS was 4 um wide until the DAC was drawn. The reset lasts 7.5 ns, and at ss_cold that was about four time constants of the 4 um switches on the 776 fF line, so the lines were still 1.7 to 3.6 mV apart when it opened, which came straight off the positive margins. A wider NMOS settles the reset best, but its channel charge leaves CL above REF at 0.8 V, ff_hot, so only the PMOS grew (layout note, section Problems met).

## Level shifter

Every logic input that drives a node on VDDR goes through the shared `level_shifter`: an input inverter on the output rail, a cross-coupled pair with 1.2 um pull-downs against weak 0.3 / 0.25 um loads, and buffered true and complement outputs. Its input inverter sits on the output rail, which collapses in sleep, so these shifters draw nothing from VDDL then. `pd`, which stays high through sleep, is shifted onto VDDC by the header's own circuit, whose input inverter sits on VDDL (array note, section power_header). An inverter on VDDC would see its PMOS gate up to 0.24 V below its source while VDDL is at the low end of its range.

The DAC has its own `dac_shifter`. The shared cell leaves its slow edge to the weak load, and in the drawn DAC that edge, a bit's release, came too late for the 1.8 ns that a search step leaves. In `dac_shifter` each cross-coupled load sits under a series PMOS gated by the input or its complement, so the load that must lose is cut off and no pull-down has to beat it. The loads are then as wide as the pull-downs (2 / 0.13 um), both edges are driven, and a 2.4 um output stage drives the plate driver's gate. When VDDL is 1.08 V under a 1.32 V VDDR the series PMOS keeps at most 0.24 V of drive, below its threshold.

## Results

The figures below come from the CI run `bash .ci/run` on a clean clone of commit 4bbcab3 (2026-12-27), with the whole column extracted from its drawn top cell. The decision margin is the smallest |CL − REF| at a comparator clock edge over all decisions of the run, VDDR is its lowest value at a decision, and the last columns give the latest `dout` edge after the comparator clock's rise at the column. The logic's constraints allow 1.5 ns there in the 1.2 V mode (own row `dout_at_logic_1v2`), and the 0.9 V mode's 12.5 ns high half leaves ample room.

| Corner | 1.2 V mode, margin (mV) | VDDR (V) | latest `dout` (ns) | 0.9 V mode, margin (mV) | VDDR (V) | latest `dout` (ns) |
|---|---|---|---|---|---|---|
| tt | 15.36 | 1.183 | 1.05 | 12.13 | 0.900 | 1.75 |
| ss_cold | 11.36 | 1.043 | 1.40 | 11.56 | 0.850 | 2.73 |
| ff_hot | 17.41 | 1.311 | 0.90 | 12.52 | 0.950 | 1.43 |
| sf_cold | 13.70 | 1.061 | 1.28 | 11.42 | 0.850 | 2.13 |
| fs_hot | 16.95 | 1.301 | 0.97 | 12.84 | 0.950 | 1.68 |

Every count was read right in both modes at every corner, and at 0.8 V and 2 MS/s at tt (margin 10.79 mV). Against these margins, the extracted comparator's offset sigma is 2.06 to 2.69 mV at 0.85 V and 1.64 to 2.27 mV on `vdd` (30 samples a corner in the same run), so the smallest margin is about four sigma of the worst corner in both modes. The step per count at 0.85 V is 22.78 mV at worst (ff_hot), and 4.20 pJ are spent per all-ones conversion at tt.

The whole-column benches with logic run at ngspice's full trtol (testbench note, section Simulation time). Against the same benches at the cut trtol on the same design, every count was the same and every margin within 0.06 mV, and the latest `dout` came up to 0.04 ns earlier (1.396 against 1.433 ns at ss_cold).

Against the CI run on commit aa2c3ad, which simulated the drawn array, DAC, comparator and switches extracted under the schematic top cell with the row drivers, the write driver and the header on their schematics, the smallest margin in the 1.2 V mode fell from 11.80 to 11.36 mV at ss_cold and rose at the other corners, and in the 0.9 V mode it fell from 11.68 to 11.42 mV at sf_cold. The first drawn row drivers took it to 6.45 mV at ss_cold, and their own shifter with a stronger pull-down brought it back (layout note, section Problems met). The same column built from the extracted blocks under the schematic top cell, with the first drawn row drivers, read 13.96 mV at ss_cold against 6.45 mV with the whole column extracted, so the loss came with the top cell's wiring together with the slow drivers. Which of the top cell's nets carries it has not been traced. The energy rose from 3.42 to 4.20 pJ with the drawn row drivers, header and write driver and the top cell's wiring. `make energy-split` gives the split by block (datasheet, section Energy).

Since commit c3c1c31 the benches deliver the DAC and row lines 0.7 ns after the falling edge, as the routed logic may (logic note, section Place and route), so the column settles in 1.8 ns of the 2.5 ns half cycle in the 1.2 V mode.

## Mismatch in the whole column

`make column-mismatch` runs `column_1v2` at tt with ten fixed-seed mismatch samples of every device (`sweeps/mismatch.toml`, outside CI) on the whole extracted column. In the run of 2026-12-26 from 17:19 to 17:34 UTC on commit 1e6144a (2839 CPU-s on four cores, beside the other sweeps) every sample read every count right. The smallest decision margin was 14.90 to 15.93 mV (sigma 0.37 mV over the ten samples), and the latest `dout` came 1.01 to 1.05 ns after the comparator clock. The margin is CL − REF at the comparator clock, so it shows the unit caps' mismatch and not the comparator's offset, which is judged by the count itself. A run at 14:27 UTC, before the row driver was resized, gave 14.58 to 15.53 mV with every count right. The earlier runs had two samples each, on the schematic line (16.05 and 16.38 mV) and with the comparator and switches extracted (15.93 and 16.27 mV). Mismatch at ss_cold, the corner of the smallest margin, has not been run on the drawn column.

## The 0.8 V mode at every corner

The specification asks for exact counts at 0.8 V and 2 MS/s at the typical corner, which the stretch row `counts_0v8` holds in CI. `make column-0v8` runs the same program at every corner (`sweeps/column_0v8.toml`, five whole-column runs, outside CI, with the array, the DAC, the comparator and the line switches extracted). The run of 2026-12-26 from 09:21 to 09:29 UTC on the tree of commit aa4e88a read every count right at every corner.

| Corner | count errors | margin (mV) | latest `dout` (ns) |
|---|---|---|---|
| tt | 0 | 10.88 | 2.65 |
| ss_cold | 0 | 11.12 | 3.68 |
| ff_hot | 0 | 9.97 | 2.13 |
| sf_cold | 0 | 10.99 | 2.88 |
| fs_hot | 0 | 10.54 | 2.54 |

Half a step at 0.8 V is about 11 mV. The SAR clock of the 0.9 V mode runs at 40 MHz, so the comparator has a high half of 12.5 ns, and the 3.68 ns at ss_cold leaves ample room.

Two runs on intermediate designs failed at sf_cold with d_cosim's "time reversal in Icarus Shim VPI" error and "XSPICE time is behind vtime" (ngspice rejected a step after the logic had moved 3 ps past it), at 7.25 us and 11.44 us of the program: the first drawn DAC with 4 um switches, and the drawn DAC with 8 um switches (`signoff sim ... column_0v9 --corner sf_cold`, 2026-12-26 at about 07:28 and 07:50 UTC; the second also in `make column-0v8` from 07:55 to 08:03 UTC, whose other four corners read every count right). Both runs finished their program with every count right, but the error makes the run fail, and it was not traced. The same sweep on the tree of commit 018f032, with the DAC on its schematic, read every count right at every corner (margins 10.26 to 10.76 mV). The switch trials of the layout note, section Problems met, took the 0.8 V margin at ff_hot to 7.55 mV with 8 um NMOS switches.
