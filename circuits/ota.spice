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
* 1 pF: crossover near 8 MHz with the measured plant gain, and the preset charges it within 60 ns of wake
xcc out vss cap_cmim w=25.8u l=25.8u
.ends
