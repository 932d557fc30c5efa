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
.ic v(xcol.xarray.xcell0.q)={vcol} v(xcol.xarray.xcell0.qb)=0 v(xcol.xarray.xcell1.q)={vcol} v(xcol.xarray.xcell1.qb)=0
.ic v(xcol.xarray.xcell2.q)={vcol} v(xcol.xarray.xcell2.qb)=0 v(xcol.xarray.xcell3.q)={vcol} v(xcol.xarray.xcell3.qb)=0
.ic v(xcol.xarray.xcell4.q)={vcol} v(xcol.xarray.xcell4.qb)=0 v(xcol.xarray.xcell5.q)={vcol} v(xcol.xarray.xcell5.qb)=0
.ic v(xcol.xarray.xcell6.q)={vcol} v(xcol.xarray.xcell6.qb)=0 v(xcol.xarray.xcell7.q)={vcol} v(xcol.xarray.xcell7.qb)=0
.ic v(xcol.xarray.xcell8.q)={vcol} v(xcol.xarray.xcell8.qb)=0 v(xcol.xarray.xcell9.q)={vcol} v(xcol.xarray.xcell9.qb)=0
.ic v(xcol.xarray.xcell10.q)={vcol} v(xcol.xarray.xcell10.qb)=0 v(xcol.xarray.xcell11.q)={vcol} v(xcol.xarray.xcell11.qb)=0
.ic v(xcol.xarray.xcell12.q)={vcol} v(xcol.xarray.xcell12.qb)=0 v(xcol.xarray.xcell13.q)={vcol} v(xcol.xarray.xcell13.qb)=0
.ic v(xcol.xarray.xcell14.q)={vcol} v(xcol.xarray.xcell14.qb)=0 v(xcol.xarray.xcell15.q)={vcol} v(xcol.xarray.xcell15.qb)=0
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
