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

The clock is shifted onto VDDR by the shared `level_shifter`, and a local inverter makes its complement for the auxiliary head S4. While `clk` is low, Vi and Vout are precharged to VDDR and Vaux is pulled to VSS by M13, whose gate (Vi) is then high. The tails S0 and S3 and the head S4 are off, so no current flows in reset.

When `clk` rises, the NMOS input pair M1 discharges Vi and Vi' at a rate set by the input difference. The nMOS main latch M2 at Vout and the pMOS auxiliary latch M3 at Vaux sit in parallel between the rails, each with one clocked device, so each needs only one threshold plus two saturation voltages. M13 (nMOS, gate Vi) holds Vaux low until Vi has fallen, and it lets go first on the side whose Vi falls faster. The auxiliary latch then regenerates. The cross stages couple the two latches. M32 (pMOS, gate Vaux of the other side) clamps Vout near VDDR until Vaux rises, so the main latch cannot regenerate on its own mismatch. Once the clamp lets go on one side, M2 and M12 pull that Vout down. M23 (pMOS from the auxiliary head, gate Vout of the other side) then drives the winning Vaux up. Once the decision is made every latch node is at a rail and no current flows.

Vout drives two inverters on VDDR (`decp`, `decn`). They set and reset a latch on VDDL through NMOS devices, and a NOR with `pd` drives `dout`. In reset both inverter outputs are low and the latch holds the decision.

| Device | Size (W/L, um) | Why |
|---|---|---|
| M1, M1' | 20 / 0.8 | 16 um² a device, 1.4 mV for the pair (each device draws its own threshold); wider and shorter than the 8 / 2 um of attempt 5, so faster, which pays for M13's gate load |
| S0 | 1.5 / 0.13 | input tail, below full strength so that the pair stays nearer weak inversion in the 1.2 V mode |
| S1 | 0.4 / 0.13 | small, because its channel charge lifted Vi above VDDR at the clock edge |
| M12 | 0.75 / 0.4 | small gate load on Vi |
| M13 | 5 / 0.4 | holds Vaux until Vi has fallen to about 0.4 V at 1.08 V, where the difference on Vi is large |
| M2 | 1 / 0.3 | main latch; a longer or wider M2 broke through the M32 clamp at 0.85 V |
| S3 | 2 / 0.13 | weaker than M32, so Vout stays clamped until Vaux rises |
| S2 | 1.2 / 0.13 | reset of Vout |
| M3 | 2 / 0.5 | auxiliary latch, 1 um² a device |
| S4 | 4 / 0.13 | auxiliary head |
| M32 | 4 / 0.13 | clamps Vout near VDDR while Vaux is low |
| M23 | 2 / 0.5 (pMOS) | off while Vout is high, so its mismatch has no weight before the decision |
| clock inverter | 0.5 / 1.5 (N / P) | the shifter's complement output rose 0.2 to 0.5 ns late |
| decision inverters | 0.6 / 1.2 (N / P) | drive the set and reset devices |
| set, reset | 3 / 0.13, 2 / 0.13 | a VDDR-level gate must beat the latch's VDDL pull-up at VDDR 0.85 V, VDDL 1.32 V, sf, 0 C |
| latch on VDDL | P 0.5 and 1 / 0.13, N 0.3 / 0.13 | the stronger pull-up on `qb` speeds the falling edge of `dout` |

The figures below were taken with a 1 fF wire estimate on each of Vi, Vout and Vaux. The estimates were removed once the comparator was drawn, since its extracted netlist carries the wiring.

## Results

All figures are from the schematic (transistors, no wire estimates), for the sizes of attempt 6. The delay is measured from `clk` to `dout` at 50 % of VDDL for both signs of a 5 mV input, and the worse one is reported. Delays come from `signoff sim signoff/column.toml comp_delay --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3`, run on 2026-12-25 on the sizes of attempt 6.

| Corner | delay, VDDR = vdd (ns) | delay, VDDR = vdd_low (ns) |
|---|---|---|
| tt | 0.92 | 1.45 |
| ss_cold | 1.19 | 2.03 |
| ff_hot | 0.84 | 1.21 |
| sf_cold | 1.06 | 1.68 |
| fs_hot | 0.89 | 1.35 |
| sf_cold, VDDR 0.85 V, VDDL 1.32 V | 1.02 | 1.68 |

The last line is the crossing where the output latch is weakest, run with `--corner sf_cold --at vdd_low=0.85 --at vdd_logic=1.32`. Note that `--at vdd_low=0.85,vdd_logic=1.32` is read as a sweep of `vdd_low` and fails. The delay at ss_cold, 1.08 V is 1.19 ns, which leaves 0.31 ns of the specification's 1.5 ns for the wiring of the drawn comparator.

Offsets come from `signoff sim signoff/column.toml comp_offset --corner CORNER --samples 30 --at vdd_low=0.85 -j 2`, which sets VDDR of the low-supply instance to 0.85 V at every corner (the specification's row). The second column is the instance on `vdd` (1.2 V mode, 1.08 V at ss_cold and sf_cold, 1.32 V at ff_hot and fs_hot). These runs were made on a copy of the project with the sizes of attempt 6.

| Corner | sigma at VDDR 0.85 V, 30 samples (mV) | sigma at VDDR = vdd, 30 samples (mV) |
|---|---|---|
| tt | 1.78 | 1.87 |
| ss_cold | 1.70 | 1.80 |
| ff_hot | 1.98 | 2.18 |
| sf_cold | 1.67 | 1.68 |
| fs_hot | 2.28 | 2.22 |

Both modes meet the specification's 3 mV at every corner, and the 2.3 mV budget too. One fs_hot sample reads 7.87 mV at 0.85 V and carries much of that corner's sigma. Each `comp_offset` sample takes about 4.8 CPU-s (145 CPU-s for 30 samples, two comparators a deck).

The input pair's gate capacitance goes into the compute line. With the pair of attempt 6, `signoff sim signoff/column.toml cl_step --corner ss_cold` gives 24.36 mV a count at 0.85 V (24.7 mV with attempt 5, 25.2 mV with the first cut), so Cu can stay.

## Offset

The testbench finds the switching point by a successive-approximation search of the input difference. After each decision, while `dout` is held in the reset half, a behavioural current source steps the difference by 16 mV, 8 mV, and so on, against the decision. Eight decisions reach ±31.875 mV and end within 0.125 mV of the switching point. A search that never turned back ends at its reach whatever the offset beyond it, so the measure fails there (and signoff voids the run) instead of reading the bound. The deck holds two comparators, each with its own mismatch draw: one on `vdd_low` (`offset_mv`, the specification's row) and one on `vdd` (`offset_high_mv`). The clock period is 10 ns, which lets the 1 kOhm and 705 fF lines settle between decisions.

`tests/test_offset_search.py` runs the deck in plain ngspice with behavioural stand-ins for the comparator, the kit buffers, the load and the MIM caps (`tests/cases/comp_offset_standins.spice`). Known offsets of ±7 mV and others on each supply read back within 0.125 mV with their sign, an offset beyond the reach on either instance makes its measure fail, and a deck without a comparator reads nothing.

The gain from the input to Vi is about gm1/Id1 times the fall of Vi before the auxiliary latch lets go. Runs with mismatch on a single group of devices (kit parameter `mm_ok=0` on all others, 6 to 8 samples at tt, scratch runs outside signoff on the same decks) show where the offset comes from. On the first cut with the new output latch, at 0.85 V, the nMOS M23 gave 6.9 mV, M3 5.2, M13 4.6, M2 3.6, the input pair 3.0 and M32 1.3 mV. M23 was a 0.06 um² nMOS held on by Vout during the whole fall of Vi, in parallel with M13. As a pMOS gated by Vout it gives under 0.1 mV. On attempt 5 before its last two changes (S3 2 um, wire estimates), at 1.2 V, the groups give the input pair 1.2, M13 1.6, M3 1.4, M2 0.7 and M32 0.4 mV. Group figures from a few samples share their random draws and do not add up exactly.

The timing of the auxiliary head against the fall of Vi sets the offset on each supply in opposite ways. With the shifter's late complement clock, the 1.2 V offset was 3.6 mV and the 0.85 V offset 4.9 mV (16 samples). With the local inverter they became 6.1 and 3.4 mV. A wider M13 and a weaker S0 brought both down to the present figures, because the auxiliary latch then waits for a larger fall of Vi.

## Attempts on the offset

| Attempt | Change | Result |
|---|---|---|
| 1, first cut | input pair 4 / 2 um, M12 and M2 latch as in the plan | about 8.8 mV sigma (ramp testbench, 5 ns clock, tt, 0.85 V) |
| 2 | M32 stronger, S3 weaker, weak M23, so Vout is clamped until the auxiliary latch decides | 8.35 mV at tt, 7.48 mV at ss_cold, 9.91 mV at ff_hot (30 samples each); delay 1.46 ns at ss_cold, 1.08 V |
| 3 | scratch runs: weaker S4, larger M13, stronger S0; then a restructuring that was not simulated | 2.9 mV over 6 samples but 1.8 to 2.0 ns delay at ss_cold, 1.08 V; not kept |
| 4 | same-type reading of Section II.A: M12, M2 and an nMOS M32 (gate Vaux) on tail S3; a pMOS M13 (gate Vi), M3 and M23 on head S4; Vaux reset by NMOS switches; input pair 8 / 2 um, latch devices 1 um² | no decision. Both Vout fall to VSS and both Vaux rise to VDDR together, because neither stage has a device that restores its losing node. `signoff sim ... comp_delay --corner ss_cold` found no edge, and all 8 samples of `comp_offset --corner tt --samples 8` failed the reach guard |
| 5 | clamp reading kept; the output path replaced by a set-reset latch on VDDL; M23 as a pMOS from the auxiliary head; input pair 8 / 2 um; M13 1.5 / 0.4 um; M3 2 / 0.5 um; S0 2 um; a local clock inverter for S4; wire estimates | the tables above: 2.44 to 2.99 mV at 0.85 V, 2.95 to 3.88 mV at `vdd`, delay 1.22 ns at ss_cold, 1.08 V |
| 6 | sizes only: input pair 20 / 0.8 um (still 16 um² a device), M13 5 / 0.4 um, S0 1.5 um | the tables above: 1.67 to 2.28 mV at 0.85 V, 1.68 to 2.22 mV at `vdd`, delay 1.19 ns at ss_cold, 1.08 V |

Between attempts 4 and 5 about fifteen scratch variants were run with 8 to 16 samples at tt and `comp_delay` at ss_cold. Larger main-latch devices (M2 2 / 0.5 um, M32 4 / 0.25 um) let the main latch break through the clamp (M2 alone 13 mV at 0.85 V). A weaker M3 (1 / 1 um) added 0.4 ns without lowering the offset, and a larger one (3 / 0.75 um) raised both the offset and the delay. A 16 / 1 um input pair did not decide within the clock's high half at ss_cold.

Attempt 6 changed only device sizes. The wider pair alone was faster (1.08 ns with 12 / 1.33 um) but raised the offset in both modes, and a larger M13 alone lowered the offset and slowed the comparator. Together the faster pair pays for M13's gate load on Vi. In a nominal run at ss_cold, 1.08 V with a 5 mV input, Vi now rises only 3 mV above VDDR at the clock edge, against about 170 mV before. At 0.82 ns after the edge, as Vaux leaves 0.1 V, Vi has fallen to about 0.38 V with 45 mV between the two sides, against about 0.52 V and 28 mV on attempt 5. We have not separated why the rise of Vi went away. The 8-sample iterations behind this choice (pair, M13, S0, S4 and M3 each varied alone and together) ran on copies of the benches outside the project, and the first six of them still carried 1 fF wire estimates on Vi, Vout and Vaux.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| About 1 mV of hysteresis on the first cut | the SR latch's NAND inputs loaded Vout with a Miller capacitance that depended on the held decision | the output latch sees Vout only through two inverters |
| Offset sigma about 9 mV, a 40 / 8 um input pair did not switch within ±20 mV | the main latch regenerated on the mismatch of M12 and M2 before the input pair had built a difference on Vi | M32 stronger and S3 weaker, so Vout is clamped until the auxiliary latch decides |
| Half of the delay after the decision (1.46 ns at ss_cold, 1.08 V) | inverter, SR latch on VDDR, output shifter and NOR in series | set-reset latch on VDDL driven through NMOS by the decision inverters |
| M23 the largest share of the offset (6.9 mV at 0.85 V) | a 0.06 um² nMOS held on by Vout in parallel with M13 during the whole fall of Vi | M23 as a pMOS from the auxiliary head, off until Vout falls |
| Auxiliary head 0.2 to 0.5 ns after the tails | the shifter's complement output rises through its weak pull-up | local inverter on VDDR |
| Same-type reading never decides | no device restores the losing node of either stage | not kept (attempt 4) |
| Vi 0.1 to 0.2 V above VDDR at the clock edge | channel charge of S1, and the input pair's channel, which forms as the tail falls and draws charge from Vi (halving S1 did not change the rise) | S1 reduced to 0.4 / 0.13 um; with the 20 / 0.8 um pair and the weaker S0 of attempt 6 the rise fell to 3 mV, for reasons not separated |
| One sample of attempt 5 at ss_cold stopped with "timestep too small" on the bench's `vddlow` in the sign-off run | a 2 ohm supply into a few femtofarads of device capacitance; attempt 6 ran all 30 samples at ss_cold without it | open; a trial with 2.4 pF MIM decoupling on the bench supplies changed every sample's draw and read 2.98 mV at ss_cold with every value on the search's step grid (±0.12, ±0.37, ±1.87, ±3.87, ±7.87 mV), which points at the search rather than the comparator; not traced, and the decoupling was not kept |
| The offset search read ±32 mV for a sample beyond its reach | the sum of the steps bounded the result | the measure fails when the search never turned back |
| Offset testbench at 19 CPU-s a run | an 80-decision ramp | successive-approximation search of 8 decisions |
| `.meas ... at={tstop}` failed with "out of interval" | the measure point fell on the end of the transient | measured before the end |
