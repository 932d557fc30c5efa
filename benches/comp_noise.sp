comp_noise: input-referred noise of the comparator's input stage over its integration window, an estimate

* ngspice has no periodic noise analysis, so the window comes from a transient of the whole
* comparator, and the noise from .noise on its input pair and tail, biased as during the fall of
* Vi. The pair and tail here must keep the sizes of cells/comparator.spice (tests/test_noise_deck.py).

.param vdiff = 5m
.param tedge = 0.1n

* supplies
vhigh vddh 0 {vdd}
vlow vddlow 0 {vdd_low}
vlogic vlogic 0 {vdd_logic}
vpd pd 0 0

* integration window: clock edge to the release of the auxiliary latch
vclock clk_src 0 pulse(0 {vdd_logic} 2n {tedge} {tedge} 10n 20n)
xbufh clkh clk_src vlogic 0 sg13g2_buf_2
xbufl clkl clk_src vlogic 0 sg13g2_buf_2
vinph inph 0 {vdd/2+vdiff/2}
vinnh innh 0 {vdd/2-vdiff/2}
vinpl inpl 0 {vdd_low/2+vdiff/2}
vinnl innl 0 {vdd_low/2-vdiff/2}
xhigh inph innh clkh pd douth vddh vlogic 0 comparator
xlow inpl innl clkl pd doutl vddlow vlogic 0 comparator
xloadh loadh douth vlogic 0 sg13g2_inv_1
xloadl loadl doutl vlogic 0 sg13g2_inv_1

* input stages during the fall of Vi, with Vi held at half the rail through sensing sources
vsupl supl 0 {vdd_low}
vcml cml 0 {vdd_low/2}
vinl gatel cml dc 0 ac 1
vsensepl supl_half vipl 0
vsensenl supl_half vinl 0
vhalfl supl_half 0 {vdd_low/2}
xm1pl vipl cml taill 0 sg13_lv_nmos w=20u l=0.8u
xm1nl vinl gatel taill 0 sg13_lv_nmos w=20u l=0.8u
xs0l taill supl 0 0 sg13_lv_nmos w=1.5u l=0.13u
hpl outpl 0 vsensepl 1
hnl outnl 0 vsensenl 1

vsuph suph 0 {vdd}
vcmh cmh 0 {vdd/2}
vinh gateh cmh dc 0 ac 1
vsenseph suph_half viph 0
vsensenh suph_half vinh 0
vhalfh suph_half 0 {vdd/2}
xm1ph viph cmh tailh 0 sg13_lv_nmos w=20u l=0.8u
xm1nh vinh gateh tailh 0 sg13_lv_nmos w=20u l=0.8u
xs0h tailh suph 0 0 sg13_lv_nmos w=1.5u l=0.13u
hph outph 0 vsenseph 1
hnh outnh 0 vsensenh 1

* thresholds for the control block
.csparam half_high = {vdd/2}
.csparam half_low = {vdd_low/2}

.control
tran 5p 8n
meas tran tclkh when v(xhigh.clkr)=$&half_high rise=1
meas tran tauxh when v(xhigh.vauxp)=0.1 rise=1
meas tran tclkl when v(xlow.clkr)=$&half_low rise=1
meas tran tauxl when v(xlow.vauxp)=0.1 rise=1
let window_high = tauxh - tclkh
let window_low = tauxl - tclkl
let window_high_ns = window_high*1e9
let window_low_ns = window_low*1e9
echo "window_high_ns = $&window_high_ns"
echo "window_low_ns = $&window_low_ns"

* An integrator over T passes white noise in a bandwidth of 1/(2T). The sweep starts at 10 kHz,
* below which flicker noise moves slower than a conversion and reads as offset.
let fmax_low = 0.5/window_low
let fmax_high = 0.5/window_high
set fmax_low = $&fmax_low
set fmax_high = $&fmax_high

* inoise_total is already the rms value
noise v(outpl,outnl) vinl dec 50 10k $fmax_low
setplot noise2
let noise_low_mv = inoise_total*1e3
echo "noise_low_mv = $&noise_low_mv"
noise v(outph,outnh) vinh dec 50 10k $fmax_high
setplot noise4
let noise_high_mv = inoise_total*1e3
echo "noise_high_mv = $&noise_high_mv"
.endc

.end
