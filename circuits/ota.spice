* ota loop integrator
.subckt ota vdd vss inp inm out vbn

* tail, one vbn unit
* 10 uA
xtail tail vbn vss vss sg13_lv_nmos w=8u l=2u

* input pair
* 4 um by 8 um in strong inversion: its wide linear range lets the tail slew the loop capacitor
* at 6.7 V/us when the amplitude is far above the set point. Two fingers each, drawn common-centroid.
xinputp mirror inp tail vss sg13_lv_nmos w=4u l=8u ng=2
xinputm out inm tail vss sg13_lv_nmos w=4u l=8u ng=2

* mirror load
* weak inversion keeps the mirror node high enough for the input drains at slow_cold
xloadp mirror mirror sourcep vdd sg13_lv_pmos w=24u l=1u ng=4
xloadm out mirror sourcem vdd sg13_lv_pmos w=24u l=1u ng=4
* 40 kohm of degeneration, 0.2 V at 5 uA. The load then adds 4kT/R of noise current instead of
* the 2qI of a bare mirror in weak inversion, which led the loop's input noise.
xdegenp vdd sourcep vss rppd w=0.5u l=77u b=0
xdegenm vdd sourcem vss rppd w=0.5u l=77u b=0

* loop capacitor
* 1.1 pF: 10% overshoot after a step of tank loss at tt. With 1.5 pF the loop took 215 ns to
* pull back the preset's overshoot at ss, 1.08 V and 85 C.
xcc out vss cap_cmim w=27.1u l=27.1u
.ends
