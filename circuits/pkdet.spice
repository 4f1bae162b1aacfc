* pkdet peak detector and replica
.subckt pkdet vdd vss coil_g vdet vrep vbp

* detector follower
* 8 fingers of 2.5 um: wider fingers leave the model's weak-inversion law
xdetector vss coil_g follower follower sg13_lv_pmos w=20u l=0.15u ng=8
* one vbp unit: 10 uA
xsourcedet vdet vbp vdd vdd sg13_lv_pmos w=10u l=1u
* 40 mV at 10 uA, the whole replica offset, so the balance carries no ln M term
xoffset vdet follower vss rppd w=2u l=27.5u b=0
* 0.3 pF: hold pole near 100 MHz at fast_hot
xholddet follower vss cap_cmim w=14u l=14u

* replica gate filter
* 1.2 ns a stage: 37 dB or more at 1 GHz, settled within 16 ns
xfilter1 coil_g filter vss rppd w=0.5u l=40u b=0
xfiltercap1 filter vss cap_cmim w=6u l=6u
xfilter2 filter gate vss rppd w=0.5u l=40u b=0
xfiltercap2 gate vss cap_cmim w=6u l=6u

* replica, one detector unit
* M = 1 with a flat offset: the PTAT term of M = 2 took the amplitude from 73 mV at slow_cold to 144 mV at fast_hot
xreplica vss gate vrep vrep sg13_lv_pmos w=20u l=0.15u ng=8
* one vbp unit: 10 uA
xsourcerep vrep vbp vdd vdd sg13_lv_pmos w=10u l=1u
* matches the detector hold
xholdrep vrep vss cap_cmim w=14u l=14u
.ends
