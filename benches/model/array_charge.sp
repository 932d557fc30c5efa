model array_charge: charge of the sixteen cells onto a held compute line, and the array's share of both lines

.param tedge = 100p
.param dv = 50m

* every weight written 1 through the bit lines in the first 3 ns, then the word lines low
vddc vddc 0 {vddr}
vbl bl 0 {vddr}
vblb blb 0 0
vwl wl 0 pwl(0 {vddr} 3n {vddr} {3n+tedge} 0)

* the sixteen row lines to VDDR at 6 ns with both lines held at VMID, then CL stepped by dv
* at 12 ns and REF at 18 ns
va a 0 pwl(0 0 6n 0 {6n+tedge} {vddr})
vcl cl 0 pwl(0 {vddr/2} 12n {vddr/2} {12n+tedge} {vddr/2+dv})
vref ref 0 pwl(0 {vddr/2} 18n {vddr/2} {18n+tedge} {vddr/2+dv})

xarray wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ a a a a a a a a a a a a a a a a
+ bl blb cl ref vddc 0 array

.tran 10p 24n
.meas tran plate_charge integ i(vcl) from=5n to=11n
.meas tran line_charge integ i(vcl) from=11n to=17n
.meas tran coupling_charge integ i(vref) from=11n to=17n
.meas tran ref_line_charge integ i(vref) from=17n to=23n
.end
