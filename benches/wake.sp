* wake: power-down release to the first correct count, 1.2 V mode
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.param tramp=10p
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wake.vvp"] delay=10p
.include column_rig.inc
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present. The clock marker of the rig
* keeps d_cosim clear of time reversal at 7, and every margin and count agreed with the cut
* at every corner (testbench note).
.option xtrtol=7

* asleep from time zero
* The supplies start at their value and every store holds 1, as after a long sleep,
* while VDDR, CL, REF and the DAC plates start at 0 V. pd and the header's shifter
* start in the sleep state so the header stays off until the release.
* stores by the extracted array's net names (xcellN_q)
.ic v(xcol.xarray_xcell0_q)={vcol} v(xcol.xarray_xcell0_qb)=0 v(xcol.xarray_xcell1_q)={vcol} v(xcol.xarray_xcell1_qb)=0
.ic v(xcol.xarray_xcell2_q)={vcol} v(xcol.xarray_xcell2_qb)=0 v(xcol.xarray_xcell3_q)={vcol} v(xcol.xarray_xcell3_qb)=0
.ic v(xcol.xarray_xcell4_q)={vcol} v(xcol.xarray_xcell4_qb)=0 v(xcol.xarray_xcell5_q)={vcol} v(xcol.xarray_xcell5_qb)=0
.ic v(xcol.xarray_xcell6_q)={vcol} v(xcol.xarray_xcell6_qb)=0 v(xcol.xarray_xcell7_q)={vcol} v(xcol.xarray_xcell7_qb)=0
.ic v(xcol.xarray_xcell8_q)={vcol} v(xcol.xarray_xcell8_qb)=0 v(xcol.xarray_xcell9_q)={vcol} v(xcol.xarray_xcell9_qb)=0
.ic v(xcol.xarray_xcell10_q)={vcol} v(xcol.xarray_xcell10_qb)=0 v(xcol.xarray_xcell11_q)={vcol} v(xcol.xarray_xcell11_qb)=0
.ic v(xcol.xarray_xcell12_q)={vcol} v(xcol.xarray_xcell12_qb)=0 v(xcol.xarray_xcell13_q)={vcol} v(xcol.xarray_xcell13_qb)=0
.ic v(xcol.xarray_xcell14_q)={vcol} v(xcol.xarray_xcell14_qb)=0 v(xcol.xarray_xcell15_q)={vcol} v(xcol.xarray_xcell15_qb)=0
.ic v(pd)={vdd_logic} v(xlogic_pd.net1)=0
.ic v(xcol.sleep)={vcol}
.ic v(xcol.xheader_pdb)=0 v(xcol.xheader_n1)=0 v(xcol.xheader_n2)={vcol}

.tran 100p 700n 0 1n uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
