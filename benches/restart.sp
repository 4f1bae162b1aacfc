* bucosc restart after a short disable
.include fixture.inc

* Enable at 20 ns, low from 250 to 300 ns
ven en_source 0 pwl(0 0 20n 0 21n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})
vpd pd_source 0 0

.control
set num_threads=1
tran 5p 600n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(ready)
.endc
.end
