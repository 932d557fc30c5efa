* write_far: both values written into the far cell through the drawn write driver and array, 0.9 V mode

* Row 15, the top row, sits farthest from the driver at the array's bottom edge. It starts at 0,
* takes a 1 in the first word-line pulse and a 0 in the second. The other rows alternate (odd rows
* hold 1) and their word lines stay low. Every row line sits at vss, and CL and REF at VMID.

* bench supplies
vlogic vddl 0 {vdd_logic}
vrow vddr 0 {vdd_low}
vcolumn vddc 0 {vdd_low}
vmid mid 0 {vdd_low/2}
vidle idle 0 0

* stimulus from kit buffers on VDDL
vwen wen_src 0 pwl(0 0 2n 0 2.1n {vdd_logic} 80n {vdd_logic} 80.1n 0)
vdata data_src 0 pwl(0 0 2n 0 2.1n {vdd_logic} 40n {vdd_logic} 40.1n 0)
vword word_src 0 pwl(0 0 10n 0 10.1n {vdd_logic} 30n {vdd_logic} 30.1n 0
+ 50n 0 50.1n {vdd_logic} 70n {vdd_logic} 70.1n 0)
xbwen wen wen_src vddl 0 sg13g2_buf_2
xbdata wdata data_src vddl 0 sg13g2_buf_2
xbword wl15 word_src vddl 0 sg13g2_buf_2

xwrite wdata wen bl blb vddr 0 write_driver
xarray idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle wl15
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ bl blb mid mid vddc 0 array

* starting weights
.ic v(xarray.xcell15.q)=0 v(xarray.xcell15.qb)={vdd_low}
.ic v(xarray.xcell0.q)=0 v(xarray.xcell0.qb)={vdd_low} v(xarray.xcell1.q)={vdd_low} v(xarray.xcell1.qb)=0
.ic v(xarray.xcell2.q)=0 v(xarray.xcell2.qb)={vdd_low} v(xarray.xcell3.q)={vdd_low} v(xarray.xcell3.qb)=0
.ic v(xarray.xcell4.q)=0 v(xarray.xcell4.qb)={vdd_low} v(xarray.xcell5.q)={vdd_low} v(xarray.xcell5.qb)=0
.ic v(xarray.xcell6.q)=0 v(xarray.xcell6.qb)={vdd_low} v(xarray.xcell7.q)={vdd_low} v(xarray.xcell7.qb)=0
.ic v(xarray.xcell8.q)=0 v(xarray.xcell8.qb)={vdd_low} v(xarray.xcell9.q)={vdd_low} v(xarray.xcell9.qb)=0
.ic v(xarray.xcell10.q)=0 v(xarray.xcell10.qb)={vdd_low} v(xarray.xcell11.q)={vdd_low} v(xarray.xcell11.qb)=0
.ic v(xarray.xcell12.q)=0 v(xarray.xcell12.qb)={vdd_low} v(xarray.xcell13.q)={vdd_low} v(xarray.xcell13.qb)=0
.ic v(xarray.xcell14.q)=0 v(xarray.xcell14.qb)={vdd_low}

.tran 10p 84n 0 50p

* far cell at the end of each word-line pulse and after it has closed, signed so that a full write reads +vddc
.meas tran end_1 find par('v(xarray.xcell15.q) - v(xarray.xcell15.qb)') at=30n
.meas tran end_0 find par('v(xarray.xcell15.qb) - v(xarray.xcell15.q)') at=70n
.meas tran kept_1 find par('v(xarray.xcell15.q) - v(xarray.xcell15.qb)') at=33n
.meas tran kept_0 find par('v(xarray.xcell15.qb) - v(xarray.xcell15.q)') at=73n

* other rows at the end, signed by the weight each started with
.meas tran row_0 find par('v(xarray.xcell0.qb) - v(xarray.xcell0.q)') at=84n
.meas tran row_1 find par('v(xarray.xcell1.q) - v(xarray.xcell1.qb)') at=84n
.meas tran row_2 find par('v(xarray.xcell2.qb) - v(xarray.xcell2.q)') at=84n
.meas tran row_3 find par('v(xarray.xcell3.q) - v(xarray.xcell3.qb)') at=84n
.meas tran row_4 find par('v(xarray.xcell4.qb) - v(xarray.xcell4.q)') at=84n
.meas tran row_5 find par('v(xarray.xcell5.q) - v(xarray.xcell5.qb)') at=84n
.meas tran row_6 find par('v(xarray.xcell6.qb) - v(xarray.xcell6.q)') at=84n
.meas tran row_7 find par('v(xarray.xcell7.q) - v(xarray.xcell7.qb)') at=84n
.meas tran row_8 find par('v(xarray.xcell8.qb) - v(xarray.xcell8.q)') at=84n
.meas tran row_9 find par('v(xarray.xcell9.q) - v(xarray.xcell9.qb)') at=84n
.meas tran row_10 find par('v(xarray.xcell10.qb) - v(xarray.xcell10.q)') at=84n
.meas tran row_11 find par('v(xarray.xcell11.q) - v(xarray.xcell11.qb)') at=84n
.meas tran row_12 find par('v(xarray.xcell12.qb) - v(xarray.xcell12.q)') at=84n
.meas tran row_13 find par('v(xarray.xcell13.q) - v(xarray.xcell13.qb)') at=84n
.meas tran row_14 find par('v(xarray.xcell14.qb) - v(xarray.xcell14.q)') at=84n

* figures
* An error is a write that did not hold after its word line closed, or another row that ended
* in the wrong state.
.meas tran far_write_errors param='(kept_1 > 0 ? 0 : 1) + (kept_0 > 0 ? 0 : 1)
+ + (row_0 > 0 ? 0 : 1) + (row_1 > 0 ? 0 : 1) + (row_2 > 0 ? 0 : 1) + (row_3 > 0 ? 0 : 1)
+ + (row_4 > 0 ? 0 : 1) + (row_5 > 0 ? 0 : 1) + (row_6 > 0 ? 0 : 1) + (row_7 > 0 ? 0 : 1)
+ + (row_8 > 0 ? 0 : 1) + (row_9 > 0 ? 0 : 1) + (row_10 > 0 ? 0 : 1) + (row_11 > 0 ? 0 : 1)
+ + (row_12 > 0 ? 0 : 1) + (row_13 > 0 ? 0 : 1) + (row_14 > 0 ? 0 : 1)'

* smallest signed q - qb of the far cell as its word line starts to close
.meas tran far_margin_v param='min(end_1, end_0)'

.end
