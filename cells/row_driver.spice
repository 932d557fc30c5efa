* row_driver: activation and word line of one row, shifted onto vddr
.subckt row_driver act wl_in sleep a wl vddr vss

* shifters
xact act a actb vddr vss level_shifter
xword wl_in wl wlb vddr vss level_shifter

* sleep clamps
* vddr is off in sleep and the shifters stop driving, so a floating word line could open
* the store onto a floating bit line. Clamp both lines while sleep (vddc level) is high.
xmca a sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcw wl sleep vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimates
cwa a vss 3f
cwwl wl vss 3f
.ends row_driver
