* Reference tank of the seeded noise check

* coil model with C across it
lcoil coil_g coil_mid 17.26n
rcoil coil_mid 0 10.8
ctank coil_g 0 1.54p

* cubic negative conductance
* Twice the coil's parallel loss at small swing, so the swing settles near 0.3 V.
bneg coil_g 0 i = -1.93m*v(coil_g) + 14.3m*v(coil_g)*v(coil_g)*v(coil_g)

* kick the tank
ikick 0 coil_g pulse(0 1m 1n 100p 100p 200p 1)
