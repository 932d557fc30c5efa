* row_plate: one cell's plate lifted onto CL and dropped again by the drawn row driver, 1.2 V mode

* The array holds a 1 in row 0 and 0 in the others. Row 0's activation rises at 1 ns and falls
* at 11.1 ns, from a kit buffer on VDDL, and the row driver shifts it onto VDDR. CL and REF sit
* at VMID through one source.

* bench supplies
vlogic vddl 0 {vdd_logic}
vrow vddr 0 {vdd}
vcolumn vddc 0 {vdd}
vmid mid 0 {vdd/2}
vsleep sleep 0 0
vidle idle 0 0

* row 0 from a kit buffer on VDDL
vin in 0 pulse(0 {vdd_logic} 1n 100p 100p 10n 20n)
xbuf act in vddl 0 sg13g2_buf_2
xrow act sleep a0 vddr 0 row_driver

xhigh idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle mid mid vddc 0 array

.ic v(xhigh.xcell0.q)={vdd} v(xhigh.xcell0.qb)=0
.ic v(xhigh.xcell1.q)=0 v(xhigh.xcell1.qb)={vdd}
.ic v(xhigh.xcell2.q)=0 v(xhigh.xcell2.qb)={vdd}
.ic v(xhigh.xcell3.q)=0 v(xhigh.xcell3.qb)={vdd}
.ic v(xhigh.xcell4.q)=0 v(xhigh.xcell4.qb)={vdd}
.ic v(xhigh.xcell5.q)=0 v(xhigh.xcell5.qb)={vdd}
.ic v(xhigh.xcell6.q)=0 v(xhigh.xcell6.qb)={vdd}
.ic v(xhigh.xcell7.q)=0 v(xhigh.xcell7.qb)={vdd}
.ic v(xhigh.xcell8.q)=0 v(xhigh.xcell8.qb)={vdd}
.ic v(xhigh.xcell9.q)=0 v(xhigh.xcell9.qb)={vdd}
.ic v(xhigh.xcell10.q)=0 v(xhigh.xcell10.qb)={vdd}
.ic v(xhigh.xcell11.q)=0 v(xhigh.xcell11.qb)={vdd}
.ic v(xhigh.xcell12.q)=0 v(xhigh.xcell12.qb)={vdd}
.ic v(xhigh.xcell13.q)=0 v(xhigh.xcell13.qb)={vdd}
.ic v(xhigh.xcell14.q)=0 v(xhigh.xcell14.qb)={vdd}
.ic v(xhigh.xcell15.q)=0 v(xhigh.xcell15.qb)={vdd}

.tran 2p 20n 0 2p

.control
run
* Settled is the first time after which the node stays within 1 % of its final level, to one
* 2 ps step. The rise is judged before the input starts to fall at 11.1 ns.
let logic = v(vddl)[0]
let half = logic/2
let supply = v(vddr)[0]
let band = 0.01*supply
meas tran act_mid when v(act)=$&half rise=1
meas tran act_fall when v(act)=$&half fall=1
let rising = time lt 11e-9
let falling = time gt act_fall

let outside = (abs(v(a0) - supply) gt band) * rising
let row_last = vecmax(time*outside)
let row_settle_ns = (row_last - act_mid)*1e9
echo "row_settle_ns = $&row_settle_ns"

let outside = (abs(v(xhigh.xcell0.plate) - supply) gt band) * rising
let plate_last = vecmax(time*outside)
let plate_settle_ns = (plate_last - act_mid)*1e9
echo "plate_settle_ns = $&plate_settle_ns"

let outside = (abs(v(a0)) gt band) * falling
let release_last = vecmax(time*outside)
let row_release_ns = (release_last - act_fall)*1e9
echo "row_release_ns = $&row_release_ns"
.endc
.end
