* degenerated: the known_current OTA with 40 kOhm in each source, so the pair never switches
* fully. it x 40 kOhm is 0.4 V, above the 0.3 V the step puts across it.
.param it=10u ia=0
.subckt two_stage inp inn out vdd vss ibias
XM1 top inp s1 vss sg13_lv_nmos w=4u l=1u ng=1
XM2 bottom inn s2 vss sg13_lv_nmos w=4u l=1u ng=1
Rs1 s1 tail 40k
Rs2 s2 tail 40k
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
