* bitcell: 9T1C charge cell, 6T store with the plate driven to a AND weight
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um)),
* except q, qb and the plate, where two devices in series share one contacted diffusion 0.38 um long, half to each
.subckt bitcell wl bl blb a cl ref vddc vss

* store
* Long, narrow pull-ups so that the access device wins at sf, 0 C, 0.85 V. The store is
* never read through its bit lines, so it needs no read margin.
xmpu1 q qb vddc vddc sg13_lv_pmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpu2 qb q vddc vddc sg13_lv_pmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpd1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xmpd2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u

* access
xmax1 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmax2 blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u

* plate drive
* The gate passes a while the weight is 1 and N2 holds the plate at vss while it is 0,
* so the plate is never left floating. The PMOS body sits on vddc because a swings to vddr.
xmtn a q plate vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmtp a qb plate vddc sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 plate qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u

* unit cap, plate on the bottom
xcu cl plate cap_cmim w=3.6u l=3.6u

* REF's stand-in for this row, plate on VSS
* REF runs beside CL through every cell, so both lines see the same length and crossings.
xcref ref vss cap_cmim w=3.6u l=3.6u

.ends bitcell
