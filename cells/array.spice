* array: sixteen bitcells on one compute line, REF beside it (typed out by cells/array.py)
.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ bl blb cl ref vddc vss
xcell0 wl0 bl blb a0 cl ref vddc vss bitcell
xcell1 wl1 bl blb a1 cl ref vddc vss bitcell
xcell2 wl2 bl blb a2 cl ref vddc vss bitcell
xcell3 wl3 bl blb a3 cl ref vddc vss bitcell
xcell4 wl4 bl blb a4 cl ref vddc vss bitcell
xcell5 wl5 bl blb a5 cl ref vddc vss bitcell
xcell6 wl6 bl blb a6 cl ref vddc vss bitcell
xcell7 wl7 bl blb a7 cl ref vddc vss bitcell
xcell8 wl8 bl blb a8 cl ref vddc vss bitcell
xcell9 wl9 bl blb a9 cl ref vddc vss bitcell
xcell10 wl10 bl blb a10 cl ref vddc vss bitcell
xcell11 wl11 bl blb a11 cl ref vddc vss bitcell
xcell12 wl12 bl blb a12 cl ref vddc vss bitcell
xcell13 wl13 bl blb a13 cl ref vddc vss bitcell
xcell14 wl14 bl blb a14 cl ref vddc vss bitcell
xcell15 wl15 bl blb a15 cl ref vddc vss bitcell
.ends array
