* cap_dac: 8-4-2-1 + half unit DAC on CL, matched fixed load on REF
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt cap_dac dac3 dac2 dac1 dac0 dach cl ref vddr vss

* bit shifters onto VDDR
xs3 dac3 d3 d3b vddr vss level_shifter
xs2 dac2 d2 d2b vddr vss level_shifter
xs1 dac1 d1 d1b vddr vss level_shifter
xs0 dac0 d0 d0b vddr vss level_shifter
xsh dach dh dhb vddr vss level_shifter

* plate drivers, engaged bit pulls its plates to VSS
* widths follow the load so every plate settles alike (about 0.15 ns)
xn3 p3 d3 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xp3 p3 d3 vddr vddr sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
xn2 p2 d2 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xp2 p2 d2 vddr vddr sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xn1 p1 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp1 p1 d1 vddr vddr sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xn0 p0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp0 p0 d0 vddr vddr sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh ph dh vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xph ph dh vddr vddr sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* CL units, repeated so each carries its own mismatch
xc3a cl p3 cap_cmim w=3.6u l=3.6u
xc3b cl p3 cap_cmim w=3.6u l=3.6u
xc3c cl p3 cap_cmim w=3.6u l=3.6u
xc3d cl p3 cap_cmim w=3.6u l=3.6u
xc3e cl p3 cap_cmim w=3.6u l=3.6u
xc3f cl p3 cap_cmim w=3.6u l=3.6u
xc3g cl p3 cap_cmim w=3.6u l=3.6u
xc3h cl p3 cap_cmim w=3.6u l=3.6u
xc2a cl p2 cap_cmim w=3.6u l=3.6u
xc2b cl p2 cap_cmim w=3.6u l=3.6u
xc2c cl p2 cap_cmim w=3.6u l=3.6u
xc2d cl p2 cap_cmim w=3.6u l=3.6u
xc1a cl p1 cap_cmim w=3.6u l=3.6u
xc1b cl p1 cap_cmim w=3.6u l=3.6u
xc0a cl p0 cap_cmim w=3.6u l=3.6u
* half unit: half the area, so 0.507 of a unit with its perimeter
xcha cl ph cap_cmim w=3.6u l=1.8u

* REF side: copies of the drivers hold 15.5 units at VDDR, so a droop of VDDR moves both lines alike
xrn3 r3 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xrp3 r3 vss vddr vddr sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
xrn2 r2 vss vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xrp2 r2 vss vddr vddr sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xrn1 r1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrp1 r1 vss vddr vddr sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xrn0 r0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrp0 r0 vss vddr vddr sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrnh rh vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrph rh vss vddr vddr sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3a ref r3 cap_cmim w=3.6u l=3.6u
xr3b ref r3 cap_cmim w=3.6u l=3.6u
xr3c ref r3 cap_cmim w=3.6u l=3.6u
xr3d ref r3 cap_cmim w=3.6u l=3.6u
xr3e ref r3 cap_cmim w=3.6u l=3.6u
xr3f ref r3 cap_cmim w=3.6u l=3.6u
xr3g ref r3 cap_cmim w=3.6u l=3.6u
xr3h ref r3 cap_cmim w=3.6u l=3.6u
xr2a ref r2 cap_cmim w=3.6u l=3.6u
xr2b ref r2 cap_cmim w=3.6u l=3.6u
xr2c ref r2 cap_cmim w=3.6u l=3.6u
xr2d ref r2 cap_cmim w=3.6u l=3.6u
xr1a ref r1 cap_cmim w=3.6u l=3.6u
xr1b ref r1 cap_cmim w=3.6u l=3.6u
xr0a ref r0 cap_cmim w=3.6u l=3.6u
xrha ref rh cap_cmim w=3.6u l=1.8u

* wire estimates: the DAC's share of CL and of REF (the cells carry the rest)
ccl cl vss 5f
cref ref vss 5f

* line over each unit's plate border, 0.334 fF a unit in the drawn array
* Without it a cell's unit is 1.5 % larger than a DAC unit, which takes a quarter step off
* the margin at count 15. A half unit has three quarters of a unit's border.
cwc3 cl p3 2.672f
cwc2 cl p2 1.336f
cwc1 cl p1 0.668f
cwc0 cl p0 0.334f
cwch cl ph 0.25f
cwr3 ref r3 2.672f
cwr2 ref r2 1.336f
cwr1 ref r1 0.668f
cwr0 ref r0 0.334f
cwrh ref rh 0.25f
.ends cap_dac
