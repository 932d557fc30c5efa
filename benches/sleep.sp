* sleep: settled column current per pin, weights retained, then one count after wake
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.param tramp=5n
.param clock_pulses=100 clock_resume={1n+100*tclk+150u}
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sleep.vvp"] delay=10p
.include column_rig.inc
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present. The clock marker of the rig
* keeps d_cosim clear of time reversal at 7, and every margin and count agreed with the cut
* at every corner (testbench note).
.option xtrtol=7

* The SAR clock stops after 100 periods, once the weights are written and pd is high,
* and starts again 150 us later, since VDDR takes tens of microseconds to settle at the
* fast hot corner. The step limit then only has to follow VDDR.
.tran 100p 150.8u 0 50n uic
.save v(mark) i(vpin_vddc) i(vpin_vddl) i(vpin_vmid) v(xcol.vddr)

.control
run
meas tran mark_high max v(mark)
let half = mark_high/2
meas tran start when v(mark)=$&half rise=1
meas tran stop when v(mark)=$&half fall=1

* settled: VDDR moves by less than 1 mV over 1 us
* Displacement current through the rail's 2.5 pF is then under 2.5 nA. The reading
* window is the 2 us after that point, and no figure is printed if it does not fit.
let settle_step = 0.5e-6
let settle_span = 1e-6
let reading = 2e-6
let settled = 0
let t = start
while t + settle_span + reading < stop
  let t_end = t + settle_span
  meas tran vddr_early find v(xcol.vddr) at=$&t
  meas tran vddr_late find v(xcol.vddr) at=$&t_end
  if abs(vddr_late - vddr_early) < 1e-3
    let settled = t_end
    break
  end
  let t = t + settle_step
end

if settled > 0
  let read_end = settled + reading
  meas tran current_vddc avg i(vpin_vddc) from=$&settled to=$&read_end
  meas tran current_vddl avg i(vpin_vddl) from=$&settled to=$&read_end
  meas tran current_vmid avg i(vpin_vmid) from=$&settled to=$&read_end
  meas tran vddr_settled avg v(xcol.vddr) from=$&settled to=$&read_end
  let sleep_na = (abs(current_vddc) + abs(current_vddl) + abs(current_vmid))*1e9
  let sleep_vddc_na = current_vddc*1e9
  let sleep_vddl_na = current_vddl*1e9
  let sleep_vmid_na = current_vmid*1e9
  let settled_us = (settled - start)*1e6
  echo "sleep_na = $&sleep_na"
  echo "sleep_vddc_na = $&sleep_vddc_na"
  echo "sleep_vddl_na = $&sleep_vddl_na"
  echo "sleep_vmid_na = $&sleep_vmid_na"
  echo "vddr_settled_v = $&vddr_settled"
  echo "settled_after_us = $&settled_us"
else
  echo "VDDR did not settle in the sleep window"
end
.endc
.end
