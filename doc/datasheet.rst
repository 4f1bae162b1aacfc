bucosc datasheet
================

bucosc is a 1 GHz LC oscillator for IHP SG13G2 whose amplitude is held by a loop. It is
the local reference of a short-range radio and reaches -105 dBc/Hz at 1 MHz offset or
better within 1.1 mA, from 1.08 to 1.32 V and -20 to 85 C. You connect an off-chip coil
of 17.26 nH between coil_g and coil_d, sink a 10 uA reference out of iref, and take a
CMOS clock at clk. The ready output tells you when the clock is qualified.

A single sg13_lv NMOS (M1) sustains the tank in a Pierce arrangement with C1, C2 and C3
of 1 pF each. It is biased on the weak-inversion side of moderate inversion, so its
large-signal transconductance follows the describing function
I_b/I_bcritmin = x·I_B0(x)/(2·I_B1(x)) with x = A/(n·U_T). A PMOS source-follower
detector on the gate node and its replica turn the gate amplitude into a DC offset, and
a five-transistor OTA integrates the difference on its loop capacitor. The OTA output
steers a bounded control stage, and a 32-unit cascoded PMOS mirror copies its current
into M1's drain. The loop settles at about 100 mV of gate amplitude whatever the coil
loss, the corner and the reference current, within the limits below. A self-biased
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

The core (sustain, csrc, pkdet and ota with C1 and C2) is drawn. bias, slicer and C3
are schematic, and osc_ctrl is synthesised onto the kit's standard cells.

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
     - bias reference, 10 uA ±20 % drawn out of the pin by an external current sink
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
     - clock qualified, high from 256 rising clk edges after run until en falls or pd rises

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
idd). The wake delay holds the part in standby for about 55 ns after pd falls (70 ns at
slow_cold, from the bias block's design runs), so a part that leaves power-down with en already high still starts from the
preset. At power-up a power-on clear holds run low, and so osc_ctrl clear, until the
supply is valid (see Power-up below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 10 uA ±20 %, from a sink that falls to zero as the pin nears vss
   * - Coil
     - 17.26 nH, Q from 6 to 15 (17.26 to 7.2 ohm in series), off chip
   * - Clock load
     - one sg13g2_dfrbp_1 clock pin on its own supply

Start-up
--------

Take pd low, then raise en. The amplitude settles within 10 % of its final value within
200 ns of en (row settle), and ready follows 256 clock edges after run (row
ready_in_run), at least 150 ns after the amplitude has settled at every corner (row
ready_after_settle). Use the clock once ready is high. ready falls at once when en
falls or pd rises, and the count starts again at the next enable. If you release pd
with en already high, the part stays in standby for the wake delay and then starts as
above (row wake_settle).

Power-up. A power-on clear in the bias block holds run low, the wake delay discharged
and osc_ctrl cleared until vdd is valid, whatever en and pd do, so ready cannot rise
before 256 clock edges have been counted from a cleared state. On DC sweeps of the
supply it releases going up at 0.667 V at tt, 0.869 V at slow_cold and 0.341 V at
fast_hot, and asserts again going down at 0.625, 0.829 and 0.309 V, above the
0.127, 0.115 and 0.157 V at which the kit's flops begin to hold a state (rows
powerup_release, powerup_release_retention and powerup_reassert). With vdd ramped
from 0 over 1 us, en tied to vdd and pd low, ready stayed low until the release and
rose 327.0, 337.2 and 318.1 ns after it, the wake delay and 259 or 260 clock edges of
a 1 GHz clock (rows powerup_ready_low, powerup_run_low, powerup_ready_edges and
powerup_ready_delay). On that ramp the release lags the DC level and came at 0.958 V,
1.08 V and 0.748 V. These figures are schematic, from ``signoff sim`` of the
powerup_dc and powerup_ramp benches (bias block and osc_ctrl's RTL view alone) at
each corner on the power-on clear's first commit. The clear stays on in power-down
and adds about 0.26 uA to idd_off at tt (0.4724 uA in all, wake bench).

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
RTL runs beside them in ngspice's d_cosim in the ready bench, which gives the ready
rows. The other benches hold ready high as once it is set. Model rows come from the
envelope model, whose parameters the model bench fits to block benches at the same
corner. The phase noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis. Rows with a single corner are held at tt alone, and rows with
samples are fixed-seed mismatch runs.

.. results table: generated by doc/results_table.py, do not edit by hand

Generated from the values of ``bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of c117efe`` on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 16 46 8 30

   * - Row
     - Figures by corner
     - Unit
     - Source
   * - freq
     - 0.9524 (tt), 0.9132 (slow_cold), 0.9977 (fast_hot)
     - GHz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp
     - 106 (tt), 93.44 (slow_cold), 122 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle
     - 120.7 (tt), 88.41 (slow_cold), 114.3 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pn
     - -110.9 (tt), -111 (slow_cold), -107.7 (fast_hot)
     - dBc/Hz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd
     - 0.7066 (tt)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pushing
     - 0.04878 (tt)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - duty
     - 49.91 to 51.25 (10 mismatch samples at tt)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - duty_corners
     - 50.64 (tt), 50.58 (slow_cold), 50.68 (fast_hot)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - pn_stretch
     - -110.9 (tt), -111 (slow_cold), -107.7 (fast_hot)
     - dBc/Hz
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_stretch
     - 0.7066 (tt)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function_tt
     - 48 (tt)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function
     - 48 (tt), 46 (slow_cold), 50 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_mismatch
     - 102.7 to 109.4 (10 mismatch samples at tt)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - loop_stability
     - 9.686 (tt), 8.351 (slow_cold), 4.084 (fast_hot)
     - %
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - slicer_start
     - 16 (tt), 25 (slow_cold), 16 (fast_hot)
     - ns
     - slicer schematic alone
   * - model_agree
     - 0.7058 (tt), 0.3784 (slow_cold), 0.7243 (fast_hot)
     - %
     - model, fitted to block benches at the same corner
   * - model_q6
     - 103.9 (tt), 88.82 (slow_cold), 120.1 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - model_q15
     - 108.3 (tt), 96.27 (slow_cold), 124.1 (fast_hot)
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
     - 266.6 (tt), 365.9 (slow_cold), 150.9 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_every_corner
     - 0.7066 (tt), 0.6171 (slow_cold), 0.8305 (fast_hot)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - control_margin
     - 419.1 (tt), 192.2 (slow_cold), 563.5 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - ready_after_settle
     - 164.4 (tt), 213.1 (slow_cold), 156 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - ready_in_run
     - 284 (tt), 301.5 (slow_cold), 270.2 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl in d_cosim
   * - restart_settle
     - 141 (tt), 92.02 (slow_cold), 133 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - wake_settle
     - 168.7 (tt), 189.9 (slow_cold), 157.6 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_q6
     - 97.75 (tt), 76.28 (slow_cold), 117.1 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_q6
     - 127.2 (tt), 184.4 (slow_cold), 29.21 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function_q6
     - 50 (tt), 47 (slow_cold), 52 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_q15
     - 107.8 (tt), 97.75 (slow_cold), 123.6 (fast_hot)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_q15
     - 174 (tt), 158 (slow_cold), 156 (fast_hot)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - function_q15
     - 47 (tt), 45 (slow_cold), 50 (fast_hot)
     - cycles
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_iref_low
     - 97.3 (tt)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_iref_low
     - 103.9 (tt)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - amp_iref_high
     - 114.6 (tt)
     - mV
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - settle_iref_high
     - 114.3 (tt)
     - ns
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - envelope_q6
     - 120.1 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - envelope_q15
     - 124.1 (fast_hot)
     - mV
     - model, fitted to block benches at the same corner
   * - idd_fullon
     - 1.647 (tt), 1.392 (slow_cold), 1.956 (fast_hot)
     - mA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_standby
     - 227 (tt), 203.4 (slow_cold), 247 (fast_hot)
     - uA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load
   * - idd_off
     - 0.2132 (tt)
     - uA
     - extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load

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
   compares them at Q 10. At Q 6 the model reads high, by 6 % at tt and 16 % at
   slow_cold.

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
