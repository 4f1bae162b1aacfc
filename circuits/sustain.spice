* sustain sustaining device and tank capacitors
.subckt sustain coil_g coil_d vss

* sustaining device
* 160 um in 5 um fingers: gm/ID about 20 /V near 350 uA, Cgd about 75 fF
xm1 coil_d coil_g vss vss sg13_lv_nmos w=160u l=0.13u ng=32

* tank capacitors
* 25.77 um square: 1.000 pF with the 40 aF/um edge term
xc1 coil_g vss cap_cmim w=25.77u l=25.77u
xc2 coil_d vss cap_cmim w=25.77u l=25.77u

.ends
