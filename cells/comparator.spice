* comparator: low-voltage dynamic latch with separated input and parallel latch stages
.subckt comparator inp inn clk pd dout vddr vddl vss

* clock onto VDDR
* An own shifter rather than the level_shifter cell: its output inverter drives five switches,
* the local inverter and about 17 fF of clock wiring in the drawn block, so it is three times the
* cell's 0.6 / 1.2 um; the cell's complement output had no load here and is left out.
xmki clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xmkip clkb clk vddr vddr sg13_lv_pmos w=0.3u l=0.13u
* pull-downs must beat the weak loads with a 0.85 V gate against a 1.32 V rail; 2 um, since n1
* also carries the larger output inverter
xmk1 ck1 clk vss vss sg13_lv_nmos w=2u l=0.13u
xmk2 ck2 clkb vss vss sg13_lv_nmos w=2u l=0.13u
xmkl1 ck1 ck2 vddr vddr sg13_lv_pmos w=0.3u l=0.25u
xmkl2 ck2 ck1 vddr vddr sg13_lv_pmos w=0.3u l=0.25u
xmkon clkr ck1 vss vss sg13_lv_nmos w=1.8u l=0.13u
xmkop clkr ck1 vddr vddr sg13_lv_pmos w=3.6u l=0.13u
* The aux head takes its clock from a local inverter, because the shifter's complement
* side rises through a weak pull-up and comes 0.2 to 0.5 ns late.
xmcn clkrb clkr vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcp clkrb clkr vddr vddr sg13_lv_pmos w=1.5u l=0.13u

* input stage
* 20 x 0.8 um, still 16 um2 a device. The wider, shorter pair was faster than 8 x 2 um,
* and with a larger M13 it also gave the lower offset in the 1.2 V mode.
xm1p vip inp tail vss sg13_lv_nmos w=20u l=0.8u
xm1n vin inn tail vss sg13_lv_nmos w=20u l=0.8u
* Tail below full strength (1.5 um, was 2 um), so the pair sits nearer weak inversion
* in the 1.2 V mode.
xs0 tail clkr vss vss sg13_lv_nmos w=1.5u l=0.13u
* S1 must bring Vi back to VDDR within the 2.5 ns reset of the 1.2 V mode. At 0.4 um it left Vi
* about 0.1 V short at fs_hot, 0.85 V, by an amount that followed the last decision, which gave
* 2 to 4 mV of hysteresis.
xs1p vip clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u
xs1n vin clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u

* main nMOS latch, precharged high
* Vout carries about 14 fF of wiring in the drawn block, so a wide M2 regenerates faster. Its
* mismatch then outweighs the Vi difference that M12 brings in, so M2 is long and M12 is twice
* the first cut (2u / 0.3u gave 3.4 mV sigma at fs_hot, 0.85 V).
xm12p voutp vip mtail vss sg13_lv_nmos w=1.5u l=0.4u
xm12n voutn vin mtail vss sg13_lv_nmos w=1.5u l=0.4u
xm2p voutp voutn mtail vss sg13_lv_nmos w=2u l=0.5u
xm2n voutn voutp mtail vss sg13_lv_nmos w=2u l=0.5u
* S3 is kept weaker than M32, so Vout stays clamped near VDDR until Vaux rises.
xs3 mtail clkr vss vss sg13_lv_nmos w=2u l=0.13u
xs2p voutp clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u
xs2n voutn clkr vddr vddr sg13_lv_pmos w=1.2u l=0.13u

* auxiliary pMOS latch, discharged low through M13 while Vi is high
* M13 at 5 / 0.4 um holds Vaux until Vi has fallen to about 0.4 V at 1.08 V,
* where the input difference on Vi is large. Its gate load on Vi is paid for by the
* faster input pair.
xm13p vauxp vip vss vss sg13_lv_nmos w=5u l=0.4u
xm13n vauxn vin vss vss sg13_lv_nmos w=5u l=0.4u
* 1 um2 a device for matching
xm3p vauxp vauxn atail vddr sg13_lv_pmos w=2u l=0.5u
xm3n vauxn vauxp atail vddr sg13_lv_pmos w=2u l=0.5u
xs4 atail clkrb vddr vddr sg13_lv_pmos w=4u l=0.13u

* cross gm stages
* M32 clamps Vout near VDDR until the auxiliary latch rises, so the main latch cannot
* regenerate on its own mismatch before the input pair has built a difference on Vi.
xm32p voutp vauxn vddr vddr sg13_lv_pmos w=4u l=0.13u
xm32n voutn vauxp vddr vddr sg13_lv_pmos w=4u l=0.13u
* M23 is a pMOS from the aux head, off while Vout is high, so its mismatch has no weight
* before the decision (an nMOS here gave the largest share of the offset).
xm23p vauxp voutn atail vddr sg13_lv_pmos w=2u l=0.5u
xm23n vauxn voutp atail vddr sg13_lv_pmos w=2u l=0.5u

* decision inverters, so the output latch never loads Vout by its own state; twice the
* minimum inverter, as they drive the larger set and reset devices and 5 to 6 fF of wiring
xmip decp voutp vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpp decp voutp vddr vddr sg13_lv_pmos w=2.4u l=0.13u
xmin decn voutn vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpn decn voutn vddr vddr sg13_lv_pmos w=2.4u l=0.13u

* level-shifting output latch on VDDL, set and reset through NMOS
* The set and reset devices see a VDDR-level gate against a VDDL pull-up, so they must
* win at VDDR 0.85 V, VDDL 1.32 V, slow NMOS and fast PMOS. All six are twice the first cut
* at the same ratios, since q and qb carry 5 to 7 fF of wiring in the drawn block.
xmset qb decn vss vss sg13_lv_nmos w=6u l=0.13u
xmreset q decp vss vss sg13_lv_nmos w=4u l=0.13u
xmlpq q qb vddl vddl sg13_lv_pmos w=1u l=0.13u
xmlnq q qb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlpb qb q vddl vddl sg13_lv_pmos w=2u l=0.13u
xmlnb qb q vss vss sg13_lv_nmos w=0.6u l=0.13u

* output, forced low in power-down
xmnd1 dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnd2 dout pd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd1 dstack pd vddl vddl sg13_lv_pmos w=2.4u l=0.13u
xmpd2 dout qb dstack vddl sg13_lv_pmos w=2.4u l=0.13u
* A low decision pulls dout down straight from decp, ahead of the latch, and wins against
* the PMOS stack until qb follows. It is off in reset, when decp is low.
xmnd3 dout decp vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends comparator
