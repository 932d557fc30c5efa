comp_offset: comparator input offset at vdd_low by a successive-approximation search of the input difference

.param period = 10n
.param tedge = 0.1n
.param decisions = 8
.param first_step = 16m
.param tstart = {period+5n}
.param tstop = {tstart+decisions*period}

* supplies
vcolumn vddr_src 0 {vdd_low}
rcolumn vddr_src vddr 2
vlogic vlogic_src 0 {vdd_logic}
rlogic vlogic_src vlogic 2
vpd pd 0 0

* clock through a kit buffer
vclock clk_src 0 pulse(0 {vdd_logic} 5n {tedge} {tedge} {period/2-tedge} {period})
xbuf clk clk_src vlogic 0 sg13g2_buf_2

* search
* While dout is held in the reset half, a 1 ns window moves the input difference by
* first_step/2^k against decision k. Eight decisions reach +-32 mV and end within
* 0.125 mV of the switching point. A sample beyond the reach reads the bound, so the
* measure never fails. The first edge only sets the SR latch and is not used.
vwindow window 0 pulse(0 1 {tstart+period/2+1n} 10p 10p {1n-10p} {period})
bstep 0 diff i={v(window)*(v(dout) > vdd_logic/2 ? -1 : 1)*first_step*pow(0.5, floor((time-tstart)/period))}
cdiff diff 0 1n
rdiff diff 0 1e12

* inputs: VMID plus and minus half the difference
binp inp_src 0 v={vdd_low/2+v(diff)/2}
binn inn_src 0 v={vdd_low/2-v(diff)/2}

* lines: 1 kOhm source and about 705 fF each (21.6 x 21.6 um MIM)
rinp inp_src inp 1k
rinn inn_src inn 1k
xcinp inp 0 cap_cmim w=21.6u l=21.6u
xcinn inn 0 cap_cmim w=21.6u l=21.6u

xdut inp inn clk pd dout vddr vlogic 0 comparator
xload load dout vlogic 0 sg13g2_inv_1

.tran 20p {tstop} 0 400p

.meas tran difference find v(diff) at={tstop-1n}
.meas tran offset_mv param='difference*1e3'

.end
