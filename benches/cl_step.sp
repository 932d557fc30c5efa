* cl_step: compute-line step per count, counts 0 to 16, driven by kit buffers with no logic
.include ../cells/column.spice

.param tseq=40n t0=100n tedge=100p

* supplies and bench references
vddc vddc 0 {vdd_low}
vddl vddl 0 {vdd_logic}
vbuf vbuf 0 {vdd_logic}
vmid_src vmid_s 0 {vdd_low/2}
rmid vmid_s vmid 1k
cmid vmid 0 2p

* weight writes: all ones, one row every 5 ns
vwen wen_s 0 pwl(0 0 5n 0 5.1n {vdd_logic} 95n {vdd_logic} 95.1n 0)
vwdata wdata_s 0 {vdd_logic}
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

* sequence k: reset until 10 ns, rows 0..k-1 active from 15 ns, DAC full scale from 22 ns, sample at 35 ns
vrst rst_s 0 pulse({vdd_logic} 0 {t0+10n} {tedge} {tedge} 27n {tseq})
vfull full_s 0 pulse(0 {vdd_logic} {t0+22n} {tedge} {tedge} 15n {tseq})
vact0 act0_s 0 pulse(0 {vdd_logic} {t0+1*tseq+15n} {tedge} {tedge} 22n {tseq})
vact1 act1_s 0 pulse(0 {vdd_logic} {t0+2*tseq+15n} {tedge} {tedge} 22n {tseq})
vact2 act2_s 0 pulse(0 {vdd_logic} {t0+3*tseq+15n} {tedge} {tedge} 22n {tseq})
vact3 act3_s 0 pulse(0 {vdd_logic} {t0+4*tseq+15n} {tedge} {tedge} 22n {tseq})
vact4 act4_s 0 pulse(0 {vdd_logic} {t0+5*tseq+15n} {tedge} {tedge} 22n {tseq})
vact5 act5_s 0 pulse(0 {vdd_logic} {t0+6*tseq+15n} {tedge} {tedge} 22n {tseq})
vact6 act6_s 0 pulse(0 {vdd_logic} {t0+7*tseq+15n} {tedge} {tedge} 22n {tseq})
vact7 act7_s 0 pulse(0 {vdd_logic} {t0+8*tseq+15n} {tedge} {tedge} 22n {tseq})
vact8 act8_s 0 pulse(0 {vdd_logic} {t0+9*tseq+15n} {tedge} {tedge} 22n {tseq})
vact9 act9_s 0 pulse(0 {vdd_logic} {t0+10*tseq+15n} {tedge} {tedge} 22n {tseq})
vact10 act10_s 0 pulse(0 {vdd_logic} {t0+11*tseq+15n} {tedge} {tedge} 22n {tseq})
vact11 act11_s 0 pulse(0 {vdd_logic} {t0+12*tseq+15n} {tedge} {tedge} 22n {tseq})
vact12 act12_s 0 pulse(0 {vdd_logic} {t0+13*tseq+15n} {tedge} {tedge} 22n {tseq})
vact13 act13_s 0 pulse(0 {vdd_logic} {t0+14*tseq+15n} {tedge} {tedge} 22n {tseq})
vact14 act14_s 0 pulse(0 {vdd_logic} {t0+15*tseq+15n} {tedge} {tedge} 22n {tseq})
vact15 act15_s 0 pulse(0 {vdd_logic} {t0+16*tseq+15n} {tedge} {tedge} 22n {tseq})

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
xba0 act0 act0_s vbuf 0 sg13g2_buf_2
xba1 act1 act1_s vbuf 0 sg13g2_buf_2
xba2 act2 act2_s vbuf 0 sg13g2_buf_2
xba3 act3 act3_s vbuf 0 sg13g2_buf_2
xba4 act4 act4_s vbuf 0 sg13g2_buf_2
xba5 act5 act5_s vbuf 0 sg13g2_buf_2
xba6 act6 act6_s vbuf 0 sg13g2_buf_2
xba7 act7 act7_s vbuf 0 sg13g2_buf_2
xba8 act8 act8_s vbuf 0 sg13g2_buf_2
xba9 act9 act9_s vbuf 0 sg13g2_buf_2
xba10 act10 act10_s vbuf 0 sg13g2_buf_2
xba11 act11 act11_s vbuf 0 sg13g2_buf_2
xba12 act12 act12_s vbuf 0 sg13g2_buf_2
xba13 act13 act13_s vbuf 0 sg13g2_buf_2
xba14 act14 act14_s vbuf 0 sg13g2_buf_2
xba15 act15 act15_s vbuf 0 sg13g2_buf_2

xcol act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen dac3 dac2 dac1 dac0 dach rst cclk pd dout vmid vddc vddl 0 column
* next stage of dout: one logic input
xload dout_b dout vbuf 0 sg13g2_buf_2

* A 500 ps step limit stopped at ff_hot with "timestep too small" at the first write once
* the undrawn blocks carried their shared junctions; 200 ps runs through.
.tran 20p 800n 0 200p
.save v(xcol.cl) v(xcol.ref) v(xcol.vddr)

.control
run
let difference = v(xcol.cl) - v(xcol.ref)
let k = 0
let level = vector(17)
while k < 17
  let t = 100e-9 + k*40e-9 + 35e-9
  meas tran dv find difference at=$&t
  let level[k] = dv
  let k = k + 1
end
let steps = level[1,16] - level[0,15]
let step_min_mv = vecmin(steps)*1000
let step_max_mv = vecmax(steps)*1000
let zero_mv = level[0]*1000
let top_mv = level[16]*1000
meas tran vddr_min min v(xcol.vddr) from=100n to=780n
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "level_k0_mv = $&zero_mv"
echo "level_k16_mv = $&top_mv"
.endc
.end
