* bucosc supply current with the coil shorted
.include fixture.inc
.include ../build/logic/osc_ctrl_load.spice

* Enable at 20 ns, power-down held low
ven en_source 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vpd pd_source 0 0

* Short the coil terminals, as a coil missing or bridged at assembly would
rshort coil_g coil_d 0.1

.control
set num_threads=1
tran 20p 300n
shell python3 $ROOT/benches/cpu_time.py

* average the supply over the last 100 ns
meas tran supply avg i(vvdd) from=200n to=300n
let idd_ma = -1e3 * supply
print idd_ma
.endc
.end
