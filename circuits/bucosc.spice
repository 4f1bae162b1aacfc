* bucosc top level

.subckt bucosc vdd vss coil_g coil_d iref en pd clk ready
xcore vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon osc_core
xbias vdd vss iref en pd vbp vbn vbnota vcasc vcascon vref vctl run bias
xslicer vdd vss coil_g run clk slicer

* clock qualifier, synthesised on the kit's standard cells by make logic
* Its en is run, which the bias block's power-on clear holds low until vdd is valid. Each
* bench includes one of its two views: the RTL in d_cosim where ready is read, else the clock's load.
xctrl clk run pd ready vdd vss osc_ctrl

* C3 across the coil, 1 pF
xc3 coil_g coil_d cap_cmim w=25.77u l=25.77u
.ends bucosc
