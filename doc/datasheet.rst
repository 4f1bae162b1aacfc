bucosc datasheet
================

bucosc is a 1 GHz LC oscillator for IHP SG13G2 whose amplitude is held by a loop. It is
the local reference of a short-range radio and reaches -105 dBc/Hz at 1 MHz offset or
better within 1.1 mA, from 1.08 to 1.32 V and -20 to 85 C. You connect an off-chip coil
of 17.26 nH between coil_g and coil_d, sink a 10 uA reference out of iref, and take a
CMOS clock at clk. The ready output tells you when the clock is qualified.

A single sg13_lv NMOS (M1) sustains the tank in a Pierce arrangement with 2 pF from
each side to ground (C1 and C2 of 1 pF in the drawn core, and 1 pF more beside each)
and C3 of 0.5 pF across the coil. It is biased on the weak-inversion side of moderate inversion, so its
large-signal transconductance follows the describing function
I_b/I_bcritmin = x·I_B0(x)/(2·I_B1(x)) with x = A/(n·U_T). A PMOS source-follower
detector on the gate node and its replica turn the gate amplitude into a DC offset, and
a five-transistor OTA integrates the difference on its loop capacitor. The OTA output
steers a bounded control stage, and a 32-unit cascoded PMOS mirror copies its current
into M1's drain. Every current of the IP comes from an internal V_GS over R
reference in the bias block, so neither the amplitude, the settling nor the full-on
current follows the tolerance of iref. The loop settles at about 100 mV of gate
amplitude whatever the coil loss, the corner and the reference current, within the
limits below. A self-biased
slicer turns the gate voltage into a clock for the divider, and osc_ctrl raises ready
256 clock edges after enable.

Block diagram
-------------

::

                      coil (off chip)
          coil_g o------/\/\/---UUUU------o coil_d
                 |           C3           |
                 +-----------||-----------+
    osc_core     |                        |
    +------------+------------------------+----------------+
    |  pkdet <---+---- sustain: M1, C1, C2 +<--- csrc <--+  |
    |  detector, replica                   (x32 mirror) |  |
    |     vdet, vrep ---> ota ---- vctl ----------------+  |
    +------------+------------------------------------------+
                 |                            ^ bias voltages, preset
    slicer <-----+                            |
      |                                     bias <--- iref, en, pd
      +--> clk --> osc_ctrl --> ready            (run to slicer and osc_ctrl)

The core (sustain, csrc, pkdet and ota with C1 and C2) is drawn. bias, slicer, C3 and
the two capacitors beside C1 and C2 are schematic, and osc_ctrl is synthesised onto the
kit's standard cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - coil_g, coil_d
     - analog
     - coil terminals at the gate and drain ends of the tank
   * - iref
     - input
     - reference sink, 10 uA ±20 % drawn out of the pin. It holds the bias only through
       the wake delay after power-down, and no current of the IP follows it.
   * - en
     - input
     - enable, active high, CMOS level
   * - pd
     - input
     - power-down, active high, overrides en
   * - clk
     - output
     - sliced clock, rated for one flip-flop clock pin (sg13g2_dfrbp_1) of the divider
   * - ready
     - output
     - clock qualified, high from 256 rising clk edges after run until en falls or pd
       rises. It does not fall if clk stops.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 70

   * - pd
     - en
     - Mode
     - Behaviour
   * - 1
     - x
     - off
     - Every branch is off and the iref pin is released. clk and ready are low.
   * - 0
     - 0
     - standby
     - Bias and the preset of the control node are on, the current source is off at its
       cascode gate, the slicer is off. clk and ready are low.
   * - 0
     - 1
     - run
     - After the wake delay, the preset is released and the oscillator, the loop and
       the slicer start. ready rises 256 clk edges later.

The supply current of each mode is in the results table (rows idd_off, idd_standby and
idd). The wake delay holds the part in standby for about 54 ns at tt, 68 ns at slow_cold and 44 ns at fast_hot after pd falls (wake
bench, figure wake_delay_ns), so a part that leaves power-down with en already high
still starts from the preset. At power-up a power-on clear holds run low, and so osc_ctrl clear, until the
supply is valid (see Power-up below).

Operating conditions
--------------------

Every row of the results table holds over the whole range below. The cases that bound
it are rows of their own: a coil of Q 6 with iref at 8 and at 12 uA at slow_cold, where
the coil needs the most current, and a coil of Q 15 with iref at 12 uA at fast_hot,
where its start overshoots most. The other combinations of coil and iref at each
corner are recorded by ``make range`` in the design notes.

The sign-off corners combine slow devices with cold and fast devices with heat. At
the crossings of slow devices, 1.08 V and 85 C and of fast devices, 1.32 V and -20 C,
the Q 6 coil starts and settles within 116 ns with both iref ends, and the Q 10 coil
starts at all nine crossings that were run (design notes, section Crossings). The
Q 15 coil with iref at 12 uA settles in 94.5 ns at the first of those crossings, but
at fast devices, 1.32 V and -20 C it takes 240.5 ns, so with a Q 15 coil there allow
250 ns from en before you rely on the amplitude. ready still rises after it has
settled, but 31 ns after against the 50 ns that the rows hold. That case is open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V, held steady while the part runs
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 10 uA ±20 %, from a sink that falls to zero as the pin nears vss
   * - Coil
     - 17.26 nH, Q from 6 to 15 (17.26 to 7.2 ohm in series), off chip, with no
       capacitance on coil_g or coil_d beyond the core's own
   * - Clock load
     - one sg13g2_dfrbp_1 clock pin on its own supply

Pad, ESD and package capacitance on coil_g and coil_d adds to the tank and lowers the
frequency. The slow_cold figure of 0.9012 GHz is 6 % above the specification's
0.85 GHz, so keep that capacitance small.

Start-up
--------

Take pd low, then raise en. The amplitude settles within 10 % of its final value within
200 ns of en (row settle), and ready follows 256 clock edges after run (row
ready_in_run), at least 50 ns after the amplitude has settled with coils of Q 6, 10
and 15 at every corner (rows ready_after_settle, ready_after_settle_q6,
ready_after_settle_q15 and the ready rows of the bounding cases). The shortest lead of
the CI run below was 126.7 ns, with the Q 15 coil at fast_hot. Use the clock once ready
is high. The amplitude loop does not follow fast changes of vdd. A fast step of the
supply within its range can stop the tank and clk for a while, and ready, which does not
watch the clock once it has risen, stays high. With en tied to a supply that is still
ramping when ready rises, ready can come before the amplitude has settled, so raise en
once vdd is steady if you need the settled amplitude at ready. ready falls at once when
en falls or pd rises, and the count starts again at the next enable. If you release pd
with en already high, the part stays in standby for the wake delay and then starts as
above (row wake_settle). The wake and restart rows hold the Q 10 coil. With coils of
Q 6 and Q 15 they are recorded by ``make range`` and given in the design notes. restart
holds 200 ns with both coils at every corner (up to 162.7 ns). wake holds 200 ns with
a Q 6 coil (up to 167.1 ns) and with a Q 15 coil at fast_hot (176.0 ns), but takes
223.3 to 253.6 ns with a Q 15 coil at tt and slow_cold, so with that coil allow 260 ns
from pd falling before you rely on the amplitude, or wait for ready.

Power-up. A power-on clear in the bias block holds run low, the wake delay discharged
and osc_ctrl cleared until vdd is valid, whatever en and pd do, so ready cannot rise
before 256 clock edges have been counted from a cleared state. On DC sweeps of the
supply it releases going up at 0.667 V at tt, 0.869 V at slow_cold and 0.341 V at
fast_hot, and asserts again going down at 0.6245, 0.8295 and 0.3095 V, above the
0.127, 0.115 and 0.157 V at which the kit's flops begin to hold a state (rows
powerup_release, powerup_release_retention and powerup_reassert). With vdd ramped
from 0 over 1 us, en tied to vdd and pd low, ready stayed low until the release and
rose 320.1, 329.2 and 312.1 ns after it, the wake delay and 259 clock edges of a
1 GHz clock (rows powerup_ready_low, powerup_run_low, powerup_ready_edges and
powerup_ready_delay). On that ramp the release lags the DC level and came at 0.958 V,
1.08 V and 0.748 V. These figures are schematic, from the powerup_dc and
powerup_ramp benches (bias block and osc_ctrl's RTL view alone) in the CI run of the
results table. The clear stays on in power-down and draws about 0.26 uA of the
0.50 uA of idd_off at tt.

osc_ctrl keeps its divider flop running at clk after ready, which draws about 50 uA
of the run current (47.6 uA in a scratch deck of osc_ctrl alone on a 0.95 GHz clock,
recorded in the design notes). Its counter and synchroniser stop behind the clock gate.

Results
-------

Every figure below is from ngspice, Icarus or OpenROAD through ``signoff``, at the
corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V,
85 C). The last column says what was simulated. In every transistor bench the core is
the netlist that ``signoff`` extracts from the drawn layout with capacitance only,
bias and slicer are schematic, and osc_ctrl's clocked cells are in transistors. Its
RTL runs beside them in ngspice's d_cosim in the ready bench and in the Q 6 and Q 15
start-ups, which give the ready rows. The other benches hold ready high as once it is
set. The power-up benches run the bias block and osc_ctrl alone. Model rows come from the
envelope model, whose parameters the model bench fits to block benches at the same
corner. The phase noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis. Rows with a single corner are held at tt alone, and rows with
samples are fixed-seed mismatch runs.

.. results table: generated by doc/results_table.py, do not edit by hand

Generated from the values of ``bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of 9c374bc, with the powerup_dc rows from signoff sim signoff/bucosc.toml powerup_dc --corner tt,slow_cold,fast_hot on the deck of fddc965`` on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 16 46 8 30

   * - Row
     - Figures by corner
     - Unit
     - Source
   * - freq
     - 0.94 (tt), 0.9012 (slow_cold), 0.9856 (fast_hot)
     - GHz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp
     - 105.6 (tt), 97.53 (slow_cold), 112.7 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle
     - 107.7 (tt), 105.4 (slow_cold), 73.35 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pn
     - -114.7 (tt), -115 (slow_cold), -113.4 (fast_hot)
     - dBc/Hz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd
     - 0.6531 (tt)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pushing
     - 0.005706 (tt)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - duty
     - 50.46 to 51.79 (10 mismatch samples at tt)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - duty_corners
     - 51.14 (tt), 50.87 (slow_cold), 51.12 (fast_hot)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pn_stretch
     - -114.7 (tt), -115 (slow_cold), -113.4 (fast_hot)
     - dBc/Hz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_stretch
     - 0.6531 (tt)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function_tt
     - 47 (tt)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function
     - 47 (tt), 45 (slow_cold), 50 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_mismatch
     - 101.8 to 109.1 (10 mismatch samples at tt)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - loop_stability
     - 2.34 (tt), 2.601 (slow_cold), 0.3261 (fast_hot)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - slicer_start
     - 16 (tt), 25 (slow_cold), 16 (fast_hot)
     - ns
     - slicer schematic alone
   * - model_agree
     - 0.3176 (tt), 0.8543 (slow_cold), 0.3197 (fast_hot)
     - %
     - model, fitted to block benches at the same corner
   * - model_q6
     - 104.2 (tt), 96.25 (slow_cold), 111.2 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - model_q15
     - 107.2 (tt), 99.74 (slow_cold), 114.2 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - logic_bench
     - 0 (tt)
     - failures
     - RTL and gate-level netlist in Icarus
   * - logic_reset
     - 0 (tt)
     - outputs
     - RTL and gate-level netlist in Icarus
   * - flow_violations
     - 0 (tt)
     - violations
     - routed osc_ctrl in OpenROAD
   * - flow_slack_slow
     - 0.0702 (tt)
     - ns
     - routed osc_ctrl in OpenROAD
   * - flow_slack_fast
     - 0.1171 (tt)
     - ns
     - routed osc_ctrl in OpenROAD
   * - vds_min
     - 284.9 (tt), 375.2 (slow_cold), 184.9 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_every_corner
     - 0.6531 (tt), 0.5897 (slow_cold), 0.7403 (fast_hot)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - control_margin
     - 484.6 (tt), 209 (slow_cold), 394.8 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - ota_headroom
     - 484.6 (tt), 209 (slow_cold), 807.3 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - ready_after_settle
     - 179.9 (tt), 197.6 (slow_cold), 201.5 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_in_run
     - 287.5 (tt), 302.9 (slow_cold), 274.9 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - restart_settle
     - 75.53 (tt), 68.41 (slow_cold), 98.75 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - wake_settle
     - 165.1 (tt), 192.9 (slow_cold), 143.8 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_q6
     - 103.7 (tt), 95.27 (slow_cold), 110.5 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - settle_q6
     - 34.9 (tt), 52.72 (slow_cold), 92.8 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - function_q6
     - 48 (tt), 45 (slow_cold), 49 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ota_headroom_q6
     - 510.4 (tt), 222.6 (slow_cold), 843.6 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_after_settle_q6
     - 254.8 (tt), 252.5 (slow_cold), 184.2 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_in_run_q6
     - 289.7 (tt), 305.2 (slow_cold), 277 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - amp_q15
     - 106.8 (tt), 99.12 (slow_cold), 113.9 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - settle_q15
     - 156.9 (tt), 155.7 (slow_cold), 146.7 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - function_q15
     - 47 (tt), 45 (slow_cold), 49 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_after_settle_q15
     - 129 (tt), 170.1 (slow_cold), 126.7 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_in_run_q15
     - 286 (tt), 325.8 (slow_cold), 273.4 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - amp_q6_iref_low
     - 95.27 (slow_cold iref=8u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - settle_q6_iref_low
     - 52.72 (slow_cold iref=8u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - function_q6_iref_low
     - 46 (slow_cold iref=8u)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_q6_iref_low
     - 252.5 (slow_cold iref=8u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - amp_q6_iref_high
     - 95.27 (slow_cold iref=12u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - settle_q6_iref_high
     - 52.72 (slow_cold iref=12u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - function_q6_iref_high
     - 45 (slow_cold iref=12u)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_q6_iref_high
     - 252.5 (slow_cold iref=12u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ota_headroom_q6_iref_high
     - 222.6 (slow_cold iref=12u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - amp_q15_iref_high
     - 113.9 (fast_hot iref=12u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - settle_q15_iref_high
     - 146.7 (fast_hot iref=12u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - function_q15_iref_high
     - 49 (fast_hot iref=12u)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_q15_iref_high
     - 126.7 (fast_hot iref=12u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - amp_iref_low
     - 105.6 (tt iref=8u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_iref_low
     - 107.7 (tt iref=8u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_iref_high
     - 105.6 (tt iref=12u)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_iref_high
     - 107.7 (tt iref=12u)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - envelope_q6
     - 111.2 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - envelope_q15
     - 114.2 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - idd_fullon
     - 1.357 (tt iref=12u), 1.301 (slow_cold iref=12u), 1.381 (fast_hot iref=12u)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_standby
     - 239.1 (tt), 236.8 (slow_cold), 221.7 (fast_hot)
     - uA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - reference_start
     - 100.2 (tt), 99.96 (slow_cold), 102.4 (fast_hot)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_off
     - 0.4954 (tt)
     - uA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - powerup_ready_low
     - 0 (tt), 0 (slow_cold), 0 (fast_hot)
     - ns
     - bias schematic, osc_ctrl in d_cosim
   * - powerup_run_low
     - 0 (tt), 0 (slow_cold), 0 (fast_hot)
     - ns
     - bias schematic, osc_ctrl in d_cosim
   * - powerup_ready_edges
     - 259 (tt), 259 (slow_cold), 259 (fast_hot)
     - edges
     - bias schematic, osc_ctrl in d_cosim
   * - powerup_ready_delay
     - 320.1 (tt), 329.2 (slow_cold), 312.1 (fast_hot)
     - ns
     - bias schematic, osc_ctrl in d_cosim
   * - powerup_release
     - 0.667 (tt), 0.869 (slow_cold), 0.341 (fast_hot)
     - V
     - bias schematic and the kit's flops
   * - powerup_release_retention
     - 540 (tt), 754 (slow_cold), 184 (fast_hot)
     - mV
     - bias schematic and the kit's flops
   * - powerup_reassert
     - 497.5 (tt), 714.5 (slow_cold), 152.5 (fast_hot)
     - mV
     - bias schematic and the kit's flops

.. end of results table

Plots
-----

The plots are drawn by ``doc/plots.py`` from the run named above, and the layouts by
``layout/osc_core.py`` and ``doc/osc_ctrl_plot.py``.

.. figure:: startup_corners.png

   Gate amplitude from enable at each corner, core extracted. The dotted lines mark
   ready.

.. figure:: amplitude_coil_q.png

   Steady gate amplitude against coil Q, from the transistor benches (core extracted)
   and from the envelope model with parameters from the same corner. The model row
   compares them at Q 10. At Q 6 it reads 0.6 % (tt), 1.0 % (slow_cold) and 0.6 %
   (fast_hot) above the transistors.

.. figure:: phase_noise_terms.png

   Phase-noise estimate at 1 MHz and its three terms at each corner, from ``.noise``
   on the extracted core. ngspice has no periodic noise analysis, so this is an
   estimate.

.. figure:: duty.png

   Duty cycle of clk into the divider load, ten mismatch samples at tt and each
   corner, core extracted.

.. figure:: osc_core_layout.png

   The drawn core: M1 between C1 and C2, the 32 current-source units in one array,
   the detector and replica side by side, the common-centroid OTA pair and the loop
   capacitor.

.. figure:: osc_ctrl_layout.png

   osc_ctrl after the stock flow (48 cells in a 100 um die).
