* energy_split: charge into the column pins and into each block's supply over ten all-ones conversions at 25 MS/s
.param vcol={vdd}
.param tclk=5n
.param tramp=5n
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_energy.vvp"] delay=10p
.include column_rig.inc

* The column of cells/column.spice with a meter in each block's supply, so the energy can
* be split by block. tests/test_energy_deck.py keeps this copy equal to the column.
.subckt column act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen dac3 dac2 dac1 dac0 dach rst cclk pd dout vmid vddc vddl vss
vmeter_rows vddr vddr_rows 0
vmeter_write vddr vddr_write 0
vmeter_dac vddr vddr_dac 0
vmeter_switch vddr vddr_switch 0
vmeter_comp vddr vddr_comp 0
vmeter_cells vddc vddc_cells 0

* read-out rail
xheader pd sleep vddc vddr vddl vss power_header

* rows
xrow0 act0 sleep a0 vddr_rows vss row_driver
xrow1 act1 sleep a1 vddr_rows vss row_driver
xrow2 act2 sleep a2 vddr_rows vss row_driver
xrow3 act3 sleep a3 vddr_rows vss row_driver
xrow4 act4 sleep a4 vddr_rows vss row_driver
xrow5 act5 sleep a5 vddr_rows vss row_driver
xrow6 act6 sleep a6 vddr_rows vss row_driver
xrow7 act7 sleep a7 vddr_rows vss row_driver
xrow8 act8 sleep a8 vddr_rows vss row_driver
xrow9 act9 sleep a9 vddr_rows vss row_driver
xrow10 act10 sleep a10 vddr_rows vss row_driver
xrow11 act11 sleep a11 vddr_rows vss row_driver
xrow12 act12 sleep a12 vddr_rows vss row_driver
xrow13 act13 sleep a13 vddr_rows vss row_driver
xrow14 act14 sleep a14 vddr_rows vss row_driver
xrow15 act15 sleep a15 vddr_rows vss row_driver

* cells
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ bl blb cl ref vddc_cells vss array

* bit lines
xwrite wdata wen bl blb vddr_write vss write_driver

* compute line
xdac dac3 dac2 dac1 dac0 dach cl ref vddr_dac vss cap_dac
xswitch rst cl ref vmid vddr_switch vddc vss line_switches
xcomp cl ref cclk pd dout vddr_comp vddl vss comparator

.ends column

.tran 100p 900n 0 1n uic
.save v(mark) v(vddc) v(vddl) v(vmid) i(vpin_vddc) i(vpin_vddl) i(vpin_vmid)
+ i(v.xcol.vmeter_rows) i(v.xcol.vmeter_write) i(v.xcol.vmeter_dac) i(v.xcol.vmeter_switch)
+ i(v.xcol.vmeter_comp) i(v.xcol.vmeter_cells)

.control
run
meas tran mark_high max v(mark)
let half = mark_high/2
meas tran start when v(mark)=$&half rise=1
meas tran stop when v(mark)=$&half fall=1

* per pin
let power = v(vddc)*i(vpin_vddc) + v(vddl)*i(vpin_vddl) + v(vmid)*i(vpin_vmid)
let power_vddc = v(vddc)*i(vpin_vddc)
let power_vddl = v(vddl)*i(vpin_vddl)
let power_vmid = v(vmid)*i(vpin_vmid)
meas tran energy integ power from=$&start to=$&stop
meas tran energy_c integ power_vddc from=$&start to=$&stop
meas tran energy_l integ power_vddl from=$&start to=$&stop
meas tran energy_m integ power_vmid from=$&start to=$&stop

* per block, as the charge each draws times VDDC, since the header passes it from VDDC
let power_rows = v(vddc)*i(v.xcol.vmeter_rows)
let power_write = v(vddc)*i(v.xcol.vmeter_write)
let power_dac = v(vddc)*i(v.xcol.vmeter_dac)
let power_switch = v(vddc)*i(v.xcol.vmeter_switch)
let power_comp = v(vddc)*i(v.xcol.vmeter_comp)
let power_cells = v(vddc)*i(v.xcol.vmeter_cells)
meas tran energy_rows integ power_rows from=$&start to=$&stop
meas tran energy_write integ power_write from=$&start to=$&stop
meas tran energy_dac integ power_dac from=$&start to=$&stop
meas tran energy_switch integ power_switch from=$&start to=$&stop
meas tran energy_comp integ power_comp from=$&start to=$&stop
meas tran energy_cells integ power_cells from=$&start to=$&stop

let energy_pj = energy/10*1e12
let energy_vddc_pj = energy_c/10*1e12
let energy_vddl_pj = energy_l/10*1e12
let energy_vmid_pj = energy_m/10*1e12
let energy_rows_pj = energy_rows/10*1e12
let energy_write_pj = energy_write/10*1e12
let energy_dac_pj = energy_dac/10*1e12
let energy_switch_pj = energy_switch/10*1e12
let energy_comp_pj = energy_comp/10*1e12
let energy_cells_pj = energy_cells/10*1e12
let energy_header_pj = energy_vddc_pj - energy_rows_pj - energy_write_pj - energy_dac_pj - energy_switch_pj - energy_comp_pj - energy_cells_pj
let window_ns = (stop - start)*1e9
echo "energy_pj = $&energy_pj"
echo "energy_vddc_pj = $&energy_vddc_pj"
echo "energy_vddl_pj = $&energy_vddl_pj"
echo "energy_vmid_pj = $&energy_vmid_pj"
echo "energy_rows_pj = $&energy_rows_pj"
echo "energy_write_pj = $&energy_write_pj"
echo "energy_dac_pj = $&energy_dac_pj"
echo "energy_switch_pj = $&energy_switch_pj"
echo "energy_comp_vddr_pj = $&energy_comp_pj"
echo "energy_cells_pj = $&energy_cells_pj"
echo "energy_header_pj = $&energy_header_pj"
echo "energy_window_ns = $&window_ns"
.endc
.end
