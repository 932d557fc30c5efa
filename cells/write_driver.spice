* write_driver: tri-state bit-line drivers on vddr
.subckt write_driver wdata wen bl blb vddr vss

* shifters
xdata wdata data datab vddr vss level_shifter
xenable wen enable enableb vddr vss level_shifter

* bl follows wdata
* Stacked tri-state inverters, so both lines float while wen is low and in sleep, when
* vddr is off and every gate sits at 0 V.
xmpb1 bl enableb pb vddr sg13_lv_pmos w=2u l=0.13u
xmpb2 pb datab vddr vddr sg13_lv_pmos w=2u l=0.13u
xmnb1 bl enable nb vss sg13_lv_nmos w=1u l=0.13u
xmnb2 nb datab vss vss sg13_lv_nmos w=1u l=0.13u

* blb follows the complement
xmpc1 blb enableb pc vddr sg13_lv_pmos w=2u l=0.13u
xmpc2 pc data vddr vddr sg13_lv_pmos w=2u l=0.13u
xmnc1 blb enable nc vss sg13_lv_nmos w=1u l=0.13u
xmnc2 nc data vss vss sg13_lv_nmos w=1u l=0.13u
.ends write_driver
