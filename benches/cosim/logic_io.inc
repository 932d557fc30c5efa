* SAR logic in Icarus through d_cosim: input bridges, output bridges and kit buffers

* Inputs, with thresholds at 30 % and 70 % of the logic rail
alogic_in [clk dout] [seqd_clk seqd_dout] logic_in
.model logic_in adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic}
+ rise_delay=10p fall_delay=10p

* Clock marker
* d_cosim runs the logic only on accepted steps. A step that passes a clock event by more than
* its delay is cut back by d_cosim, and a shorter retry can land behind the logic's time, which
* d_cosim reports as a time reversal. A breakpoint 5 ps after every clock event keeps each step
* short of that.
.model clock_mark d_buffer rise_delay=5p fall_delay=5p
.model mark_bridge dac_bridge out_low=0 out_high=1 t_rise=0.1p t_fall=0.1p
amark_clock seqd_clk seqm_clk clock_mark
amark_bridge [seqm_clk] [mark_clk] mark_bridge
rmark_clk mark_clk 0 1meg

* Sequencer and sar_logic, model seq from the deck. Vector ports are listed MSB first.
alogic [seqd_clk seqd_dout]
+ [seqd_act15 seqd_act14 seqd_act13 seqd_act12 seqd_act11 seqd_act10 seqd_act9 seqd_act8
+ seqd_act7 seqd_act6 seqd_act5 seqd_act4 seqd_act3 seqd_act2 seqd_act1 seqd_act0
+ seqd_wl15 seqd_wl14 seqd_wl13 seqd_wl12 seqd_wl11 seqd_wl10 seqd_wl9 seqd_wl8
+ seqd_wl7 seqd_wl6 seqd_wl5 seqd_wl4 seqd_wl3 seqd_wl2 seqd_wl1 seqd_wl0
+ seqd_wdata seqd_wen seqd_dac3 seqd_dac2 seqd_dac1 seqd_dac0 seqd_dach seqd_rst
+ seqd_cclk seqd_pd seqd_mark] seq

* The routed logic may deliver its column outputs up to 0.7 ns after the falling edge,
* since its constraints leave the column 1.8 ns of the 2.5 ns half cycle before the
* comparator clock, so those lines pass a digital delay here. The comparator clock and pd
* do not. Verilog delays inside the sequencer gave d_cosim time reversal errors.
.model column_settle d_buffer rise_delay=0.7n fall_delay=0.7n
adelay_act15 seqd_act15 seqe_act15 column_settle
adelay_act14 seqd_act14 seqe_act14 column_settle
adelay_act13 seqd_act13 seqe_act13 column_settle
adelay_act12 seqd_act12 seqe_act12 column_settle
adelay_act11 seqd_act11 seqe_act11 column_settle
adelay_act10 seqd_act10 seqe_act10 column_settle
adelay_act9 seqd_act9 seqe_act9 column_settle
adelay_act8 seqd_act8 seqe_act8 column_settle
adelay_act7 seqd_act7 seqe_act7 column_settle
adelay_act6 seqd_act6 seqe_act6 column_settle
adelay_act5 seqd_act5 seqe_act5 column_settle
adelay_act4 seqd_act4 seqe_act4 column_settle
adelay_act3 seqd_act3 seqe_act3 column_settle
adelay_act2 seqd_act2 seqe_act2 column_settle
adelay_act1 seqd_act1 seqe_act1 column_settle
adelay_act0 seqd_act0 seqe_act0 column_settle
adelay_wl15 seqd_wl15 seqe_wl15 column_settle
adelay_wl14 seqd_wl14 seqe_wl14 column_settle
adelay_wl13 seqd_wl13 seqe_wl13 column_settle
adelay_wl12 seqd_wl12 seqe_wl12 column_settle
adelay_wl11 seqd_wl11 seqe_wl11 column_settle
adelay_wl10 seqd_wl10 seqe_wl10 column_settle
adelay_wl9 seqd_wl9 seqe_wl9 column_settle
adelay_wl8 seqd_wl8 seqe_wl8 column_settle
adelay_wl7 seqd_wl7 seqe_wl7 column_settle
adelay_wl6 seqd_wl6 seqe_wl6 column_settle
adelay_wl5 seqd_wl5 seqe_wl5 column_settle
adelay_wl4 seqd_wl4 seqe_wl4 column_settle
adelay_wl3 seqd_wl3 seqe_wl3 column_settle
adelay_wl2 seqd_wl2 seqe_wl2 column_settle
adelay_wl1 seqd_wl1 seqe_wl1 column_settle
adelay_wl0 seqd_wl0 seqe_wl0 column_settle
adelay_wdata seqd_wdata seqe_wdata column_settle
adelay_wen seqd_wen seqe_wen column_settle
adelay_dac3 seqd_dac3 seqe_dac3 column_settle
adelay_dac2 seqd_dac2 seqe_dac2 column_settle
adelay_dac1 seqd_dac1 seqe_dac1 column_settle
adelay_dac0 seqd_dac0 seqe_dac0 column_settle
adelay_dach seqd_dach seqe_dach column_settle
adelay_rst seqd_rst seqe_rst column_settle

* Outputs with real edges, each through one kit buffer on vbuf
alogic_out
+ [seqe_act15 seqe_act14 seqe_act13 seqe_act12 seqe_act11 seqe_act10 seqe_act9 seqe_act8
+ seqe_act7 seqe_act6 seqe_act5 seqe_act4 seqe_act3 seqe_act2 seqe_act1 seqe_act0
+ seqe_wl15 seqe_wl14 seqe_wl13 seqe_wl12 seqe_wl11 seqe_wl10 seqe_wl9 seqe_wl8
+ seqe_wl7 seqe_wl6 seqe_wl5 seqe_wl4 seqe_wl3 seqe_wl2 seqe_wl1 seqe_wl0
+ seqe_wdata seqe_wen seqe_dac3 seqe_dac2 seqe_dac1 seqe_dac0 seqe_dach seqe_rst
+ seqd_cclk seqd_pd seqd_mark]
+ [seqa_act15 seqa_act14 seqa_act13 seqa_act12 seqa_act11 seqa_act10 seqa_act9 seqa_act8
+ seqa_act7 seqa_act6 seqa_act5 seqa_act4 seqa_act3 seqa_act2 seqa_act1 seqa_act0
+ seqa_wl15 seqa_wl14 seqa_wl13 seqa_wl12 seqa_wl11 seqa_wl10 seqa_wl9 seqa_wl8
+ seqa_wl7 seqa_wl6 seqa_wl5 seqa_wl4 seqa_wl3 seqa_wl2 seqa_wl1 seqa_wl0
+ seqa_wdata seqa_wen seqa_dac3 seqa_dac2 seqa_dac1 seqa_dac0 seqa_dach seqa_rst
+ seqa_cclk seqa_pd seqa_mark] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise=50p t_fall=50p

xlogic_act0 act0 seqa_act0 vbuf 0 sg13g2_buf_2
xlogic_act1 act1 seqa_act1 vbuf 0 sg13g2_buf_2
xlogic_act2 act2 seqa_act2 vbuf 0 sg13g2_buf_2
xlogic_act3 act3 seqa_act3 vbuf 0 sg13g2_buf_2
xlogic_act4 act4 seqa_act4 vbuf 0 sg13g2_buf_2
xlogic_act5 act5 seqa_act5 vbuf 0 sg13g2_buf_2
xlogic_act6 act6 seqa_act6 vbuf 0 sg13g2_buf_2
xlogic_act7 act7 seqa_act7 vbuf 0 sg13g2_buf_2
xlogic_act8 act8 seqa_act8 vbuf 0 sg13g2_buf_2
xlogic_act9 act9 seqa_act9 vbuf 0 sg13g2_buf_2
xlogic_act10 act10 seqa_act10 vbuf 0 sg13g2_buf_2
xlogic_act11 act11 seqa_act11 vbuf 0 sg13g2_buf_2
xlogic_act12 act12 seqa_act12 vbuf 0 sg13g2_buf_2
xlogic_act13 act13 seqa_act13 vbuf 0 sg13g2_buf_2
xlogic_act14 act14 seqa_act14 vbuf 0 sg13g2_buf_2
xlogic_act15 act15 seqa_act15 vbuf 0 sg13g2_buf_2
xlogic_wl0 wl0 seqa_wl0 vbuf 0 sg13g2_buf_2
xlogic_wl1 wl1 seqa_wl1 vbuf 0 sg13g2_buf_2
xlogic_wl2 wl2 seqa_wl2 vbuf 0 sg13g2_buf_2
xlogic_wl3 wl3 seqa_wl3 vbuf 0 sg13g2_buf_2
xlogic_wl4 wl4 seqa_wl4 vbuf 0 sg13g2_buf_2
xlogic_wl5 wl5 seqa_wl5 vbuf 0 sg13g2_buf_2
xlogic_wl6 wl6 seqa_wl6 vbuf 0 sg13g2_buf_2
xlogic_wl7 wl7 seqa_wl7 vbuf 0 sg13g2_buf_2
xlogic_wl8 wl8 seqa_wl8 vbuf 0 sg13g2_buf_2
xlogic_wl9 wl9 seqa_wl9 vbuf 0 sg13g2_buf_2
xlogic_wl10 wl10 seqa_wl10 vbuf 0 sg13g2_buf_2
xlogic_wl11 wl11 seqa_wl11 vbuf 0 sg13g2_buf_2
xlogic_wl12 wl12 seqa_wl12 vbuf 0 sg13g2_buf_2
xlogic_wl13 wl13 seqa_wl13 vbuf 0 sg13g2_buf_2
xlogic_wl14 wl14 seqa_wl14 vbuf 0 sg13g2_buf_2
xlogic_wl15 wl15 seqa_wl15 vbuf 0 sg13g2_buf_2
xlogic_wdata wdata seqa_wdata vbuf 0 sg13g2_buf_2
xlogic_wen wen seqa_wen vbuf 0 sg13g2_buf_2
xlogic_dac0 dac0 seqa_dac0 vbuf 0 sg13g2_buf_2
xlogic_dac1 dac1 seqa_dac1 vbuf 0 sg13g2_buf_2
xlogic_dac2 dac2 seqa_dac2 vbuf 0 sg13g2_buf_2
xlogic_dac3 dac3 seqa_dac3 vbuf 0 sg13g2_buf_2
xlogic_dach dach seqa_dach vbuf 0 sg13g2_buf_2
xlogic_rst rst seqa_rst vbuf 0 sg13g2_buf_2
xlogic_cclk cclk seqa_cclk vbuf 0 sg13g2_buf_2
xlogic_pd pd seqa_pd vbuf 0 sg13g2_buf_2
xlogic_mark mark seqa_mark vbuf 0 sg13g2_buf_2
