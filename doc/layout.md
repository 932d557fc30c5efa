# Layout

## Line switches

The line switches are drawn by `layout/line_switches.py`, a klayout.db script that places the kit's `nmos` and `pmos` PCells and wires them by hand on fixed tracks. `make layout` runs it and writes `build/gds/line_switches.gds`. The block holds the four switches of the column note (section Line switches) and the ten devices of its level shifter.

![Line switches](line_switches.png)

The picture is written by `layout/plot.py` (`make layout-plot`). The long horizontal tracks are Metal3, the vertical stubs Metal2, and the large hatched areas the N-wells.

### Arrangement

The switch row sits on top. The CL half is drawn left of the block's axis and mirrored to the right for REF, so both lines see the same devices, the same wiring and the same neighbours. The two NMOS switches (4 / 0.5 um) sit next to the axis around one shared substrate tie. The PMOS halves (4 / 0.13 um) sit outside them, each in its own N-well with a well tie at the outer edge, and both wells are strapped to `vddc`. These wells stay apart from the shifter's `vddr` well, so in sleep no p+ at VMID, CL or REF sits in a well that follows a collapsing VDDR.

Every device has its gate pad at one end and its source and drain pins at the other. Channel nets therefore leave on one side and gate nets on the other, and each pin reaches its Metal3 track through a single Metal2 stub. Above the switch row run three tracks: CL and REF share the first one, split at the axis, then `vmid` and `vddc`. Below it runs the gate channel with `rst_rb`, `rst`, `vss` and the shifter's internal gate nets.

The level shifter hangs below the gate channel as one row, with gate pads up and channel pins down, and its own channel of seven tracks below it. Its NMOS devices lie left of the axis beside a substrate tie, and its PMOS devices right of the axis in a `vddr` well with its tie. Each device has a 2 um slot, and the free part of a slot carries the risers from the lower channel back to the gate channel (`inb`, `n1`, `n2`, `rst_rb`, `vss`). The track order keeps every riser clear of the switch row's gate stubs, since only nets with a pin in the switch row run in the upper part of the gate channel.

| Port | Layer | Where |
|---|---|---|
| cl, ref | Metal3 | first track above the switches, left and right of the axis |
| vmid | Metal3 | second track above the switches |
| vddc | Metal3 | third track above the switches |
| rst | Metal3 | second track of the gate channel |
| vss | Metal3 | third track of the gate channel |
| vddr | Metal3 | lowest track |

### Results

All figures come from one run of `signoff run signoff/line_switches.toml -j 2` on the layout that `make layout` writes now.

| Check | Result |
|---|---|
| Size | 412.59 um² (LVS figure `line_switches.area_um2`) |
| KLayout DRC, kit deck | no violation (density and antenna rules not run by signoff) |
| Magic and netgen LVS | 14 devices and 7 ports match |
| Extracted wiring capacitance | 39.88 fF in all (`line_switches.wiring_fF`) |
| Own rules, `layout/rules.py` | 0 LU.b errors over 7 N+ areas and 2 ties, 0 wide-metal spacing errors |

Of the wiring capacitance, CL and REF carry 2.092 fF and 2.095 fF, and each couples 1.493 fF to VMID. The difference comes from the shifter, whose PMOS side lies right of the axis. REF sees 1.8 aF to `vddr` and 1.9 aF to the shifter's `n1` that CL does not, and the two lines differ by 1.1 aF to `rst` and 2.2 aF to `vss`. Against the 705 fF on each line this is far below anything the comparator can resolve.

The reset bench on the extracted block, in the same run, stays far inside its 2 mV limit.

| Corner | CL - REF 25 ns into reset, extracted | The same, schematic |
|---|---|---|
| tt | 1.7e-8 mV | 6.4e-13 mV |
| ss_cold | 0.0039 mV | 0.0033 mV |
| ff_hot | 4.5e-9 mV | 2.1e-13 mV |

The schematic column comes from `signoff sim signoff/line_switches.toml reset_settle --corner CORNER --schematic -j 2`, with the schematic's wire estimate already removed. At ss_cold the lines are still 18.7 mV apart 7.5 ns after the reset pulse starts (`reset_residual_short_mv`, extracted, against 16.5 mV on the schematic).

The run of `signoff run signoff/line_switches.toml -j 2` at 18:35 UTC, after the rule bench had moved to the column's configuration and the planted layout fault had been added, ended in SIGNOFF PASS, with the fault caught by LVS.

## Rule script

The kit's DRC deck as signoff runs it leaves out LU.b and the wide-metal spacing rules, so `layout/rules.py` measures both on a GDS:

    python3 layout/rules.py build/gds/line_switches.gds [TOP]

It prints its figures as `name = number` and exits non-zero when the file is missing or unreadable, or when the top cell is absent or not unique. `make layout-rules` runs it on every drawn block and fails on any non-zero error count.

| Figure | Meaning |
|---|---|
| `lu_b_nplus_areas` | N+ areas (Activ without pSD) outside any N-well |
| `lu_b_ties` | substrate ties: P+ outside any N-well with a contact |
| `lu_b_errors` | N+ areas with any part more than 20 um from every tie |
| `METAL_wide_space_errors` | places on Metal1 to Metal5 or TopMetal2 where a space beside a wide line is too small |
| `wide_lines` | wide parts found over all rules |
| `wide_space_errors` | the sum of the spacing errors |

The tie reach is the Minkowski sum of the ties with a 64-sided polygon inscribed in a 20 um circle, so it can come out up to 24 nm short and never long. A wide line is the part of a line that survives shrinking by half the threshold and growing back. The spacing rules are 0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um. The check works on edges, and a place seen from both of two wide lines counts once.

The tests in `tests/test_rules.py` build their layouts in code (`tests/cases/rule_layouts.py`). They cover a clean layout, N+ at 15, 19.9, 20.2 and 25 um from the tie, an uncontacted tie, N+ inside a well, a 0.5 um Metal1 line at 0.20, 0.21, 0.22 and 0.25 um beside another over 2 um with the wide line on either side, narrow lines and short runs that keep the plain space, the Metal2, 10 um and TopMetal2 rules at both sides of their limits, and a missing, garbled, empty or ambiguous file.

The rows `latchup_ties` and `wide_metal_space` sit in `signoff/column.toml`, whose command bench `layout_rules` runs the script on the drawn blocks with no corners. In `signoff/line_switches.toml` signoff refused it, because a command bench of an analog configuration must name a cell and read `$SIGNOFF_NETLIST`, which a geometric check has no use for.

## Planted fault

`tests/faults/riser_via.patch` leaves out the lower Via2 of every riser between the shifter's two wiring channels, the slip of a designer who draws a via at one end of a jumper only. `signoff/line_switches.toml` lists it, and LVS must fail on the copy that it builds.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| DRC M1.d on six source and drain pads of the shifter | a 0.29 um pad on a 0.3 um device has 0.087 um² of Metal1 | the pads reach 40 nm past the strip end |
| DRC V2.a on the `rst` track | the gate stubs of the input PMOS and of the REF NMOS land 175 nm apart, so their vias merged | a stub that close shares its neighbour's via through a Metal2 bridge |
| LVS refused the schematic | the wire estimate `cvmid` is an ideal capacitor | removed from `cells/line_switches.spice`, since extraction now gives the wiring |
| The rule script missed two wide lines side by side | a region separation check between the metal and its own wide part skips overlapping polygons | the check runs on edges, and a test keeps that case |
