model line_load: capacitance of the open line switches and of the comparator inputs in reset, on each line

.param tedge = 100p
.param dv = 50m

* switches open, comparator clock low; each block on its own held pair of lines
vddc vddc 0 {vddr}
vddr vddr 0 {vddr}
vddl vddl 0 {vdd_logic}
vmid vmid 0 {vddr/2}
vzero zero 0 0
vswitch_cl switch_cl 0 pwl(0 {vddr/2} 2n {vddr/2} {2n+tedge} {vddr/2+dv})
vswitch_ref switch_ref 0 pwl(0 {vddr/2} 6n {vddr/2} {6n+tedge} {vddr/2+dv})
vcomp_cl comp_cl 0 pwl(0 {vddr/2} 2n {vddr/2} {2n+tedge} {vddr/2+dv})
vcomp_ref comp_ref 0 pwl(0 {vddr/2} 6n {vddr/2} {6n+tedge} {vddr/2+dv})

xswitch zero switch_cl switch_ref vmid vddr vddc 0 line_switches
xcomp comp_cl comp_ref zero zero dout vddr vddl 0 comparator

.tran 10p 10n
.meas tran switch_cl_charge integ i(vswitch_cl) from=1n to=5n
.meas tran switch_ref_charge integ i(vswitch_ref) from=5n to=9n
.meas tran comp_cl_charge integ i(vcomp_cl) from=1n to=5n
.meas tran comp_ref_charge integ i(vcomp_ref) from=5n to=9n
.meas tran switch_coupling_charge integ i(vswitch_ref) from=1n to=5n
.meas tran comp_coupling_charge integ i(vcomp_ref) from=1n to=5n
.end
