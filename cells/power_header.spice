* power_header: sleep switch from vddc to the read-out rail vddr
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt power_header pd sleep vddc vddr vddl vss

* pd complement on the logic rail
* pd sits at VDDL in sleep, which may be 0.24 V below VDDC. An inverter on vddc would then
* leave its PMOS 0.24 V on, about 130 nA at ff, 70 C; on vddl it sees a full level.
xmnb pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpb pdb pd vddl vddl sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pd onto vddc
* Always on, so the header stays off while vddr is down. Only NMOS gates take the logic
* rail's levels, and the pull-downs must beat the cross-coupled loads with a 1.08 V gate
* against a 1.32 V rail.
xmn1 n1 pd vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn2 n2 pdb vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp1 n1 n2 vddc vddc sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp2 n2 n1 vddc vddc sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* header gate
xmns sleep n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmps sleep n1 vddc vddc sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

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
