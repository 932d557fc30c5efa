* comparator: low-voltage dynamic latch with separated input and parallel latch stages
.subckt comparator inp inn clk pd dout vddr vddl vss

* clock onto VDDR
xclock clk clkr clkrb vddr vss level_shifter

* input stage
* Long channel because the kit's VTN falls with length and the common mode is only VDDR/2.
* 4 x 2 um gives 8 um2 a device, about 2.0 mV sigma for the pair.
xm1p vip inp tail vss sg13_lv_nmos w=4u l=2u
xm1n vin inn tail vss sg13_lv_nmos w=4u l=2u
xs0 tail clkr vss vss sg13_lv_nmos w=4u l=0.13u
* Small S1 because its channel charge lifted Vi 0.1 V above VDDR at the clock edge.
xs1p vip clkr vddr vddr sg13_lv_pmos w=0.4u l=0.13u
xs1n vin clkr vddr vddr sg13_lv_pmos w=0.4u l=0.13u

* main nMOS latch, precharged high
xm12p voutp vip mtail vss sg13_lv_nmos w=0.75u l=0.4u
xm12n voutn vin mtail vss sg13_lv_nmos w=0.75u l=0.4u
xm2p voutp voutn mtail vss sg13_lv_nmos w=1u l=0.3u
xm2n voutn voutp mtail vss sg13_lv_nmos w=1u l=0.3u
* S3 is kept weaker than M32, so Vout stays clamped near VDDR until Vaux rises.
xs3 mtail clkr vss vss sg13_lv_nmos w=1.5u l=0.13u
xs2p voutp clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u
xs2n voutn clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u

* auxiliary pMOS latch, discharged low through M13 while Vi is high
xm13p vauxp vip vss vss sg13_lv_nmos w=0.75u l=0.4u
xm13n vauxn vin vss vss sg13_lv_nmos w=0.75u l=0.4u
xm3p vauxp vauxn atail vddr sg13_lv_pmos w=2u l=0.3u
xm3n vauxn vauxp atail vddr sg13_lv_pmos w=2u l=0.3u
xs4 atail clkrb vddr vddr sg13_lv_pmos w=4u l=0.13u

* cross gm stages
* M32 clamps Vout near VDDR until the auxiliary latch rises, so the main latch cannot
* regenerate on its own mismatch before the input pair has built a difference on Vi.
* M23 is weak, so it cannot hold Vaux down once M13 lets go.
xm32p voutp vauxn vddr vddr sg13_lv_pmos w=4u l=0.13u
xm32n voutn vauxp vddr vddr sg13_lv_pmos w=4u l=0.13u
xm23p vauxp voutn vss vss sg13_lv_nmos w=0.2u l=0.3u
xm23n vauxn voutp vss vss sg13_lv_nmos w=0.2u l=0.3u

* output inverters, so the SR latch never loads Vout by its own state
* The NAND inputs' Miller capacitance depended on the held decision and gave
* about 1 mV of hysteresis, so the SR latch now sees only these inverters.
xmip decp voutp vss vss sg13_lv_nmos w=0.4u l=0.13u
xmpp decp voutp vddr vddr sg13_lv_pmos w=0.6u l=0.13u
xmin decn voutn vss vss sg13_lv_nmos w=0.4u l=0.13u
xmpn decn voutn vddr vddr sg13_lv_pmos w=0.6u l=0.13u

* SR latch, q = NOR(decp, qb), qb = NOR(decn, q)
xmsr1 q decp vss vss sg13_lv_nmos w=0.4u l=0.13u
xmsr2 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u
xmsr3 sr1 decp vddr vddr sg13_lv_pmos w=1u l=0.13u
xmsr4 q qb sr1 vddr sg13_lv_pmos w=1u l=0.13u
xmsr5 qb decn vss vss sg13_lv_nmos w=0.4u l=0.13u
xmsr6 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u
xmsr7 sr2 decn vddr vddr sg13_lv_pmos w=1u l=0.13u
xmsr8 qb q sr2 vddr sg13_lv_pmos w=1u l=0.13u

* up to VDDL, forced low in power-down
xout q ql qlb vddl vss level_shifter
xmnd1 dout qlb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnd2 dout pd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd1 dstack pd vddl vddl sg13_lv_pmos w=1.6u l=0.13u
xmpd2 dout qlb dstack vddl sg13_lv_pmos w=1.6u l=0.13u
.ends comparator
