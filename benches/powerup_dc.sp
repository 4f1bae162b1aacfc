* bucosc power-on clear: DC sweep of the supply up and down, bias block alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* Supply, swept from 0 to 1.32 V and back at every corner, so a clear that needs more than the
* corner's supply shows as a release above it
vvdd vdd 0 {vdd}

* Reference sink as in the oscillator fixture
bsink iref 0 i={iref} * tanh(max(v(iref), 0) / 50m)
.param iref=10u
rsink iref 0 1meg

* en tied to the supply and pd low, each through its driver's 1 kohm
ren vdd en 1k
rpd 0 pd 1k

xdut vdd 0 iref en pd vbp vbn vbnota vcasc vcascon vref vctl run bias

* Retention: two of the flops that osc_ctrl is built from, clock and D low and the reset released, so
* each holds in its slave latch the state it is given at the top of their own supply's sweep, 1 and 0.
* Their supply is apart from the bias block's, whose operating point at 1.32 V needs source stepping,
* which would lose the given states.
vhold vhold 0 1.32
xhold1 q1 0 0 vhold vhold 0 sg13g2_dfrbpq_1
xhold0 q0 0 0 vhold vhold 0 sg13g2_dfrbpq_1
.nodeset v(xhold1.net5)=1.32 v(xhold0.net5)=0

.control
set num_threads=1
* the flops' supply down from 1.32 V, with the bias block unpowered
alter vvdd dc=0
dc vhold 1.32 0 -2m
wrdata powerup_hold.dat v(q1) v(q0)
* the bias block's supply up from 0, then down from the top, with the flops unpowered
alter vhold dc=0
dc vvdd 0 1.32 2m
wrdata powerup_up.dat v(run) v(xdut.clear)
* The way down starts from a fresh operating point and steps 1 mV. Started from the way up's last
* state, the sweep found no operating point at 1.32 V at slow_cold, and with 2 mV steps it found none
* just past the clear's switch back (0.828 V there).
reset
alter vhold dc=0
dc vvdd 1.32 0 -1m
wrdata powerup_down.dat v(run) v(xdut.clear)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
