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

The clock is shifted onto VDDR by the comparator's own shifter, whose output inverter drives the five clocked switches, and a local inverter makes the complement for the auxiliary head S4. While `clk` is low, Vi and Vout are precharged to VDDR and Vaux is pulled to VSS by M13, whose gate (Vi) is then high. The tails S0 and S3 and the head S4 are off, so no current flows in reset.

When `clk` rises, the NMOS input pair M1 discharges Vi and Vi' at a rate set by the input difference. The nMOS main latch M2 at Vout and the pMOS auxiliary latch M3 at Vaux sit in parallel between the rails, each with one clocked device, so each needs only one threshold plus two saturation voltages. M13 (nMOS, gate Vi) holds Vaux low until Vi has fallen, and it lets go first on the side whose Vi falls faster. The auxiliary latch then regenerates. The cross stages couple the two latches. M32 (pMOS, gate Vaux of the other side) clamps Vout near VDDR until Vaux rises, so the main latch cannot regenerate on its own mismatch. Once the clamp lets go on one side, M2 and M12 pull that Vout down. M23 (pMOS from the auxiliary head, gate Vout of the other side) then drives the winning Vaux up. Once the decision is made every latch node is at a rail and no current flows.

Vout drives two inverters on VDDR (`decp`, `decn`). They set and reset a latch on VDDL through NMOS devices, and a NOR with `pd` drives `dout`. A low decision also pulls `dout` down straight from `decp`, ahead of the latch. In reset both inverter outputs are low and the latch holds the decision.

| Device | Size (W/L, um) | Why |
|---|---|---|
| M1, M1' | 20 / 0.8 | 16 um² a device, 1.4 mV for the pair (each device draws its own threshold); wider and shorter than the 8 / 2 um of attempt 5, so faster, which pays for M13's gate load |
| S0 | 1.5 / 0.13 | input tail, below full strength so that the pair stays nearer weak inversion in the 1.2 V mode |
| S1 | 1.2 / 0.13 | brings Vi back to VDDR within the 2.5 ns reset of the 1.2 V mode (0.4 um gave hysteresis, see below) |
| M12 | 1.5 / 0.4 | twice the first cut, so the Vi difference outweighs the mismatch of M2 on Vout |
| M13 | 5 / 0.4 | holds Vaux until Vi has fallen to about 0.4 V at 1.08 V, where the difference on Vi is large |
| M2 | 2 / 0.5 | main latch; wide for the 14 fF of wiring on Vout, long so that its mismatch stays small |
| S3 | 2 / 0.13 | weaker than M32, so Vout stays clamped until Vaux rises |
| S2 | 1.2 / 0.13 | reset of Vout |
| M3 | 2 / 0.5 | auxiliary latch, 1 um² a device |
| S4 | 4 / 0.13 | auxiliary head |
| M32 | 4 / 0.13 | clamps Vout near VDDR while Vaux is low |
| M23 | 2 / 0.5 (pMOS) | off while Vout is high, so its mismatch has no weight before the decision |
| clock shifter | pull-downs 2 / 0.13, loads 0.3 / 0.25 | beat the loads with a 0.85 V gate against a 1.32 V rail |
| clock driver | 1.8 / 3.6 (N / P) | about 17 fF of clock wiring in the drawn block |
| clock inverter | 0.5 / 1.5 (N / P) | a complement taken from the shifter's weak side came 0.2 to 0.5 ns late |
| decision inverters | 1.2 / 2.4 (N / P) | drive the set and reset devices and 5 to 7 fF of wiring |
| set, reset | 6 / 0.13, 4 / 0.13 | a VDDR-level gate must beat the latch's VDDL pull-up at VDDR 0.85 V, VDDL 1.32 V, sf, 0 C |
| latch on VDDL | P 1 and 2 / 0.13, N 0.6 / 0.13 | the stronger pull-up on `qb` speeds the falling edge of `dout` |
| NOR | N 0.6, P 2.4 / 0.13 | drives `dout` and the logic's input |
| direct pull-down | 1.2 / 0.13 | takes the latch out of the path of a falling `dout` |

The figures below were taken with a 1 fF wire estimate on each of Vi, Vout and Vaux. The estimates were removed once the comparator was drawn, since its extracted netlist carries the wiring.

## Results

The delay is measured from `clk` to `dout` at 50 % of VDDL for both signs of a 5 mV input, and the worse one is reported. The schematic figures (transistors, no wire estimates) come from `signoff sim signoff/column.toml comp_delay --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --schematic -j 3` on the sizes of attempt 7, run on 2026-12-25 at 22:54 UTC. The extracted figures at ss_cold come from `signoff run signoff/comparator.toml -j 1` on the fourth layout cut, at 22:50 UTC.

| Corner | delay, VDDR = vdd (ns) | delay, VDDR = vdd_low (ns) |
|---|---|---|
| tt | 0.83 | 1.34 |
| ss_cold | 1.06 | 1.84 |
| ff_hot | 0.79 | 1.15 |
| sf_cold | 0.96 | 1.56 |
| fs_hot | 0.82 | 1.26 |
| sf_cold, VDDR 0.85 V, VDDL 1.32 V | 0.94 | 1.56 |
| ss_cold, extracted | 1.38 | 2.54 |

The sf_cold line with VDDL 1.32 V is the crossing where the output latch is weakest, run with `--corner sf_cold --at vdd_low=0.85 --at vdd_logic=1.32`. Note that `--at vdd_low=0.85,vdd_logic=1.32` is read as a sweep of `vdd_low` and fails. The specification's 1.5 ns at ss_cold, 1.08 V is met extracted with 0.12 ns to spare.

Offsets come from `signoff sim signoff/column.toml comp_offset -j 6` on the schematic of attempt 7 (22:50 UTC), which sets VDDR of the low-supply instance to 0.85 V at every corner (the specification's row). The second column is the instance on `vdd` (1.2 V mode, 1.08 V at ss_cold and sf_cold, 1.32 V at ff_hot and fs_hot).

| Corner | sigma at VDDR 0.85 V, 30 samples (mV) | sigma at VDDR = vdd, 30 samples (mV) |
|---|---|---|
| tt | 1.88 | 2.12 |
| ss_cold | 1.85 | 1.94 |
| ff_hot | 2.02 | 2.45 |
| sf_cold | 1.70 | 1.82 |
| fs_hot | 2.20 | 2.53 |

Both modes meet the specification's 3 mV at every corner. The figures of attempt 6 were lower (1.67 to 2.28 mV), but they were read through the hysteresis described below and are not comparable. Each `comp_offset` sample takes about 5 CPU-s (two comparators a deck). In the sign-off the column simulates the extracted comparator, so its offset rows there hold the extracted figures. In the CI runs on commits 8d93cbf and aa2c3ad they read 2.06 to 2.69 mV at 0.85 V (fs_hot the worst, 2.27 mV at tt) and 1.64 to 2.27 mV on `vdd`, the same in both, since the comparator and its bench did not change between them. The extracted netlist numbers its devices in another order, so each sample draws other mismatch than on the schematic, and the two sets are not sample-for-sample comparable.

### 200 samples

A sigma from 30 samples lies within about ±25 % of the true one in 95 % of draws, so `make offset-samples` runs the same bench with 200 fixed-seed samples at every corner, outside CI, with the comparator extracted. The run of 2026-12-26 from about 04:07 to 04:42 UTC on the tree of commit e7e564e (comparator unchanged since commit 8d93cbf) gave:

| Corner | sigma at VDDR 0.85 V (mV) | mean (mV) | sigma at VDDR = vdd (mV) | mean (mV) | samples |
|---|---|---|---|---|---|
| tt | 1.82 | 0.11 | 1.92 | -0.05 | 200 |
| ss_cold | 1.75 | 0.10 | 1.74 | -0.01 | 199 |
| ff_hot | 2.01 | 0.11 | 2.22 | -0.09 | 200 |
| sf_cold | 1.66 | 0.08 | 1.72 | -0.03 | 200 |
| fs_hot | 2.18 | 0.10 | 2.23 | -0.08 | 200 |

fs_hot is the worst corner in both modes, at 2.18 and 2.23 mV, under the 2.3 mV of the offset budget and the specification's 3 mV. The 30 samples of the CI run on commit aa2c3ad read 2.69 and 2.27 mV at fs_hot, 23 % and 2 % above these, inside the ±25 %. Sample 38 at ss_cold stopped at 3.56 ns with "timestep too small" on the bench's `vddlow`, the failure recorded among the design failures below, so that corner has 199 values and the run as a whole did not pass. Its sigma is taken over the 199. The 1000 samples took about 85 CPU-minutes.

The wider output latch, NOR and direct pull-down of attempt 7 sit on VDDL and leak in sleep. The settled sleep current at ff_hot rose from 29.4 nA to 39.1 nA (VDDL pin from 8.0 nA to 17.4 nA), still inside the 150 nA of the specification and the project's 50 nA stretch row.

## Offset

The testbench finds the switching point by a successive-approximation search of the input difference. After each decision, while `dout` is held in the reset half, a behavioural current source steps the difference by 16 mV, 8 mV, and so on, against the decision. Eight decisions reach ±31.875 mV and end within 0.125 mV of the switching point. A search that never turned back ends at its reach whatever the offset beyond it, so the measure fails there (and signoff voids the run) instead of reading the bound. The deck holds two comparators, each with its own mismatch draw: one on `vdd_low` (`offset_mv`, the specification's row) and one on `vdd` (`offset_high_mv`). The clock period is 10 ns, which lets the 1 kOhm and 705 fF lines settle between decisions.

`tests/test_offset_search.py` runs the deck in plain ngspice with behavioural stand-ins for the comparator, the kit buffers, the load and the MIM caps (`tests/cases/comp_offset_standins.spice`). Known offsets of ±7 mV and others on each supply read back within 0.125 mV with their sign, an offset beyond the reach on either instance makes its measure fail, and a deck without a comparator reads nothing.

The gain from the input to Vi is about gm1/Id1 times the fall of Vi before the auxiliary latch lets go. Earlier attempts split the offset by running with mismatch on one group of devices at a time (kit parameter `mm_ok=0` on all others). That method does not work in this kit. Turning a device's mismatch off changes the random draws of every device after it in the netlist, so on one fs_hot sample every group alone read under 0.9 mV while all devices together read -11 mV, and turning off the output latch alone moved the other comparator of the deck by 4 mV. The group figures of attempts 1 to 6 are therefore not a reliable split, and the changes made on them were judged by the full 30-sample runs only.

Attempt 7 splits the offset by sensitivity instead. A nominal run (no mismatch) at fs_hot with a 20 mV source in series with the gate of one device gives how far the switching point moves per millivolt of threshold shift of that device. Times the kit's threshold mismatch (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of the gate area) and times the square root of two for the pair of devices, this gives each pair's share. The shares of the sizes that first came out of the delay work (M2 2 / 0.3 um, M12 0.75 / 0.4 um), at 0.85 V, were:

| Devices | Shift of the switching point per mV | Share of the sigma |
|---|---|---|
| input pair | 0.99 | 1.36 mV |
| M2 | 0.36 | 2.58 mV |
| M32 | 0.28 | 1.19 mV |
| M13 | 0.20 | 0.78 mV |
| M3 | 0.25 | 0.78 mV |
| M12, M23, S1, S2, decision inverters | under 0.04 | under 0.3 mV |

Their sum in quadrature, 3.35 mV, agrees with the 3.41 mV of the 30-sample run on the same sizes. A wide, short M2 regenerates on its own mismatch before M12 has brought the Vi difference onto Vout. With M2 at 2 / 0.5 um and M12 at 1.5 / 0.4 um, the shift per mV of M2 fell to 0.15 and of M32 to 0.15, and the sum to 2.08 mV, against 2.20 mV from the 30 samples. These scratch runs used copies of the sign-off decks outside the project.

The timing of the auxiliary head against the fall of Vi sets the offset on each supply in opposite ways. With the shifter's late complement clock, the 1.2 V offset was 3.6 mV and the 0.85 V offset 4.9 mV (16 samples). With the local inverter they became 6.1 and 3.4 mV. A wider M13 and a weaker S0 brought both down to the present figures, because the auxiliary latch then waits for a larger fall of Vi.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's noise is an estimate. `benches/comp_noise.sp` first runs the comparator with a 5 mV input and takes the integration window, from the clock on VDDR to the release of the auxiliary latch (Vaux at 0.1 V). It then biases a copy of the input pair and tail as they stand during the fall of Vi (tail switch on, Vi held at half the rail), runs `.noise` on the difference of the two drain currents, and integrates the input-referred noise from 10 kHz to 1/(2T), the noise bandwidth of an integrator over a window T. Noise below 10 kHz changes slower than a conversion and reads as offset. The latch's noise is left out, because it reaches the input divided by the gain that the pair has built on Vi by the time the latch decides.

| Corner | window at 0.85 V | noise at 0.85 V | window at `vdd` | noise at `vdd` |
|---|---|---|---|---|
| tt | 0.89 ns | 0.130 mV | 0.47 ns | 0.134 mV |
| ss_cold | 1.47 ns | 0.115 mV | 0.68 ns | 0.122 mV |
| ff_hot | 0.65 ns | 0.150 mV | 0.38 ns | 0.154 mV |

These come from `signoff sim signoff/comparator.toml comp_noise --corner tt,ss_cold,ff_hot -j 3` at 23:05 UTC, extracted. The white part is about 5.5 nV/√Hz at tt and flicker noise reaches 53 nV/√Hz at 10 kHz. Against the smallest decision margin of the column (12 mV in the 0.9 V mode) the estimate is about 80 sigma, so noise does not bear on the counts. Rows `input_noise_estimate` and `input_noise_estimate_vdd` of `signoff/comparator.toml` hold it below 1 mV. The pair and tail in the deck must keep the sizes of `cells/comparator.spice`, which `tests/test_noise_deck.py` checks.

## Attempts on the offset

| Attempt | Change | Result |
|---|---|---|
| 1, first cut | input pair 4 / 2 um, M12 and M2 latch as in the plan | about 8.8 mV sigma (ramp testbench, 5 ns clock, tt, 0.85 V) |
| 2 | M32 stronger, S3 weaker, weak M23, so Vout is clamped until the auxiliary latch decides | 8.35 mV at tt, 7.48 mV at ss_cold, 9.91 mV at ff_hot (30 samples each); delay 1.46 ns at ss_cold, 1.08 V |
| 3 | scratch runs: weaker S4, larger M13, stronger S0; then a restructuring that was not simulated | 2.9 mV over 6 samples but 1.8 to 2.0 ns delay at ss_cold, 1.08 V; not kept |
| 4 | same-type reading of Section II.A: M12, M2 and an nMOS M32 (gate Vaux) on tail S3; a pMOS M13 (gate Vi), M3 and M23 on head S4; Vaux reset by NMOS switches; input pair 8 / 2 um, latch devices 1 um² | no decision. Both Vout fall to VSS and both Vaux rise to VDDR together, because neither stage has a device that restores its losing node. `signoff sim ... comp_delay --corner ss_cold` found no edge, and all 8 samples of `comp_offset --corner tt --samples 8` failed the reach guard |
| 5 | clamp reading kept; the output path replaced by a set-reset latch on VDDL; M23 as a pMOS from the auxiliary head; input pair 8 / 2 um; M13 1.5 / 0.4 um; M3 2 / 0.5 um; S0 2 um; a local clock inverter for S4; wire estimates | the tables above: 2.44 to 2.99 mV at 0.85 V, 2.95 to 3.88 mV at `vdd`, delay 1.22 ns at ss_cold, 1.08 V |
| 6 | sizes only: input pair 20 / 0.8 um (still 16 um² a device), M13 5 / 0.4 um, S0 1.5 um | 1.67 to 2.28 mV at 0.85 V, 1.68 to 2.22 mV at `vdd`, read through 2 to 4 mV of hysteresis; delay 1.19 ns at ss_cold, 1.08 V, 1.73 ns extracted |
| 7 | own clock shifter with a 1.8 / 3.6 um driver, decision inverters and output latch twice as wide, a direct pull-down of `dout`, S1 1.2 um, M2 2 / 0.5 um, M12 1.5 / 0.4 um | the tables above: 1.70 to 2.20 mV at 0.85 V, 1.82 to 2.53 mV at `vdd`, hysteresis under 0.13 mV; delay 1.06 ns at ss_cold, 1.08 V, 1.38 ns extracted |

Attempt 7 started from the extracted netlist of the third layout cut, with the wiring capacitors of one net at a time removed (layout note, section Comparator) and with devices resized in that netlist. The clock driver three times as wide gave 1.59 ns against 1.73 ns, the decision inverters and output latch twice as wide 0.05 ns each, and M2 twice as wide 0.14 ns. M2 at 2 / 0.3 um took the offset at fs_hot, 0.85 V to 3.3 to 3.4 mV, which the sensitivity split above traced to M2 itself.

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
| Vi 0.1 to 0.2 V above VDDR at the clock edge | channel charge of S1, and the input pair's channel, which forms as the tail falls and draws charge from Vi (halving S1 did not change the rise) | S1 reduced to 0.4 / 0.13 um; with the 20 / 0.8 um pair and the weaker S0 of attempt 6 the rise fell to 3 mV, for reasons not separated. Attempt 7 took S1 back to 1.2 um for the precharge (row below), and Vi now rises 13 mV above VDDR at ss_cold, 1.08 V |
| One sample of attempt 5 at ss_cold stopped with "timestep too small" on the bench's `vddlow` in the sign-off run | a 2 ohm supply into a few femtofarads of device capacitance; attempt 6 ran all 30 samples at ss_cold without it | open; it came back once on an intermediate sizing of attempt 7, not in the 30 samples of the final one, and in 1 of the 200 samples at ss_cold of `make offset-samples` on 2026-12-26. A trial with 2.4 pF MIM decoupling on the bench supplies read every value at ±0.12, ±0.37, ±1.87, ±3.87 or ±7.87 mV, which is the pattern that the hysteresis above gives a search that approaches from one side; the decoupling was not kept |
| 2 to 4 mV of hysteresis at fs_hot, 0.85 V (attempts 5 and 6): a slow input ramp switched at -4.98 mV going up and -7.20 mV going down on one sample | S1 (0.4 um) left Vi about 0.1 V below VDDR at the next clock edge, and the residue differed by 20 to 40 mV between the two sides according to the last decision, through M13 discharging the winning Vaux | S1 at 1.2 / 0.13 um; the same sample's ramps now agree within the ramp's 0.13 mV step. An equaliser between Vi and Vi' alone left 1.5 mV |
| Offset sigma 3.3 to 3.4 mV at fs_hot, 0.85 V, on the way to attempt 7 | M2 widened to 2 / 0.3 um for delay regenerated on its own mismatch before M12 had brought the Vi difference onto Vout (0.36 mV per mV of its threshold, 2.6 mV of the sigma) | M2 at 2 / 0.5 um and M12 at 1.5 / 0.4 um: 2.20 mV on the schematic |
| Offset split by groups of devices gave figures that did not add up (under 0.9 mV a group, -11 mV in all, on one sample) | the kit's `mm_ok=0` changes the random draws of every device after the one it turns off | split by gate-shift sensitivity on a nominal run instead (section Offset) |
| The offset search read ±32 mV for a sample beyond its reach | the sum of the steps bounded the result | the measure fails when the search never turned back |
| Offset testbench at 19 CPU-s a run | an 80-decision ramp | successive-approximation search of 8 decisions |
| `.meas ... at={tstop}` failed with "out of interval" | the measure point fell on the end of the transient | measured before the end |
