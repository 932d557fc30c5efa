# Known-bad case: signoff/column.toml as it stood at f768ff2, whose model bench listed the whole
# column as a cell and so hid the layouts of the drawn comparator and line switches.
include = "signoff/column.limits.toml"
name = "column"

[library]
cells = ["bitcell", "row_driver", "write_driver", "line_switches", "cap_dac", "comparator", "power_header", "level_shifter"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "line_switches"
layout = "build/gds/line_switches.gds"

[[cell]]
name = "comparator"
layout = "build/gds/comparator.gds"

# The model bench names the whole column, which is not drawn.
[[cell]]
name = "column"

[spice]
options = "reltol=1e-4 method=gear"

[[bench]]
name = "column_1v2"
deck = "benches/column_1v2.sp"
minutes = 30
post = "python3 benches/margin.py $SIGNOFF_DIR/margin.dat"

[[bench]]
name = "column_0v9"
deck = "benches/column_0v9.sp"
minutes = 30
post = "python3 benches/margin.py $SIGNOFF_DIR/margin.dat"

[[bench]]
name = "column_cases"
deck = "benches/column_cases.sp"
minutes = 30
post = "python3 benches/margin.py $SIGNOFF_DIR/margin.dat"

[[bench]]
name = "cl_step"
deck = "benches/cl_step.sp"

[[bench]]
name = "comp_offset"
deck = "benches/comp_offset.sp"

[[bench]]
name = "comp_delay"
deck = "benches/comp_delay.sp"

[[bench]]
name = "column_energy"
deck = "benches/column_energy.sp"

[[bench]]
name = "sleep"
deck = "benches/sleep.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 benches/margin.py $SIGNOFF_DIR/margin.dat"

[[bench]]
name = "write"
deck = "benches/write.sp"

[[bench]]
name = "reset_settle"
deck = "benches/reset_settle.sp"
# The residual is microvolts where both lines see alike switches, and it is printed as it is.
as_printed = ["reset_residual_mv"]

# The kit's deck as signoff runs it has no LU.b and no wide-metal spacing rule.
[[bench]]
name = "model"
command = "python3 benches/model/run.py"
cell = "column"

[[bench]]
name = "sar_flow"
command = "make -s --no-print-directory sar-flow"
no_corners = "the OpenROAD flow of the SAR logic times the kit's slow and fast Liberty corners itself, and no SPICE corner bears on it"

[[bench]]
name = "layout_rules"
command = "python3 layout/rules.py build/gds/line_switches.gds line_switches && python3 layout/rules.py build/gds/comparator.gds comparator"
no_corners = "a geometric measurement of the drawn layouts, on which no SPICE corner bears"

[[bench]]
name = "sar_logic"
command = "make -s --no-print-directory logic-test"
no_corners = "an Icarus simulation of the logic around the real-number model of the column, on which no SPICE corner bears"

# Own rows: design review cases kept as rows

[[spec]]
name = "cases_typical"
figure = "column_cases.count_errors"
max = 0
unit = "counts"
about = "Counts by weights, two all-ones conversions in a row and activations moving mid-conversion, 1.2 V mode"
corners = ["tt"]
reason = "these cases exercise the logic's handling of the column, on which the corners do not bear; every count runs at every corner in column_1v2 and column_0v9"

[[spec]]
name = "refusals_typical"
figure = "column_cases.flag_errors"
max = 0
about = "A start during a weight write and one during sleep are refused and flagged, every other request is taken"
corners = ["tt"]
reason = "a logic sequence, on which the corners do not bear"

[[spec]]
name = "reset_after_wake"
figure = "reset_settle.reset_residual_mv"
max = 2
unit = "mV"
about = "CL - REF left 25 ns into a reset that starts with the lines 0.5 V apart, as after a wake"

[[spec]]
name = "reset_high_vddc_low_vddl"
figure = "reset_settle.reset_residual_mv"
max = 2
unit = "mV"
about = "The same at VDDC 1.32 V with VDDL 1.08 V, slow, 0 C, where the NMOS switches barely conduct"
corners = ["ss_cold"]
at = {vdd = 1.32, vdd_logic = 1.08}
reason = "the crossing of a high column supply and a low logic rail, which no signoff corner reaches"

[[spec]]
name = "write_every_corner"
figure = "write.write_errors"
max = 0
unit = "writes"
about = "Weight writes through the write driver and word line hold, in both modes, with the other rows kept"

[[spec]]
name = "comp_offset_0v85_every_corner"
figure = "comp_offset.offset_mv"
max = 3
unit = "mV"
about = "Comparator offset sigma with VDDR at 0.85 V, 30 fixed-seed samples, untrimmed, every corner"
samples = 30
statistic = "sigma"
corners = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
at = {vdd_low = 0.85}
reason = "the specification's offset row at every corner, not only at the typical one"

[[spec]]
name = "comp_offset_1v2_every_corner"
figure = "comp_offset.offset_high_mv"
max = 3
unit = "mV"
about = "Comparator offset sigma with VDDR on vdd (1.2 V mode), 30 fixed-seed samples, untrimmed, every corner"
samples = 30
statistic = "sigma"
corners = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
at = {vdd_low = 0.85}
reason = "the 1.2 V mode puts the input pair out of weak inversion; vdd_low is pinned so that these samples are the same runs as the row above"

[[spec]]
name = "cl_step_mismatch"
figure = "cl_step.step_min_mv"
min = 20
unit = "mV"
about = "Compute-line step per count at 0.85 V with mismatch on the unit caps, the DAC and the switches, five fixed-seed samples, every sample"
samples = 5
at = {vdd_low = 0.85}
corners = ["tt"]
reason = "the unit caps' mismatch is drawn at the typical corner, where the corners' own step is already judged by cl_step_0v85"

[[spec]]
name = "sleep_weights_kept"
figure = "sleep.sleep_count_errors"
max = 0
unit = "counts"
about = "The count after a 150 us sleep at the sleep-current corner reads the weights written before it"
corners = ["ff_hot"]
reason = "the sleep bench runs where the specification sets the sleep current"

[[spec]]
name = "latchup_ties"
figure = "layout_rules.lu_b_errors"
max = 0
unit = "areas"
about = "N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b), drawn blocks"
corners = ["tt"]
reason = "a geometric measurement, on which no corner bears"

[[spec]]
name = "wide_metal_space"
figure = "layout_rules.wide_space_errors"
max = 0
unit = "places"
about = "Spaces beside wide lines narrower than the kit's wide-metal rules, Metal1 to Metal5 and TopMetal2, drawn blocks"
corners = ["tt"]
reason = "a geometric measurement, on which no corner bears"

# Planted faults

[[fault]]
name = "dac_candidates_swapped"
patch = "tests/faults/dac_candidates_swapped.patch"
fails = "spec:logic_bench"

[[fault]]
name = "row_clamp_gate"
patch = "tests/faults/row_clamp_gate.patch"
fails = "spec:model_step"

[[fault]]
name = "write_driver_polarity"
patch = "tests/faults/write_driver_polarity.patch"
fails = "spec:write_every_corner"
