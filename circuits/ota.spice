* ota loop integrator
.subckt ota vdd vss inp inm out vbn

* tail, one vbn unit
* 10 uA
xtail tail vbn vss vss sg13_lv_nmos w=4u l=1u

* input pair
* moderate inversion for about 65 uS, 8 um2 for offset
xinputp mirror inp tail vss sg13_lv_nmos w=4u l=2u
xinputm out inm tail vss sg13_lv_nmos w=4u l=2u

* mirror load
* weak inversion keeps the mirror node high enough for the input drains at slow_cold
xloadp mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xloadm out mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* loop capacitor
* 3 pF: crossover 9 to 12 MHz with a plant gain of 3
xcc out vss cap_cmim w=45u l=45u
.ends
