* column_rig: supplies, VMID, SAR clock, logic and the column, shared by the whole-column benches

* reltol 1e-3 saves a quarter of the time of 1e-4. At 3e-3, steps rejected at ss_cold
* after a clock event rewound ngspice behind Icarus, which d_cosim cannot follow.
.option reltol=1e-3

* The operating point does not converge at ss_cold, so the decks start from zero (uic)
* and the bench supplies ramp up over tramp, which each deck sets.

* supplies through a source resistance, with board decoupling and a meter at each column pin
vvddc vddc_s 0 pwl(0 0 {tramp} {vcol})
rvddc vddc_s vddc_b 0.5
cvddc vddc_b 0 100p
vpin_vddc vddc_b vddc 0
vvddl vddl_s 0 pwl(0 0 {tramp} {vdd_logic})
rvddl vddl_s vddl_b 0.5
cvddl vddl_b 0 100p
vpin_vddl vddl_b vddl 0
vbuf vbuf 0 pwl(0 0 {tramp} {vdd_logic})

* VMID from the bench through 1 kOhm
vmid_src vmid_s 0 pwl(0 0 {tramp} {vcol/2})
rmid vmid_s vmid_b 1k
cmid vmid_b 0 2p
vpin_vmid vmid_b vmid 0

* SAR clock through a kit buffer
* Each deck sets clock_pulses (0 runs the clock without end) and clock_resume. A
* clock stopped in the source, not gated, leaves no breakpoints in a long sleep.
vclk clk_a 0 pulse(0 {vdd_logic} 1n 50p 50p {tclk/2-50p} {tclk} {clock_pulses})
vclk_resume clk_s clk_a pulse(0 {vdd_logic} {clock_resume} 50p 50p {tclk/2-50p} {tclk})
xbclk clk clk_s vbuf 0 sg13g2_buf_2

.include cosim/logic_io.inc

xcol act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen dac3 dac2 dac1 dac0 dach rst cclk pd dout vmid vddc vddl 0 column
