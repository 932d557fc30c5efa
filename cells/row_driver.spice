* row_driver: activation of one row, shifted onto vddr
.subckt row_driver act sleep a vddr vss

* shifter
xact act a actb vddr vss level_shifter

* sleep clamp
* vddr is off in sleep and the shifter stops driving, so hold the row line at vss
* while sleep (vddc level) is high.
xmca a sleep vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimate
cwa a vss 3f
.ends row_driver
