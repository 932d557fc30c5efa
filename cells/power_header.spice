* power_header: sleep switch from vddc to the read-out rail vddr
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt power_header pd sleep vddc vddr vss

* pd onto vddc
* Always on, so the header stays off while vddr is down.
xshift pd sleep sleepb vddc vss level_shifter

* header
* L = 0.35 um leaks 0.57 nA at ff, 70 C, 1.32 V against 3.1 nA at minimum length.
* 30 um gives about 200 ohm at ss, 0 C, 1.08 V, so vddr is within 1 % about 7 ns after
* pd falls and recovers from a conversion's charge step in 2 to 3 ns.
xmhead vddr sleep vddc vddc sg13_lv_pmos w=30u l=0.35u ad=10.2p as=10.2p pd=60.68u ps=60.68u

* vddr decoupling, 4 x 0.49 pF
* A 0.4 pC plate step droops vddr by about 0.12 V at ss, 0 C, 1.08 V.
xcdec1 vddr vss cap_cmim w=18u l=18u
xcdec2 vddr vss cap_cmim w=18u l=18u
xcdec3 vddr vss cap_cmim w=18u l=18u
xcdec4 vddr vss cap_cmim w=18u l=18u
.ends power_header
