* column_cases: logic-side cases of the whole column at 25 MS/s, typical corner
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.param tramp=5n
.param clock_pulses=0 clock_resume=1
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_cases.vvp"] delay=10p
.include column_rig.inc
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present. The clock marker of the rig
* keeps d_cosim clear of time reversal at 7, and every margin and count agreed with the cut
* at every corner (testbench note).
.option xtrtol=7

.tran 100p 1.09u 0 1n uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
