* bucosc wake from power-down with enable high
.include fixture.inc
.include ../build/logic/osc_ctrl_load.spice

* Standby at first, power-down from 2 ns, enable from 5 ns, power-down released at 120 ns
* The bench starts in standby because at slow_cold ngspice finds no operating point in power-down,
* where nodes behind open switches are held by leakage alone.
ven en_source 0 pwl(0 0 5n 0 6n {vdd})
vpd pd_source 0 pwl(0 0 2n 0 3n {vdd} 120n {vdd} 121n 0)

* Record run and the reference's resistor voltage, which is proportional to its current
brunfraction runfraction 0 v = v(xdut.run) / v(vdd)
.save v(runfraction) v(xdut.xbias.refres)

.control
set num_threads=1
tran 10p 480n
wrdata oscillator.dat v(coil_g) v(coil_d) v(clk) v(divq) i(vvdd) v(xdut.vctl) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_mirror)
shell python3 $ROOT/benches/cpu_time.py

* compare the reference when run rises with its final value
meas tran run_rise when v(runfraction)=0.5 rise=1 from=121n
meas tran reference_run find v(xdut.xbias.refres) at=run_rise
meas tran reference_final avg v(xdut.xbias.refres) from=380n to=480n
let wake_delay_ns = (run_rise - 121e-9) * 1e9
let reference_pct = 100 * reference_run / reference_final
print wake_delay_ns reference_pct
.endc
.end
