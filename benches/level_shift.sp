* level_shift: the shared up-shifter from the logic rail onto each column supply, loaded by a row plate
.param period=20n tedge=100p

* supplies
vlogic vddl 0 {vdd_logic}
vhigh vddh 0 {vdd}
vlow vddlow 0 {vdd_low}
vmid_high mid_high 0 {vdd/2}
vmid_low mid_low 0 {vdd_low/2}

* input from a kit buffer on the logic rail
vin in_src 0 pulse(0 {vdd_logic} 5n {tedge} {tedge} {period/2-tedge} {period})
xbin in in_src vddl 0 sg13g2_buf_2

* 1v2 copy: shifter onto vdd, driving the plate of a cell that holds 1
xshift_high in out_high outb_high vddh 0 level_shifter
cwire_high out_high 0 3f
xcell_high 0 bl_high blb_high out_high cl_high cl_high vddh 0 bitcell
cbl_high bl_high 0 20f
cblb_high blb_high 0 20f
rcl_high mid_high cl_high 1k
ccl_high cl_high 0 700f

* 0v9 copy: shifter onto vdd_low
xshift_low in out_low outb_low vddlow 0 level_shifter
cwire_low out_low 0 3f
xcell_low 0 bl_low blb_low out_low cl_low cl_low vddlow 0 bitcell
cbl_low bl_low 0 20f
cblb_low blb_low 0 20f
rcl_low mid_low cl_low 1k
ccl_low cl_low 0 700f

.ic v(xcell_high.q)={vdd} v(xcell_high.qb)=0 v(xcell_low.q)={vdd_low} v(xcell_low.qb)=0
.tran 10p 45n 0 20p

* second pulse: rise at 25 ns, fall at 35 ns
.meas tran high_rise trig v(in) val={vdd_logic/2} td=24n rise=1 targ v(out_high) val={vdd/2} td=24n rise=1
.meas tran high_fall trig v(in) val={vdd_logic/2} td=34n fall=1 targ v(out_high) val={vdd/2} td=34n fall=1
.meas tran low_rise trig v(in) val={vdd_logic/2} td=24n rise=1 targ v(out_low) val={vdd_low/2} td=24n rise=1
.meas tran low_fall trig v(in) val={vdd_logic/2} td=34n fall=1 targ v(out_low) val={vdd_low/2} td=34n fall=1
.meas tran high_level find v(out_high) at=34n
.meas tran low_level find v(out_low) at=34n
.meas tran shift_high_rise_ns param='high_rise*1e9'
.meas tran shift_high_fall_ns param='high_fall*1e9'
.meas tran shift_low_rise_ns param='low_rise*1e9'
.meas tran shift_low_fall_ns param='low_fall*1e9'
.meas tran shift_high_ns param='max(high_rise,high_fall)*1e9'
.meas tran shift_low_ns param='max(low_rise,low_fall)*1e9'
.meas tran swing_high_pct param='high_level/vdd*100'
.meas tran swing_low_pct param='low_level/vdd_low*100'
.end
