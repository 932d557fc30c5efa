* level_shifter: cross-coupled up/down shifter, buffered true and complement outputs
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt level_shifter in out outb vdd_out vss
* input complement on the output rail, so nothing on the input rail stays powered
xmni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpi inb in vdd_out vdd_out sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pull-downs must beat the cross-coupled loads with a 0.85 V gate against a 1.32 V rail
xmn1 n1 in vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn2 n2 inb vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* weak, long loads
xmp1 n1 n2 vdd_out vdd_out sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp2 n2 n1 vdd_out vdd_out sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output buffers
xmno1 out n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpo1 out n1 vdd_out vdd_out sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmno2 outb n2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpo2 outb n2 vdd_out vdd_out sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends level_shifter
