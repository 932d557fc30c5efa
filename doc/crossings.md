# Crossings of the specification's ranges

The signoff corners move process, supplies, temperature and passives together, so a slow corner always has a low column supply, a low logic rail and slow passives. Some blocks are weakest where these move apart. The NMOS reset switches, for example, get their gate drive from VDDL but pass VMID, which follows VDDC. We therefore run the shortest bench of each block once at the crossings of the ranges, outside CI, and keep the figures here.

The sweep lives in `sweeps/crossings.toml`. It takes the same cells, models and simulator options as `signoff/column.toml`, defines the crossings below as corners of its own, and is run by the target `crossings` of `mk/sweeps.mk`. Its one row, the compute-line step, is there because signoff wants a written reason for a deck that never uses `vdd`. It holds the step to the specification's 20 mV. The whole-column benches (`column_1v2`, `column_0v9`, `wake`, `sleep`, `column_energy`) take 5 to 30 minutes each and are not part of the sweep.

## Corners

| Corner | MOS | Temperature (C) | vdd (V) | vdd_low (V) | vdd_logic (V) | res, cap, hbt | Crossing |
|---|---|---|---|---|---|---|---|
| ss_cold_high_column | ss | 0 | 1.32 | 0.95 | 1.08 | wcs | slow and cold, column supply high, logic rail low |
| ff_hot_low_column | ff | 70 | 1.08 | 0.85 | 1.32 | bcs | fast and hot, column supply low, logic rail high |
| ss_cold_fast_passives | ss | 0 | 1.08 | 0.85 | 1.08 | bcs | slow MOS with fast passives, supplies of ss_cold |
| ff_hot_slow_passives | ff | 70 | 1.32 | 0.95 | 1.32 | wcs | fast MOS with slow passives, supplies of ff_hot |
| sf_cold_high_logic | sf | 0 | 1.08 | 0.85 | 1.32 | typical | comparator output on a high logic rail over a low VDDR (design review, finding 20) |

The first two corners are the ss_cold and ff_hot corners with the supplies moved, so `signoff sim signoff/column.toml BENCH --corner ss_cold --at vdd=1.32 --at vdd_logic=1.08` reaches the first one as well. We checked this once with `reset_settle`, and both routes gave 0.45356 mV.

## Benches

| Block | Bench | What it shows |
|---|---|---|
| bitcell, write_driver, row_driver (static), power_header | write | a cell written 1, 0, 1 among fifteen that keep their weights, in both modes |
| line_switches | reset_settle | CL and REF pulled back to VMID from 0.5 V apart |
| bitcell, row_driver, cap_dac, line_switches, power_header | cl_step | CL − REF for counts 0 to 16 on `vdd_low`, with no logic |
| comparator | comp_delay | clock to `dout` at 5 mV input, on `vdd` and `vdd_low` |
| power_header | header_wake (new) | wake from a collapsed VDDR, and the header's leakage in sleep |
| level_shifter | level_shift (new) | the shared up-shifter from VDDL onto each column supply |

The power header had no short bench for its wake, and the level shifter had none of its own, so we added two.

`benches/header_wake.sp` starts with VDDR at 0 V and `pd` high, then releases `pd` at 20 ns through a kit buffer. VDDC comes through 0.5 ohm with 100 pF, as in the column rig. VDDR is loaded by sixteen row drivers, each driving a unit cap as its plate, the write driver with 20 fF bit lines, and the cap_dac in its reset state, so every DAC plate on CL and the 15.5 units on REF charge to VDDR during the wake. The comparator is left out of this load. `header_settle_ns` runs from `pd` crossing half the logic rail to VDDR entering 1 % of its final level for the last time. A second header with `pd` held high and VDDR held at 0 V, as after a long sleep, gives `header_sleep_na` (all current from its VDDC, shifter included) and `header_channel_na` (through the header device alone), averaged from 100 to 150 ns.

`benches/level_shift.sp` drives one `level_shifter` onto `vdd` and one onto `vdd_low` from a kit buffer on `vdd_logic`. Each output drives the row line of a bitcell that holds 1, so the load is the transmission gate and plate, with CL on 700 fF to VMID through 1 kohm. The delays run from the input to the output at half of each rail, and `swing_high_pct` and `swing_low_pct` give the output level at the end of the high phase.

## Runs

The sweep was run once with `make -f mk/crossings.mk crossings` (the file has since been renamed `mk/sweeps.mk`) on 2026-12-25 at 17:48 UTC, from commit 1d7fc79 with the working tree as it was then. It took 4 min 38 s of wall time and 9 min 8 s of CPU time on two cores. The target ran these three commands in turn:

```
signoff sim sweeps/crossings.toml write reset_settle header_wake level_shift cl_step -j 2 --out build/crossings/blocks
git diff --stat cells/comparator.spice
signoff sim sweeps/crossings.toml comp_delay -j 2 --out build/crossings/comparator
```

Every figure below is from the schematic, with no mismatch samples. The working tree held an uncommitted change of `line_switches` (PMOS bodies on VDDC, VMID wire estimate removed, blob b42d4a3) and of `column.spice` (the new `vddc` port of `line_switches`). These are the netlists that `reset_settle` and `cl_step` ran. The comparator was the first cut of commit 2ecc0de (blob dadc1f6), and `git diff --stat cells/comparator.spice` printed nothing, so its redesign was not yet in the file.

For reference, `signoff sim signoff/column.toml cl_step write --corner ss_cold,ff_hot -j 2 --out build/scratch/crossings/baseline` gave the same benches at two signoff corners. The new benches are not in `signoff/column.toml`, so their reference figures come from a scratch copy of `sweeps/crossings.toml` holding the five signoff corners in place of the crossings, run as `signoff sim build/scratch/crossings/reference.toml header_wake level_shift -j 2`. That copy is not kept.

## Results

Every run met the specification's limits and the project's own rows where they apply. No block stopped working at any crossing, so no case was added as a row.

### write

The limit is the project's row `write_every_corner` (0 errors).

| Corner | write_errors | write_margin_v (V) | Status |
|---|---|---|---|
| ss_cold_high_column | 0 | 0.950 | met |
| ff_hot_low_column | 0 | 0.850 | met |
| ss_cold_fast_passives | 0 | 0.850 | met |
| ff_hot_slow_passives | 0 | 0.950 | met |
| sf_cold_high_logic | 0 | 0.850 | met |

The margin equals `vdd_low` at every corner, as at the signoff corners (0 errors at ss_cold and ff_hot in the reference run), because the store has flipped long before the word line closes. The row driver sits in this bench with `act` held low, so only its clamp and its static state are exercised here. Its shifting is exercised in `cl_step` and `level_shift`. Each run took 14 to 19 s.

### reset_settle

The limit is 2 mV after 25 ns (the project's rows `reset_after_wake` and `reset_high_vddc_low_vddl`). The residual at 8.5 ns has no limit and is given to show where the switches are slow.

| Corner | reset_residual_mv | residual at 8.5 ns (mV) | reset_offset_mv | Status |
|---|---|---|---|---|
| ss_cold_high_column | 0.454 | 48.0 | 0.133 | met |
| ff_hot_low_column | below 0.001 | below 0.001 | 0.001 | met |
| ss_cold_fast_passives | below 0.001 | 8.02 | 0.032 | met |
| ff_hot_slow_passives | below 0.001 | below 0.001 | 0.001 | met |
| sf_cold_high_logic | below 0.001 | below 0.001 | 0.002 | met |

The slow, cold corner with VDDC high and VDDL low is by far the worst, as the design review expected (finding R2). It still settles well inside the limit through the PMOS halves. Each run took under 1 s.

### cl_step

The specification's limit is a step of at least 20 mV at 0.85 V. It applies as written at ff_hot_low_column, ss_cold_fast_passives and sf_cold_high_logic, which run `vdd_low` at 0.85 V. The two corners at 0.95 V are held to the same 20 mV.

| Corner | vdd_low (V) | step_min_mv | step_max_mv | lowest VDDR (V) | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 0.95 | 28.21 | 28.31 | 0.844 | met |
| ff_hot_low_column | 0.85 | 24.76 | 24.93 | 0.733 | met |
| ss_cold_fast_passives | 0.85 | 24.89 | 24.95 | 0.758 | met |
| ff_hot_slow_passives | 0.95 | 28.09 | 28.25 | 0.821 | met |
| sf_cold_high_logic | 0.85 | 25.08 | 25.13 | 0.749 | met |
| ss_cold (reference) | 0.85 | 25.24 | 25.34 | 0.759 | met |
| ff_hot (reference) | 0.85 | 24.76 | 24.93 | 0.733 | met |

The passives move the step by little. Fast passives under slow MOS (ss_cold_fast_passives) give 0.35 mV less than ss_cold at the same supplies, which fits smaller unit caps against the MOS and wire capacitance on CL that the cap corner does not move. The deck uses only `vdd_low` and `vdd_logic` of the supplies, so ff_hot_low_column is the same run as ff_hot at 0.85 V and gives the same figures. VDDR droops by up to 0.117 V below 0.85 V during the count of 16, and REF follows it as designed. Each run took 77 to 85 s.

### comp_delay

The specification's limits (1.5 ns at 1.08 V, 4 ns at 0.85 V) are set at the slow corner, 0 C, which in this set is ss_cold_fast_passives. Elsewhere the figures are shown against the same limits for reference only.

| Corner | VDDR in `delay_high_ns` (V) | delay_high_ns | VDDR in `delay_low_ns` (V) | delay_low_ns | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 1.32 | 1.146 | 0.95 | 1.854 | below both limits |
| ff_hot_low_column | 1.08 | 1.189 | 0.85 | 1.659 | below both limits |
| ss_cold_fast_passives | 1.08 | 1.466 | 0.85 | 2.477 | met |
| ff_hot_slow_passives | 1.32 | 0.971 | 0.95 | 1.398 | below both limits |
| sf_cold_high_logic | 1.08 | 1.161 | 0.85 | 1.883 | below both limits |

At ss_cold_fast_passives the delay at 1.08 V is within 0.034 ns of the limit, about the same as at ss_cold (1.46 ns in the comparator note), on the schematic. Extraction will add to it. At sf_cold_high_logic the first-cut comparator, whose decision passes from VDDR to VDDL through the shared level shifter, flips normally. Design review finding 20 concerns the planned output latch on VDDL, which was not in the netlist, so this crossing must be run again when the redesign lands. Each run took 6 to 7 s.

The redesigned comparator (attempt 6 of the comparator note, on the schematic) was run again with `signoff sim sweeps/crossings.toml comp_delay -j 3 --out build/crossings/comparator` on 2026-12-25. Its output latch on VDDL flips at sf_cold_high_logic, and every crossing stays below both limits.

| Corner | delay_high_ns | delay_low_ns |
|---|---|---|
| ss_cold_high_column | 0.903 | 1.533 |
| ff_hot_low_column | 1.028 | 1.445 |
| ss_cold_fast_passives | 1.195 | 2.028 |
| ff_hot_slow_passives | 0.841 | 1.211 |
| sf_cold_high_logic | 1.018 | 1.676 |

### header_wake

The budgets are those of the architecture (section Budgets): VDDR settles within 20 ns of the release, and the header with its shifter leaks at most 15 nA at ff, 70 C, 1.32 V.

| Corner | header_settle_ns | header_sleep_na | header_channel_na |
|---|---|---|---|
| ss_cold_high_column | 5.82 | 0.17 | 0.015 |
| ff_hot_low_column | 6.23 | 4.84 | 0.43 |
| ss_cold_fast_passives | 7.66 | 0.013 | 0.005 |
| ff_hot_slow_passives | 5.38 | 6.90 | 0.57 |
| sf_cold_high_logic | 6.86 | 0.11 | 0.035 |
| ss_cold (reference) | 8.88 | 0.013 | 0.005 |
| ff_hot (reference) | 4.62 | 6.90 | 0.57 |
| tt (reference) | 6.07 | 0.18 | 0.035 |

The slowest wake is at ss_cold itself, where the larger caps of the wcs corner add to the charge, and no crossing is worse. The leakage is set by the MOS corner, temperature and VDDC, so the passives change nothing, and 6.9 nA at ff_hot agrees with the array note. Each run took about 5 s.

### level_shift

No row or budget bounds the shifter alone. Its delays belong to the blocks that use it, and those are judged by their own benches.

| Corner | onto vdd, rise (ns) | onto vdd, fall (ns) | onto vdd_low, rise (ns) | onto vdd_low, fall (ns) |
|---|---|---|---|---|
| ss_cold_high_column | 0.086 | 0.300 | 0.107 | 0.708 |
| ff_hot_low_column | 0.045 | 0.333 | 0.058 | 0.557 |
| ss_cold_fast_passives | 0.093 | 0.480 | 0.129 | 1.054 |
| ff_hot_slow_passives | 0.041 | 0.237 | 0.051 | 0.435 |
| sf_cold_high_logic | 0.051 | 0.387 | 0.067 | 0.752 |
| ss_cold (reference) | 0.093 | 0.482 | 0.130 | 1.057 |

The output reached 100 % of its rail at every corner. The falling output is always the slow edge, because it waits for the weak 0.3 / 0.25 um load PMOS to pull the internal node up. The worst case is slow MOS, 0 C, onto a 0.85 V rail, and the crossings add nothing to it. Each run took about 1 s.

## Second run, on the extracted blocks

Once the comparator and the line switches were drawn, `sweeps/crossings.toml` gained their layout keys and `make crossings` ran again on 2026-12-25 from 23:02 to 23:07 UTC, on commit b06b6e8 (comparator attempt 7, fourth layout cut), with `git diff --stat cells/comparator.spice` printing nothing. `write`, `header_wake` and `level_shift` hold no drawn block and gave the figures above again to the digits shown. The three benches that hold a drawn block changed as follows.

| Corner | reset_residual_mv | residual at 8.5 ns (mV) | step_min_mv | delay_high_ns | delay_low_ns |
|---|---|---|---|---|---|
| ss_cold_high_column | 0.474 | 50.4 | 27.08 | 1.014 | 1.839 |
| ff_hot_low_column | below 0.001 | below 0.001 | 23.60 | 1.203 | 1.737 |
| ss_cold_fast_passives | below 0.001 | 9.44 | 23.71 | 1.387 | 2.546 |
| ff_hot_slow_passives | below 0.001 | 0.001 | 26.99 | 0.955 | 1.441 |
| sf_cold_high_logic | below 0.001 | below 0.001 | 23.98 | 1.212 | 2.090 |

Every figure meets its limit. The reset at ss_cold_high_column settles to 0.47 mV after 25 ns against 2 mV, a little slower than on the schematic, since the extracted lines carry the wiring of both blocks. The step fell by about 1.1 mV at every corner, from the gate capacitance of the larger input pair (20 / 0.8 um since attempt 6, 4 / 2 um in the first run) and from the wiring of the drawn comparator and line switches on CL. At ss_cold_fast_passives the extracted comparator reads 1.387 ns at 1.08 V, against 1.384 ns at ss_cold in the sign-off, and the output latch on VDDL flips at sf_cold_high_logic in 1.21 ns. The whole sweep took about 9 CPU-minutes on two cores.

## Not run

- The whole-column benches, at any crossing.
- `comp_offset`, and mismatch samples of any bench at the crossings.
- The first run had no extracted netlist. The second run simulated the drawn comparator and line switches extracted and every other block on its schematic.
- Any run since the array and the DAC were drawn, since REF's stand-ins moved into the cells, since the undrawn blocks got their junction areas, and since the line switches' PMOS grew to 12 um. `sweeps/crossings.toml` carries the layout keys of the array and the DAC, so the next `make crossings` simulates them extracted.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| signoff refused `cl_step` at the crossing corners | the deck never uses `{vdd}`, and signoff takes that as a missing supply unless a row gives the reason | the sweep carries the step row with the same reason as the sign-off configuration |
| `--at vdd_low=0.95` on `reset_settle` was refused | that deck never uses `{vdd_low}` | the `--at` route sets only `vdd` and `vdd_logic` for that bench |
