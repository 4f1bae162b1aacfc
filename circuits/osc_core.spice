* Oscillator core
.subckt osc_core vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon
xsustain coil_g coil_d vss sustain
xcsrc vdd vss coil_d vctl vref vbn vbp vcasc vcascon csrc
xpkdet vdd vss coil_g vdet vrep vbp pkdet
xota vdd vss vdet vrep vctl vbnota ota
.ends osc_core
