* column_0v9: whole column at 5 MS/s from vdd_low, eight SAR cycles a conversion
.include ../cells/column.spice
.param conv_period=200n
.param vcol={vdd_low}
.param tclk={conv_period/8}
.param tramp=5n
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_0v9.vvp"] delay=10p
.include column_rig.inc
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present. The clock marker of the rig
* keeps d_cosim clear of time reversal at 7, and every margin and count agreed with the cut
* at every corner (testbench note).
.option xtrtol=7

* ngspice stopped on "timestep too small" inside a comparator decision at one corner with a
* 10 ns and with a 5 ns step limit, and ran every corner through with 8 ns (testbench note).
.tran 100p {216*tclk} 0 8n uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
