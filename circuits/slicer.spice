* slicer on the gate node
.subckt slicer vdd vss coil_g run clk

* invert run
* minimum pair: it only swings the gating gates, about 40 fF
xstopp stop run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xstopn stop run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* couple the gate node
* Put the top plate on coil_g, so the bottom plate's parasitic loads the slicer input and not the tank.
* 216 fF: passes 75 to 90% of the gate swing, while coil_g sees 28 to 54 fF
xcouple coil_g input cap_cmim w=12u l=12u

* amplify the first stage
* header and footer at twice the inverter width, to keep their drop out of the ss headroom
xheader1 top1 stop vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
* 2.5 um and 5 um at minimum length. It sits at its trip point, so its current is the slicer's
* largest, 263 uA at fast_hot with 4 um and 8 um, which took the full-on current past 2 mA.
xp1 first input top1 vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn1 first input foot1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xfooter1 foot1 run vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* self-bias the first stage
* Split the feedback resistor and ground its middle at 1 GHz. The Miller-multiplied current of a single
* resistor would load the tank about twice as much.
* 50 kohm a half: the input sees its own half only, and bias settles within 25 ns of run
xbias1 input middle vss rppd w=0.5u l=96u b=0
xbias2 middle first vss rppd w=0.5u l=96u b=0
* 54 fF: 3 kohm at 1 GHz against 50 kohm, small enough to keep the bias loop damped
xmiddle middle vss cap_cmim w=6u l=6u

* buffer with the same trip point, parked high when stopped
* header and footer in the same proportion as the first stage, so the trip points track
xheader2 top2 stop vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
* PMOS at 1.75 um, not 2 um: centres the duty cycle at ss, where the first stage swings least
xp2 second first top2 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
* 1 um: less than half the first stage, to keep its load small
xn2 second first foot2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xfooter2 foot2 run vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* minimum: holds second high, so clk is low while stopped
xpark second run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* drive clk
* 0.75 um and 1.5 um: one flop clock pin is the whole load
xp3 clk second vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn3 clk second vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends slicer
