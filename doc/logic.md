# SAR logic

The SAR logic (`rtl/sar_logic.sv`) runs the column from the 1.2 V logic rail. It registers the activations at the start of a conversion, releases the line reset, drives the rows, steps the DAC to full scale and takes five comparator decisions. The first decision separates a count of 16, and the other four are a binary search whose DAC code is the trial count minus one, because the half unit is always engaged. Between conversions it writes weights one row at a time and puts the read-out rail to sleep. The logic is not synthesised or routed yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | SAR clock (200 MHz in the 1.2 V mode, 40 MHz in the 0.9 V mode), asynchronous reset |
| start, act_in[15:0] | in | start of a conversion, activations taken with it |
| wr, wr_row[3:0], wr_data | in | weight write request |
| pd_req | in | power-down request, held for as long as the column sleeps |
| dout | in | comparator decision, 1 when CL is above REF |
| act[15:0], wl[15:0], wdata, wen | out | row lines and word lines, bit-line data and enable |
| dac[3:0], dac_half, rst_cl, comp_clk, pd | out | column controls |
| count[4:0], valid | out | result, valid for one cycle |
| busy, ready, refused | out | status; `refused` is set by a request that was not taken and cleared by the next one taken |

## Timing

A conversion takes eight cycles. The line reset falls on the rising edge that starts the second cycle. Everything else that reaches the column changes on falling edges, so the column has half a cycle to settle before each comparator clock, and the decision is captured on the falling edge after it.

| Cycle | Falling edge |
|---|---|
| 1 | rows driven with the registered activations |
| 2 | DAC to 15 with the half unit, comparator clock enabled |
| 3 | decision 1: 16 or DAC to 7 |
| 4 to 6 | decisions 2 to 4, DAC to the next trial minus one |
| 7 | decision 5, count and valid, DAC and rows released, line reset |

In the 0.9 V mode the SAR clock runs at 40 MHz, so the eight cycles make the 200 ns conversion with no idle cycle, and the comparator has a 12.5 ns high half. An earlier plan ran 50 MHz with two idle cycles in reset, which cost the simulations two clocked cycles a conversion for nothing.

A write takes three cycles. The bit lines are driven from the first falling edge, the word line is high from the second to the third, and the bit lines are held until the next falling edge, which already belongs to the next request. The first cut took four cycles a write, with a spare cycle after the bit lines were released.

A count of 16 stops the comparator clock for the rest of the conversion. The comparator clock is `clk` gated by an enable that changes only while `clk` is low, so it carries no glitch. After `pd_req` falls, the logic waits `WAKE_CYCLES` (4) cycles before it takes a start. A start or write during sleep, the wake wait, or a write is refused.

## Tests

`make test` runs the Icarus testbench `tests/logic/sar_logic_tb.sv`, which drives the logic around a behavioural column (`tests/logic/column_model.sv`) through every count, the masking cases, refusals, writes and sleep, and the reset test `tests/logic/sar_reset_tb.sv`, which checks that no output is unknown after reset. In the SPICE benches the same module runs in Icarus through d_cosim. The bench-side sequencer `benches/cosim/column_seq.sv` plays each testbench's program and counts the errors, and `benches/cosim/logic_io.inc` holds the bridges and the sg13g2_buf_2 in front of every column input.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Double clock edges into the logic in the first co-simulation | the analog-to-digital bridge passes X for inputs between its thresholds, and the slow comparator and clock edges crossed that band more than once | the sequencer holds its last value while the input is between the thresholds, as a Schmitt trigger would |
| Every column input about 1 ns late | d_cosim puts a default output delay of 1 ns on every output | `delay=10p` on every d_cosim model line |
| A slow comparator went unnoticed in the first runs | the SR latch held the previous decision, so a decision that came too late still read as a valid level | the decisions and `dout` are saved in the whole-column benches, and `benches/margin.py` reports the latest `dout` edge against the capture edge |
| Unknown outputs at the start of a co-simulation | reset was asserted at time zero, and a variable that starts at 0 gives the flops no edge to see | reset is asserted 1 ps after time zero |
| The reset test misread unknown outputs | `$isunknown` on a concatenation of outputs misreads in Icarus 13 | the outputs are reduced with `^` and compared with `1'bx` |
| ngspice read two nets as one | SPICE node names of the harness clashed with internal names of the sequencer | the sequencer's nets are prefixed `seqd_` and `seqa_` |
