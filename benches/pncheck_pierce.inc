* Pierce oscillator of the seeded noise check

* sustaining device, C1 and C2
xsustain coil_g coil_d 0 sustain

* C3 across the coil
xc3 coil_g coil_d cap_cmim w=25.77u l=25.77u

* coil model
lcoil coil_g coil_mid 17.26n
rcoil coil_mid coil_d 10.8

* feed the running current through the coil
* The transient steps it on at 1 ns to kick the tank, and the AC run takes the dc value.
ibias 0 coil_d dc {current} pulse(0 {current} 1n 100p 100p 1 2)
