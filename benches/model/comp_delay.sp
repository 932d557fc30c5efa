model comp_delay: comparator clock to dout at VDDR, 5 mV input alternating in sign, lines of 705 fF through 1 kohm

.param vdiff = 5m
.param period = 20n
.param tedge = 0.1n
.param t1 = {period*0.75+5n}
.param t2 = {period*1.75+5n}
.param t3 = {period*2.75+5n}

* supplies
vddr_source vddr_s 0 {vddr}
rddr vddr_s vddr 2
vlogic_source vlogic_s 0 {vdd_logic}
rlogic vlogic_s vlogic 2
vpd pd 0 0

* clock through a kit buffer
vclock clock_s 0 pulse(0 {vdd_logic} 5n {tedge} {tedge} {period/2-tedge} {period})
xbuffer clock clock_s vlogic 0 sg13g2_buf_2

* inputs: VMID plus and minus half the difference, sign flipped in every reset phase
vinp inp_s 0 pwl(0 {vddr/2+vdiff/2} {t1} {vddr/2+vdiff/2} {t1+0.1n} {vddr/2-vdiff/2} {t2} {vddr/2-vdiff/2} {t2+0.1n} {vddr/2+vdiff/2} {t3} {vddr/2+vdiff/2} {t3+0.1n} {vddr/2-vdiff/2})
vinn inn_s 0 pwl(0 {vddr/2-vdiff/2} {t1} {vddr/2-vdiff/2} {t1+0.1n} {vddr/2+vdiff/2} {t2} {vddr/2+vdiff/2} {t2+0.1n} {vddr/2-vdiff/2} {t3} {vddr/2-vdiff/2} {t3+0.1n} {vddr/2+vdiff/2})
rinp inp_s inp 1k
rinn inn_s inn 1k
xcinp inp 0 cap_cmim w=21.6u l=21.6u
xcinn inn 0 cap_cmim w=21.6u l=21.6u

xcomp inp inn clock pd dout vddr vlogic 0 comparator
xload load dout vlogic 0 sg13g2_inv_1

.tran 10p 85n 0 20p

* edge 3 (45 ns) decides +vdiff, edge 4 (65 ns) decides -vdiff
.meas tran rise_delay trig v(clock) val={vdd_logic/2} td=40n rise=1 targ v(dout) val={vdd_logic/2} td=40n rise=1
.meas tran fall_delay trig v(clock) val={vdd_logic/2} td=60n rise=1 targ v(dout) val={vdd_logic/2} td=60n fall=1
.end
