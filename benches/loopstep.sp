* bucosc amplitude loop after a step of tank loss
.include fixture.inc
.include ../build/logic/osc_ctrl_load.spice

* Enable at 20 ns, power-down held low
ven en_source 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vpd pd_source 0 0

* Extra tank loss switched across the coil at 250 ns
vstep step_gate 0 pulse(0 {vdd} 250n 1n 1n 1 2)
xswitch coil_g step_gate loss_node 0 sg13_lv_nmos w=20u l=0.13u
xloss loss_node coil_d 0 rppd w=1u l=12u b=0

.control
set num_threads=1
tran 10p 480n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_mirror)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
