* column: sixteen 9T1C rows, DAC, reset switches, comparator and header
.subckt column act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen dac3 dac2 dac1 dac0 dach rst cclk pd dout vmid vddc vddl vss

* read-out rail
xheader pd sleep vddc vddr vddl vss power_header

* rows
* Word lines gate only NMOS access devices on the always-on vddc, so they come straight
* from the logic rail, unshifted, and stay low through sleep.
xrow0 act0 sleep a0 vddr vss row_driver
xrow1 act1 sleep a1 vddr vss row_driver
xrow2 act2 sleep a2 vddr vss row_driver
xrow3 act3 sleep a3 vddr vss row_driver
xrow4 act4 sleep a4 vddr vss row_driver
xrow5 act5 sleep a5 vddr vss row_driver
xrow6 act6 sleep a6 vddr vss row_driver
xrow7 act7 sleep a7 vddr vss row_driver
xrow8 act8 sleep a8 vddr vss row_driver
xrow9 act9 sleep a9 vddr vss row_driver
xrow10 act10 sleep a10 vddr vss row_driver
xrow11 act11 sleep a11 vddr vss row_driver
xrow12 act12 sleep a12 vddr vss row_driver
xrow13 act13 sleep a13 vddr vss row_driver
xrow14 act14 sleep a14 vddr vss row_driver
xrow15 act15 sleep a15 vddr vss row_driver

* cells
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ bl blb cl ref vddc vss array

* bit lines
xwrite wdata wen bl blb vddr vss write_driver

* compute line
xdac dac3 dac2 dac1 dac0 dach cl ref vddr vss cap_dac
xswitch rst cl ref vmid vddr vddc vss line_switches
xcomp cl ref cclk pd dout vddr vddl vss comparator
.ends column
