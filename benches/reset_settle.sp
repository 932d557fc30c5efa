* reset_settle: CL and REF pulled back to VMID from 0.5 V apart, as after a wake
.param vline={vdd}
vvddr vddr 0 {vline}
vbuf vbuf 0 {vdd_logic}
vmid_src vmid_s 0 {vline/2}
rmid vmid_s vmid 1k
cmid vmid 0 2p

* reset pulse from a kit buffer: on at 1 ns for 25 ns
vrst rst_s 0 pulse(0 {vdd_logic} 1n 100p 100p 25n 100n)
xbrst rst rst_s vbuf 0 sg13g2_buf_2

xdut rst cl ref vmid vddr vddr 0 line_switches

* line loads, about 705 fF each
xccl cl 0 cap_cmim w=21.7u l=21.7u
xcref ref 0 cap_cmim w=21.7u l=21.7u

.ic v(cl)={vline/2+0.25} v(ref)={vline/2-0.25}
.tran 10p 30n 0 100p

.control
run
let residual = abs(v(cl) - v(ref))
let offset = v(cl) - v(vmid)
meas tran residual_short find residual at=8.5n
meas tran residual_wake find residual at=26n
meas tran offset_wake find offset at=26n
let residual_short_mv = residual_short*1000
let residual_wake_mv = residual_wake*1000
let offset_wake_mv = offset_wake*1000
echo "reset_residual_short_mv = $&residual_short_mv"
echo "reset_residual_mv = $&residual_wake_mv"
echo "reset_offset_mv = $&offset_wake_mv"
.endc
.end
