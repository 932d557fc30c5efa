* line_balance: capacitance of CL and of REF on the whole extracted column, each stepped with the other held
.param dv=50m
.param vline={vdd}

* supplies; the header is on, the switches open, the comparator in reset
vcolumn vddc 0 {vline}
vlogic vddl 0 {vdd_logic}
vmid vmid 0 {vline/2}

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 dout vmid vddc vddl 0 column
cdout dout 0 2f

* every weight 0, so that the stores and plates sit in one state and not at their balance points
.ic v(xcol.xarray_xcell0_q)=0 v(xcol.xarray_xcell0_qb)={vline} v(xcol.xarray_xcell1_q)=0 v(xcol.xarray_xcell1_qb)={vline} v(xcol.xarray_xcell2_q)=0 v(xcol.xarray_xcell2_qb)={vline} v(xcol.xarray_xcell3_q)=0 v(xcol.xarray_xcell3_qb)={vline}
.ic v(xcol.xarray_xcell4_q)=0 v(xcol.xarray_xcell4_qb)={vline} v(xcol.xarray_xcell5_q)=0 v(xcol.xarray_xcell5_qb)={vline} v(xcol.xarray_xcell6_q)=0 v(xcol.xarray_xcell6_qb)={vline} v(xcol.xarray_xcell7_q)=0 v(xcol.xarray_xcell7_qb)={vline}
.ic v(xcol.xarray_xcell8_q)=0 v(xcol.xarray_xcell8_qb)={vline} v(xcol.xarray_xcell9_q)=0 v(xcol.xarray_xcell9_qb)={vline} v(xcol.xarray_xcell10_q)=0 v(xcol.xarray_xcell10_qb)={vline} v(xcol.xarray_xcell11_q)=0 v(xcol.xarray_xcell11_qb)={vline}
.ic v(xcol.xarray_xcell12_q)=0 v(xcol.xarray_xcell12_qb)={vline} v(xcol.xarray_xcell13_q)=0 v(xcol.xarray_xcell13_qb)={vline} v(xcol.xarray_xcell14_q)=0 v(xcol.xarray_xcell14_qb)={vline} v(xcol.xarray_xcell15_q)=0 v(xcol.xarray_xcell15_qb)={vline}

* The lines are inner nets of the column, so the sources reach them by their hierarchical names.
vcl xcol.cl 0 pwl(0 {vline/2} 2n {vline/2} 2.1n {vline/2+dv})
vref xcol.ref 0 pwl(0 {vline/2} 6n {vline/2} 6.1n {vline/2+dv})

.tran 10p 10n

.control
run
meas tran cl_charge integ i(vcl) from=1n to=5n
meas tran ref_charge integ i(vref) from=5n to=9n
meas tran coupling_charge integ i(vref) from=1n to=5n
let dv = 0.05
let cl_cap_ff = -cl_charge/dv*1e15
let ref_cap_ff = -ref_charge/dv*1e15
let coupling_cap_ff = coupling_charge/dv*1e15
let line_cap_difference_ff = cl_cap_ff - ref_cap_ff
let line_cap_mismatch_pct = 100*abs(line_cap_difference_ff)/ref_cap_ff
echo "cl_cap_ff = $&cl_cap_ff"
echo "ref_cap_ff = $&ref_cap_ff"
echo "coupling_cap_ff = $&coupling_cap_ff"
echo "line_cap_difference_ff = $&line_cap_difference_ff"
echo "line_cap_mismatch_pct = $&line_cap_mismatch_pct"
.endc
.end
