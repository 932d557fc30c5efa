* behavioural stand-ins for the comparator, kit buffers, loads and MIM caps

* comparator with a set offset on each supply, transparent while clk is high
.subckt comparator inp inn clk pd dout vddr vddl vss
bdecide decide vss v={v(inp)-v(inn) > (v(vddr) < 1.05 ? offset_low : offset_high) ? v(vddl) : 0}
shold decide held clk vss hold
chold held vss 10f
bout drive vss v={v(pd) > v(vddl)/2 ? 0 : v(held)}
rout drive dout 1k
.model hold sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends comparator

.subckt sg13g2_buf_2 X A VDD VSS
bdrive drive VSS v={v(A) > v(VDD)/2 ? v(VDD) : 0}
rdrive drive X 100
cout X VSS 20f
.ends sg13g2_buf_2

.subckt sg13g2_inv_1 Y A VDD VSS
cin A VSS 3f
bdrive Y VSS v={v(A) > v(VDD)/2 ? 0 : v(VDD)}
.ends sg13g2_inv_1

.subckt cap_cmim PLUS MINUS w=1u l=1u
c1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
