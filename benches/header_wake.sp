* header_wake: pd released with VDDR collapsed, and the header's leakage in sleep
.param tstop=150n

* supplies, VDDC as in the column rig
vcolumn vddc_src 0 {vdd}
rcolumn vddc_src vddc 0.5
ccolumn vddc 0 100p
vlogic vddl 0 {vdd_logic}
vmid_src vmid 0 {vdd/2}

* wake copy: pd high until 20 ns, then released
vpd pd_src 0 pwl(0 {vdd_logic} 20n {vdd_logic} 20.1n 0)
xbpd pd pd_src vddl 0 sg13g2_buf_2
xhead pd sleep vddc vddr vddl 0 power_header

* VDDR loads in reset: rows, write driver, DAC
* Every DAC plate on CL and the 15.5 units on REF charge to VDDR during the wake, as in a
* reset. The comparator is left out of the load.
xrow0 0 sleep a0 vddr 0 row_driver
xrow1 0 sleep a1 vddr 0 row_driver
xrow2 0 sleep a2 vddr 0 row_driver
xrow3 0 sleep a3 vddr 0 row_driver
xrow4 0 sleep a4 vddr 0 row_driver
xrow5 0 sleep a5 vddr 0 row_driver
xrow6 0 sleep a6 vddr 0 row_driver
xrow7 0 sleep a7 vddr 0 row_driver
xrow8 0 sleep a8 vddr 0 row_driver
xrow9 0 sleep a9 vddr 0 row_driver
xrow10 0 sleep a10 vddr 0 row_driver
xrow11 0 sleep a11 vddr 0 row_driver
xrow12 0 sleep a12 vddr 0 row_driver
xrow13 0 sleep a13 vddr 0 row_driver
xrow14 0 sleep a14 vddr 0 row_driver
xrow15 0 sleep a15 vddr 0 row_driver
xplate0 a0 0 cap_cmim w=3.6u l=3.6u
xplate1 a1 0 cap_cmim w=3.6u l=3.6u
xplate2 a2 0 cap_cmim w=3.6u l=3.6u
xplate3 a3 0 cap_cmim w=3.6u l=3.6u
xplate4 a4 0 cap_cmim w=3.6u l=3.6u
xplate5 a5 0 cap_cmim w=3.6u l=3.6u
xplate6 a6 0 cap_cmim w=3.6u l=3.6u
xplate7 a7 0 cap_cmim w=3.6u l=3.6u
xplate8 a8 0 cap_cmim w=3.6u l=3.6u
xplate9 a9 0 cap_cmim w=3.6u l=3.6u
xplate10 a10 0 cap_cmim w=3.6u l=3.6u
xplate11 a11 0 cap_cmim w=3.6u l=3.6u
xplate12 a12 0 cap_cmim w=3.6u l=3.6u
xplate13 a13 0 cap_cmim w=3.6u l=3.6u
xplate14 a14 0 cap_cmim w=3.6u l=3.6u
xplate15 a15 0 cap_cmim w=3.6u l=3.6u

xwrite 0 0 bl blb vddr 0 write_driver
cbl bl 0 20f
cblb blb 0 20f

xdac 0 0 0 0 0 cl ref vddr 0 cap_dac
rcl vmid cl 1k
rref vmid ref 1k

* leakage copy: pd held high, VDDR held at 0 V as after a long sleep
vcolumn_leak vddc_leak 0 {vdd}
vhold vddr_leak 0 0
xbpd_leak pd_leak vddl vddl 0 sg13g2_buf_2
xhead_leak pd_leak sleep_leak vddc_leak vddr_leak vddl 0 power_header

.ic v(vddr)=0
.tran 20p {tstop} 0 100p
.save v(pd) v(vddr) i(vcolumn_leak) i(vhold)

.control
run
let vddr_end = v(vddr)[length(v(vddr))-1]
let band = 0.99*vddr_end
let pd_half = v(pd)[0]/2
meas tran released when v(pd)=$&pd_half fall=1
meas tran settled when v(vddr)=$&band cross=last
let header_settle_ns = (settled - released)*1e9
meas tran leak_total avg i(vcolumn_leak) from=100n to=150n
meas tran leak_channel avg i(vhold) from=100n to=150n
let header_sleep_na = -leak_total*1e9
let header_channel_na = leak_channel*1e9
echo "header_settle_ns = $&header_settle_ns"
echo "vddr_settled_v = $&vddr_end"
echo "header_sleep_na = $&header_sleep_na"
echo "header_channel_na = $&header_channel_na"
.endc
.end
