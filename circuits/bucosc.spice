* bucosc top level

.subckt bucosc vdd vss coil_g coil_d iref en pd clk ready
xcore vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon osc_core
xbias vdd vss iref en pd vbp vbn vbnota vcasc vcascon vref vctl run bias
xslicer vdd vss coil_g run clk slicer

* clock qualifier, synthesised on the kit's standard cells by make logic
* Its en is run, which the bias block's power-on clear holds low until vdd is valid. Each
* bench includes one of its two views: the RTL in d_cosim where ready is read, else the clock's load.
xctrl clk run pd ready vdd vss osc_ctrl

* tank capacitors beside the core's C1 and C2 (1 pF each)
* The loss the stage can cancel peaks, whatever gm, at a series resistance of 1 / (2 w C3 (1 + C3 / C12)).
* With 1 pF a side and C3 at 1 pF the active side showed -1.49 mS at ss, 1.08 V and 85 C against the
* 1.54 mS of a Q 6 coil, so that coil never started there at any current. 2 pF a side with C3 at
* 0.5 pF keeps the 1.5 pF across the coil and the frequency, and showed 1.8 times the conductance.
* C3 across the coil, 0.5 pF
xc3 coil_g coil_d cap_cmim w=18.2u l=18.2u
* 1 pF more on each side, 25.77 um square as C1 and C2
xc1top coil_g vss cap_cmim w=25.77u l=25.77u
xc2top coil_d vss cap_cmim w=25.77u l=25.77u
.ends bucosc
