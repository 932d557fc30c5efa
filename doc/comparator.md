# Comparator

The comparator decides whether the compute line (`inp`) is above the replica line (`inn`) and hands the result to the SAR logic on VDDL. It follows the low-voltage dynamic latched comparator with separated input and parallel latch stages (A dynamic latched comparator for very low supply voltages, Section II.A). The reference text has no figure, so the device connections below are our reading of that section, and they were settled by simulation.

## Circuit

| Port | Direction | Meaning |
|---|---|---|
| inp | in | compute line CL, near VMID |
| inn | in | replica line REF, near VMID |
| clk | in | VDDL level, evaluate while high, reset while low |
| pd | in | VDDL level, forces `dout` low while high |
| dout | out | VDDL level, 1 when CL > REF, held through the reset half |
| vddr, vddl, vss | supply | read-out rail, logic rail, ground |

The clock is shifted onto VDDR by the shared `level_shifter`. While `clk` is low, Vi and Vout are precharged to VDDR and Vaux is pulled to VSS by M13, whose gate (Vi) is then high. The latch tail S3 and head S4 are off, so no current flows in reset.

When `clk` rises, the NMOS input pair M1 discharges Vi and Vi' at a rate set by the input difference. M12 (nMOS, gate Vi) pulls on Vout through the main-latch tail, and M13 (nMOS, gate Vi) holds Vaux low until Vi has fallen. The nMOS main latch M2 at Vout and the pMOS auxiliary latch M3 at Vaux sit in parallel between the rails, each with one clocked device, so each needs only one threshold plus two saturation voltages. The cross stages couple the two latches: M32 (pMOS, gate Vaux of the other side) clamps Vout near VDDR until the auxiliary latch rises, and M23 (nMOS, gate Vout of the other side) holds Vaux low until the main latch falls. Once the decision is made every latch node is driven to a rail and no current flows.

Vout drives two inverters and an SR latch of NOR gates on VDDR, which holds the decision while the core resets. A second `level_shifter` moves it to VDDL, and a NOR with `pd` drives `dout`.

| Device | Size (W/L, um) | Why |
|---|---|---|
| M1, M1' | 4 / 2 | 8 um2 for offset, long channel for a lower VTN at a common mode of VDDR/2 |
| S0 | 4 / 0.13 | input tail |
| S1 | 0.4 / 0.13 | small, because its channel charge lifted Vi 0.1 V above VDDR at the clock edge |
| M12, M13 | 0.75 / 0.4 | 0.3 um2, small gate load on Vi |
| M2 | 1 / 0.3 | main latch |
| S3 | 1.5 / 0.13 | weaker than M32, so Vout stays clamped until Vaux rises |
| M3 | 2 / 0.3 | auxiliary latch, pMOS doubled for mobility |
| M32 | 4 / 0.13 | clamps Vout near VDDR while Vaux is low |
| M23 | 0.2 / 0.3 | weak, so it cannot hold Vaux down once M13 lets go |
| S2 | 1.2 / 0.13 | reset of Vout |

## Results

All figures are from the schematic (transistors). The delay is measured from `clk` to `dout` at 50 % of VDDL for both signs of the input, and the worse one is reported. Delays come from `signoff sim signoff/column.toml comp_delay --corner CORNER -j 2 --out build/signoff/comp2` and offsets from `signoff sim signoff/column.toml comp_offset --corner CORNER --samples 30 -j 2 --out build/signoff/comp2`.

| Corner | delay at 5 mV, VDDR = vdd (ns) | delay at 5 mV, VDDR = vdd_low (ns) | offset sigma at 0.85 V, 30 samples (mV) |
|---|---|---|---|
| tt | 1.11 | 1.71 | 8.35 |
| ss_cold | 1.46 | 2.48 | 7.48 |
| ff_hot | 0.97 | 1.40 | 9.91 |
| sf_cold | 1.26 | 1.95 | |
| fs_hot | 1.06 | 1.59 | |
| ff_hot, vdd_low 0.85 | 0.97 | 1.66 | |

At ss_cold with 0.5 mV input the delay is 1.58 ns at 1.08 V and 2.65 ns at 0.85 V. That run used a copy of `comp_delay` with `vdiff` set to 0.5 mV in the deck, because `--at` sets only supply, temperature and corner parameters. Each `comp_delay` run takes about 8 CPU-s and each `comp_offset` run about 3.8 CPU-s (114 CPU-s for 30 samples).

The delay meets the specification's limits (1.5 ns at 1.08 V, 4 ns at 0.85 V) at every corner, but the margin at ss_cold, 1.08 V is only 0.04 ns and the 1.0 ns budget is missed. The rising edge of `dout` is the slower one by about 0.3 ns, because it waits for the weak pull-up inside the shared level shifter. The offset misses the specification's 3 mV at every corner.

## Offset

The testbench finds the switching point by a successive-approximation search of the input difference. After each decision, while `dout` is held in the reset half, a behavioural current source steps the difference by 16 mV, 8 mV, and so on, against the decision. Eight decisions reach ±32 mV and end within 0.125 mV of the switching point, and a sample outside the reach reads the bound, so the measure never fails. The clock period is 10 ns, which is the 50 MHz SAR clock of the 0.9 V mode, and it lets the 1 kOhm and 705 fF lines settle between decisions. The search does not show hysteresis. The ramp testbench used before showed 1 to 2 mV on the first cut, and it has not been rerun on this design.

The offset is set by the latch side, not by the input pair. With the first cut, runs with mismatch on a single group of devices (kit parameter `mm_ok=0` on all others, 6 to 8 samples at tt, 0.85 V) gave these sigmas: input pair 2.7 mV, M12 12 mV, M2 12 mV, M32 6.5 mV, S1 1.2 mV, M3 0.8 mV, M23 0.6 mV, M13 0.5 mV, S2, SR latch and inverters under 0.1 mV. With the present sizes, the main-latch group (M12, M2, M32, S2, S3) gives 2.1 mV and the auxiliary group (M13, M3, M23, S4, S1) 6.1 mV over the same 6 samples.

The gain from the input to Vi is about gm1/Id1 times the fall of Vi before the latch commits. With M12 between Vout and the latch tail, M12 conducts hardest while Vi is still near VDDR and the difference on Vi is small, so its mismatch is weighted about three times more than the signal. Clamping Vout with M32 moves the decision to the auxiliary latch, which releases only when M13 loses strength, that is late in the fall of Vi. In scratch runs a weaker head S4 (1 to 2 um), a larger M13 (1.5 / 0.8 um) and a stronger S0 (8 um) cut the 6-sample sigma from 4.7 to 2.9 mV, but raised the delay at ss_cold, 1.08 V to 1.8 to 2.0 ns, above the 1.5 ns limit, so they were not kept. The input gate capacitance was not measured.

## Attempts on the offset

The offset row, 3 mV sigma over 30 samples, is unmet after three recorded attempts. It stays in the pending list until the whole specification is built.

| Attempt | Change | Result |
|---|---|---|
| 1, first cut | input pair 4 / 2 um, M12 and M2 latch as in the plan | about 8.8 mV sigma (ramp testbench, 5 ns clock, tt, 0.85 V) |
| 2 | M32 stronger, S3 weaker, weak M23, so Vout is clamped until the auxiliary latch decides; the sizes in the table above | 8.35 mV at tt, 7.48 mV at ss_cold, 9.91 mV at ff_hot (30 samples each) |
| 3 | scratch runs: weaker S4, larger M13, stronger S0; then a helper's restructuring (M12 removed, input pair 16 / 0.5 um, the SR latch replaced by a set-reset latch on VDDL driven by Vout's inverters) | the scratch sizes gave 2.9 mV over 6 samples but 1.8 to 2.0 ns delay at ss_cold, 1.08 V, above the 1.5 ns limit; the helper stopped without reporting a figure, its netlist was not simulated here and was not kept |

The committed comparator is that of attempt 2. Any next attempt should start from the finding of the section above: the decision must wait until the input pair has built its difference on Vi, and the ss_cold delay at 1.08 V (1.46 ns against 1.5 ns) leaves almost no room to wait longer, so the input stage has to gain faster rather than the latch later.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| About 1 mV of hysteresis on the first cut | the SR latch's NAND inputs loaded Vout with a Miller capacitance that depended on the held decision | the SR latch sees Vout only through two inverters |
| Offset sigma about 9 mV (ramp testbench, 5 ns clock), a 40 / 8 um input pair did not switch within ±20 mV | the main latch regenerated on the mismatch of M12 and M2 before the input pair had built a difference on Vi | M32 stronger and S3 weaker, so Vout is clamped until the auxiliary latch decides, and a weak M23 (offset still 7.5 to 9.9 mV, open) |
| Vi 0.1 to 0.18 V above VDDR at the clock edge | channel charge of S1 on a Vi node of about 10 fF | S1 reduced to 0.4 / 0.13 um |
| Offset testbench at 19 CPU-s a run | an 80-decision ramp | successive-approximation search of 8 decisions |
| `.meas ... at={tstop}` failed with "out of interval" | the measure point fell on the end of the transient | measured 1 ns before the end |
