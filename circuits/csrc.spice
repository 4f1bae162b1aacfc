* csrc sustaining current source
.subckt csrc vdd vss coil_d vctl vref vbn vbp vcasc vcascon

* bounded control stage
* four vbn units of 0.8 reference unit each: about 34 uA full-on at tt, so 1.1 mA into the tank at N = 32
xtail1 tail vbn vss vss sg13_lv_nmos w=8u l=2u
xtail2 tail vbn vss vss sg13_lv_nmos w=8u l=2u
xtail3 tail vbn vss vss sg13_lv_nmos w=8u l=2u
xtail4 tail vbn vss vss sg13_lv_nmos w=8u l=2u
* weak inversion at 10 to 20 uA for a steep steer, L = 0.5 um for headroom on tail
* The dump side is two units, so the running share of about a third flows with vctl near vref.
xcontrol mirror vctl tail vss sg13_lv_nmos w=10u l=0.5u
xdump1 vdd vref tail vss sg13_lv_nmos w=10u l=0.5u
xdump2 vdd vref tail vss sg13_lv_nmos w=10u l=0.5u

* fast mirror input
* 6 um at 0.2 um: 2 uA/um at 12 uA, gate node pole above 100 MHz
* The input unit has its own cascode on the ungated bias, so it sees the drain voltage of the outputs.
* Without it the ratio fell to 26 at slow_cold and the full-on current to 0.84 mA.
xinput inputsource mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xinputcascode mirror vcascon inputsource vdd sg13_lv_pmos w=4u l=0.13u

* output units, N = 32
* The cascode gate turns the output off in standby while the diode keeps its preset level.
* begin output units, typed out by circuits/csrc_units.py
xunit1 source1 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode1 coil_d vcasc source1 vdd sg13_lv_pmos w=4u l=0.13u
xunit2 source2 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode2 coil_d vcasc source2 vdd sg13_lv_pmos w=4u l=0.13u
xunit3 source3 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode3 coil_d vcasc source3 vdd sg13_lv_pmos w=4u l=0.13u
xunit4 source4 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode4 coil_d vcasc source4 vdd sg13_lv_pmos w=4u l=0.13u
xunit5 source5 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode5 coil_d vcasc source5 vdd sg13_lv_pmos w=4u l=0.13u
xunit6 source6 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode6 coil_d vcasc source6 vdd sg13_lv_pmos w=4u l=0.13u
xunit7 source7 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode7 coil_d vcasc source7 vdd sg13_lv_pmos w=4u l=0.13u
xunit8 source8 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode8 coil_d vcasc source8 vdd sg13_lv_pmos w=4u l=0.13u
xunit9 source9 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode9 coil_d vcasc source9 vdd sg13_lv_pmos w=4u l=0.13u
xunit10 source10 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode10 coil_d vcasc source10 vdd sg13_lv_pmos w=4u l=0.13u
xunit11 source11 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode11 coil_d vcasc source11 vdd sg13_lv_pmos w=4u l=0.13u
xunit12 source12 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode12 coil_d vcasc source12 vdd sg13_lv_pmos w=4u l=0.13u
xunit13 source13 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode13 coil_d vcasc source13 vdd sg13_lv_pmos w=4u l=0.13u
xunit14 source14 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode14 coil_d vcasc source14 vdd sg13_lv_pmos w=4u l=0.13u
xunit15 source15 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode15 coil_d vcasc source15 vdd sg13_lv_pmos w=4u l=0.13u
xunit16 source16 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode16 coil_d vcasc source16 vdd sg13_lv_pmos w=4u l=0.13u
xunit17 source17 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode17 coil_d vcasc source17 vdd sg13_lv_pmos w=4u l=0.13u
xunit18 source18 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode18 coil_d vcasc source18 vdd sg13_lv_pmos w=4u l=0.13u
xunit19 source19 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode19 coil_d vcasc source19 vdd sg13_lv_pmos w=4u l=0.13u
xunit20 source20 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode20 coil_d vcasc source20 vdd sg13_lv_pmos w=4u l=0.13u
xunit21 source21 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode21 coil_d vcasc source21 vdd sg13_lv_pmos w=4u l=0.13u
xunit22 source22 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode22 coil_d vcasc source22 vdd sg13_lv_pmos w=4u l=0.13u
xunit23 source23 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode23 coil_d vcasc source23 vdd sg13_lv_pmos w=4u l=0.13u
xunit24 source24 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode24 coil_d vcasc source24 vdd sg13_lv_pmos w=4u l=0.13u
xunit25 source25 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode25 coil_d vcasc source25 vdd sg13_lv_pmos w=4u l=0.13u
xunit26 source26 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode26 coil_d vcasc source26 vdd sg13_lv_pmos w=4u l=0.13u
xunit27 source27 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode27 coil_d vcasc source27 vdd sg13_lv_pmos w=4u l=0.13u
xunit28 source28 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode28 coil_d vcasc source28 vdd sg13_lv_pmos w=4u l=0.13u
xunit29 source29 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode29 coil_d vcasc source29 vdd sg13_lv_pmos w=4u l=0.13u
xunit30 source30 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode30 coil_d vcasc source30 vdd sg13_lv_pmos w=4u l=0.13u
xunit31 source31 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode31 coil_d vcasc source31 vdd sg13_lv_pmos w=4u l=0.13u
xunit32 source32 mirror vdd vdd sg13_lv_pmos w=6u l=0.2u
xcascode32 coil_d vcasc source32 vdd sg13_lv_pmos w=4u l=0.13u
* end output units

* standby keep-alive
* One vbp unit holds M1 near its threshold while the cascodes are off, so the enable step kicks a live tank.
xkeep coil_d vbp vdd vdd sg13_lv_pmos w=10u l=1u
.ends csrc
