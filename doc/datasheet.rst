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
slow_cold), so a part that leaves power-down with en already high still starts from the
preset. The same delay holds osc_ctrl clear at power-up.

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
200 ns of en, and ready follows at 256 clock edges after run, which is 270 to 300 ns
after en over the frequency range. Use the clock once ready is high. ready falls at once
when en falls or pd rises, and the count starts again at the next enable.

Results
-------

Every figure below is from ngspice, Icarus or OpenROAD through ``signoff``, at the
corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V,
85 C). The last column says what was simulated. In every transistor bench the core is
the netlist that ``signoff`` extracts from the drawn layout with capacitance only, and
bias, slicer and osc_ctrl are schematic. Model rows come from the envelope model, whose
parameters the model bench fits to block benches at the same corner.

.. results table: generated by doc/results_table.py, do not edit by hand
.. end of results table

Plots
-----

.. image:: startup_corners.png

.. image:: amplitude_coil_q.png

.. image:: phase_noise_terms.png

.. image:: duty.png

.. image:: osc_core_layout.png

.. image:: osc_ctrl_layout.png
