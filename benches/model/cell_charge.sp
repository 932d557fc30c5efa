model cell_charge: charge of one cell onto a held compute line, and its share of the line capacitance

.param tedge = 100p
.param dv = 50m

* store holds 1, bit lines quiet
vddc vddc 0 {vddr}
vbl bl 0 {vddr}
vblb blb 0 0
vwl wl 0 0
.ic v(xcell.q)={vddr} v(xcell.qb)=0

* row line to VDDR at 2 ns with CL held at VMID, then CL stepped by dv at 8 ns
va a 0 pwl(0 0 2n 0 {2n+tedge} {vddr})
vcl cl 0 pwl(0 {vddr/2} 8n {vddr/2} {8n+tedge} {vddr/2+dv})

xcell wl bl blb a cl vddc 0 bitcell

.tran 10p 14n
.meas tran plate_charge integ i(vcl) from=1n to=7n
.meas tran line_charge integ i(vcl) from=7n to=13n
.end
