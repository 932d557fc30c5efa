comp_delay: comparator clock to dout at both column supplies, 5 mV input alternating in sign

.param vdiff = 5m
.param period = 20n
.param tedge = 0.1n

* supplies
vhigh vddh_src 0 {vdd}
rhigh vddh_src vddh 2
vlow vddl_src 0 {vdd_low}
rlow vddl_src vddlow 2
vlogic vlogic_src 0 {vdd_logic}
rlogic vlogic_src vlogic 2
vpd pd 0 0

* clock through kit buffers
* The clock period is longer than in the column so that the input step between
* decisions settles through 1 kOhm and the line capacitance before the next edge.
vclock clk_src 0 pulse(0 {vdd_logic} 5n {tedge} {tedge} {period/2-tedge} {period})
xbufh clkh clk_src vlogic 0 sg13g2_buf_2
xbufl clkl clk_src vlogic 0 sg13g2_buf_2

* inputs: VMID plus and minus half the difference, sign flipped in every reset phase
.param t1 = {period*0.75+5n}
.param t2 = {period*1.75+5n}
.param t3 = {period*2.75+5n}
vinph inph_src 0 pwl(0 {vdd/2+vdiff/2} {t1} {vdd/2+vdiff/2} {t1+0.1n} {vdd/2-vdiff/2} {t2} {vdd/2-vdiff/2} {t2+0.1n} {vdd/2+vdiff/2} {t3} {vdd/2+vdiff/2} {t3+0.1n} {vdd/2-vdiff/2})
vinnh innh_src 0 pwl(0 {vdd/2-vdiff/2} {t1} {vdd/2-vdiff/2} {t1+0.1n} {vdd/2+vdiff/2} {t2} {vdd/2+vdiff/2} {t2+0.1n} {vdd/2-vdiff/2} {t3} {vdd/2-vdiff/2} {t3+0.1n} {vdd/2+vdiff/2})
vinpl inpl_src 0 pwl(0 {vdd_low/2+vdiff/2} {t1} {vdd_low/2+vdiff/2} {t1+0.1n} {vdd_low/2-vdiff/2} {t2} {vdd_low/2-vdiff/2} {t2+0.1n} {vdd_low/2+vdiff/2} {t3} {vdd_low/2+vdiff/2} {t3+0.1n} {vdd_low/2-vdiff/2})
vinnl innl_src 0 pwl(0 {vdd_low/2-vdiff/2} {t1} {vdd_low/2-vdiff/2} {t1+0.1n} {vdd_low/2+vdiff/2} {t2} {vdd_low/2+vdiff/2} {t2+0.1n} {vdd_low/2-vdiff/2} {t3} {vdd_low/2-vdiff/2} {t3+0.1n} {vdd_low/2+vdiff/2})

* lines: 1 kOhm source and about 705 fF each (21.6 x 21.6 um MIM)
rinph inph_src inph 1k
rinnh innh_src innh 1k
rinpl inpl_src inpl 1k
rinnl innl_src innl 1k
xcinph inph 0 cap_cmim w=21.6u l=21.6u
xcinnh innh 0 cap_cmim w=21.6u l=21.6u
xcinpl inpl 0 cap_cmim w=21.6u l=21.6u
xcinnl innl 0 cap_cmim w=21.6u l=21.6u

* comparators and their loads
xhigh inph innh clkh pd douth vddh vlogic 0 comparator
xlow inpl innl clkl pd doutl vddlow vlogic 0 comparator
xloadh loadh douth vlogic 0 sg13g2_inv_1
xloadl loadl doutl vlogic 0 sg13g2_inv_1

.tran 10p 85n 0 20p

* edge 3 (45 ns) decides +vdiff, edge 4 (65 ns) decides -vdiff
.meas tran dhr trig v(clkh) val={vdd_logic/2} td=40n rise=1 targ v(douth) val={vdd_logic/2} td=40n rise=1
.meas tran dhf trig v(clkh) val={vdd_logic/2} td=60n rise=1 targ v(douth) val={vdd_logic/2} td=60n fall=1
.meas tran dlr trig v(clkl) val={vdd_logic/2} td=40n rise=1 targ v(doutl) val={vdd_logic/2} td=40n rise=1
.meas tran dlf trig v(clkl) val={vdd_logic/2} td=60n rise=1 targ v(doutl) val={vdd_logic/2} td=60n fall=1
.meas tran delay_high_rise_ns param='dhr*1e9'
.meas tran delay_high_fall_ns param='dhf*1e9'
.meas tran delay_low_rise_ns param='dlr*1e9'
.meas tran delay_low_fall_ns param='dlf*1e9'
.meas tran delay_high_ns param='max(dhr,dhf)*1e9'
.meas tran delay_low_ns param='max(dlr,dlf)*1e9'

.end
