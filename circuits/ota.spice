* ota loop integrator
.subckt ota vdd vss inp inm out vbn

* tail, one vbn unit
* 10 uA
xtail tail vbn vss vss sg13_lv_nmos w=4u l=1u

* input pair
* 2 um by 4 um: the higher V_GS drops the tail near 0.3 V, so the output stays in saturation down to
* about 0.45 V with the detector near 0.95 V at slow_cold
xinputp mirror inp tail vss sg13_lv_nmos w=2u l=4u
xinputm out inm tail vss sg13_lv_nmos w=2u l=4u

* mirror load
* weak inversion keeps the mirror node high enough for the input drains at slow_cold
xloadp mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xloadm out mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* loop capacitor
* 1 pF: crossover near 8 MHz with the measured plant gain, and the preset charges it within 60 ns of wake
xcc out vss cap_cmim w=25.8u l=25.8u
.ends
