* column_energy: charge into the column pins over ten all-ones conversions at 25 MS/s
.param vcol={vdd}
.param tclk=5n
.param tramp=5n
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_energy.vvp"] delay=10p
.include column_rig.inc

.tran 100p 900n 0 1n uic
.save v(mark) v(vddc) v(vddl) v(vmid) i(vpin_vddc) i(vpin_vddl) i(vpin_vmid)

.control
run
meas tran mark_high max v(mark)
let half = mark_high/2
meas tran start when v(mark)=$&half rise=1
meas tran stop when v(mark)=$&half fall=1

let power = v(vddc)*i(vpin_vddc) + v(vddl)*i(vpin_vddl) + v(vmid)*i(vpin_vmid)
let power_vddc = v(vddc)*i(vpin_vddc)
let power_vddl = v(vddl)*i(vpin_vddl)
let power_vmid = v(vmid)*i(vpin_vmid)
meas tran energy integ power from=$&start to=$&stop
meas tran energy_c integ power_vddc from=$&start to=$&stop
meas tran energy_l integ power_vddl from=$&start to=$&stop
meas tran energy_m integ power_vmid from=$&start to=$&stop


let energy_pj = energy/10*1e12
let energy_vddc_pj = energy_c/10*1e12
let energy_vddl_pj = energy_l/10*1e12
let energy_vmid_pj = energy_m/10*1e12
let window_ns = (stop - start)*1e9
echo "energy_pj = $&energy_pj"
echo "energy_vddc_pj = $&energy_vddc_pj"
echo "energy_vddl_pj = $&energy_vddl_pj"
echo "energy_vmid_pj = $&energy_vmid_pj"
echo "energy_window_ns = $&window_ns"
.endc
.end
