* ota loop integrator
.subckt ota vdd vss inp inm out vbn

* tail, one vbn unit
* 10 uA
xtail tail vbn vss vss sg13_lv_nmos w=4u l=1u

* input pair
* 4 um by 8 um: the higher V_GS keeps the tail low, so the output stays in saturation down to about
* 0.45 V with the detector near 0.95 V at slow_cold
xinputp mirror inp tail vss sg13_lv_nmos w=4u l=8u
xinputm out inm tail vss sg13_lv_nmos w=4u l=8u

* mirror load
* weak inversion keeps the mirror node high enough for the input drains at slow_cold
xloadp mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xloadm out mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* loop capacitor
* 1.5 pF: 12% overshoot after a step of tank loss at tt
xcc out vss cap_cmim w=31.6u l=31.6u
.ends
