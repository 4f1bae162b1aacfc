* bias reference mirror, gating and preset
.subckt bias vdd vss iref en pd vbp vbn vbnota vcasc vcascon vref vctl run

* pd and en inverters
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* iref diode
* iref holds vbp only through the wake delay (below), so no current of the IP follows its tolerance.
xreference irefgate irefgate vdd vdd sg13_lv_pmos w=10u l=1u
* Disconnect the pin in power-down so the external sink draws nothing through the diode.
xpinn irefgate pdb iref vss sg13_lv_nmos w=4u l=0.13u
xpinp irefgate pd iref vdd sg13_lv_pmos w=8u l=0.13u
xparkp irefgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* V_GS over R reference
* Sets vbp for every unit of the IP at I = V_GS(xrefsense) / R, about 10.7 uA at tt, 11.6 at slow_cold
* and 9.1 at fast_hot, independent of iref. As 4 iref units the control tail gave M1 0.98 mA at
* slow_cold with 8 uA, too little to start a Q 6 coil, and 1.77 mA at fast_hot with 12 uA.
* The rppd ratios set the detector offset and the cascode drop, so those follow V_GS alone.
xrefsense refdrain refres vss vss sg13_lv_nmos w=8u l=2u
xrefres refres vss vss rppd w=0.5u l=57u b=0
xreffollow vbp refdrain refres vss sg13_lv_nmos w=4u l=0.5u
xrefdiode vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u
xreffeed refdrain vbp vdd vdd sg13_lv_pmos w=10u l=1u
* Kick it out of its zero-current state, and stop once a copy of vbp's current lifts refon. A constant
* kick of a fifth of iref raised the reference by 4 %, which alone took the wake at slow_cold from 170
* to 203 ns through a larger start overshoot.
xrefon refon vbp vdd vdd sg13_lv_pmos w=2u l=1u
xrefonsink refon vdd vss vss sg13_lv_nmos w=0.15u l=40u
xrefkickgate kicksource pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xrefkick refdrain refon kicksource vdd sg13_lv_pmos w=1u l=1u
* Park both sides in power-down, where the loop would otherwise hold itself on.
xrefpark refdrain pd vss vss sg13_lv_nmos w=1u l=0.13u
xrefparkp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
* Tie vbp to the iref diode until the wake delay ends. The reconnecting pin then pulls the whole vbp
* net down at once, which the reference alone took 60 ns to do at slow_cold, so the preset was late.
xrefboostn vbp wakeb irefgate vss sg13_lv_nmos w=2u l=0.13u
xrefboostp vbp wake irefgate vdd sg13_lv_pmos w=2u l=0.13u

* NMOS reference of the preset tail
* The diode's drain is lifted by a follower to about 0.7 V. It set every sink when the bias followed
* iref; the reference above now sets the others.
* As a plain diode at 0.3 V, the units' drain-induced barrier lowering at fast_hot gave the control
* tail 18 % more than iref, and M1 1.9 mA at full-on.
xfeedn vbndrain vbp vdd vdd sg13_lv_pmos w=10u l=1u
* one vbn unit: 10 uA, 8 um by 2 um
xdioden vbndrain vbnref vss vss sg13_lv_nmos w=8u l=2u
xliftn vdd vbndrain vbnref vss sg13_lv_nmos w=4u l=0.5u
xliftsink vbnref vbnref vss vss sg13_lv_nmos w=8u l=2u
* 250 fF sets the loop's dominant pole at the lifted drain, below the pole of the vbn gates. With 1 pF
* the 10 uA feed took 90 ns to lift it after power-down at slow_cold, past the wake delay.
xliftcap vbndrain vss cap_cmim w=12.9u l=12.9u
xparkn vbnref pd vss vss sg13_lv_nmos w=1u l=0.13u
xparkdrain vbndrain pd vss vss sg13_lv_nmos w=1u l=0.13u

* tail reference of the control stage
* The control tail takes its own reference unit with a quarter replica of the control stage on its
* drain, so the unit's drain follows the tail node in every state of the loop. On the lifted diode
* above, the tail sat at 0.2 V against the diode's 0.7 V at slow_cold full-on, and drain-induced
* barrier lowering left each tail unit 7.8 of the diode's 10 uA.
* 0.8 of a reference unit: the 2 pF tank sides need less than the old bound, and the smaller tail
* runs the control stage at a larger share, so its gate and the OTA output sit higher. With a whole
* unit the OTA's input pair had 197 mV at slow_cold, with 0.8 it has 209 mV.
xfeedt taildrain vbp vdd vdd sg13_lv_pmos w=8u l=1u
* control and dump at a quarter of their widths, for the tail's density at one unit's current
xrepcontrol taildrain vctl tailsource vss sg13_lv_nmos w=2.5u l=0.5u
xrepdump1 taildrain vref tailsource vss sg13_lv_nmos w=2.5u l=0.5u
xrepdump2 taildrain vref tailsource vss sg13_lv_nmos w=2.5u l=0.5u
xtailref tailsource vbn vss vss sg13_lv_nmos w=8u l=2u
* The follower's gate sits one V_GS above vbn so the replica stays saturated over a tail at 0.66 V
* at fast_hot full-on, and below the feed's limit at slow_cold. At 4 by 0.5 um the replica went into
* triode at fast_hot (full-on 1.99 mA); at 1 by 2 um the feed ran out of headroom at slow_cold (7.8 uA).
* Sink and 250 fF as on the lifted diode, for the same loop bandwidth.
xliftt vdd taildrain vbn vss sg13_lv_nmos w=2u l=1u
xliftsinkt vbn vbn vss vss sg13_lv_nmos w=8u l=2u
xliftcapt taildrain vss cap_cmim w=12.9u l=12.9u
xparkt vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xparktdrain taildrain pd vss vss sg13_lv_nmos w=1u l=0.13u

* OTA and steering reference
* 5 uA keeps the OTA's mirror level high enough for its input pair at 1.08 V. At 7 uA the pair's drains
* sat at 0.18 V at slow_cold, under the 0.19 V saturation voltage that the kit's model gives it; at 5 uA
* they sit at 0.21 V. The slower slew costs a Q 15 coil about 8 ns of settling at fast_hot.
xfeedota otaref vbp vdd vdd sg13_lv_pmos w=5u l=1u
xdiodeota otaref otaref vss vss sg13_lv_nmos w=8u l=2u

* steering reference of the control stage
* Copy the OTA load at its own current density, so the loop balances with the OTA output at its mirror
* level. The OTA gain is only about 25, and any other level leaves a corner-dependent input offset.
xsinkref vref otaref vss vss sg13_lv_nmos w=8u l=2u
xloadref1 vref vref sourceref1 vdd sg13_lv_pmos w=24u l=1u ng=4
xloadref2 vref vref sourceref2 vdd sg13_lv_pmos w=24u l=1u ng=4
xdegenref1 vdd sourceref1 vss rppd w=0.5u l=77u b=0
xdegenref2 vdd sourceref2 vss rppd w=0.5u l=77u b=0

* cascode gate
* 25 kohm sets about 0.25 V across the csrc units, enough for 40 uA a unit at full-on
* Open the resistor's top in power-down, where the reservoir is parked at vss. Left on, it drew
* 24 uA through the cascode diode into the park switch.
xcascswitch cascsupply pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xrcasc cascsupply casctop vss rppd w=0.5u l=48u b=0
xdiodecasc vcascon vcascon casctop vdd sg13_lv_pmos w=4u l=0.13u
xsinkcasc1 vcascon refres vss vss sg13_lv_nmos w=8u l=2u
* 2 pF reservoir: the cascode gates take their charge from it at enable, so the current
* steps on within a nanosecond and the step itself kicks the tank
xcascres vcascon vss cap_cmim w=36.5u l=36.5u
* Park the reservoir at vss in power-down. Left high, it took 120 ns to fall through the 10 uA sink
* after wake, so the current ramped on and the tank got no kick.
xparkcasc vcascon pd vss vss sg13_lv_nmos w=1u l=0.13u
xpasscascn vcascon run vcasc vss sg13_lv_nmos w=2u l=0.13u
xpasscascp vcascon runb vcasc vdd sg13_lv_pmos w=4u l=0.13u
xoffcasc vcasc run vdd vdd sg13_lv_pmos w=2u l=0.13u

* preset of the control node
* Replica of the control stage whose dump side is 4 control units, half fed, so the control node
* starts about n U_T ln 4 above vref, where the control stage passes 67% of its tail. The OTA raises
* the control node only at gm times the detector offset, while it pulls it down at its whole tail
* once the amplitude is high. With 24 units (92 %) a Q 15 coil at fast_hot overshot to 325 mV and
* settled in 181 ns. With the 2 pF tank sides a Q 6 coil grows from less, and 8 units (80 %) took
* the wake at slow_cold 2.2 ns longer than 4.
xpretail1 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpretail2 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpretail3 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpretail4 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpretail5 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpretail6 pretail vbnpre vss vss sg13_lv_nmos w=8u l=2u
xpreset vpre vpre pretail vss sg13_lv_nmos w=10u l=0.5u
xpredump vdd vref pretail vss sg13_lv_nmos w=40u l=0.5u ng=4
xfeedpre1 vpre vbppre vdd vdd sg13_lv_pmos w=10u l=1u
xfeedpre2 vpre vbppre vdd vdd sg13_lv_pmos w=10u l=1u
xfeedpre3 vpre vbppre vdd vdd sg13_lv_pmos w=10u l=1u
xholdn vpre runb vctl vss sg13_lv_nmos w=2u l=0.13u
xholdp vpre run vctl vdd sg13_lv_pmos w=4u l=0.13u

* turn the preset off in run
xpresetpassn vbnref runb vbnpre vss sg13_lv_nmos w=1u l=0.13u
xpresetoffn vbnpre run vss vss sg13_lv_nmos w=1u l=0.13u
xpresetpassp vbp run vbppre vdd sg13_lv_pmos w=2u l=0.13u
xpresetoffp vbppre runb vdd vdd sg13_lv_pmos w=1u l=0.13u

* park the loop capacitor at vdd in power-down
* After wake the replica diode pulls it down to the preset with 30 uA, within about 30 ns.
xparkctl vctl pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* OTA tail gate, off outside run so the preset is not loaded
xotapass otaref run vbnota vss sg13_lv_nmos w=1u l=0.13u
xotaoff vbnota runb vss vss sg13_lv_nmos w=1u l=0.13u

* wake delay after power-down
* 70 kohm into 1 pF crosses the inverter about 54 ns after pd falls (68 ns at slow_cold). A vbp unit charged it in 5 ns,
* because vbp dips hard while the iref pin reconnects, and the current came on before the bias settled. 96 kohm
* let the preset settle 10 mV further at slow_cold, but the wake there took 10 ns longer in all. 80 kohm left the
* wake at slow_cold 0.4 ns inside its limit with the 2 pF tank sides, whose larger overshoot the loop pulls back later.
* The power-on clear opens the charge path and discharges the node, so run stays low until vdd is valid.
xchargeclear chargesupply clear vdd vdd sg13_lv_pmos w=2u l=0.13u
xchargeswitch chargetop pd chargesupply vdd sg13_lv_pmos w=1u l=0.13u
xcharge chargetop wake vss rppd w=0.5u l=134.75u b=0
xwakecap wake vss cap_cmim w=25.8u l=25.8u
xwakereset wake pd vss vss sg13_lv_nmos w=1u l=0.13u
xwakeclear wake clear vss vss sg13_lv_nmos w=1u l=0.13u
xwakebn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u
xwakebp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u

* run = wake and en
xnorn1 run wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnorn2 run enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnorp1 norp wakeb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnorp2 run enb norp vdd sg13_lv_pmos w=2u l=0.13u
xrunbn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u
xrunbp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u

* power-on clear
* clear is high until vdd is valid, whatever en and pd do, and it holds the wake node discharged above.
* Two PMOS diodes in series pass a current that needs two PMOS thresholds, and its mirror pulls the sense
* node up against a long NMOS whose gate is at vdd, which needs one NMOS threshold. Below the release the
* NMOS wins by the difference of the thresholds, so the clear holds from about 0.05 V, below the 0.12 to
* 0.16 V at which the kit's flops begin to hold a state. The mirror wins above about 0.66 V at tt (0.87 V
* at slow_cold, 0.33 V at fast_hot). The detector stays on in power-down and draws about 0.26 uA at tt.
xclearstack1 clearstack clearstack vdd vdd sg13_lv_pmos w=0.3u l=7.5u
xclearstack2 vss vss clearstack clearstack sg13_lv_pmos w=0.3u l=7.5u
xclearmirror clearsense clearstack vdd vdd sg13_lv_pmos w=2.4u l=7.5u
* Half the mirror again once released, so the clear asserts again about 40 mV below its release.
xclearhyst clearsense clearstack clearhyst vdd sg13_lv_pmos w=1.2u l=7.5u
xclearhystswitch clearhyst clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* six long units in series, 0.15 by 240 um in all, about 0.1 uA at 1.2 V
xclearsink1 clearsense vdd clearsink1 vss sg13_lv_nmos w=0.15u l=40u
xclearsink2 clearsink1 vdd clearsink2 vss sg13_lv_nmos w=0.15u l=40u
xclearsink3 clearsink2 vdd clearsink3 vss sg13_lv_nmos w=0.15u l=40u
xclearsink4 clearsink3 vdd clearsink4 vss sg13_lv_nmos w=0.15u l=40u
xclearsink5 clearsink4 vdd clearsink5 vss sg13_lv_nmos w=0.15u l=40u
xclearsink6 clearsink5 vdd vss vss sg13_lv_nmos w=0.15u l=40u
* 50 fF holds the sense node low while a fast supply step lifts the mirror's junctions
xclearcap clearsense vss cap_cmim w=5.8u l=5.8u
xclearinvn clear clearsense vss vss sg13_lv_nmos w=0.3u l=0.13u
xclearinvp clear clearsense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends bias
