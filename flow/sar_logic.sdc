# SAR logic in the 1.2 V mode, 200 MHz SAR clock, slow and fast Liberty corners

set period 5.0
set half [expr {$period / 2.0}]

# Column budgets, from the whole-column benches and the comparator specification
set comparator_delay 1.5
set column_buffer 0.15
set column_settle 1.8
set buffer_input_pf 0.0025

# Clocks
create_clock -name clk -period $period [get_ports clk]

# The comparator clock is a combinational copy of clk from the gate's output, so that
# its latency is never traced through the enable register. The port carries it to the
# column as a forwarded clock.
create_generated_clock -name comp_gate -combinational -source [get_ports clk] \
    [get_pins comp_clk_gate/X]
create_generated_clock -name comp_clk -source [get_pins comp_clk_gate/X] \
    -master_clock comp_gate -divide_by 1 [get_ports comp_clk]

# Drive and load
# Every port sees one sg13g2_buf_2, as in the whole-column benches: the clock comes
# through one, and each output drives the input of one.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X \
    [get_ports {rst_n start act_in[*] pd_req wr wr_row[*] wr_data}]
set_load $buffer_input_pf [all_outputs]
set_max_fanout 8 [current_design]

# dout comes from the comparator's output NOR, whose edge at the slow corner is about
# that of a sg13g2_nor2_1 into one gate input.
set_input_transition 0.1 [get_ports dout]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision
# dout settles within comparator_delay of the comparator's clock pin, which lies one
# sg13g2_buf_2 (column_buffer, with the comparator's clock input at the slow corner)
# behind the comp_clk port. It is captured on the falling clk edge, half a period after
# the comp_clk rise that launched it. The earliest change is left at the port buffer
# alone, which is looser than any comparator.
set_input_delay -clock comp_clk -max [expr {$comparator_delay + $column_buffer}] [get_ports dout]
set_input_delay -clock comp_clk -min 0.0 [get_ports dout]

# Column inputs
# They change on the falling clk edge and must be settled at the column column_settle
# before the next comp_clk rise, half a period later; comp_clk passes the same kind of
# buffer on its way to the column. The comparator needs its inputs held until it has
# decided, comparator_delay after its clock.
set column_outputs [get_ports {act[*] wl[*] wdata wen dac[*] dac_half rst_cl pd}]
set_output_delay -clock comp_clk -max $column_settle $column_outputs
set_output_delay -clock comp_clk -min [expr {-$comparator_delay}] $column_outputs

# rst_cl falls on the rising edge two cycles ahead of the first comparator clock of a
# conversion and rises on the last falling edge, three and a half cycles ahead of the
# next conversion's first comparator clock. The setup check is moved to the second
# comp_clk edge, and no decision sees rst_cl move, so it has no hold check.
set_multicycle_path -setup 2 -to [get_ports rst_cl]
set_false_path -hold -to [get_ports rst_cl]

# Requests
# The system drives them on the falling clk edge and the logic takes them on the next
# rising edge, as in the testbench and the bench-side sequencer.
set_input_delay {*}$outside -max $half [get_ports {start act_in[*] pd_req wr wr_row[*] wr_data}]
set_input_delay {*}$outside -min $half [get_ports {start act_in[*] pd_req wr wr_row[*] wr_data}]

# Reset
# rst_n is released on a falling clk edge. At that edge every falling-edge register
# already has its reset value as its next state (the logic leaves reset in its wake
# wait), so it may leave reset there or on the next falling edge alike. Recovery to
# those registers is checked at the next falling edge, and removal is not checked.
set_input_delay {*}$outside -max $half [get_ports rst_n]
set_input_delay {*}$outside -min $half [get_ports rst_n]
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [all_registers -fall_clock clk]
set_false_path -hold -from [get_ports rst_n]

# Results and status
# count and valid are read on the next rising edge, busy, ready and refused on the
# next falling edge.
set_output_delay {*}$outside -max 0.0 [get_ports {count[*] valid}]
set_output_delay {*}$outside -max $half [get_ports {busy ready refused}]
set_output_delay {*}$outside -min 0.0 [get_ports {count[*] valid busy ready refused}]
