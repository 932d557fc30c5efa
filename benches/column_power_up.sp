* column_power_up: the drawn column woken from sleep, VDDR settling and the lines reset
.param tstop=80n

* supplies, as in the column rig
vcolumn vddc_src 0 {vdd}
rcolumn vddc_src vddc 0.5
ccolumn vddc 0 100p
vlogic vddl 0 {vdd_logic}
vmid_src vmid_s 0 {vdd/2}
rmid vmid_s vmid 1k
cmid vmid 0 2p

* pd released at 20 ns with VDDR collapsed; reset held from 20 ns to 70 ns
vpd pd_src 0 pwl(0 {vdd_logic} 20n {vdd_logic} 20.1n 0)
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd_logic} 70n {vdd_logic} 70.1n 0)
xbpd pd pd_src vddl 0 sg13g2_buf_2
xbrst rst rst_src vddl 0 sg13g2_buf_2

* every row and DAC input low, the write driver off, the comparator's clock low
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 rst 0 pd dout vmid vddc vddl 0 column
cdout dout 0 2f

.ic v(xcol.vddr)=0 v(xcol.cl)=0 v(xcol.ref)=0
.tran 20p {tstop} 0 100p
.save v(pd) v(xcol.vddr) v(xcol.cl) v(xcol.ref)

.control
run
meas tran vddr_end find v(xcol.vddr) at=65n
let band = 0.99*vddr_end
let pd_half = v(pd)[0]/2
meas tran released when v(pd)=$&pd_half fall=1
meas tran settled when v(xcol.vddr)=$&band cross=last from=20n to=65n
let vddr_settle_ns = (settled - released)*1e9
let residual = abs(v(xcol.cl) - v(xcol.ref))
meas tran residual_end find residual at=69n
let reset_residual_mv = residual_end*1000
echo "vddr_settle_ns = $&vddr_settle_ns"
echo "vddr_settled_v = $&vddr_end"
echo "reset_residual_mv = $&reset_residual_mv"
.endc
.end
