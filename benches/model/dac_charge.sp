model dac_charge: charge of each DAC bit onto a held compute line, the DAC's line capacitances and REF's plates

.param tedge = 100p
.param dv = 50m

* bits engaged one at a time, then CL, REF and VDDR stepped by dv
vddr vddr 0 pwl(0 {vddr} 30n {vddr} {30n+tedge} {vddr+dv})
vd3 d3 0 pwl(0 0 2n 0 {2n+tedge} {vdd_logic})
vd2 d2 0 pwl(0 0 6n 0 {6n+tedge} {vdd_logic})
vd1 d1 0 pwl(0 0 10n 0 {10n+tedge} {vdd_logic})
vd0 d0 0 pwl(0 0 14n 0 {14n+tedge} {vdd_logic})
vdh dh 0 pwl(0 0 18n 0 {18n+tedge} {vdd_logic})
vcl cl 0 pwl(0 {vddr/2} 22n {vddr/2} {22n+tedge} {vddr/2+dv})
vref ref 0 pwl(0 {vddr/2} 26n {vddr/2} {26n+tedge} {vddr/2+dv})

xdac d3 d2 d1 d0 dh cl ref vddr 0 cap_dac

.tran 10p 34n
.meas tran bit3_charge integ i(vcl) from=1n to=5n
.meas tran bit2_charge integ i(vcl) from=5n to=9n
.meas tran bit1_charge integ i(vcl) from=9n to=13n
.meas tran bit0_charge integ i(vcl) from=13n to=17n
.meas tran half_charge integ i(vcl) from=17n to=21n
.meas tran line_charge integ i(vcl) from=21n to=25n
.meas tran coupling_charge integ i(vref) from=21n to=25n
.meas tran ref_line_charge integ i(vref) from=25n to=29n
.meas tran ref_plate_charge integ i(vref) from=29n to=33n
.end
