* bucosc restart after a short disable
.include fixture.inc
.include ../build/logic/osc_ctrl_load.spice

* Enable at 20 ns, low from 250 to 300 ns
ven en_source 0 pwl(0 0 20n 0 21n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})
vpd pd_source 0 0

.control
set num_threads=1
tran 10p 600n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_mirror)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
