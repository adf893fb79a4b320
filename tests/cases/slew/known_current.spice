* known_current: one-stage OTA whose output slews at (it + ia)/C up and (it - ia)/C down
* A MOS pair on an ideal tail current it, each drain held at vdd and its current copied into out
* (the inp side's in, the inn side's out), ia fed into out and 10 MOhm to 0.6 V for a DC gain
* of about 1000. C is all the capacitance on out.
.param it=10u ia=4u
.subckt two_stage inp inn out vdd vss ibias
XM1 top inp tail vss sg13_lv_nmos w=4u l=1u ng=1
XM2 bottom inn tail vss sg13_lv_nmos w=4u l=1u ng=1
It tail vss {it}
Vtop vdd top 0
Vbottom vdd bottom 0
Ftop vdd out Vtop 1
Fbottom out vss Vbottom 1
Ia vdd out {ia}
Ro out middle 10meg
Vmiddle middle vss 0.6
* diodes hold out within the rails, where the DC solution lies
Dhigh out vdd clamp
Dlow vss out clamp
.model clamp d
Rb ibias vss 10k
.ends two_stage
