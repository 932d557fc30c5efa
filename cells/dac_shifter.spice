* dac_shifter: one DAC bit from the logic rail onto VDDR, both edges driven
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
* The shared level_shifter leaves its slow edge to a weak 0.3 / 0.25 um load, which the drawn
* DAC's channel wiring (about 8 fF on each latch node) stretched past the 1.8 ns that a search
* step leaves (layout note, DAC). Here each cross-coupled load sits under a series PMOS gated
* by the input or its complement, so the load that must lose is cut off and the loads can be
* as strong as the pull-downs.
.subckt dac_shifter in out vdd_out vss
* input complement on the output rail; the PMOS takes the release edge, which is the critical one
xmni inb in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi inb in vdd_out vdd_out sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pull-downs
xmn1 n1 in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 n2 inb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series PMOS: off while its side pulls down, and at most 0.24 V of drive when VDDL is 1.08 V under a 1.32 V VDDR
xms1 s1 in vdd_out vdd_out sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xms2 s2 inb vdd_out vdd_out sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cross-coupled loads, as wide as the pull-downs, since no pull-down has to beat them
xmp1 n1 n2 s1 vdd_out sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 n2 n1 s2 vdd_out sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output buffer into the plate driver's gate, 12 um of gate at bit 3
xmno out n1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmpo out n1 vdd_out vdd_out sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
.ends dac_shifter
