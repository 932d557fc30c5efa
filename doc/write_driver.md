# Write driver layout

The write driver is drawn by `layout/write_driver.py`, a klayout.db script that places the kit's `nmos` and `pmos` PCells and wires them by hand on fixed tracks, with the helpers of `layout/shapes.py`. It writes `build/gds/write_driver.gds`. The block holds the 28 devices of `cells/write_driver.spice`: the eight devices of the two tri-state drivers and the ten of each of its two level shifters. This is the first cut.

The block spans x from -7060 to 7060 nm, the array's width about its axis, and y from -15580 to 0 nm, so the array's bottom edge abuts its top edge. Its area is 219.99 um².

## Arrangement

Three rows hang below the array. The driver row sits on top, then the shifter of `wdata`, then the shifter of `wen`. Each shifter repeats the row driver's shifter as drawn in `layout/row_driver.py`, with the same devices, tracks and ties, moved so that it fills the block's width. The wells of the three rows form one `vddr` well on the left half of the block.

In the driver row, each stacked pair is drawn as two PCells, the inner one mirrored, whose drain contacts coincide on the shared diffusion. The two PMOS pairs stand in the well and the two NMOS pairs right of it, each group with its own tie. Gates leave downwards to four tracks below the row (`datab`, `data`, `enableb`, `enable`), and channel pins leave upwards to four tracks above it (`vss`, `vddr`, `bl`, `blb`).

Vertical Metal4 lines join the rows. `data` and `datab` rise from the first shifter, and `enable` and `enableb` from the second, to the driver's gate tracks. One `vddr` line joins the three `vddr` tracks. The two `vss` lines run the full height at the array's spines and take each row's `vss` track. `bl` and `blb` rise from the driver's tracks to the top edge on the array's bit-line positions. No Metal4 or Via3 comes within 600 nm of the column's `vddc` line at x = -1400, which passes down through the block. Metal5 and TopMetal1 are left free.

| Port | Layer | Where (nm) |
|---|---|---|
| bl | Metal4 | x = -4550, from its via at y = -995 to the top edge, pin at the top edge |
| blb | Metal4 | x = 1230, from its via at y = -495 to the top edge, pin at the top edge |
| vss | Metal4 | x = -6240 and x = 6240, full height, pins at the top edge |
| vddr | Metal3 | track at y = -1495, pin at the right edge |
| wdata | Metal3 | track at y = -8735, pin at the left edge |
| wen | Metal3 | track at y = -13775, pin at the left edge |

Every line is 290 nm wide and every pin shape 290 nm square.

## Results

The layout was checked with `signoff run signoff/write_driver.toml -j 1 -v` on 2026-12-26, which ended in SIGNOFF PASS after 21 s, with 20.9 s of user and 1.8 s of system CPU time. The configuration simulates the drawn array, extracted, as the load, and the two shifters as part of the drawn block.

| Check | Result |
|---|---|
| DRC, kit deck | no violation, write driver and array |
| LVS | 28 devices and 6 ports match |
| Wiring capacitance | 78.65 fF in the block |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 errors, 12 N+ areas and 3 substrate ties |
| DRC of the array and the block placed together, run by hand through the kit's deck on a cut around the seam | no violation at the seam |

The bench `benches/write_far.sp` writes a 1 and then a 0 into row 15, the top row and the farthest from the driver, through 20 ns word-line pulses from a kit buffer, with VDDR and VDDC at 0.85 V. The other fifteen rows hold alternating weights with their word lines low. The row `far_write` holds at sf_cold. The other two corners were run once with `signoff sim` and are not part of the row.

| Corner | far_write_errors | far_margin_v (V) | far_flip_ns |
|---|---|---|---|
| sf_cold | 0 | 0.85 | 0.217 |
| tt | 0 | 0.90 | 0.138 |
| ff_hot | 0 | 0.95 | 0.094 |

`far_flip_ns` is the time from the word line's midpoint to the far cell's crossing, the slower of the two writes.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| LVS left the driver's gates and the PMOS sources open, and DRC found small Metal2 areas and short Via2 endcaps | the stub helper drew each Metal2 stub upwards only, so a stub to a track below its pin stopped short | each stub spans from the lower to the higher of pin and track |
| M2.d on the shared pins of the stacked pairs | a shared pin takes no stub, and its pad alone is under the least Metal2 area | 230 nm more Metal2 upwards on that pad |
| M2.d on the driver's substrate tie | its stub to the `vss` track was only 105 nm long | the tie moved 500 nm lower |
| The block reached 240 nm past its right edge | the last shifter riser reaches 525 nm past its device's active area, and the first placement did not count it | the shifters moved 240 nm to the left |

The stacked pairs of the schematic share an uncontacted diffusion 0.18 um long, but the kit's PCell contacts both ends of every device, so the layout shares a contacted one 0.38 um long. The extracted netlist carries the drawn junctions. The schematic keeps its sizes, since the row holds.

## Not done

The block has no LEF abstract and no picture in the documentation. The bit lines run on adjacent Metal3 tracks in the driver row, which couple them by 1.27 fF. The bench covers the far cell at the three corners of the configuration and no mismatch.
