* bucosc wake from power-down with enable high
.include fixture.inc
.include ../build/logic/osc_ctrl_load.spice

* Standby at first, power-down from 2 ns, enable from 5 ns, power-down released at 120 ns
* The bench starts in standby because at slow_cold ngspice finds no operating point in power-down,
* where nodes behind open switches are held by leakage alone.
ven en_source 0 pwl(0 0 5n 0 6n {vdd})
vpd pd_source 0 pwl(0 0 2n 0 3n {vdd} 120n {vdd} 121n 0)

.control
set num_threads=1
tran 10p 480n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
