* bucosc power-on clear: supply ramped from 0 over 1 us, bias block and osc_ctrl's RTL alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../build/logic/osc_ctrl.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* Supply from 0 to the corner's vdd in 1 us
vvdd vdd 0 pwl(0 0 1u {vdd})

* Reference sink as in the oscillator fixture
bsink iref 0 i={iref} * tanh(max(v(iref), 0) / 50m)
.param iref=10u
rsink iref 0 1meg
csink iref 0 1p

* en tied to the supply and pd low, each through its driver's 1 kohm
ren vdd en 1k
rpd 0 pd 1k

xbias vdd 0 iref en pd vbp vbn vbnota vcasc vcascon vref vctl run bias

* Clock at 1 GHz with 30 ps edges through 500 ohm from the start, so any count that the clear
* does not stop shows in ready
vclk clk_source 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
rclk clk_source clk 500
xctrl clk run pd ready vdd 0 osc_ctrl

.save v(vdd) v(xbias.clear) v(run) v(ready) v(clk)
.control
set num_threads=1
tran 10p 1.6u
wrdata powerup_ramp.dat v(vdd) v(xbias.clear) v(run) v(ready) v(clk)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
