* column_0v9: whole column at 5 MS/s from vdd_low, ten SAR cycles a conversion
.include ../cells/column.spice
.param conv_period=200n
.param vcol={vdd_low}
.param tclk={conv_period/10}
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_0v9.vvp"] delay=10p
.include column_rig.inc

.tran 100p {700*tclk} 0 {tclk/100} uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
