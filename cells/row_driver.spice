* row_driver: activation of one row, shifted onto vddr
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt row_driver act sleep a vddr vss

* shifter
xact act a actb vddr vss level_shifter

* sleep clamp
* vddr is off in sleep and the shifter stops driving, so hold the row line at vss
* while sleep (vddc level) is high. Least size, since it only holds a line that nothing drives.
xmca a sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends row_driver
