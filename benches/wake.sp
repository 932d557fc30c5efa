* wake: power-down release to the first correct count, 1.2 V mode
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.param tramp=10p
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wake.vvp"] delay=10p
.include column_rig.inc

* asleep from time zero
* The supplies start at their value and every store holds 1, as after a long sleep,
* while VDDR, CL, REF and the DAC plates start at 0 V. pd and the header's shifter
* start in the sleep state so the header stays off until the release.
* stores by the extracted array's net names (xcellN_q)
.ic v(xcol.xarray.xcell0_q)={vcol} v(xcol.xarray.xcell0_qb)=0 v(xcol.xarray.xcell1_q)={vcol} v(xcol.xarray.xcell1_qb)=0
.ic v(xcol.xarray.xcell2_q)={vcol} v(xcol.xarray.xcell2_qb)=0 v(xcol.xarray.xcell3_q)={vcol} v(xcol.xarray.xcell3_qb)=0
.ic v(xcol.xarray.xcell4_q)={vcol} v(xcol.xarray.xcell4_qb)=0 v(xcol.xarray.xcell5_q)={vcol} v(xcol.xarray.xcell5_qb)=0
.ic v(xcol.xarray.xcell6_q)={vcol} v(xcol.xarray.xcell6_qb)=0 v(xcol.xarray.xcell7_q)={vcol} v(xcol.xarray.xcell7_qb)=0
.ic v(xcol.xarray.xcell8_q)={vcol} v(xcol.xarray.xcell8_qb)=0 v(xcol.xarray.xcell9_q)={vcol} v(xcol.xarray.xcell9_qb)=0
.ic v(xcol.xarray.xcell10_q)={vcol} v(xcol.xarray.xcell10_qb)=0 v(xcol.xarray.xcell11_q)={vcol} v(xcol.xarray.xcell11_qb)=0
.ic v(xcol.xarray.xcell12_q)={vcol} v(xcol.xarray.xcell12_qb)=0 v(xcol.xarray.xcell13_q)={vcol} v(xcol.xarray.xcell13_qb)=0
.ic v(xcol.xarray.xcell14_q)={vcol} v(xcol.xarray.xcell14_qb)=0 v(xcol.xarray.xcell15_q)={vcol} v(xcol.xarray.xcell15_qb)=0
.ic v(pd)={vdd_logic} v(xlogic_pd.net1)=0
.ic v(xcol.sleep)={vcol} v(xcol.xheader.sleepb)=0
.ic v(xcol.xheader.xshift.inb)=0 v(xcol.xheader.xshift.n1)=0 v(xcol.xheader.xshift.n2)={vcol}

.tran 100p 700n 0 1n uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
