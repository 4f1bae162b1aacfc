* bucosc top level
.subckt bucosc vdd vss coil_g coil_d iref en pd clk
xcore vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon osc_core
xbias vdd vss iref en pd vbp vbn vbnota vcasc vcascon vref vctl run bias
xslicer vdd vss coil_g run clk slicer

* C3 across the coil, 1 pF
xc3 coil_g coil_d cap_cmim w=25.77u l=25.77u
.ends bucosc
