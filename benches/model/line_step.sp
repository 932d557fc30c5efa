model line_step: CL - REF of the whole column per count, rows switched on one at a time at full-scale DAC

.param tedge = 100p
.param trow = 10n
.param tfirst = 24n
.param tstop = {tfirst + 16*trow + trow}

* supplies, VMID through 1 kohm as on the board
vddc vddc 0 {vddr}
vddl vddl 0 {vdd_logic}
vmid_source vmid_s 0 {vddr/2}
rmid vmid_s vmid 1k
cmid vmid 0 2p
vzero zero 0 0

* every weight is 1, set by initial condition instead of sixteen writes
* run.py renames the stores as the extracted array names them (xcellN_q) when it is drawn
.ic v(xcol.xarray.xcell0.q)={vddr} v(xcol.xarray.xcell0.qb)=0
.ic v(xcol.xarray.xcell1.q)={vddr} v(xcol.xarray.xcell1.qb)=0
.ic v(xcol.xarray.xcell2.q)={vddr} v(xcol.xarray.xcell2.qb)=0
.ic v(xcol.xarray.xcell3.q)={vddr} v(xcol.xarray.xcell3.qb)=0
.ic v(xcol.xarray.xcell4.q)={vddr} v(xcol.xarray.xcell4.qb)=0
.ic v(xcol.xarray.xcell5.q)={vddr} v(xcol.xarray.xcell5.qb)=0
.ic v(xcol.xarray.xcell6.q)={vddr} v(xcol.xarray.xcell6.qb)=0
.ic v(xcol.xarray.xcell7.q)={vddr} v(xcol.xarray.xcell7.qb)=0
.ic v(xcol.xarray.xcell8.q)={vddr} v(xcol.xarray.xcell8.qb)=0
.ic v(xcol.xarray.xcell9.q)={vddr} v(xcol.xarray.xcell9.qb)=0
.ic v(xcol.xarray.xcell10.q)={vddr} v(xcol.xarray.xcell10.qb)=0
.ic v(xcol.xarray.xcell11.q)={vddr} v(xcol.xarray.xcell11.qb)=0
.ic v(xcol.xarray.xcell12.q)={vddr} v(xcol.xarray.xcell12.qb)=0
.ic v(xcol.xarray.xcell13.q)={vddr} v(xcol.xarray.xcell13.qb)=0
.ic v(xcol.xarray.xcell14.q)={vddr} v(xcol.xarray.xcell14.qb)=0
.ic v(xcol.xarray.xcell15.q)={vddr} v(xcol.xarray.xcell15.qb)=0

* reset opens at 5 ns, DAC to full scale at 8 ns, row k switches on at tfirst + k*trow
* VDDR takes tens of nanoseconds to recover from the DAC's and each row's draw, and REF
* follows it through its 15.5 units, so every level is read a whole row time after its edge.
vrst rst 0 pwl(0 {vdd_logic} 5n {vdd_logic} {5n+tedge} 0)
vfull full 0 pwl(0 0 8n 0 {8n+tedge} {vdd_logic})
vact0 act0 0 pwl(0 0 {tfirst+0*trow} 0 {tfirst+0*trow+tedge} {vdd_logic})
vact1 act1 0 pwl(0 0 {tfirst+1*trow} 0 {tfirst+1*trow+tedge} {vdd_logic})
vact2 act2 0 pwl(0 0 {tfirst+2*trow} 0 {tfirst+2*trow+tedge} {vdd_logic})
vact3 act3 0 pwl(0 0 {tfirst+3*trow} 0 {tfirst+3*trow+tedge} {vdd_logic})
vact4 act4 0 pwl(0 0 {tfirst+4*trow} 0 {tfirst+4*trow+tedge} {vdd_logic})
vact5 act5 0 pwl(0 0 {tfirst+5*trow} 0 {tfirst+5*trow+tedge} {vdd_logic})
vact6 act6 0 pwl(0 0 {tfirst+6*trow} 0 {tfirst+6*trow+tedge} {vdd_logic})
vact7 act7 0 pwl(0 0 {tfirst+7*trow} 0 {tfirst+7*trow+tedge} {vdd_logic})
vact8 act8 0 pwl(0 0 {tfirst+8*trow} 0 {tfirst+8*trow+tedge} {vdd_logic})
vact9 act9 0 pwl(0 0 {tfirst+9*trow} 0 {tfirst+9*trow+tedge} {vdd_logic})
vact10 act10 0 pwl(0 0 {tfirst+10*trow} 0 {tfirst+10*trow+tedge} {vdd_logic})
vact11 act11 0 pwl(0 0 {tfirst+11*trow} 0 {tfirst+11*trow+tedge} {vdd_logic})
vact12 act12 0 pwl(0 0 {tfirst+12*trow} 0 {tfirst+12*trow+tedge} {vdd_logic})
vact13 act13 0 pwl(0 0 {tfirst+13*trow} 0 {tfirst+13*trow+tedge} {vdd_logic})
vact14 act14 0 pwl(0 0 {tfirst+14*trow} 0 {tfirst+14*trow+tedge} {vdd_logic})
vact15 act15 0 pwl(0 0 {tfirst+15*trow} 0 {tfirst+15*trow+tedge} {vdd_logic})

xcol act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero full full full full full rst zero zero dout vmid vddc vddl 0 column

* CL - REF, without loading either line
ediff difference 0 xcol.cl xcol.ref 1

.tran 20p {tstop} 0 500p
.save v(difference) v(xcol.vddr)

* level k is read just before row k switches on, level 16 a row time after the last
.meas tran level_0 find v(difference) at={tfirst+0*trow-0.2n}
.meas tran level_1 find v(difference) at={tfirst+1*trow-0.2n}
.meas tran level_2 find v(difference) at={tfirst+2*trow-0.2n}
.meas tran level_3 find v(difference) at={tfirst+3*trow-0.2n}
.meas tran level_4 find v(difference) at={tfirst+4*trow-0.2n}
.meas tran level_5 find v(difference) at={tfirst+5*trow-0.2n}
.meas tran level_6 find v(difference) at={tfirst+6*trow-0.2n}
.meas tran level_7 find v(difference) at={tfirst+7*trow-0.2n}
.meas tran level_8 find v(difference) at={tfirst+8*trow-0.2n}
.meas tran level_9 find v(difference) at={tfirst+9*trow-0.2n}
.meas tran level_10 find v(difference) at={tfirst+10*trow-0.2n}
.meas tran level_11 find v(difference) at={tfirst+11*trow-0.2n}
.meas tran level_12 find v(difference) at={tfirst+12*trow-0.2n}
.meas tran level_13 find v(difference) at={tfirst+13*trow-0.2n}
.meas tran level_14 find v(difference) at={tfirst+14*trow-0.2n}
.meas tran level_15 find v(difference) at={tfirst+15*trow-0.2n}
.meas tran level_16 find v(difference) at={tfirst+16*trow-0.2n}
.meas tran vddr_min min v(xcol.vddr) from=5n to={tstop-1n}
.end
