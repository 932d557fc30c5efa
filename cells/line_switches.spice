* line_switches: matched reset switches of CL and REF to VMID
.subckt line_switches rst cl ref vmid vddr vss
* NMOS gates ride on VDDL through rst, so they keep 0.65 V of drive at 0.85 V VDDC.
* L = 0.5u has the lowest on-resistance here, since the threshold falls with length.
xncl cl rst vmid vss sg13_lv_nmos w=4u l=0.5u
xnref ref rst vmid vss sg13_lv_nmos w=4u l=0.5u

* PMOS halves carry the reset when VDDC is high and VDDL low (VMID 0.66 V, NMOS Vgs 0.42 V)
xshift rst rst_r rst_rb vddr vss level_shifter
xpcl cl rst_rb vmid vddr sg13_lv_pmos w=4u l=0.13u
xpref ref rst_rb vmid vddr sg13_lv_pmos w=4u l=0.13u

* wire estimate, VMID strap to both switches
cvmid vmid vss 4f
.ends line_switches
