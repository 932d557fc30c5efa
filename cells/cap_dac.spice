* cap_dac: 8-4-2-1 + half unit DAC on CL, matched fixed load on REF
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt cap_dac dac3 dac2 dac1 dac0 dach cl ref vddr vss

* bit shifters onto VDDR, both edges driven (dac_shifter)
xs3 dac3 d3 vddr vss dac_shifter
xs2 dac2 d2 vddr vss dac_shifter
xs1 dac1 d1 vddr vss dac_shifter
xs0 dac0 d0 vddr vss dac_shifter
xsh dach dh vddr vss dac_shifter

* plate drivers, engaged bit pulls its plates to VSS
* widths follow the drawn load (units, Metal4 line and the neighbouring plates: about 140, 85, 45,
* 25 and 22 fF), so that each plate settles within 0.5 % about 1 ns after its bit at ss_cold
xn3 p3 d3 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp3 p3 d3 vddr vddr sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xn2 p2 d2 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xp2 p2 d2 vddr vddr sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
xn1 p1 d1 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xp1 p1 d1 vddr vddr sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xn0 p0 d0 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xp0 p0 d0 vddr vddr sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
xnh ph dh vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xph ph dh vddr vddr sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u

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
* half unit: 1.765 um long, since the perimeter term does not halve (0.509 of a unit at 1.8 um, extracted)
xcha cl ph cap_cmim w=3.6u l=1.765u

* REF side: copies of the drivers hold 15.5 units at VDDR, so a droop of VDDR moves both lines alike
xrn3 r3 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp3 r3 vss vddr vddr sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrn2 r2 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xrp2 r2 vss vddr vddr sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
xrn1 r1 vss vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xrp1 r1 vss vddr vddr sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xrn0 r0 vss vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xrp0 r0 vss vddr vddr sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
xrnh rh vss vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xrph rh vss vddr vddr sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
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
xrha ref rh cap_cmim w=3.6u l=1.765u

* dummies at the far end of both unit columns, both plates on VSS
xdummy_cl vss vss cap_cmim w=3.6u l=3.6u
xdummy_ref vss vss cap_cmim w=3.6u l=3.6u
.ends cap_dac
