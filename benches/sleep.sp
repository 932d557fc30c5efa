* sleep: column current per pin late in a 2 us sleep, weights retained, then one count after wake
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sleep.vvp"] delay=10p
.include column_rig.inc

.tran 20p 3u 0 100p uic
.save v(mark) i(vpin_vddc) i(vpin_vddl) i(vpin_vmid) v(xcol.vddr)

.control
run
meas tran mark_high max v(mark)
let half = mark_high/2
meas tran start when v(mark)=$&half rise=1
meas tran stop when v(mark)=$&half fall=1
meas tran current_vddc avg i(vpin_vddc) from=$&start to=$&stop
meas tran current_vddl avg i(vpin_vddl) from=$&start to=$&stop
meas tran current_vmid avg i(vpin_vmid) from=$&start to=$&stop
meas tran vddr_asleep avg v(xcol.vddr) from=$&start to=$&stop
let sleep_na = (abs(current_vddc) + abs(current_vddl) + abs(current_vmid))*1e9
let sleep_vddc_na = current_vddc*1e9
let sleep_vddl_na = current_vddl*1e9
let sleep_vmid_na = current_vmid*1e9
echo "sleep_na = $&sleep_na"
echo "sleep_vddc_na = $&sleep_vddc_na"
echo "sleep_vddl_na = $&sleep_vddl_na"
echo "sleep_vmid_na = $&sleep_vmid_na"
echo "vddr_asleep_v = $&vddr_asleep"
.endc
.end
