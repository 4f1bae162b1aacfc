* Oscillator fixture: supply, coil, reference sink, divider load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/sustain.spice
.include ../circuits/csrc.spice
.include ../circuits/pkdet.spice
.include ../circuits/ota.spice
.include ../circuits/bias.spice
.include ../circuits/slicer.spice
.include ../circuits/osc_core.spice
.include ../circuits/bucosc.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* Supply
vvdd vdd 0 {vdd}

* Coil of Q 10, off chip
lcoil coil_g coil_mid 17.26n
rcoil coil_mid coil_d {rcoil}
.param rcoil=10.8

* Reference sink with its output resistance and capacitance
* The current falls to zero as the pin nears vss, as a real sink's would, so a released pin is not
* pulled below ground in power-down.
bsink iref 0 i={iref} * tanh(max(v(iref), 0) / 50m)
.param iref=10u
rsink iref 0 1meg
csink iref 0 1p

* Control pins through their drivers' series resistance
ren en_source en 1k
rpd pd_source pd 1k

xdut vdd 0 coil_g coil_d iref en pd clk ready bucosc

* Divider load, one flop as a divide-by-two on its own supply, so i(vvdd) is the IP's own current
vdivider vdd_divider 0 {vdd}
xdivider divq divqn clk divqn vdd_divider vdd_divider 0 sg13g2_dfrbp_1

.save v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_mirror)
