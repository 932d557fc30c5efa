comp_offset: comparator input offset at both column supplies by a successive-approximation search

.param period = 10n
.param tedge = 0.1n
.param decisions = 8
.param first_step = 16m
.param last_step = {first_step*pow(0.5, decisions-1)}
.param reach = {first_step*(2-pow(0.5, decisions-1))}
.param tstart = {period+5n}
.param tstop = {tstart+decisions*period}

* supplies
vlow vlow_src 0 {vdd_low}
rlow vlow_src vddlow 2
vhigh vhigh_src 0 {vdd}
rhigh vhigh_src vddhigh 2
vlogic vlogic_src 0 {vdd_logic}
rlogic vlogic_src vlogic 2
vpd pd 0 0

* clock through kit buffers
vclock clk_src 0 pulse(0 {vdd_logic} 5n {tedge} {tedge} {period/2-tedge} {period})
xbuflow clklow clk_src vlogic 0 sg13g2_buf_2
xbufhigh clkhigh clk_src vlogic 0 sg13g2_buf_2

* search
* While dout is held in the reset half, a 1 ns window moves the input difference by
* first_step/2^k against decision k. Eight decisions reach +-31.875 mV and end within
* 0.125 mV of the switching point. The first edge only sets the output latch and is not used.
vwindow window 0 pulse(0 1 {tstart+period/2+1n} 10p 10p {1n-10p} {period})
bsteplow 0 difflow i={v(window)*(v(doutlow) > vdd_logic/2 ? -1 : 1)*first_step*pow(0.5, floor((time-tstart)/period))}
cdifflow difflow 0 1n
rdifflow difflow 0 1e12
bstephigh 0 diffhigh i={v(window)*(v(douthigh) > vdd_logic/2 ? -1 : 1)*first_step*pow(0.5, floor((time-tstart)/period))}
cdiffhigh diffhigh 0 1n
rdiffhigh diffhigh 0 1e12

* reach guard
* A search that never turned back ends at its reach, whatever the offset beyond it, so
* the gate below never rises for it and the measure fails instead of reading the bound.
vfinish finish 0 pulse(0 1 {tstop-2n} 10p 10p 1n 1)
bendlow endlow 0 v={v(finish)*(abs(v(difflow)) < reach-last_step ? 1 : 0)}
bendhigh endhigh 0 v={v(finish)*(abs(v(diffhigh)) < reach-last_step ? 1 : 0)}

* inputs: VMID plus and minus half the difference
binplow inplow_src 0 v={vdd_low/2+v(difflow)/2}
binnlow innlow_src 0 v={vdd_low/2-v(difflow)/2}
binphigh inphigh_src 0 v={vdd/2+v(diffhigh)/2}
binnhigh innhigh_src 0 v={vdd/2-v(diffhigh)/2}

* lines: 1 kOhm source and about 705 fF each (21.6 x 21.6 um MIM)
rinplow inplow_src inplow 1k
rinnlow innlow_src innlow 1k
rinphigh inphigh_src inphigh 1k
rinnhigh innhigh_src innhigh 1k
xcinplow inplow 0 cap_cmim w=21.6u l=21.6u
xcinnlow innlow 0 cap_cmim w=21.6u l=21.6u
xcinphigh inphigh 0 cap_cmim w=21.6u l=21.6u
xcinnhigh innhigh 0 cap_cmim w=21.6u l=21.6u

* comparators, each with its own mismatch draw, and their loads
xlow inplow innlow clklow pd doutlow vddlow vlogic 0 comparator
xhigh inphigh innhigh clkhigh pd douthigh vddhigh vlogic 0 comparator
xloadlow loadlow doutlow vlogic 0 sg13g2_inv_1
xloadhigh loadhigh douthigh vlogic 0 sg13g2_inv_1

.tran 20p {tstop} 0 400p

.meas tran difference find v(difflow) when v(endlow)=0.5 rise=1
.meas tran difference_high find v(diffhigh) when v(endhigh)=0.5 rise=1
.meas tran offset_mv param='difference*1e3'
.meas tran offset_high_mv param='difference_high*1e3'

.end
