* row_driver: activation of one row, shifted onto vddr
* Junctions as drawn: each end of a device a contacted diffusion 0.34 um long (ad = W x 0.34 um, pd = 2 (W + 0.34 um))
.subckt row_driver act sleep a vddr vss

* shifter
* The level shifter's circuit without its complementary output, which nothing here takes.
* Its latch nodes carry about 8 fF of drawn wiring each, so the loads are twice the level
* shifter's: with 0.3 um loads and the unused output, a fell within 1 % in 2.2 ns at ss_cold
* after act, and the lines' reset at the start of a conversion no longer finished in time.
xmni inb act vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpi inb act vddr vddr sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn1 n1 act vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn2 n2 inb vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp1 n1 n2 vddr vddr sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp2 n2 n1 vddr vddr sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* row line
* The pull-down as wide as the pull-up, since a conversion's reset starts as the rows fall.
xmno1 a n1 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmpo1 a n1 vddr vddr sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* sleep clamp
* vddr is off in sleep and the shifter stops driving, so hold the row line at vss
* while sleep (vddc level) is high. Least size, since it only holds a line that nothing drives.
xmca a sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends row_driver
