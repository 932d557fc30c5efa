* dac_ratio: charge of each DAC bit onto a held CL against bit 0's
.param tedge = 100p

* bench supplies
vlogic vddl 0 {vdd_logic}
vcolumn vddr 0 {vdd}
vcl cl 0 {vdd/2}
vref ref 0 {vdd/2}

* bits engaged one at a time from kit buffers on the logic rail, 4 ns apart
vb3 b3 0 pwl(0 0 2n 0 {2n+tedge} {vdd_logic})
vb2 b2 0 pwl(0 0 6n 0 {6n+tedge} {vdd_logic})
vb1 b1 0 pwl(0 0 10n 0 {10n+tedge} {vdd_logic})
vb0 b0 0 pwl(0 0 14n 0 {14n+tedge} {vdd_logic})
vbh bh 0 pwl(0 0 18n 0 {18n+tedge} {vdd_logic})
xbuf3 dac3 b3 vddl 0 sg13g2_buf_2
xbuf2 dac2 b2 vddl 0 sg13g2_buf_2
xbuf1 dac1 b1 vddl 0 sg13g2_buf_2
xbuf0 dac0 b0 vddl 0 sg13g2_buf_2
xbufh dach bh vddl 0 sg13g2_buf_2

xdac dac3 dac2 dac1 dac0 dach cl ref vddr 0 cap_dac

.tran 5p 22n

.control
run
meas tran bit3_charge integ i(vcl) from=1n to=5n
meas tran bit2_charge integ i(vcl) from=5n to=9n
meas tran bit1_charge integ i(vcl) from=9n to=13n
meas tran bit0_charge integ i(vcl) from=13n to=17n
meas tran half_charge integ i(vcl) from=17n to=21n

* Each bit against its weight times bit 0, as a ratio and in steps of bit 0's charge
* The figure is the one in steps, which is what a decision's margin loses. As a ratio the half unit
* alone sits well high, since the kit's perimeter term and its border under CL do not halve.
let ratio3 = (bit3_charge/(8*bit0_charge) - 1)*100
let ratio2 = (bit2_charge/(4*bit0_charge) - 1)*100
let ratio1 = (bit1_charge/(2*bit0_charge) - 1)*100
let ratioh = (half_charge/(0.5*bit0_charge) - 1)*100
let worst = abs(8*ratio3)
if abs(4*ratio2) gt worst
  let worst = abs(4*ratio2)
end
if abs(2*ratio1) gt worst
  let worst = abs(2*ratio1)
end
if abs(0.5*ratioh) gt worst
  let worst = abs(0.5*ratioh)
end
let bit0_fc = -bit0_charge*1e15
echo "bit0_charge_fc = $&bit0_fc"
echo "bit3_ratio_error_pct = $&ratio3"
echo "bit2_ratio_error_pct = $&ratio2"
echo "bit1_ratio_error_pct = $&ratio1"
echo "half_ratio_error_pct = $&ratioh"
echo "step_error_pct = $&worst"
.endc
.end
