* Oscillator core
.subckt osc_core vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon
xsustain coil_g coil_d vss sustain
xcsrc vdd vss coil_d vctl vref vbn vbp vcasc vcascon csrc
xpkdet vdd vss coil_g vdet vrep vbp pkdet
xota vdd vss vdet vrep vctl vbnota ota

* Estimated wire loads, dropped once the core is drawn and extracted
cwire_g coil_g vss 25f
cwire_d coil_d vss 25f
cwire_x coil_g coil_d 5f
.ends osc_core
