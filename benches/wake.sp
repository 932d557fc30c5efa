* wake: power-down release to the first correct count, 1.2 V mode
.include ../cells/column.spice
.param vcol={vdd}
.param tclk=5n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wake.vvp"] delay=10p
.include column_rig.inc

.tran 20p 1.2u 0 100p uic
.save v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)

.control
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr) v(dout)
.endc
.end
