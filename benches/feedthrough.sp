* feedthrough: CL - REF moved by the sixteen row lines switching together, every weight 0, at vdd_low
.include ../cells/column.spice

.param tedge=100p tact=115n

* supplies and bench references
vddc vddc 0 {vdd_low}
vddl vddl 0 {vdd_logic}
vbuf vbuf 0 {vdd_logic}
vmid_src vmid_s 0 {vdd_low/2}
rmid vmid_s vmid 1k
cmid vmid 0 2p

* weight writes: all zeros, one row every 5 ns
vwen wen_s 0 pwl(0 0 5n 0 5.1n {vdd_logic} 95n {vdd_logic} 95.1n 0)
vwdata wdata_s 0 0
vwl0 wl0_s 0 pulse(0 {vdd_logic} 10n {tedge} {tedge} 4n 1)
vwl1 wl1_s 0 pulse(0 {vdd_logic} 15n {tedge} {tedge} 4n 1)
vwl2 wl2_s 0 pulse(0 {vdd_logic} 20n {tedge} {tedge} 4n 1)
vwl3 wl3_s 0 pulse(0 {vdd_logic} 25n {tedge} {tedge} 4n 1)
vwl4 wl4_s 0 pulse(0 {vdd_logic} 30n {tedge} {tedge} 4n 1)
vwl5 wl5_s 0 pulse(0 {vdd_logic} 35n {tedge} {tedge} 4n 1)
vwl6 wl6_s 0 pulse(0 {vdd_logic} 40n {tedge} {tedge} 4n 1)
vwl7 wl7_s 0 pulse(0 {vdd_logic} 45n {tedge} {tedge} 4n 1)
vwl8 wl8_s 0 pulse(0 {vdd_logic} 50n {tedge} {tedge} 4n 1)
vwl9 wl9_s 0 pulse(0 {vdd_logic} 55n {tedge} {tedge} 4n 1)
vwl10 wl10_s 0 pulse(0 {vdd_logic} 60n {tedge} {tedge} 4n 1)
vwl11 wl11_s 0 pulse(0 {vdd_logic} 65n {tedge} {tedge} 4n 1)
vwl12 wl12_s 0 pulse(0 {vdd_logic} 70n {tedge} {tedge} 4n 1)
vwl13 wl13_s 0 pulse(0 {vdd_logic} 75n {tedge} {tedge} 4n 1)
vwl14 wl14_s 0 pulse(0 {vdd_logic} 80n {tedge} {tedge} 4n 1)
vwl15 wl15_s 0 pulse(0 {vdd_logic} 85n {tedge} {tedge} 4n 1)

* reset opens at 105 ns, the sixteen activations rise together at tact and fall 25 ns later
vrst rst_s 0 pwl(0 {vdd_logic} 105n {vdd_logic} {105n+tedge} 0)
vfull full_s 0 0
vact act_s 0 pwl(0 0 {tact} 0 {tact+tedge} {vdd_logic} {tact+25n} {vdd_logic} {tact+25n+tedge} 0)

* kit buffers in front of every column input
xbwen wen wen_s vbuf 0 sg13g2_buf_2
xbwdata wdata wdata_s vbuf 0 sg13g2_buf_2
xbrst rst rst_s vbuf 0 sg13g2_buf_2
xbd3 dac3 full_s vbuf 0 sg13g2_buf_2
xbd2 dac2 full_s vbuf 0 sg13g2_buf_2
xbd1 dac1 full_s vbuf 0 sg13g2_buf_2
xbd0 dac0 full_s vbuf 0 sg13g2_buf_2
xbdh dach full_s vbuf 0 sg13g2_buf_2
xbclk cclk 0 vbuf 0 sg13g2_buf_2
xbpd pd 0 vbuf 0 sg13g2_buf_2
xbwl0 wl0 wl0_s vbuf 0 sg13g2_buf_2
xbwl1 wl1 wl1_s vbuf 0 sg13g2_buf_2
xbwl2 wl2 wl2_s vbuf 0 sg13g2_buf_2
xbwl3 wl3 wl3_s vbuf 0 sg13g2_buf_2
xbwl4 wl4 wl4_s vbuf 0 sg13g2_buf_2
xbwl5 wl5 wl5_s vbuf 0 sg13g2_buf_2
xbwl6 wl6 wl6_s vbuf 0 sg13g2_buf_2
xbwl7 wl7 wl7_s vbuf 0 sg13g2_buf_2
xbwl8 wl8 wl8_s vbuf 0 sg13g2_buf_2
xbwl9 wl9 wl9_s vbuf 0 sg13g2_buf_2
xbwl10 wl10 wl10_s vbuf 0 sg13g2_buf_2
xbwl11 wl11 wl11_s vbuf 0 sg13g2_buf_2
xbwl12 wl12 wl12_s vbuf 0 sg13g2_buf_2
xbwl13 wl13 wl13_s vbuf 0 sg13g2_buf_2
xbwl14 wl14 wl14_s vbuf 0 sg13g2_buf_2
xbwl15 wl15 wl15_s vbuf 0 sg13g2_buf_2
xba0 act0 act_s vbuf 0 sg13g2_buf_2
xba1 act1 act_s vbuf 0 sg13g2_buf_2
xba2 act2 act_s vbuf 0 sg13g2_buf_2
xba3 act3 act_s vbuf 0 sg13g2_buf_2
xba4 act4 act_s vbuf 0 sg13g2_buf_2
xba5 act5 act_s vbuf 0 sg13g2_buf_2
xba6 act6 act_s vbuf 0 sg13g2_buf_2
xba7 act7 act_s vbuf 0 sg13g2_buf_2
xba8 act8 act_s vbuf 0 sg13g2_buf_2
xba9 act9 act_s vbuf 0 sg13g2_buf_2
xba10 act10 act_s vbuf 0 sg13g2_buf_2
xba11 act11 act_s vbuf 0 sg13g2_buf_2
xba12 act12 act_s vbuf 0 sg13g2_buf_2
xba13 act13 act_s vbuf 0 sg13g2_buf_2
xba14 act14 act_s vbuf 0 sg13g2_buf_2
xba15 act15 act_s vbuf 0 sg13g2_buf_2

xcol act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen dac3 dac2 dac1 dac0 dach rst cclk pd dout vmid vddc vddl 0 column
* next stage of dout: one logic input
xload dout_b dout vbuf 0 sg13g2_buf_2

.tran 20p 170n 0 500p
.save v(xcol.cl) v(xcol.ref)

.control
run
let difference = v(xcol.cl) - v(xcol.ref)
meas tran before find difference at=114n
meas tran high find difference at=139n
meas tran after find difference at=164n
let rise_mv = abs(high - before)*1000
let fall_mv = abs(after - high)*1000
let feedthrough_mv = rise_mv
if fall_mv > rise_mv
  let feedthrough_mv = fall_mv
end
echo "feedthrough_rise_mv = $&rise_mv"
echo "feedthrough_fall_mv = $&fall_mv"
echo "feedthrough_mv = $&feedthrough_mv"
.endc
.end
