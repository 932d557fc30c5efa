* write_driver: tri-state bit-line drivers on vddr
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um)),
* except pb, nb, pc and nc, which the stacked pair shares as one diffusion 0.18 um long (Gat.b) with no contact, half to each
* The layout draws that shared diffusion 0.38 um long and contacted, since the kit's PCell contacts both ends
* of every device. Those four junctions are thus larger in the extracted netlist than here.
.subckt write_driver wdata wen bl blb vddr vss

* shifters
xdata wdata data datab vddr vss level_shifter
xenable wen enable enableb vddr vss level_shifter

* bl follows wdata
* Stacked tri-state inverters, so both lines float while wen is low and in sleep, when
* vddr is off and every gate sits at 0 V.
xmpb1 bl enableb pb vddr sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.18p pd=4.68u ps=2.18u
xmpb2 pb datab vddr vddr sg13_lv_pmos w=2u l=0.13u ad=0.18p as=0.68p pd=2.18u ps=4.68u
xmnb1 bl enable nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.09p pd=2.68u ps=1.18u
xmnb2 nb datab vss vss sg13_lv_nmos w=1u l=0.13u ad=0.09p as=0.34p pd=1.18u ps=2.68u

* blb follows the complement
xmpc1 blb enableb pc vddr sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.18p pd=4.68u ps=2.18u
xmpc2 pc data vddr vddr sg13_lv_pmos w=2u l=0.13u ad=0.18p as=0.68p pd=2.18u ps=4.68u
xmnc1 blb enable nc vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.09p pd=2.68u ps=1.18u
xmnc2 nc data vss vss sg13_lv_nmos w=1u l=0.13u ad=0.09p as=0.34p pd=1.18u ps=2.68u
.ends write_driver
