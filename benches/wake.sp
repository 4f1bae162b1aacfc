* bucosc wake from power-down with enable high
.include fixture.inc

* Enable high from the start, power-down released at 20 ns
ven en_source 0 {vdd}
vpd pd_source 0 pulse({vdd} 0 20n 1n 1n 1 2)

.control
set num_threads=1
tran 5p 480n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(ready)
.endc
.end
