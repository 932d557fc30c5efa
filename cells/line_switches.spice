* line_switches: matched reset switches of CL and REF to VMID
.subckt line_switches rst cl ref vmid vddr vddc vss
* NMOS gates ride on VDDL through rst, so they keep 0.65 V of drive at 0.85 V VDDC.
* L = 0.5u has the lowest on-resistance here, since the threshold falls with length.
* 4 um: at 8 um its channel charge left CL 1 to 2.5 mV above REF at 0.8 V, ff_hot.
xncl cl rst vmid vss sg13_lv_nmos w=4u l=0.5u
xnref ref rst vmid vss sg13_lv_nmos w=4u l=0.5u

* PMOS halves carry the reset when VDDC is high and VDDL low (VMID 0.66 V, NMOS Vgs 0.42 V)
* Bodies on vddc, not vddr: in sleep vddr falls below VMID and their p+ would forward-bias.
* 12 um (4 um before the DAC was drawn): the reset's 7.5 ns at ss_cold, 1.08 V must settle the
* drawn DAC's fast release; smallest 1.2 V margin there 11.0 mV at 4 um, 11.8 at 12, no more at 16.
xshift rst rst_r rst_rb vddr vss level_shifter
xpcl cl rst_rb vmid vddc sg13_lv_pmos w=12u l=0.13u
xpref ref rst_rb vmid vddc sg13_lv_pmos w=12u l=0.13u
.ends line_switches
