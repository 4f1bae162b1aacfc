* pkdet peak detector and replica
.subckt pkdet vdd vss coil_g vdet vrep vbp

* gate bias
* One vbp unit into 23 kohm puts both gates near 0.23 V. The followers' headroom no longer
* follows M1's V_GS, which rises by 0.1 V with a Q 6 coil.
xsourcebias bias vbp vdd vdd sg13_lv_pmos w=10u l=1u
xbias bias vss vss rppd w=0.5u l=40u b=0
* 1 pF holds the bias still against the 10 uA of carrier current from the gate resistor
xbiascap bias vss cap_cmim w=25.77u l=25.77u

* couple the gate node
* 216 fF against about 35 fF of detector gate
xcouple coil_g gate cap_cmim w=12u l=12u
* 10 kohm from the bias. Its own noise reaches the detector gate in full at 1 MHz, so it is kept
* low (13 nV/rtHz), while it still passes 0.99 of the carrier and loads coil_g by about 2 %.
xgatebias bias gate vss rppd w=0.5u l=19u b=0

* detector follower
* 8 fingers of 2.5 um: wider fingers leave the model's weak-inversion law
xdetector vss gate follower follower sg13_lv_pmos w=20u l=0.15u ng=8
* one vbp unit: 10 uA
xsourcedet vdet vbp vdd vdd sg13_lv_pmos w=10u l=1u
* 14 mV at 10 uA, the flat part of the offset. vbp is a V_GS over rppd reference, so this part
* follows neither iref nor the resistor's corner, and it falls with temperature while the density
* ratio below rises.
xoffset vdet follower vss rppd w=2u l=11u b=0
* 0.3 pF: hold pole near 100 MHz at fast_hot
xholddet follower vss cap_cmim w=14u l=14u

* replica, three detector units at two units' current
* The density ratio of 1.5 adds n U_T ln 1.5 to the offset, about 14 mV at tt. A pure ratio of 2
* spread the amplitude from 68 mV (Q 6, slow_cold) to 120 mV (Q 15, fast_hot), nearly in
* proportion to absolute temperature.
xreplica1 vss bias vrep vrep sg13_lv_pmos w=20u l=0.15u ng=8
xreplica2 vss bias vrep vrep sg13_lv_pmos w=20u l=0.15u ng=8
xreplica3 vss bias vrep vrep sg13_lv_pmos w=20u l=0.15u ng=8
* two vbp units: 20 uA
xsourcerep1 vrep vbp vdd vdd sg13_lv_pmos w=10u l=1u
xsourcerep2 vrep vbp vdd vdd sg13_lv_pmos w=10u l=1u
* matches the detector hold
xholdrep vrep vss cap_cmim w=14u l=14u
.ends
