Write test of the far cell of the drawn array through the write and row drivers, 1.2 V and 0.9 V modes

* 1v2 copy on vdd with 5 ns word-line pulses, 0v9 copy on vdd_low with 20 ns pulses

.param tstop=130n

* bench supplies
vlogic vddl 0 {vdd_logic}
vcolumn_1v2 vddc_1v2 0 {vdd}
vcolumn_0v9 vddc_0v9 0 {vdd_low}
vmid_1v2 mid_1v2 0 {vdd/2}
vmid_0v9 mid_0v9 0 {vdd_low/2}

* 1v2 copy stimulus
vpd_1v2 pd_src_1v2 0 0
vact_1v2 act_src_1v2 0 0
vwen_1v2 wen_src_1v2 0 pwl(0 0 5n 0 5.1n {vdd_logic} 40n {vdd_logic} 40.1n 0)
vdata_1v2 data_src_1v2 0 pwl(0 0 5n 0 5.1n {vdd_logic} 17.5n {vdd_logic} 17.6n 0
+ 27.5n 0 27.6n {vdd_logic})
vword_1v2 word_src_1v2 0 pwl(0 0 10n 0 10.1n {vdd_logic} 15n {vdd_logic} 15.1n 0
+ 20n 0 20.1n {vdd_logic} 25n {vdd_logic} 25.1n 0
+ 30n 0 30.1n {vdd_logic} 35n {vdd_logic} 35.1n 0)

xbpd_1v2 pd_1v2 pd_src_1v2 vddl 0 sg13g2_buf_2
xbact_1v2 act_1v2 act_src_1v2 vddl 0 sg13g2_buf_2
xbwen_1v2 wen_1v2 wen_src_1v2 vddl 0 sg13g2_buf_2
xbdata_1v2 wdata_1v2 data_src_1v2 vddl 0 sg13g2_buf_2
xbword_1v2 wl_in_1v2 word_src_1v2 vddl 0 sg13g2_buf_2

* 1v2 copy
xhead_1v2 pd_1v2 sleep_1v2 vddc_1v2 vddr_1v2 vddl 0 power_header
xrow_1v2 act_1v2 sleep_1v2 a_1v2 vddr_1v2 0 row_driver
xwrite_1v2 wdata_1v2 wen_1v2 bl_1v2 blb_1v2 vddr_1v2 0 write_driver
xarray_1v2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_in_1v2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 a_1v2
+ bl_1v2 blb_1v2 cl_1v2 ref_1v2 vddc_1v2 0 array

* compute line: reset switch and the rest of the line (DAC, REF side, comparator)
rline_1v2 mid_1v2 cl_1v2 1k
cline_1v2 cl_1v2 0 400f
rref_1v2 mid_1v2 ref_1v2 1k
cref_1v2 ref_1v2 0 400f

* 0v9 copy stimulus
vpd_0v9 pd_src_0v9 0 0
vact_0v9 act_src_0v9 0 0
vwen_0v9 wen_src_0v9 0 pwl(0 0 2n 0 2.1n {vdd_logic} 120n {vdd_logic} 120.1n 0)
vdata_0v9 data_src_0v9 0 pwl(0 0 2n 0 2.1n {vdd_logic} 40n {vdd_logic} 40.1n 0
+ 80n 0 80.1n {vdd_logic})
vword_0v9 word_src_0v9 0 pwl(0 0 10n 0 10.1n {vdd_logic} 30n {vdd_logic} 30.1n 0
+ 50n 0 50.1n {vdd_logic} 70n {vdd_logic} 70.1n 0
+ 90n 0 90.1n {vdd_logic} 110n {vdd_logic} 110.1n 0)

xbpd_0v9 pd_0v9 pd_src_0v9 vddl 0 sg13g2_buf_2
xbact_0v9 act_0v9 act_src_0v9 vddl 0 sg13g2_buf_2
xbwen_0v9 wen_0v9 wen_src_0v9 vddl 0 sg13g2_buf_2
xbdata_0v9 wdata_0v9 data_src_0v9 vddl 0 sg13g2_buf_2
xbword_0v9 wl_in_0v9 word_src_0v9 vddl 0 sg13g2_buf_2

* 0v9 copy
xhead_0v9 pd_0v9 sleep_0v9 vddc_0v9 vddr_0v9 vddl 0 power_header
xrow_0v9 act_0v9 sleep_0v9 a_0v9 vddr_0v9 0 row_driver
xwrite_0v9 wdata_0v9 wen_0v9 bl_0v9 blb_0v9 vddr_0v9 0 write_driver
xarray_0v9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_in_0v9
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 a_0v9
+ bl_0v9 blb_0v9 cl_0v9 ref_0v9 vddc_0v9 0 array

rline_0v9 mid_0v9 cl_0v9 1k
cline_0v9 cl_0v9 0 400f
rref_0v9 mid_0v9 ref_0v9 1k
cref_0v9 ref_0v9 0 400f

* starting weights
* The cell under test, row 15, the farthest from the write driver, starts at 0. The others
* alternate (row 0 holds 1) so that both bit lines see stores of either state.
.ic v(xarray_1v2.xcell15.q)=0 v(xarray_1v2.xcell15.qb)={vdd}
.ic v(xarray_0v9.xcell15.q)=0 v(xarray_0v9.xcell15.qb)={vdd_low}
.ic v(xarray_1v2.xcell0.q)={vdd} v(xarray_1v2.xcell0.qb)=0 v(xarray_1v2.xcell1.q)=0 v(xarray_1v2.xcell1.qb)={vdd}
.ic v(xarray_1v2.xcell2.q)={vdd} v(xarray_1v2.xcell2.qb)=0 v(xarray_1v2.xcell3.q)=0 v(xarray_1v2.xcell3.qb)={vdd}
.ic v(xarray_1v2.xcell4.q)={vdd} v(xarray_1v2.xcell4.qb)=0 v(xarray_1v2.xcell5.q)=0 v(xarray_1v2.xcell5.qb)={vdd}
.ic v(xarray_1v2.xcell6.q)={vdd} v(xarray_1v2.xcell6.qb)=0 v(xarray_1v2.xcell7.q)=0 v(xarray_1v2.xcell7.qb)={vdd}
.ic v(xarray_1v2.xcell8.q)={vdd} v(xarray_1v2.xcell8.qb)=0 v(xarray_1v2.xcell9.q)=0 v(xarray_1v2.xcell9.qb)={vdd}
.ic v(xarray_1v2.xcell10.q)={vdd} v(xarray_1v2.xcell10.qb)=0 v(xarray_1v2.xcell11.q)=0 v(xarray_1v2.xcell11.qb)={vdd}
.ic v(xarray_1v2.xcell12.q)={vdd} v(xarray_1v2.xcell12.qb)=0 v(xarray_1v2.xcell13.q)=0 v(xarray_1v2.xcell13.qb)={vdd}
.ic v(xarray_1v2.xcell14.q)={vdd} v(xarray_1v2.xcell14.qb)=0
.ic v(xarray_0v9.xcell0.q)={vdd_low} v(xarray_0v9.xcell0.qb)=0 v(xarray_0v9.xcell1.q)=0 v(xarray_0v9.xcell1.qb)={vdd_low}
.ic v(xarray_0v9.xcell2.q)={vdd_low} v(xarray_0v9.xcell2.qb)=0 v(xarray_0v9.xcell3.q)=0 v(xarray_0v9.xcell3.qb)={vdd_low}
.ic v(xarray_0v9.xcell4.q)={vdd_low} v(xarray_0v9.xcell4.qb)=0 v(xarray_0v9.xcell5.q)=0 v(xarray_0v9.xcell5.qb)={vdd_low}
.ic v(xarray_0v9.xcell6.q)={vdd_low} v(xarray_0v9.xcell6.qb)=0 v(xarray_0v9.xcell7.q)=0 v(xarray_0v9.xcell7.qb)={vdd_low}
.ic v(xarray_0v9.xcell8.q)={vdd_low} v(xarray_0v9.xcell8.qb)=0 v(xarray_0v9.xcell9.q)=0 v(xarray_0v9.xcell9.qb)={vdd_low}
.ic v(xarray_0v9.xcell10.q)={vdd_low} v(xarray_0v9.xcell10.qb)=0 v(xarray_0v9.xcell11.q)=0 v(xarray_0v9.xcell11.qb)={vdd_low}
.ic v(xarray_0v9.xcell12.q)={vdd_low} v(xarray_0v9.xcell12.qb)=0 v(xarray_0v9.xcell13.q)=0 v(xarray_0v9.xcell13.qb)={vdd_low}
.ic v(xarray_0v9.xcell14.q)={vdd_low} v(xarray_0v9.xcell14.qb)=0

.tran 10p {tstop} 0 50p

* written cell at the end of each word-line pulse, signed so that a full write reads +vddc
.meas tran end_1v2_1 find par('v(xarray_1v2.xcell15.q) - v(xarray_1v2.xcell15.qb)') at=15n
.meas tran end_1v2_2 find par('v(xarray_1v2.xcell15.qb) - v(xarray_1v2.xcell15.q)') at=25n
.meas tran end_1v2_3 find par('v(xarray_1v2.xcell15.q) - v(xarray_1v2.xcell15.qb)') at=35n
.meas tran end_0v9_1 find par('v(xarray_0v9.xcell15.q) - v(xarray_0v9.xcell15.qb)') at=30n
.meas tran end_0v9_2 find par('v(xarray_0v9.xcell15.qb) - v(xarray_0v9.xcell15.q)') at=70n
.meas tran end_0v9_3 find par('v(xarray_0v9.xcell15.q) - v(xarray_0v9.xcell15.qb)') at=110n

* written cell after its word line has closed
.meas tran kept_1v2_1 find par('v(xarray_1v2.xcell15.q) - v(xarray_1v2.xcell15.qb)') at=18n
.meas tran kept_1v2_2 find par('v(xarray_1v2.xcell15.qb) - v(xarray_1v2.xcell15.q)') at=28n
.meas tran kept_1v2_3 find par('v(xarray_1v2.xcell15.q) - v(xarray_1v2.xcell15.qb)') at=38n
.meas tran kept_0v9_1 find par('v(xarray_0v9.xcell15.q) - v(xarray_0v9.xcell15.qb)') at=33n
.meas tran kept_0v9_2 find par('v(xarray_0v9.xcell15.qb) - v(xarray_0v9.xcell15.q)') at=73n
.meas tran kept_0v9_3 find par('v(xarray_0v9.xcell15.q) - v(xarray_0v9.xcell15.qb)') at=113n

* other rows at the end, signed by the weight each started with
.meas tran row_1v2_1 find par('v(xarray_1v2.xcell0.q) - v(xarray_1v2.xcell0.qb)') at={tstop}
.meas tran row_1v2_2 find par('v(xarray_1v2.xcell1.qb) - v(xarray_1v2.xcell1.q)') at={tstop}
.meas tran row_1v2_3 find par('v(xarray_1v2.xcell2.q) - v(xarray_1v2.xcell2.qb)') at={tstop}
.meas tran row_1v2_4 find par('v(xarray_1v2.xcell3.qb) - v(xarray_1v2.xcell3.q)') at={tstop}
.meas tran row_1v2_5 find par('v(xarray_1v2.xcell4.q) - v(xarray_1v2.xcell4.qb)') at={tstop}
.meas tran row_1v2_6 find par('v(xarray_1v2.xcell5.qb) - v(xarray_1v2.xcell5.q)') at={tstop}
.meas tran row_1v2_7 find par('v(xarray_1v2.xcell6.q) - v(xarray_1v2.xcell6.qb)') at={tstop}
.meas tran row_1v2_8 find par('v(xarray_1v2.xcell7.qb) - v(xarray_1v2.xcell7.q)') at={tstop}
.meas tran row_1v2_9 find par('v(xarray_1v2.xcell8.q) - v(xarray_1v2.xcell8.qb)') at={tstop}
.meas tran row_1v2_10 find par('v(xarray_1v2.xcell9.qb) - v(xarray_1v2.xcell9.q)') at={tstop}
.meas tran row_1v2_11 find par('v(xarray_1v2.xcell10.q) - v(xarray_1v2.xcell10.qb)') at={tstop}
.meas tran row_1v2_12 find par('v(xarray_1v2.xcell11.qb) - v(xarray_1v2.xcell11.q)') at={tstop}
.meas tran row_1v2_13 find par('v(xarray_1v2.xcell12.q) - v(xarray_1v2.xcell12.qb)') at={tstop}
.meas tran row_1v2_14 find par('v(xarray_1v2.xcell13.qb) - v(xarray_1v2.xcell13.q)') at={tstop}
.meas tran row_1v2_15 find par('v(xarray_1v2.xcell14.q) - v(xarray_1v2.xcell14.qb)') at={tstop}
.meas tran row_0v9_1 find par('v(xarray_0v9.xcell0.q) - v(xarray_0v9.xcell0.qb)') at={tstop}
.meas tran row_0v9_2 find par('v(xarray_0v9.xcell1.qb) - v(xarray_0v9.xcell1.q)') at={tstop}
.meas tran row_0v9_3 find par('v(xarray_0v9.xcell2.q) - v(xarray_0v9.xcell2.qb)') at={tstop}
.meas tran row_0v9_4 find par('v(xarray_0v9.xcell3.qb) - v(xarray_0v9.xcell3.q)') at={tstop}
.meas tran row_0v9_5 find par('v(xarray_0v9.xcell4.q) - v(xarray_0v9.xcell4.qb)') at={tstop}
.meas tran row_0v9_6 find par('v(xarray_0v9.xcell5.qb) - v(xarray_0v9.xcell5.q)') at={tstop}
.meas tran row_0v9_7 find par('v(xarray_0v9.xcell6.q) - v(xarray_0v9.xcell6.qb)') at={tstop}
.meas tran row_0v9_8 find par('v(xarray_0v9.xcell7.qb) - v(xarray_0v9.xcell7.q)') at={tstop}
.meas tran row_0v9_9 find par('v(xarray_0v9.xcell8.q) - v(xarray_0v9.xcell8.qb)') at={tstop}
.meas tran row_0v9_10 find par('v(xarray_0v9.xcell9.qb) - v(xarray_0v9.xcell9.q)') at={tstop}
.meas tran row_0v9_11 find par('v(xarray_0v9.xcell10.q) - v(xarray_0v9.xcell10.qb)') at={tstop}
.meas tran row_0v9_12 find par('v(xarray_0v9.xcell11.qb) - v(xarray_0v9.xcell11.q)') at={tstop}
.meas tran row_0v9_13 find par('v(xarray_0v9.xcell12.q) - v(xarray_0v9.xcell12.qb)') at={tstop}
.meas tran row_0v9_14 find par('v(xarray_0v9.xcell13.qb) - v(xarray_0v9.xcell13.q)') at={tstop}
.meas tran row_0v9_15 find par('v(xarray_0v9.xcell14.q) - v(xarray_0v9.xcell14.qb)') at={tstop}

* figures
* An error is a write that did not hold after its word line closed, or another row that
* ended in the wrong state.
.meas tran missed_writes param='(kept_1v2_1 > 0 ? 0 : 1) + (kept_1v2_2 > 0 ? 0 : 1)
+ + (kept_1v2_3 > 0 ? 0 : 1) + (kept_0v9_1 > 0 ? 0 : 1) + (kept_0v9_2 > 0 ? 0 : 1)
+ + (kept_0v9_3 > 0 ? 0 : 1)'
.meas tran flipped_1v2 param='(row_1v2_1 > 0 ? 0 : 1) + (row_1v2_2 > 0 ? 0 : 1)
+ + (row_1v2_3 > 0 ? 0 : 1) + (row_1v2_4 > 0 ? 0 : 1) + (row_1v2_5 > 0 ? 0 : 1)
+ + (row_1v2_6 > 0 ? 0 : 1) + (row_1v2_7 > 0 ? 0 : 1) + (row_1v2_8 > 0 ? 0 : 1)
+ + (row_1v2_9 > 0 ? 0 : 1) + (row_1v2_10 > 0 ? 0 : 1) + (row_1v2_11 > 0 ? 0 : 1)
+ + (row_1v2_12 > 0 ? 0 : 1) + (row_1v2_13 > 0 ? 0 : 1) + (row_1v2_14 > 0 ? 0 : 1)
+ + (row_1v2_15 > 0 ? 0 : 1)'
.meas tran flipped_0v9 param='(row_0v9_1 > 0 ? 0 : 1) + (row_0v9_2 > 0 ? 0 : 1)
+ + (row_0v9_3 > 0 ? 0 : 1) + (row_0v9_4 > 0 ? 0 : 1) + (row_0v9_5 > 0 ? 0 : 1)
+ + (row_0v9_6 > 0 ? 0 : 1) + (row_0v9_7 > 0 ? 0 : 1) + (row_0v9_8 > 0 ? 0 : 1)
+ + (row_0v9_9 > 0 ? 0 : 1) + (row_0v9_10 > 0 ? 0 : 1) + (row_0v9_11 > 0 ? 0 : 1)
+ + (row_0v9_12 > 0 ? 0 : 1) + (row_0v9_13 > 0 ? 0 : 1) + (row_0v9_14 > 0 ? 0 : 1)
+ + (row_0v9_15 > 0 ? 0 : 1)'
.meas tran write_errors param='missed_writes + flipped_1v2 + flipped_0v9'

* smallest signed q - qb as the word line starts to close
.meas tran write_margin_v param='min(min(min(end_1v2_1, end_1v2_2), min(end_1v2_3, end_0v9_1)),
+ min(end_0v9_2, end_0v9_3))'

.end
