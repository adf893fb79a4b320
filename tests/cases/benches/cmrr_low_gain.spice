* cmrr_low_gain: behavioural two_stage, cmrr_1k_db of 40 dB at a differential gain of only 10
* out = ad (inp - inn) + acm (inp + inn)/2 + add v(vdd) + ass v(vss), all referred to ground
* the pole at 1 GHz leaves the gains flat to 100 kHz
.param ad=10 acm=0.1 add=0.01 ass=0.001 fp=1g
.param twopi=6.283185307179586 rd=1meg r1=1meg
.subckt two_stage inp inn out vdd vss ibias
* differential gain ad behind the pole fp
Gd 0 nd inp inn {1/rd}
Rd nd 0 {rd}
Cd nd 0 {1/(twopi*rd*fp)}
* sum into n1
Gdm 0 n1 nd 0 {ad/r1}
Gcp 0 n1 inp 0 {acm/2/r1}
Gcn 0 n1 inn 0 {acm/2/r1}
Gdd 0 n1 vdd 0 {add/r1}
Gss 0 n1 vss 0 {ass/r1}
R1 n1 0 {r1}
* ideal output buffer
Eo out 0 n1 0 1
* bias current sink
Rbias ibias vss 10k
.ends two_stage
