* bucosc start-up with a coil of Q 6
.include fixture.inc
.include ../build/logic/osc_ctrl.spice

* Enable at 20 ns, power-down held low
ven en_source 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vpd pd_source 0 0

.save v(ready)

.control
set num_threads=1
alterparam rcoil=17.26
reset
tran 10p 480n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_mirror) v(ready)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
