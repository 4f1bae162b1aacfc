* slicer self-bias start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/slicer.spice
.param vdd=1.2
.param amplitude=0.1

* feed the supply and sense the slicer's own current
vvdd vdd 0 {vdd}
vsense vdd slicer_vdd 0

* drive coil_g through the tank's impedance
* The 100 ohm and 1 pF pole leaves about 83 mV of the 100 mV source on coil_g.
vtank tank 0 sin(0.42 {amplitude} 1g)
rtank tank coil_g 100
xtank coil_g 0 cap_cmim w=25.82u l=25.82u
cwire coil_g 0 25f

* raise run at 20 ns through its driver's resistance
vrun run_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
rrun run_source run 1k

* place the slicer
xdut slicer_vdd 0 coil_g run clk slicer

* load clk with a divide-by-two flop
xdivider divq divqn clk divqn vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 5p 150n
shell python3 $ROOT/benches/cpu_time.py

* measure the current while running, over 40 ns
meas tran idd avg i(vsense) from=105n to=145n
let idd_ua = 1e6 * abs(idd)

* measure the current while stopped
meas tran idle avg i(vsense) from=5n to=19n
let idle_ua = 1e6 * abs(idle)
print idd_ua idle_ua

* write the first-stage input for the settling figure, and clk
wrdata slicer_in.dat v(xdut.input)
wrdata slicer_clk.dat v(clk) v(coil_g)
.endc
.end
