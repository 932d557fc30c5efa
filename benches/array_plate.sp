* array_plate: one cell's plate lifted onto CL by its row line, 1.2 V and 0.9 V modes

* Each copy holds a 1 in row 0 and 0 in the others. Row 0's line rises at 1 ns from a kit buffer,
* and CL and REF sit at VMID through ideal sources. VDDR is the column supply, as the header passes it.

* bench supplies
vcolumn_1v2 vddc_1v2 0 {vdd}
vcolumn_0v9 vddc_0v9 0 {vdd_low}
vmid_1v2 mid_1v2 0 {vdd/2}
vmid_0v9 mid_0v9 0 {vdd_low/2}
vidle idle 0 0

* row 0 from kit buffers on VDDR
vrow_1v2 in_1v2 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
vrow_0v9 in_0v9 0 pulse(0 {vdd_low} 1n 100p 100p 10n 20n)
xba_1v2 a0_1v2 in_1v2 vddc_1v2 0 sg13g2_buf_2
xba_0v9 a0_0v9 in_0v9 vddc_0v9 0 sg13g2_buf_2

xhigh idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0_1v2 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle mid_1v2 mid_1v2 vddc_1v2 0 array
xlow idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0_0v9 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle mid_0v9 mid_0v9 vddc_0v9 0 array

.ic v(xhigh.xcell0.q)={vdd} v(xhigh.xcell0.qb)=0 v(xlow.xcell0.q)={vdd_low} v(xlow.xcell0.qb)=0
.ic v(xhigh.xcell1.q)=0 v(xhigh.xcell1.qb)={vdd} v(xlow.xcell1.q)=0 v(xlow.xcell1.qb)={vdd_low}
.ic v(xhigh.xcell2.q)=0 v(xhigh.xcell2.qb)={vdd} v(xlow.xcell2.q)=0 v(xlow.xcell2.qb)={vdd_low}
.ic v(xhigh.xcell3.q)=0 v(xhigh.xcell3.qb)={vdd} v(xlow.xcell3.q)=0 v(xlow.xcell3.qb)={vdd_low}
.ic v(xhigh.xcell4.q)=0 v(xhigh.xcell4.qb)={vdd} v(xlow.xcell4.q)=0 v(xlow.xcell4.qb)={vdd_low}
.ic v(xhigh.xcell5.q)=0 v(xhigh.xcell5.qb)={vdd} v(xlow.xcell5.q)=0 v(xlow.xcell5.qb)={vdd_low}
.ic v(xhigh.xcell6.q)=0 v(xhigh.xcell6.qb)={vdd} v(xlow.xcell6.q)=0 v(xlow.xcell6.qb)={vdd_low}
.ic v(xhigh.xcell7.q)=0 v(xhigh.xcell7.qb)={vdd} v(xlow.xcell7.q)=0 v(xlow.xcell7.qb)={vdd_low}
.ic v(xhigh.xcell8.q)=0 v(xhigh.xcell8.qb)={vdd} v(xlow.xcell8.q)=0 v(xlow.xcell8.qb)={vdd_low}
.ic v(xhigh.xcell9.q)=0 v(xhigh.xcell9.qb)={vdd} v(xlow.xcell9.q)=0 v(xlow.xcell9.qb)={vdd_low}
.ic v(xhigh.xcell10.q)=0 v(xhigh.xcell10.qb)={vdd} v(xlow.xcell10.q)=0 v(xlow.xcell10.qb)={vdd_low}
.ic v(xhigh.xcell11.q)=0 v(xhigh.xcell11.qb)={vdd} v(xlow.xcell11.q)=0 v(xlow.xcell11.qb)={vdd_low}
.ic v(xhigh.xcell12.q)=0 v(xhigh.xcell12.qb)={vdd} v(xlow.xcell12.q)=0 v(xlow.xcell12.qb)={vdd_low}
.ic v(xhigh.xcell13.q)=0 v(xhigh.xcell13.qb)={vdd} v(xlow.xcell13.q)=0 v(xlow.xcell13.qb)={vdd_low}
.ic v(xhigh.xcell14.q)=0 v(xhigh.xcell14.qb)={vdd} v(xlow.xcell14.q)=0 v(xlow.xcell14.qb)={vdd_low}
.ic v(xhigh.xcell15.q)=0 v(xhigh.xcell15.qb)={vdd} v(xlow.xcell15.q)=0 v(xlow.xcell15.qb)={vdd_low}

.tran 2p 6n 0 10p

.control
run
* Settled is the last crossing into the 1 % band, timed from the row line's midpoint.
let supply = v(vddc_1v2)[0]
let half = supply/2
let band = 0.99*supply
meas tran row_1v2 when v(a0_1v2)=$&half rise=1
meas tran settled_1v2 when v(xhigh.xcell0.plate)=$&band cross=last
meas tran peak_1v2 max v(xhigh.xcell0.plate) from=1n to=6n
let settle_ns = (settled_1v2 - row_1v2)*1e9
let overshoot_pct = (peak_1v2/supply - 1)*100
echo "plate_settle_ns = $&settle_ns"
echo "plate_overshoot_pct = $&overshoot_pct"

let supply = v(vddc_0v9)[0]
let half = supply/2
let band = 0.99*supply
meas tran row_0v9 when v(a0_0v9)=$&half rise=1
meas tran settled_0v9 when v(xlow.xcell0.plate)=$&band cross=last
meas tran peak_0v9 max v(xlow.xcell0.plate) from=1n to=6n
let settle_ns = (settled_0v9 - row_0v9)*1e9
let overshoot_pct = (peak_0v9/supply - 1)*100
echo "plate_settle_low_ns = $&settle_ns"
echo "plate_overshoot_low_pct = $&overshoot_pct"
.endc
.end
