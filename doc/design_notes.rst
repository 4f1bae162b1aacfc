Design notes
============

These notes keep each failure met while the oscillator was built and closed over
corners, coil Q, iref and mismatch, with its cause and fix. Figures are schematic,
from ngspice at the typical corner unless a note says otherwise. Runs named
"scratch" were made by hand on a copy of a testbench and are not part of sign-off.
The notes up to the phase noise at fast_hot describe the first circuit, and the
later ones the changes made after its review.

Control stage railed at the OTA's low limit
-------------------------------------------

The first start-up run regulated at 156 mV with 841 uA in the sustaining device.
The control node sat at 0.45 V, under the OTA tail (about 0.47 V), so the OTA
output device was in triode and the loop could not lower the current.

Cause: the steering reference of the control stage was taken from the diode at the
bottom of its resistor (0.28 V) instead of from the top (0.64 V). The pair balanced
near 0.3 V, which the NMOS-input OTA cannot reach.

Fix: vref is taken at the top of the 35 kohm resistor, mid-range of the OTA output.
The next run regulated at 110 mV and 543 uA with the control node at 0.65 V.

Current source in triode at full-on
-----------------------------------

With 18 kohm in the cascode bias generator the csrc units had 0.08 V across them at
40 uA a unit, and the full-on command gave 750 uA instead of 1.28 mA.

Cause: the cascode gate follows a diode at 10 uA, while a unit at full-on runs at
40 uA and needs about 0.1 V more of gate drive.

Fix: 25 kohm, so the units keep 0.19 V at full-on. The operating point at full-on
then gave 1.25 mA in the sustaining device, inside the 1.2 to 1.5 mA window.

Mirror ratio short at slow_cold
-------------------------------

Operating points with en high and no oscillation (the control node driven to the
top of its range) gave a full-on current of 1.24 mA at typical and 1.23 mA at
fast_hot, but 0.84 mA at slow_cold.

Cause: the mirror input was a plain diode with 0.62 V across it, while the output
units had 0.18 V under their cascodes, so at L = 0.2 um the ratio fell from 32 to
about 26.

Fix: the mirror input has its own cascode on the ungated cascode bias. The ratio at
slow_cold is 32, and the full-on current is 1.48 mA at typical and 1.36 mA at
fast_hot. At slow_cold this operating point still shows only 0.91 mA, because the
detector sources sit within 50 mV of vdd with the gate node at the full-on V_GS,
so the OTA is not driven to its top.

A later scratch operating point on a copy of the fixture held the control node at
vdd with a voltage source, en high, at each locked corner. M1 then carried 1.49 mA
at tt, 1.31 mA at slow_cold and 1.41 mA at fast_hot, so the bound set by the four
iref units and the ratio of 32 lies inside 1.2 to 1.5 mA at all three. The 0.91 mA
at slow_cold is the loop's own resting point with no oscillation, not the bound;
start-up at slow_cold settles in 36 ns in the sign-off run. The 1.49 mA at tt is
close to the top of the window; more margin there is work for the corner stage.

Sustaining current above the plan
---------------------------------

The loop holds 110 mV with about 540 uA in M1, against the 350 uA of the plan. A
scratch kick test with an ideal 600 uA feed and the sustaining block alone grew
with a time constant of 7 to 9 ns, where the coil alone would allow about 3 ns at
twice the critical transconductance.

Cause: M1 at 0.13 um runs at a gm/I_D near 17 /V, not 20 to 25, and its own output
conductance (about 0.5 mA/V at the running point) and node capacitances raise the
effective critical transconductance to about 6 to 7 mA/V.

Fix: none needed for the binding rows. The supply current is 0.83 mA at typical,
inside the 1.1 mA row, and the 0.7 mA stretch row is missed and printed.

Slow wake from power-down
-------------------------

A scratch run of the wake testbench (pd falls at 20 ns with en high) had not
settled at 480 ns. The preset node charged 3 pF of loop capacitor with 10 uA, which
took about 180 ns, and the tank then started from numerical noise alone.

Cause: the loop capacitor was sized for a crossover it does not reach, and after
power-down the tank nodes sit at 46 mV, so the enable step finds M1 off.

Fix: the loop capacitor is 1 pF, and one vbp unit keeps M1 near its threshold in
standby, so the enable step kicks a live tank.

Slow start from enable
----------------------

With the keep-alive in place, the start-up run still took about 60 ns before the
tank began to grow, and the loop wound up meanwhile, so the amplitude overshot to
175 mV before it settled (settle_ns 110 to 170 at typical).

Cause: the cascode gate was pulled from vdd to its bias by the 10 uA generator
alone, so the sustaining current ramped up over about 20 ns. A ramp that slow does
not kick the tank, and the oscillation had to grow from numerical noise.

Fix: a 2 pF reservoir on the cascode bias generator. At enable the cascode gates
take their charge from it, the current steps on within a nanosecond, and the step
kicks the tank by some tens of millivolts. Settling at typical fell to 53 ns.

Amplitude spread over the corners
---------------------------------

The gate amplitude must stay within 70 to 130 mV at every corner. Three attempts
were recorded, each from the start-up testbench through ``signoff sim`` at the
three locked corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow_cold
     - tt
     - fast_hot
   * - 1
     - replica of 2 detector units and a 10 mV rppd offset, control-stage
       reference from a diode and resistor (0.64 V)
     - 72.8 mV
     - 109.9 mV
     - 143.7 mV
   * - 2
     - replica of 1 unit and a 35 mV rppd offset, so the balance holds no ln M term
     - 64.0 mV
     - 105.9 mV
     - 129.5 mV
   * - 3
     - as 2, with the control-stage reference copied from the OTA load and longer
       OTA inputs
     - 79.3 mV
     - 93.6 mV
     - 100.4 mV

Cause: the five-transistor OTA has a DC gain of only about 25 (the NMOS input
devices have an output conductance of 2.8 uS at 5 uA, even at 4 um). With the
control node held near 0.64 V by a fixed reference, the OTA output sat up to 0.45 V
away from its mirror level, which left an input offset of -19 mV at fast_hot and
+5 mV at slow_cold. The detector turns that into tens of millivolts of amplitude.
Attempt 2 showed that the ln M term of the replica was a smaller part of the spread.

Fix: the control stage steers around a copy of the OTA load at its own current
density, so the loop balances with the OTA output near its mirror level at every
corner, and the systematic offset nearly vanishes. The offset was then raised to
40 mV to centre the amplitude in its window.

Replica ratio below the planned range
-------------------------------------

The plan expected a replica of 3.5 to 4 detector units. With the chosen unit
(20 um by 0.15 um, 8 fingers, at 10 uA) the sizing script puts the balance of 4
units at 174 mV at typical and 198 mV at fast_hot, far above the window. The replica is one unit, and its
whole offset is a 40 mV drop in rppd from the detector's own bias current. The
sizing script shows the balance for 2, 3 and 4 units at each corner.

Loop overshoot at typical
-------------------------

The first whole sign-off run read 20.2% overshoot after the step of tank loss at
typical (limit 20%), 19.6% at fast_hot and 2.2% at slow_cold. Each attempt below
is the loop-step testbench through ``signoff sim`` at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Overshoot at tt
   * - 1
     - OTA inputs 2 um by 4 um, Cc 1 pF
     - 20.2%
   * - 2
     - OTA inputs 8 um by 4 um, Cc 1.5 pF
     - 33.1%
   * - 3
     - OTA inputs 8 um by 4 um, Cc 3 pF
     - 6.5%
   * - 4
     - as 2, with 31 kohm of rppd in series with Cc
     - 79.9%
   * - 5
     - OTA inputs 4 um by 8 um, Cc 1.5 pF
     - 12.1% (10.9% at fast_hot)

Cause: the crossover sat close to the envelope pole of the tank, which moves with
the running current. The series resistor of attempt 4 made the OTA a proportional
stage near the envelope pole and rang harder.

Fix: attempt 5. The wider input of attempts 2 and 3 raised the OTA tail at
slow_cold and cut the control margin to 88 mV, while 4 um by 8 um keeps the area
(for noise) at the gate voltage of the 2 um by 4 um pair.

Slow wake at slow_cold
----------------------

The first whole sign-off run read 205 ns from pd falling to a settled amplitude at
slow_cold (project row, limit 200 ns). The tank did not start until 160 ns,
although the sustaining current was on from 60 ns.

Cause: in power-down the cascode bias reservoir floated up towards vdd, and after
wake its 10 uA sink took about 120 ns to pull 2 pF back to the bias. The cascodes
therefore turned on slowly, and the current step that kicks the tank was lost.

Fix: an NMOS parks the reservoir at vss in power-down, and the bias diode charges
it up within a few nanoseconds after wake. The preset feed was doubled at the same
time, because Cc grew to 1.5 pF. Wake at slow_cold then took 111 ns.

With that fix, wake took 192 ns at tt and 279 ns at fast_hot. The sustaining
current reached 2.3 mA 10 ns after pd fell, the amplitude overshot to 234 mV, and
the current then fell below the critical value while the bias settled, so the
tank stopped and started again.

Cause: the wake delay was one vbp unit charging 1 pF. While the iref pin
reconnects after power-down, vbp dips far below its level, the unit carries
hundreds of microamperes, and the delay shrank to about 5 ns.

Fix: the delay is 100 kohm of rppd into 1 pF from a switched supply, about 70 ns
and independent of the bias start-up.

Phase noise at fast_hot
-----------------------

The phase-noise estimate is -106.3 dBc/Hz at tt and -106.1 dBc/Hz at slow_cold, but
-104.6 dBc/Hz at fast_hot, where the bias term (-107.0 dBc/Hz) leads. The loop's
input noise there is about 94 nV/rtHz at 1 MHz, mostly from the OTA, and the
frequency moves by 18 kHz/uA of sustaining current. Each attempt is the pnoise
testbench through ``signoff sim`` at fast_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pn_1m_dbc at fast_hot
   * - 1
     - OTA inputs 2 um by 4 um (first whole sign-off run)
     - -104.64
   * - 2
     - OTA inputs 8 um by 4 um, Cc 1.5 pF
     - -105.78, but the control margin at slow_cold fell to 88 mV
   * - 3
     - OTA inputs 4 um by 8 um, Cc 1.5 pF
     - -104.65

Cause: the OTA's input noise is set by its PMOS mirror in weak inversion, whose
noise is referred to the input by (gm_p/gm_n)^2, and not by the input area.
Attempt 2 raised gm_n but also lifted the OTA tail at slow_cold. The row stays in
``signoff/pending`` with its best figure from the design as built (-104.65 dBc/Hz).
A mirror load in strong inversion needs a reference for the control stage that
does not copy the load's gate voltage. The later note on loop noise takes the
other way, a degenerated load that vref copies, and the row is met since then.

Detector headroom with a Q 6 coil
---------------------------------

With a Q 6 coil (17.26 ohm) at slow_cold the first circuit never started. The
detector and replica gates sat on the gate DC, which rises by about 0.1 V with the
current a Q 6 coil needs, so their 10 uA units went into triode and the offset
collapsed.

Fix: both gates sit on one fixed bias, 10 uA into 21 kohm of rppd with 1 pF to
vss. The detector's gate takes coil_g through 216 fF and its DC through 10 kohm
from the bias. The resistor is low on purpose, because its noise reaches the
detector gate unattenuated at 1 MHz. A first cut with 110 kohm would have added
about 44 nV/rtHz to the loop's input.

The offset then had to come from a ratio of units, because an IR drop of an iref
copy follows iref. Each attempt is the start-up benches through ``signoff sim`` at
the three locked corners (``startup``, ``startup_q6``, ``startup_q15``),
schematic, with the estimated wire loads of the first circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset
     - Amplitude range over corners and coils
   * - 1
     - replica of 3 units at one unit's current (n U_T ln 3)
     - 123.8 mV at tt with Q 10 alone, far above the window's centre
   * - 2
     - replica of 2 units (n U_T ln 2)
     - 67.6 mV (Q 6, slow_cold) to 119.9 mV (Q 15, fast_hot)
   * - 3
     - replica density ratio 1.5 and 11 mV of rppd from the detector's own current
     - 71.2 mV (Q 6, slow_cold) to 117.5 mV (Q 15, fast_hot)
   * - 4
     - ratio 1.5 and 14 mV of rppd
     - 75.4 mV (Q 6, slow_cold) to 123.8 mV (Q 15, fast_hot)

Cause: an offset of n U_T ln M is proportional to absolute temperature, and the
amplitude followed it from -20 to 85 C. Attempt 4 is kept. Its iref dependence is
the flat part only: 96.8 mV at 8 uA and 113.8 mV at 12 uA at tt.

Slow start with a Q 6 coil
--------------------------

Once it started, the Q 6 oscillator still settled after 363 ns at tt and had not
settled at 480 ns at slow_cold. It grows only once M1 carries about 1.1 mA, and
the loop raised the control node at 0.4 V/us.

Cause: with no amplitude the OTA input sees only the offset, about 24 mV, so it
drives gm times 24 mV, about 2 uA, into the loop capacitor.

Attempts: a preset of the control node at vdd settled Q 6 in 124 to 130 ns, but
the Q 10 start then took 283 to 374 ns, because the control stage is fully steered
for the first 0.5 V of the pull-down. The kept fix presets the control node from a
replica of the control stage whose dump side is 24 units, so it starts about
n U_T ln 24 above vref, where the control stage passes 92 % of its tail. Every
start then settled within 170 ns. The replica is off in run.

Loop noise and the OTA
----------------------

With the weighted node noise (R17), the Leeson term at fast_hot is near -115
dBc/Hz, and the loop's input noise leads. In the first circuit 94 nV/rtHz came
mostly from the OTA's weak-inversion mirror load (2qI in each device, referred to
the input by the square of gm_load/gm_in) and from the replica filter resistors.

A first attempt used a 16 um by 2 um input pair near weak inversion with 4.7 pF, so
that the loop kept its gm/C. It halved the OTA's input noise, but the zero-amplitude
drive of the loop (gm times the offset, over C) fell with the smaller offset, and
the slew at full tail fell to 2.1 V/us, which slowed every start. The kept design
returns to the 4 um by 8 um pair and 1.5 pF, and degenerates the mirror load with
40 kohm of rppd, so each load device adds about 4kT/R instead of 2qI. vref copies
the degenerated load. The loop's input noise at fast_hot fell from 94 to
60 nV/rtHz (``signoff sim signoff/bucosc.toml pnoise``, schematic), about a
quarter of it counted twice because the OTA run also carries the detector's noise.

Power-down current
------------------

The first power-down figure from the wake bench was 33.4 uA at tt against the
1 uA row.

Causes: the cascode bias resistor kept 24 uA flowing through its diode into the
park switch of the reservoir, and the bench's ideal iref source pulled the released
pin below vss until the pin switch conducted 9.6 uA from vdd.

Fix: a PMOS opens the resistor's top in power-down, and every bench sinks iref
through an NMOS mirror, as a real reference would. The power-down current is then
0.02 uA at tt.

Phase-noise weights of the tank nodes
-------------------------------------

The Leeson term of the phase-noise estimate used to add the short-circuit noise
currents of coil_g and coil_d at full weight, as if both flowed across the coil.
The pnoise testbench now weights each node by its share of the coil's mode. An AC
run of the held circuit at the carrier injects a unit current at coil_g, then at
coil_d, then across the coil, and the weight of a node is the squared ratio of the
coil current it drives to the coil current driven from across the coil. The noise
factor is then F = 1 + (w_g i_g² + w_d i_d²)/(4kT G_coil).

The held circuit linearises M1 at its operating point, where its small-signal gm
is well above the large-signal gm that makes up the tank loss while running.
Weights taken there were 1.1 dB high for coil_g and 0.9 dB low for coil_d against
the injections below. The testbench therefore lowers the gm from coil_g into
coil_d by the step that puts the held circuit's mode on the edge of oscillation at
the carrier (printed as gm_step_ms), applies it by superposition of the coil_d
injection, and takes the weights there.

On the final schematic (``signoff sim signoff/bucosc.toml pnoise --corner
tt,slow_cold,fast_hot``, with the first circuit's estimated wire loads) the
weights were 0.38 to 0.39 for coil_g and 0.19 to 0.20 for coil_d, the noise factor
3.6 to 3.8 (13.7 at full weight in the first circuit), and the estimate -110.8,
-110.3 and -107.5 dBc/Hz at tt, slow_cold and fast_hot. The in-loop bias term
leads at every corner (-113.5, -112.6 and -108.4 dBc/Hz), with the Leeson term
near -115 dBc/Hz.

Seeded noise check of the estimate
----------------------------------

``make pncheck`` compares the Leeson term with transients. The oscillator is the
sustain cell (M1, C1 and C2), C3 and the coil, fed with 415.5 uA (M1's running
current at tt in the start-up testbench) from an ideal current source, with the tt
models at 27 C. A seeded Gaussian noise current of 100 times 4kT G_coil (samples
every 20 ps joined by straight lines, seed 1) is injected across the coil, at
coil_g and at coil_d in 40 us transients. A reference tank with a cubic negative
conductance gets the same noise across its coil. Leeson's form is exact for that
tank, so it checks the injection and the measurement. The phase is taken at the
rising crossings of coil_g after 1 us, and L(1 MHz) is the mean of the phase
spectrum from 0.2 to 5 MHz, each bin referred to 1 MHz as white frequency noise.
The estimate is the Leeson term for the injected density alone, with the weights
of the same oscillator. Every case must agree within 1 dB.

The check fails. ``make pncheck`` gave the figures below (log in
``build/pncheck.log``).

.. list-table::
   :header-rows: 1

   * - Injection
     - Weight
     - Measured (dBc/Hz)
     - Estimate (dBc/Hz)
     - Difference (dB)
   * - across the coil
     - 1
     - -102.54
     - -103.41
     - +0.87
   * - coil_g
     - 0.360
     - -107.01
     - -107.85
     - +0.84
   * - coil_d
     - 0.224
     - -108.82
     - -109.91
     - +1.09
   * - reference tank
     - 1
     - -103.52
     - -103.50
     - -0.02

Two more runs of the same script (``python3 benches/pncheck.py --seed 2`` and
``python3 benches/pncheck.py --seed 3 --stop 100e-6``) missed in every Pierce case.

.. list-table::
   :header-rows: 1

   * - Seed and record
     - Across (dB)
     - coil_g (dB)
     - coil_d (dB)
     - Reference (dB)
   * - 2, 40 us
     - +1.07
     - +1.33
     - +1.62
     - +0.17
   * - 3, 100 us
     - +1.47
     - +1.43
     - +1.45
     - +0.26

Cause: Leeson's form with the coil's Q and loss power reads 0.9 to 1.5 dB below
this Pierce oscillator for noise across the coil. The reference tank holds within
0.3 dB, so the injection and the phase measurement are not the cause. A scratch
run with the noise limited to 0.5 to 1.5 GHz read 0.24 dB below white noise, so
little of the excess is folded in from DC or from the second harmonic. The weights
themselves hold. Against the across case, coil_g was -0.04, +0.27 and -0.04 dB
from its weight in the three runs, and coil_d +0.21, +0.55 and -0.02 dB. With the
small-signal gm the coil_d case would have missed by 1.8 dB. The seed 2 and 3
figures per node were worked out from the printed figures of an earlier version of
the script, which had the same arithmetic but did not print the weight error.

The Leeson term of the estimate is therefore about 1 to 1.5 dB optimistic. It is
not the leading term at any corner. With 1.5 dB more in the Leeson term, the
estimate at fast_hot moves by about 0.3 dB, still inside the row's limit with more
than 1 dB of margin. The miss stays recorded here, and ``make pncheck`` fails until
the Leeson term is corrected.

Two causes are left, neither tried: the estimate takes the coil's own Q, while M1's
output conductance also loads the tank (about 10 % lower Q would give 0.9 dB), and
this check compares Leeson's term alone, while its oscillator, with no loop, also
turns amplitude noise into phase through M1's nonlinear capacitances.

Full-on current at fast_hot
---------------------------

With the coil shorted and en high, the first full-on run on the extracted core
drew 2.42 mA at fast_hot against the 2 mA of the project row (1.79 mA at tt,
1.22 mA at slow_cold). Each csrc unit carried 61 uA instead of 40 uA.

Causes: the bench's sink (an NMOS mirror, 4 um by 1 um) gave 11.8 uA for 10 uA,
and every vbn unit copied a diode at 0.3 V while the control tail's drains sat
near 1 V. At fast_hot the units' drain-induced barrier lowering added 15 to 18 %,
and units of 8 um by 2 um did no better than 4 um by 1 um (2.32 mA).

Fix: the diode that sets vbn has its drain lifted to about 0.7 V by an NMOS
follower, with 1 pF on the lifted drain as the loop's dominant pole, so the units
copy it at a similar drain voltage. The bench's sink is a current of exactly iref
that falls to zero as the pin nears vss, with 1 Mohm and 1 pF beside it. That gave
2.06 mA at fast_hot. With the coil shorted the slicer sits at its trip point in all
three stages and drew 384 uA there, so its first stage went from 4 um and 8 um to
2.5 um and 5 um and its last from 1 um and 2 um to 0.75 um and 1.5 um. The full-on
current is then 1.94 mA at fast_hot, 1.51 mA at tt and 1.12 mA at slow_cold, with
the slicer's duty at 50.8 to 51.1 % and its bias settled within 25 ns in its own
bench. Each figure is from ``signoff sim signoff/bucosc.toml fullon`` with the core
extracted.

Amplitude with a Q 6 coil at slow_cold
--------------------------------------

On the circuit of 3bdcbd7 with the core extracted, the Q 6 start-up at slow_cold ended
at 68.8 mV against the 70 mV of the project row ``amp_q6`` (``bash .ci/run`` on a
clean clone of 3bdcbd7, and 68.6 mV on 664275b). The control stage is then steered almost wholly into the
mirror, the supply current still creeps up (1.09 mA at 200 ns, 1.14 mA at 460 ns)
and the amplitude follows it, so the figure is set by the full-on bound at
slow_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Q 6 at slow_cold
   * - 1
     - replica ratio 2, control node preset at 1/3 of its tail (schematic)
     - never settled, 73.9 mV at 480 ns
   * - 2
     - replica ratio 2, preset at 92 % of the tail (schematic)
     - 67.6 mV
   * - 3
     - ratio 1.5 and 11 mV of rppd (schematic)
     - 71.2 mV
   * - 4
     - ratio 1.5 and 14 mV of rppd (schematic, first circuit's wire loads)
     - 75.4 mV
   * - 5
     - as 4, core extracted, lifted vbn diode, smaller slicer (full-on within 2 mA)
     - 68.8 mV
   * - 6
     - as 5, the control tail on its own reference with a replica of the control stage
     - 76.3 mV

Cause: the full-on bound is one copy of iref, so it must both cover a Q 6 coil at
slow_cold and stay under 2 mA at fast_hot with the coil shorted. A probe of the
full-on bench at slow_cold (schematic, device currents saved) found each tail unit
of the control stage at 7.8 uA against the diode's 10.1 uA: the OTA's output stops
at 0.64 V, so the tail sat at 0.20 V while the lifted diode sat at 0.71 V, and the
kit's NMOS of 8 um by 2 um gives 24 % less current at 0.2 V than at 0.7 V at ss and
-20 C (a DC sweep of one unit; 15 % at 4 um length). At fast_hot the tail sat at
0.66 V against the diode's 0.55 V and took 4 % more.

Fix (attempt 6, the first aimed at this row alone on the final circuit): the control
tail takes its own reference unit, whose drain carries a quarter replica of the
control stage (control at vctl, dump at vref, 2.5 um each), so the unit's drain
follows the tail node in every state of the loop. A follower lifts the replica's
drain, as on the diode that sets the other vbn units, which keep that diode. The
follower's size sets where the replica runs out of headroom, swept with the
full-on bench (schematic) at slow_cold and fast_hot:

.. list-table::
   :header-rows: 1

   * - Follower
     - M1 at full-on, slow_cold
     - Full-on supply, fast_hot
   * - lifted diode, as built before
     - 0.99 mA
     - 1.95 mA
   * - 4 um by 0.5 um
     - 1.25 mA
     - 1.99 mA (replica in triode)
   * - 2 um by 1 um (kept)
     - 1.22 mA
     - 1.94 mA
   * - 1 um by 1 um
     - 1.13 mA
     - 1.91 mA
   * - 1 um by 1.5 um
     - 1.07 mA
     - 1.90 mA
   * - 1 um by 2 um
     - 1.00 mA (feed without headroom)
     - 1.89 mA

With the core extracted (``signoff sim signoff/bucosc.toml BENCH --corner C``),
the kept circuit gives Q 6 at slow_cold 76.3 mV, settled in 185 ns; Q 6 at fast_hot
118.6 mV; the full-on current 1.39 mA at slow_cold and 1.94 mA at fast_hot; wake at
slow_cold 187 ns and restart 116 ns. The row is met and leaves ``signoff/pending``.
The new reference draws 20 uA more in standby and run.

Mismatch run
------------

``make mismatch`` runs 50 fixed-seed samples at tt and 20 at each of slow_cold and
fast_hot on the start-up bench. The whole record was made on a clean worktree of
37e523c, core extracted, with the three ``signoff sim`` commands of the target run
side by side (``-j 4`` at tt, ``-j 2`` at each other corner). The seed is signoff's
fixed seed 1, and the sample number selects the draw. Every sample started, divided
the clock and settled. Figures are the spread of the samples, with signoff's sigma
over them. The record belongs to the 1.5 pF loop capacitor and was not run again
after the change to 1.1 pF (section Crossings); the capacitor sits outside the
matched devices, and the ten samples of every sign-off run cover the final circuit
at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude (mV)
     - Duty (%)
     - Settling (ns)
   * - tt, 50 samples
     - 96.8 (sample 34) to 112.3 (sample 11), sigma 3.25
     - 49.74 (sample 21) to 51.69 (sample 45), sigma 0.49
     - 104.8 to 121.6, sigma 3.9
   * - slow_cold, 20 samples
     - 89.5 (sample 6) to 98.7 (sample 11), sigma 2.6
     - 48.36 (sample 20) to 52.46 (sample 11), sigma 1.36
     - 106.9 to 149.6, sigma 10
   * - fast_hot, 20 samples
     - 118.1 (sample 2) to 129.3 (sample 11), sigma 3.0
     - 49.82 (sample 19) to 51.09 (sample 16), sigma 0.42
     - 156.2 to 169.2, sigma 3.5

Every sample holds the rows amp (70 to 130 mV), duty (45 to 55 %) and settle
(200 ns). The closest is the amplitude of fast_hot sample 11, 129.3 mV against
130 mV, 7.3 mV above the nominal run's 122.0 mV at that corner. The duty spreads
most at slow_cold (sigma 1.36 %); the cause was not looked into.

Earlier partial runs (39 tt samples on 493eded's schematic core, 31 tt samples on
3bdcbd7) were stopped when the circuit changed; they gave 99.6 to 119.2 mV and
97.9 to 111.7 mV.

On the final circuit (ca6aa8d, bias from the V_GS over R reference, OTA at 5 uA,
1.1 pF loop capacitor), ``make mismatch`` was started and stopped after 11 of its 50
samples at tt, for lack of time, and the 20 samples at each of slow_cold and fast_hot
were not run. Samples 1 to 10 draw the same seeds as the ten samples of every CI run
and gave the same figures (101.5 to 108.8 mV, 49.97 to 51.28 %, 79.8 to 90.2 ns in
the CI run of ca6aa8d). Sample 11, the only new one, gave 110.3 mV, 51.07 % and
87.1 ns. The mismatch record above therefore still belongs to the earlier circuit at
slow_cold and fast_hot and beyond sample 11 at tt.

On the circuit with 2 pF tank sides, ``make mismatch`` ran whole (its three commands,
the tt one from the target with ``JOBS=3`` and the other two by hand at once with
``-j 2``, on a clean clone of 9c374bc at the lowest priority, core extracted). At tt
the nominal run and samples 1 and 2 ran past signoff's 30 minutes while CI held the
processors; the figures below take them from the CI run of the same commit, whose ten
samples draw the same seeds (samples 3 to 10 agree to the printed digit).

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude (mV)
     - Duty (%)
     - Settling (ns)
     - OTA input pair (mV)
   * - tt, 50 samples
     - 95.3 (sample 34) to 111.1 (sample 17), sigma 3.3
     - 49.69 (sample 33) to 51.96 (sample 12), sigma 0.49
     - 102.4 to 117.2, sigma 3.1
     - 468.6 to 498.9
   * - slow_cold, 20 samples
     - 93.9 (sample 6) to 102.1 (sample 17), sigma 2.5
     - 48.38 (sample 2) to 53.54 (sample 12), sigma 1.2
     - 101.0 to 108.7, sigma 2.2
     - **194.6 (sample 15, miss)** to 224.3
   * - fast_hot, 20 samples
     - 107.8 (sample 2) to 119.2 (sample 17), sigma 3.1
     - 50.41 (sample 9) to 51.71 (sample 12), sigma 0.37
     - 69.3 to 76.4, sigma 2.0
     - 794.6 to 820.7

Every sample holds the rows amp, duty and settle, and the amplitude stays inside the aim
of 75 to 125 mV. One sample misses a project row: at slow_cold sample 15 the OTA's input
pair has 194.6 mV against the 200 mV of ``ota_headroom`` (209.0 mV nominal), the same
weakness as at ss with bcs passives (section Crossings). It is listed in
``signoff/pending``.

Crossings
---------

``make crossings`` runs the start-up testbench (every analog block of the IP) and
the slicer testbench at nine crossings of the ranges. A first whole run was made on
the schematic core of 493eded, before the vbn diode, the slicer and the bench's sink
were changed; every row held there, and its closest figure was the settling at ss,
1.08 V and 85 C (165 ns against 200 ns).

The run on the final circuit used the command of ``make crossings`` on a clean
worktree of 37e523c, core extracted, beside the mismatch run. One row is missed:

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - amp (mV)
     - settle (ns)
     - idd (mA)
     - Slicer duty (%)
     - Slicer start (ns)
   * - ff, 1.08 V, 85 C
     - 0.999
     - 120.2
     - 191.3
     - 0.692
     - 51.33
     - 16
   * - ss, 1.08 V, 85 C
     - 0.915
     - 113.3
     - **214.9 (miss)**
     - 0.694
     - 51.08
     - 26
   * - ff, 1.32 V, -20 C
     - 0.997
     - 100.6
     - 112.4
     - 0.653
     - 51.11
     - 15
   * - tt, 1.08 V, -20 C
     - 0.953
     - 95.9
     - 104.9
     - 0.580
     - 50.99
     - 19
   * - tt, 1.32 V, -20 C
     - 0.952
     - 98.4
     - 115.5
     - 0.640
     - 51.10
     - 14
   * - tt, 1.08 V, 85 C
     - 0.954
     - 116.5
     - 194.8
     - 0.698
     - 51.16
     - 17
   * - tt, 1.32 V, 85 C
     - 0.954
     - 118.7
     - 153.0
     - 0.754
     - 51.05
     - 17
   * - ff, wcs passives, 1.32 V, 85 C
     - 0.916
     - 122.6
     - 186.4
     - 0.864
     - 51.12
     - 23
   * - ss, bcs passives, 1.08 V, -20 C
     - 0.997
     - 91.9
     - 127.4
     - 0.507
     - 50.71
     - 18

Every start-up divided the clock (45 to 52 divider cycles in the last 100 ns) and
settled before the end of the run; the amplitude stays within 91.9 to 122.6 mV.

Miss: at ss, 1.08 V and 85 C the amplitude settles 214.9 ns after enable, against
the 200 ns of the row ``settle``. The hot crossings at 1.08 V are all slow (191 and
195 ns at ff and tt). Cause, read from the start-up record of that run: the preset
starts the control stage at 92 % of its tail, which at 85 C is far more than the
tank needs, so the amplitude overshoots to 210 mV by 50 ns. The loop then pulls the
control node down at only about 0.7 V/us, from 631 to 459 mV over 250 ns, because
the OTA's input error there (about 50 mV) is inside its linear range and it drives
gm times that error, about 1.5 uA, into the 1.5 pF loop capacitor, not its 10 uA
tail. The control tail now carries its full 40 uA at low supply (the fix for Q 6
at slow_cold), and the settling here is 50 ns longer than the 165 ns of 493eded;
how much of that the new tail reference causes was not separated.

Two scratch attempts changed only the loop capacitor (in ``circuits/ota.spice`` and
the layout script's size table, core extracted, on a worktree of d713a07):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop capacitor
     - Settling at ss, 1.08 V, 85 C
     - Loop step overshoot at tt (row at most 20 %)
     - Q 6 at slow_cold
   * - as built
     - 1.5 pF
     - 214.9 ns
     - 1.4 %
     - 76.3 mV, 185 ns
   * - 1
     - 0.75 pF
     - 96.9 ns
     - 25.6 % (miss)
     - 76.3 mV, 185 ns
   * - 2
     - 1.1 pF
     - 152.6 ns
     - 9.7 %
     - not run
   * - 3
     - 1.1 pF
     - 152.6 ns
     - 9.7 %
     - 76.3 mV, 185 ns

Attempt 3 ran the 1.1 pF circuit of attempt 2 further, on a worktree of d87f608
(``signoff sim`` with ``--samples 0``, core extracted). The loop step overshoots by
9.7 % at tt, 8.4 % at slow_cold and 4.1 % at fast_hot. The other hot crossings at
1.08 V settle in 136.2 ns (ff) and 139.3 ns (tt), against 191 and 195 ns with 1.5 pF.
The phase-noise estimate at fast_hot reads -107.74 dBc/Hz (-107.80 with 1.5 pF),
because the bias term at 1 MHz barely moves. The loop capacitor is now 1.1 pF
(27.1 um square), the drawn core passes DRC, LVS and its wiring row with it, and
the crossings below were run again on the final circuit.

The whole run was made again once the loop capacitor was 1.1 pF and osc_ctrl had
joined the top level (``make crossings JOBS=3`` on the working tree of the change
that added osc_ctrl, before its commit, with the circuits, decks and layout script
that it commits, core extracted). Every row held. The settling at ss, 1.08 V and
85 C is 152.6 ns, and every ready rose after the amplitude had settled:

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - amp (mV)
     - settle (ns)
     - ready (ns)
     - idd (mA)
     - Slicer duty (%)
     - Slicer start (ns)
   * - ff, 1.08 V, 85 C
     - 0.999
     - 120.2
     - 136.2
     - 271.3
     - 0.742
     - 51.33
     - 16
   * - ss, 1.08 V, 85 C
     - 0.915
     - 113.2
     - 152.6
     - 301.5
     - 0.737
     - 51.08
     - 26
   * - ff, 1.32 V, -20 C
     - 0.997
     - 100.6
     - 138.5
     - 269.2
     - 0.715
     - 51.11
     - 15
   * - tt, 1.08 V, -20 C
     - 0.953
     - 95.9
     - 119.6
     - 286.4
     - 0.627
     - 50.99
     - 19
   * - tt, 1.32 V, -20 C
     - 0.952
     - 98.3
     - 140.7
     - 282.0
     - 0.698
     - 51.10
     - 14
   * - tt, 1.08 V, 85 C
     - 0.954
     - 116.4
     - 139.3
     - 286.6
     - 0.745
     - 51.16
     - 17
   * - tt, 1.32 V, 85 C
     - 0.954
     - 118.7
     - 106.8
     - 283.3
     - 0.813
     - 51.05
     - 17
   * - ff, wcs passives, 1.32 V, 85 C
     - 0.916
     - 122.6
     - 130.7
     - 297.8
     - 0.922
     - 51.12
     - 23
   * - ss, bcs passives, 1.08 V, -20 C
     - 0.997
     - 91.9
     - 96.3
     - 280.9
     - 0.554
     - 50.83
     - 18

The supply current there includes osc_ctrl, whose divider flop runs at clk after
ready. The 0.7 mA stretch row is missed at six of the nine crossings (up to
0.922 mA at ff with wcs passives), where it gates nothing.

``make crossings`` also runs the three cases that bound the operating range at the
two crossings where low supply meets heat and high supply meets cold (ss_1v08_hot
and ff_1v32_cold): the Q 6 start-up with iref at 8 and at 12 uA, and the Q 15
start-up with iref at 12 uA. Their runs go to ``build/crossings_q6`` and
``build/crossings_q15``, and their log is appended to ``build/crossings.log``. 
The crossings were run again on the final circuit (``make crossings`` on a clean clone
of ca6aa8d, core extracted, at the lowest priority beside CI). The start-up bench ran
at each crossing with iref at 10 uA and, because the bench's Q 10 iref rows carry
``at``, also at 8 and 12 uA. The three runs at 10 uA at ss_1v08_hot, ff_1v08_hot and
ff_1v32_cold were stopped by a clean-up of scratch processes and give no figures, and
they were not run again. Their rows below are the 8 uA runs, which at every other
crossing gave the same figures as 10 uA to the printed digit (iref reaches only the
wake delay). The slicer settled within 26 ns at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - Amplitude (mV)
     - Settling (ns)
     - OTA input pair (mV)
   * - ss, 1.08 V, 85 C
     - 0.9145
     - 110.3
     - 174.6
     - 393
   * - ff, 1.08 V, 85 C
     - 0.9977
     - 110.8
     - 145.4
     - 592
   * - ff, 1.32 V, -20 C
     - 0.9958
     - 102.1
     - 139.7
     - 598
   * - tt, 1.08 V, -20 C
     - 0.9522
     - 98.97
     - 114.4
     - 299
   * - tt, 1.32 V, -20 C
     - 0.9517
     - 100.8
     - 112.4
     - 507
   * - tt, 1.08 V, 85 C
     - 0.9537
     - 110.3
     - 164.6
     - 500
   * - tt, 1.32 V, 85 C
     - 0.9528
     - 111.4
     - 118.5
     - 708
   * - ff, wcs passives, 1.32 V, 85 C
     - 0.9143
     - 102.5
     - 145.1
     - 865
   * - ss, bcs passives, 1.08 V, -20 C
     - 0.9968
     - 108.6
     - 102.4
     - 181

Every start-up row holds at every crossing, and the amplitude stays within 98.9 to
111.4 mV. The OTA's input pair has 181 mV at ss with bcs passives, 1.08 V and -20 C,
under the 200 mV of ``ota_headroom``. The reference runs at its highest current
there, with slow thresholds over the lowest resistor values, and the cause was not
looked into further. It is listed in ``signoff/pending`` as a miss of the crossings,
and no fix was tried.

The cases that bound the range ran at the two crossings of low supply with heat and
high supply with cold (``build/crossings_q6`` and ``build/crossings_q15``). At ff,
1.32 V and -20 C the Q 6 coil reached 99.3 mV and settled in 50.1 ns with both iref
ends. At ss, 1.08 V and 85 C the Q 6 coil does not start with either end: the gate
amplitude falls from 13.6 mV at 25 ns to 0.01 mV at 470 ns while the supply climbs to
1.38 mA and the control node is still rising. The full-on bound falls with
temperature as the reference does, which helps at fast_hot but leaves too little
current where slow devices meet heat and the low supply, and at 1.08 V the csrc units
have the least room. This is a miss of R22 at a crossing. It is listed in
``signoff/pending``, no fix was tried, and every row of the Q 6 coil holds at the
three corners of CI. The Q 15 coil with 12 uA at ss, 1.08 V and 85 C reached
111.5 mV and settled in 128.1 ns, with ready 173.9 ns after. Its run at ff, 1.32 V
and -20 C had not finished when these notes were written, so it has no figures here.

The crossings were run again once the tank had 2 pF a side (``make crossings JOBS=2`` on
a clean clone of 9c374bc, core extracted, at the lowest priority beside CI; the Q 10
start-up now runs at iref 10 uA alone). The start-ups at ff and at ss with 1.08 V and
85 C ran past signoff's 30 minutes while CI held the processors, and ran again with the
same command limited to them once CI had ended. The slicer settled within 26 ns at
every crossing, with a duty of 50.83 to 51.41 %.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - Amplitude (mV)
     - Settling (ns)
     - OTA input pair (mV)
     - idd (mA)
   * - ff, 1.08 V, 85 C
     - 0.9849
     - 111.3
     - 80.5
     - 595
     - 0.650
   * - ss, 1.08 V, 85 C
     - 0.9014
     - 109.6
     - 106.5
     - 392
     - 0.652
   * - ff, 1.32 V, -20 C
     - 0.9844
     - 102.3
     - 135.4
     - 603
     - 0.691
   * - tt, 1.08 V, -20 C
     - 0.9400
     - 99.3
     - 104.5
     - 302
     - 0.598
   * - tt, 1.32 V, -20 C
     - 0.9397
     - 101.1
     - 102.4
     - 511
     - 0.669
   * - tt, 1.08 V, 85 C
     - 0.9404
     - 110.3
     - 91.7
     - 501
     - 0.656
   * - tt, 1.32 V, 85 C
     - 0.9405
     - 111.8
     - 74.6
     - 712
     - 0.723
   * - ff, wcs passives, 1.32 V, 85 C
     - 0.9016
     - 102.3
     - 69.8
     - 865
     - 0.751
   * - ss, bcs passives, 1.08 V, -20 C
     - 0.9854
     - 109.0
     - 95.7
     - **181 (miss)**
     - 0.606

Every Q 10 start-up row holds at every crossing except ``ota_headroom`` at ss with bcs
passives (180.8 mV), and the amplitude stays within 99.3 to 111.8 mV. The 0.7 mA
stretch row now holds at seven of the nine crossings (up to 0.751 mA at ff with wcs
passives).

The cases that bound the range: a Q 6 coil at ss, 1.08 V and 85 C now starts with
both iref ends (105.5 mV, settled in 115.4 ns, ready 203.5 ns later, 0.962 mA), and at
ff, 1.32 V and -20 C reads 101.1 mV, 84.9 ns, ready 189.6 ns later. A Q 15 coil with
12 uA reads 111.2 mV and 94.5 ns at ss, 1.08 V and 85 C. At ff, 1.32 V and -20 C it
reaches 103.0 mV but settles only 240.5 ns after enable, and ready leads the settled
amplitude by 31.1 ns: a miss of ``settle_q15`` (200 ns) and of the ready lead (50 ns),
listed in ``signoff/pending``. Its record shows the cause: from the preset the
amplitude overshoots to 311 mV by 40 ns; while it is high the OTA pulls the control
node down at its whole tail, far below the balance, and the oscillation falls to
4.9 mV at 115 ns before it grows again, overshoots to 172 mV and rings in. Fast
devices, the cold and 1.32 V give the preset the most current there, and the Q 15
coil the least loss.

Two attempts on the preset, each on a scratch worktree of fddc965 with ``signoff sim``
at one crossing or corner (``--samples 0``, core extracted):

.. list-table::
   :header-rows: 1

   * - Preset
     - Q 15, 12 uA, ff, 1.32 V, -20 C
     - Q 6, 8 uA, ss, 1.08 V, 85 C
     - ``wake_settle`` at slow_cold
   * - 67 % (built)
     - 240.5 ns, lead 31.1 ns
     - 115.4 ns
     - 192.9 ns
   * - 50 % (2 units)
     - 198.8 ns, lead 73.9 ns
     - 153.9 ns
     - 190.7 ns
   * - 33 % (1 unit)
     - 172.3 ns, lead 103.5 ns
     - does not settle by 320 ns (118.5 mV at the end)
     - 188.5 ns

At 50 % both bounding crossings hold, the Q 15 one by 1.2 ns, past the 180 ns aim. It
was not taken: the records of this section, of ``make range`` and of ``make mismatch``
had been made on the 67 % preset, there was no time left to run them again, and no
other bench was run with it. A preset fixed as a share of the tail cannot serve both
ends by much; the next step is a preset that follows the tank's need, or a limit on
how far the OTA can pull the control node below the preset during the start.

Wake at slow_cold after the vbn change
--------------------------------------

The first whole run on the extracted core read 458 ns from pd falling to a settled
amplitude at slow_cold (project row ``wake_settle``, at most 200 ns). The 10 uA
feed needed 90 ns to lift the vbn diode's drain and its 1 pF, so the preset only
began to pull the parked control node down after run had started. The oscillator
then started at the full-on current, reached 215 mV and took 300 ns to come back.

Fix: 250 fF on the lifted drain gave 212 ns. The preset replica's tail and feed
were raised to 60 and 30 uA, so it pulls the control node down with 30 uA, and the
wake delay fell from 100 to 80 kohm of rppd. Wake at slow_cold then settled in
188 ns, at tt in 125 ns and at fast_hot in 118 ns (``signoff sim
signoff/bucosc.toml wake restart startup_q6``, core extracted).

Operating point of the wake bench
---------------------------------

Sign-off notes that the wake bench's operating point converged only by ngspice's
transient fallback. The bench starts in power-down, where switches that are off
leave nodes held only by leakage (for example the top of the cascode resistor,
between its open switch and the resistor), and at slow_cold gmin and source stepping
both fail before the transient operating point succeeds. The same happens with the
bias block of 2e6ad88 in an operating-point run of the same deck (scratch runs of
the slow_cold deck of the clean-clone run of d713a07, the old bias pasted in), so it
predates the control tail's reference. The bench holds power-down for 20 ns, and
``idd_off`` is read from 10 to 19 ns; no fix was tried.

osc_ctrl in transistors was too slow
-------------------------------------

The first start-up run with osc_ctrl as its synthesised netlist on the kit's
standard-cell SPICE (33 cells, about 600 MOSFETs) took 22.4 minutes at tt, where
the same deck without it took 6.5 minutes on the same loaded machine. The cells
roughly tripled the devices of the deck, and every start-up bench of a sign-off run
carries the top level.

Fix: ``make logic`` writes osc_ctrl for the transistor benches as its RTL in
ngspice's d_cosim (Icarus), with every cell that is clocked from clk up to the clock
gate, and the gates that feed them, in transistors (``rtl/spice_netlist.py
--cosim``). clk then carries the real load of the divider flop, and the supply
carries the current of the cells that keep toggling after ready. The bridge into
d_cosim reads each input at vdd/2 with no band between the levels, because a band
made Icarus see two rising edges (0 to x, then x to 1) for every clock edge. In a
scratch deck of osc_ctrl alone on a 0.95 GHz clock, ready rose at 311.0 ns for a
clock starting at 40 ns, which is 259 edges.

osc_ctrl left unknown at power-up
---------------------------------

The reset test found ready unknown whenever en was high and pd low from time 0,
with clk low, high or toggling, in the RTL and in the gate-level netlist. osc_ctrl
has no reset of its own, so a supply ramp with en already high would leave ready at
random, possibly high before any clock.

Fix: in the top level, osc_ctrl takes its en from the bias block's run, which is the
en pin ANDed with the wake delay. The wake capacitor starts discharged at power-up,
so run is low for the wake time whatever the en pin does. The reset test keeps the
cases that never clear the block, and the logic bench prints them as
``unknown_outputs_uncleared`` (6, three clock states in each of the RTL and the
gate-level netlist), a listed miss that no row judges. ``unknown_outputs`` counts
the outputs that are unknown after a clear (0).

Clock gate on clk missed timing
-------------------------------

To stop the divider flop after ready as well, a scratch version put the clock gate
on clk itself. The stock flow then gave -0.365 ns of setup slack at the slow corner
on the gate's enable: ready leaves its register 1.10 ns after the clk edge that
clocks the divider (gate, divider, half-rate buffer, register), and must reach the
gate's latch 0.78 ns after that edge.

Fix: the gate stays on the half-rate clock, in front of the counter. The divider
flop keeps toggling at clk after ready. The synchroniser of the clear moved behind
the gate, onto the falling edge of the counter's clock, so it stops with the
counter. In the scratch deck above, osc_ctrl drew 74 uA after ready with the
synchroniser on the ungated half-rate clock and 47.6 uA behind the gate, against
the 20 uA of the plan's budget. The flow then gave 0.070 ns of slack at slow and
0.117 ns at fast (``python3 benches/flow.py --out build/flow``), the worst path being
the recovery of the counter's clear.

Envelope model
--------------

The envelope model ``model/bucosc_env.va`` carries the gate amplitude A and the
loop's control voltage as two node potentials. ``make model`` compiles it with
OpenVAF into ``build/model/bucosc_env.osdi``, and the ``model`` bench compiles its
own copy into the run folder. The model reads the enable pin as a voltage and takes
the coil Q as the parameter ``q``. Every other parameter comes from the block
benches at the same corner and iref, and ``$SIGNOFF_DIR/parameters.txt`` keeps them
with the corner.

The model solves these equations, where U_T follows the simulator's temperature:

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Tank envelope
     - tau_env dA/dt = A (I_b 2 I_1(x) / (x I_0(x)) / I_bcrit(Q) - 1), with
       x = A / (n U_T), plus a kick of 1 mV at enable
   * - Critical current
     - I_bcrit(Q) = c_0 + c_1 (10/Q) + c_2 (10/Q)^2
   * - Slope factor of M1
     - n = n_0 + n_slope ln(I_bcrit / 250 uA)
   * - Detector against replica
     - v_in = V_off - n_p U_T ln I_0(k A / (n_p U_T))
   * - OTA into the loop capacitor
     - C_loop dv_ctl/dt = I_ota tanh(g_m v_in / I_ota) - (v_ctl - V_ota) / r_ota
   * - Control stage and mirror
     - I_b = I_keep + I_full / (1 + m exp(-(v_ctl - v_ref) / (n_c U_T)))

At balance the first line is the weak-inversion describing function
I_b/I_bcritmin = x I_B0(x) / (2 I_B1(x)) of the course notes "Low-power Radio Design
for the IoT" (C. Enz), 10.1 Basic Oscillators, section Bias Current versus Amplitude.
The Bessel functions use the polynomial approximations of Abramowitz and Stegun
(9.8.1 to 9.8.4), which the bench's own fits use too. The logistic steering law
bounds I_b at the full-on current, which is the tail times the mirror gain. In
standby the control node is pulled to the preset level through 20 kohm, and the
kick of 1 mV stands in for the step that en gives the tank. Neither figure is
fitted, and both act only on the start-up.

Block benches
~~~~~~~~~~~~~

The bench runs these block benches through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - Block bench
     - View
     - Parameters
   * - M1 at DC, gate from 0 to 0.9 V, drain from 0.15 to 0.8 V, control node low
     - drawn core
     - n_0, n_slope, from the fundamental and DC of the drain current under a gate
       sine with the drain at the gate's DC, as the coil holds it
   * - Gate admittance, AC, coils of Q 6, 8, 10 and 15, M1 fed by a current source
       with csrc off at its cascodes
     - drawn core, bias, slicer, C3, divider load
     - I_bcrit at each Q (c_0, c_1, c_2), tau_env from the growth rate, f0
   * - Detector, coil_g driven by a sine at f0 through 10 ohm, eight amplitudes
       from 0 to 180 mV
     - drawn core with bias
     - k, n_p, V_off
   * - OTA at DC, input and output swept
     - schematic ``ota``
     - g_m, I_ota, r_ota, V_ota (output level at zero input)
   * - Control node held at vref, AC at 1 MHz, in the gate admittance bench
     - drawn core
     - C_loop
   * - Source at DC, control voltage swept, into a schematic M1 through 10.8 ohm
     - schematic ``csrc`` with bias
     - I_keep, I_full, m, n_c, mirror gain, v_ref, preset level

Two checks guard the fits. The critical-current law
from Q 6, 10 and 15 must predict Q 8 within 5 %, and n must meet M1's balance
within 3 % rms. The detector law must fit within 1.5 mV rms. The bench then runs
the model from en rising for 1 us at Q 6, 10 and 15, and the whole IP in the
start-up fixture for 300 ns at Q 10, reading the gate amplitude over the last
100 ns. It prints ``amp_err_pct``, ``amp_q6_mv`` and ``amp_q15_mv`` for the
specification's rows, and every parameter as an extra figure.

M1 runs in moderate inversion, so a single n cannot hold across the coils. With
one n for Q 6, 10 and 15 the describing function missed M1's balance by 8 % rms
at tt, while n per coil fits within 1 %. The fitted n rises from about 1.5 at Q 15
to 2.15 at Q 6, in proportion to the log of the critical current. The critical
current is not linear in 1/Q either (614, 354, 246 and 144 uA at Q 6, 8, 10 and 15
at tt), because M1's gds grows with its current. The effective Gmcrit at Q 10 is
5.2 mA/V at tt, 5.5 mA/V at slow_cold and 5.0 mA/V at fast_hot.

Results
~~~~~~~

You can run the bench at one corner with ``signoff sim signoff/bucosc.toml model
--corner tt --out build/sim/model``. The run below (``--corner
tt,slow_cold,fast_hot -j 1``) took 17 minutes, mostly for the transistor transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, Q 10
     - Model, Q 10
     - amp_err_pct
     - Model, Q 6
     - Model, Q 15
     - Model I_b, Q 10
     - C_loop
   * - tt
     - 106.3 mV
     - 107.1 mV
     - 0.70 %
     - 103.9 mV
     - 108.3 mV
     - 389 uA
     - 1.16 pF
   * - slow_cold
     - 93.7 mV
     - 94.0 mV
     - 0.36 %
     - 88.8 mV
     - 96.3 mV
     - 353 uA
     - 1.15 pF
   * - fast_hot
     - 122.0 mV
     - 122.9 mV
     - 0.71 %
     - 120.1 mV
     - 124.1 mV
     - 417 uA
     - 1.06 pF

The transistor figures come from the extracted core with the bias block and slicer
as schematics. The model was compared with the transistors at Q 10 only. Its
amplitude is set mostly by the detector law, because the OTA's gain of 20 to 53
leaves less than 2 mV at its input.

C_loop reads 1.06 to 1.16 pF against the drawn 1.1 pF, with the control device's
gate and the OTA's output on the same node.

The start-up shape is not compared. The model has no clipping, so from the preset
current it overshoots to more than 300 mV at Q 10 before the loop pulls it back.
tau_env is the mean of the three coils (4.4 to 6.3 ns), and the OTA tail from the
tanh fit reads 6 to 15 uA against the drawn 10 uA, because the input sweep of
±0.3 V does not reach full steering.

Planted fault
~~~~~~~~~~~~~

``tests/faults/doubled_detector_offset.patch`` draws the detector's offset
resistor 1 um wide instead of 2 um, in the schematic and in the layout alike.
Applied to a scratch copy with ``make layout`` (before the loop capacitor changed
from 1.5 to 1.1 pF), the model bench at fast_hot read a
detector offset of 49.2 mV against 34.6 mV, and model amplitudes of 146.1, 148.9
and 150.0 mV at Q 6, 10 and 15, so ``model_q6`` and ``model_q15`` fail. The
transistors followed at 149.9 mV, so ``model_agree`` still holds (0.70 %).

Coil Q and iref sweep
~~~~~~~~~~~~~~~~~~~~~

``make qsweep`` runs the ``model`` bench at tt, slow_cold and fast_hot through
signoff, then ``benches/model.py --qsweep`` on each run folder. The sweep repeats
the block benches with iref at 8, 10 and 12 uA and runs the model at Q 6 to 15 in
steps of 1. It writes ``qsweep.csv`` beside the runs, with the steady amplitude and
the settling from en rising of each case.

The table gives the model's steady gate amplitude. Every figure is from the model,
with parameters from the block benches on the drawn core. ``make qsweep`` was not
run as one command: its second step (``python3 benches/model.py --qsweep RUN --out
OUT``) was run by hand on a model run at each corner made before the loop capacitor
changed to 1.1 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref
     - Q 6
     - Q 8
     - Q 10
     - Q 12
     - Q 15
   * - tt
     - 8 uA
     - 95.0 mV
     - 97.3 mV
     - 98.3 mV
     - 98.9 mV
     - 99.5 mV
   * - tt
     - 10 uA
     - 103.9 mV
     - 106.0 mV
     - 107.1 mV
     - 107.7 mV
     - 108.3 mV
   * - tt
     - 12 uA
     - 112.3 mV
     - 114.5 mV
     - 115.6 mV
     - 116.4 mV
     - 117.0 mV
   * - slow_cold
     - 8 uA
     - 82.2 mV
     - 84.4 mV
     - 85.6 mV
     - 86.2 mV
     - 86.8 mV
   * - slow_cold
     - 10 uA
     - 88.8 mV
     - 92.2 mV
     - 94.0 mV
     - 95.2 mV
     - 96.3 mV
   * - slow_cold
     - 12 uA
     - 56.9 mV
     - 81.9 mV
     - 94.9 mV
     - 103.1 mV
     - 110.4 mV
   * - fast_hot
     - 8 uA
     - 111.4 mV
     - 113.4 mV
     - 114.4 mV
     - 115.0 mV
     - 115.6 mV
   * - fast_hot
     - 10 uA
     - 120.1 mV
     - 121.9 mV
     - 122.9 mV
     - 123.5 mV
     - 124.1 mV
   * - fast_hot
     - 12 uA
     - 128.3 mV
     - 130.1 mV
     - 131.1 mV
     - 131.8 mV
     - 132.4 mV

The model reaches 70 to 130 mV over Q 6 to 15 at every corner with iref at 8 and
10 uA. It misses the specification's gate amplitude range in two places:

- At fast_hot with iref at 12 uA it reads 130.1 to 132.4 mV from Q 8 up, because
  the detector offset's flat part follows iref.
- At slow_cold with iref at 12 uA it reads 56.9 mV at Q 6 and 71.9 mV at Q 7. The
  replica sits at 0.757 V with a 1.08 V supply, so the input device on the OTA's
  output side runs in triode near the output's balance level. The OTA's gain falls
  to 2.4 (r_ota 99 kohm), the control node cannot rise far enough, and I_b stops at
  670 uA, where M1's balance instead of the detector sets the amplitude.

The model is compared with the transistors at Q 10 alone. Against the Q 6 start-up
bench of the same clean-clone run (be306af) it reads high, 103.9 against 97.8 mV at
tt and 88.8 against 76.3 mV at slow_cold, and its cause was not looked for.

The iref tolerance is held at tt alone in the specification's rows, so the
slow_cold case was run once on the transistors (``signoff sim signoff/bucosc.toml
startup_q6 --corner slow_cold --at iref=12u``, core extracted, 1.1 pF loop
capacitor). The oscillator reached 72.2 mV, so the model reads 21 % low there,
because its OTA is linear about the output level at zero input, which the loop
leaves in this case. The run missed the settling row instead: 271.4 ns against
200 ns, with 1.10 mA of supply current and the control node 199 mV from its range
end, so the loop there runs close to its full-on bound and the amplitude grows on
little excess gain. ready still rose 33.7 ns after the amplitude settled. The case
is listed in ``signoff/pending``, and no fix was tried.

The fast_hot case was run the same way at Q 15 (``signoff sim
signoff/bucosc.toml startup_q15 --corner fast_hot --at iref=12u``). The oscillator
reached 132.2 mV against the model's 132.4 mV, over the 130 mV top of the gate
amplitude range, and settled in 181.1 ns. The flat part of the detector offset is
the detector's own current in rppd, so it follows iref. This case is listed in
``signoff/pending`` too, and no fix was tried.

The sweep ran on the corner runs made before the loop capacitor changed from 1.5
to 1.1 pF, with C_loop then fixed at 1.5 pF in the bench. C_loop does not enter
the steady amplitude.

Co-simulated osc_ctrl and the pushing and wake benches
------------------------------------------------------

The first clean-clone run with osc_ctrl in d_cosim (``bash .ci/run`` on e71cba1)
lost two figures. The pushing deck ran its two supplies in one ngspice session with
``alterparam`` and ``reset``, and the reset loaded osc_ctrl's compiled RTL a second
time, which the Icarus shim refused (no inputs and no outputs on the second load).
The wake bench started in power-down, where ngspice had found the operating point
at slow_cold only through its transient fallback. With osc_ctrl's cells in the deck
that fallback failed too (NaN on every node), and the run gave no figure.

Fix: the pushing bench is a command (``benches/pushing.py``) that runs each supply
in its own ngspice, with the deck of the noise bench's running transient. The wake
bench starts in standby, where the operating point converges at once, takes
power-down at 2 ns and en at 5 ns, reads the power-down current from 100 to 119 ns
and releases power-down at 120 ns. A scratch run of that sequence at slow_cold
found its operating point with no stepping. ``signoff sim signoff/bucosc.toml wake``
at the three corners then settled in 168.5 ns (tt), 190.7 ns (slow_cold) and
157.4 ns (fast_hot). The power-down current at tt reads 0.21 uA, against 0.055 uA
when the bench started in power-down, because the nodes are still settling 100 ns
after power-down is taken.

Run time of CI
--------------

A whole ``bash .ci/run`` took 62 to 65 minutes on 8 cores, twice the 30 minutes
that CI aims at. Every oscillator transient ran at a 5 ps step with osc_ctrl's RTL
in d_cosim, and the model's circuit fault reran the transistor oscillator at every
corner.

Where the time went. Single start-up runs at tt, each ``signoff sim`` of the
start-up bench on a copy of the project with up to four side by side:

.. list-table::
   :header-rows: 1

   * - osc_ctrl view and step
     - Wall time
     - Time points
   * - RTL in d_cosim, 5 ps
     - 7 min 23 s
     - 97 100
   * - clock-pin cells alone, 5 ps
     - 6 min 36 s
     - 96 000
   * - RTL in d_cosim, 10 ps
     - 6 min 51 s
     - 64 100
   * - clock-pin cells alone, 10 ps
     - 3 min 42 s
     - 48 200
   * - clock-pin cells alone, 20 ps
     - 3 min 18 s
     - not counted

Cause: d_cosim posts an event at every clk crossing, and ngspice lands a time point
on each event, so the step restarts small twice a period and a coarser step gains
little. A bridge delay of 100 ps in place of 1 ps (7 min 13 s) did not help. A
20 ps step lowered the frequency by 0.3 % for 10 % less time, so 10 ps was taken.
In the noise bench at tt (5 ps, clock-pin cells), the three 300 ns transients took
4 min 20 s, 4 min 6 s and 4 min 47 s, and the four noise runs and the AC run 7 s
together. In the envelope bench at tt the detector deck took 2.7 minutes of its 3.5
minutes of block benches.

Fix, each change adopted only where it moved the figures by less than the tolerance
below:

- osc_ctrl's RTL runs only in the new ready bench, which holds the two ready rows.
  Every other bench takes the clock-load view (``rtl/spice_netlist.py --load``),
  the same cells in transistors with ready held high through 1 Mohm, so the clock
  gate is shut as after ready.
- The oscillator transients take a 10 ps step, except the Q 6 start-up. There a
  10 ps step moved the settling at slow_cold from 184.4 to 186.7 ns, over its
  tolerance of 1.6 ns. A 5 ps run with the clock-load view gave 184.4 ns, so the
  step and not the view moved it, and that bench keeps 5 ps.
- The start-up and iref runs end at 360 ns, the ready run at 360 ns and the wake
  run at 480 ns. The ready row ``ready_in_run`` is tightened from 460 to 340 ns to
  match, since a ready that rises after the run ends gives no figure.
- The model bench's detector deck takes a 10 ps step. The envelope bench makes the
  model's fits and runs without the transistor oscillator, and the model's circuit
  fault moves its row ``envelope_q15``. signoff reruns a fault's row on one core, so
  the three corners of that bench ran one after another and took 618 s on
  636b695. The envelope rows are held at fast_hot, where the fault raises the
  amplitude most (150.0 mV), and ``model_q6`` and ``model_q15`` keep the model at
  every corner.

The shorter runs were checked on the records of the 636b695 run, cut at the shorter
stop time and read again by ``benches/post_startup.py --data`` (for example
``awk '$1 <= 360e-9' oscillator.dat``). At a 10 ps step and these stop times the
simulation up to a time does not depend on where the run stops, so the cut record is
the shorter run. Four runs stay as long as they were, because cutting them moved a
figure: the Q 15 start-up at fast_hot settled in 194.4 ns instead of 156.0 ns when
cut at 360 ns, the Q 6 start-up at slow_cold moved by 4 ns, the restart settling
moved by 2 to 3 ns at 560 ns, and the loop-step overshoot read 17 to 29 % at 400 ns
(the loop is still recovering). The noise bench's transients cut at 250 ns gave a
restoring time of 19.4 ns instead of 27.9 ns at tt and an estimate 0.3 dB lower,
over the tolerance of 0.27 dB at fast_hot, and the model bench's transistor run cut
at 250 ns read 3.2 mV less at fast_hot, 2.6 % of the model's agreement against a
tolerance of 0.9 %, so both keep 300 ns.

Tolerance: a tenth of each row's margin at that corner, from the values of the
be306af run in the README (those of 0185623 were the same where its run finished).
Counts of divider edges may move by one, which is the resolution of a count in a
100 ns window. The clean-clone run of c117efe (``bash .ci/run``, 1508 s)
held every row, and against be306af every figure moved by less than its tolerance
but those of four rows. Of the rest, the largest share of its tolerance was taken by
``wake_settle`` at slow_cold (189.9 against 190.7 ns, tolerance 0.93 ns). The
phase-noise estimate moved by 0.05 dB at most (-107.74 dBc/Hz at fast_hot). The ten
mismatch samples read 49.91 to 51.25 % of duty and 102.7 to 109.4 mV, as before.
The four rows that moved more:

- ``function_tt`` and ``function`` at tt read 48 edges against 47, and
  ``function_q15`` at fast_hot 50 against 49. Each is the one-edge resolution of
  the count, because the shorter run or the frequency at a 10 ps step, 0.1 % lower,
  puts the 100 ns window at another phase of the divider.
- ``idd_stretch``, a stretch row missed before and after, read 0.7066 against
  0.7059 mA, a move of 0.7 uA against a tenth of its 5.9 uA miss. The 10 ps step,
  the shorter window and the clock-load view each take a part of it, and the parts
  were not separated further. The binding row ``idd`` on the same figure moved by a
  fiftieth of its tolerance.

The model's circuit fault now takes 109 s (the envelope bench at fast_hot), and the
whole fault group 111 s, against 620 s on 636b695. The run-time table in the README
comes from the same run.

Bias over the iref tolerance
----------------------------

With a Q 6 coil and iref at 8 uA the oscillator never started at slow_cold. The
control tail was four iref units, so the full-on bound followed iref one for one (M1
0.98 mA at slow_cold with 8 uA, 1.77 mA at fast_hot with 12 uA). The same weakness
left two rows in ``signoff/pending``: Q 6 with 12 uA at slow_cold settled in 271.4 ns
with the OTA's input pair in triode, and Q 15 with 12 uA at fast_hot reached
132.2 mV because the flat part of the detector offset was an iref copy in rppd.

Every current of the IP now comes from a V_GS over R reference in the bias block
(``xrefsense`` at about 10.7 uA in 29 kohm of rppd at tt). iref holds vbp only while
the wake delay runs. The reference's current falls with temperature (11.6 uA at
slow_cold and 9.1 uA at fast_hot, from the wake bench's reference_final in the CI
run), which is the direction the full-on bound needs.
The detector, the replica, the cascode drop and the tail take their currents from
it, so the offset and the cascode drop are V_GS times a ratio of rppd and follow
neither iref nor the resistor's corner.

The attempts, each on the extracted core with ``signoff sim`` at the named corner
(Q 6 at slow_cold, Q 15 at fast_hot, iref as given):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Q 6, 8 uA
     - Q 6, 12 uA
     - Q 15, 12 uA
     - Other figures
   * - 1. Follower from the lifted NMOS diode into rppd, feeding the control tail (DC only)
     - M1 1.21 mA at full-on
     - M1 1.42 mA
     - not run
     - coil shorted at fast_hot with 12 uA: 2.03 mA. The follower's gate is two
       iref-biased V_GS, so the bound still moved 18 % over the iref range.
   * - 2. Self-biased V_GS over R reference, control tail only
     - no start: 2.95 mV at 30 ns, 0.01 mV from 300 ns, supply 1.43 mA
     - 72.1 mV, 271.4 ns
     - 131.3 mV, 140.8 ns
     - coil shorted: 1.817 mA. At 8 uA the cascode drop (25 kohm from an iref
       sink) fell to 0.2 V, the csrc units left saturation and the 32 short
       cascodes loaded coil_d.
   * - 3. Detector, keep-alive unit and cascode sink on the reference too
     - 91.5 mV, 50.5 ns
     - 82.0 mV, 181.4 ns
     - 120.1 mV, 164.1 ns
     - The OTA still followed iref. At 12 uA its input pair had 226 mV of drain
       voltage and the amplitude drifted down over 300 ns.
   * - 4. OTA, steering reference and preset on the reference (nothing follows iref)
     - as 12 uA
     - 88.2 mV, 170.7 ns
     - 118.1 mV, 165.1 ns
     - OTA input pair 237 mV with Q 6 and 179 mV with Q 10 at slow_cold, under
       its saturation voltage.
   * - 5. OTA and steering reference at 7 uA
     - as 12 uA
     - 91.2 mV, 153.7 ns
     - 117.1 mV, 173.2 ns
     - A whole ``signoff run`` of this circuit: wake settled in 253 to 270 ns at
       every corner, because the reference took 60 ns to pull the vbp net down
       after power-down and the preset came late (start overshoot to 262 mV).
   * - 6. OTA at 5 uA, preset at 12 dump units (86 %), vbp tied to the iref diode through the wake delay
     - as 12 uA
     - 91.8 mV, 41.1 ns
     - 116.2 mV, 171.1 ns
     - wake 202.9 ns at slow_cold. A constant start-up kick of a fifth of iref
       had raised the reference by 4 %; without it the wake took 170 ns.
   * - 7. As 6, with the reference 5 % higher (57 um of rppd), a start-up kick that
       stops once the reference runs in place of the constant kick, and the preset at
       8 dump units (80 %). This is the built circuit.
     - 91.3 mV, 121.3 ns
     - 91.3 mV, 121.3 ns
     - 113.9 mV, 169.1 ns
     - wake 197.5 ns at slow_cold. Without the 5 % the Q 6 start-up at slow_cold
       ran at the full-on bound (80.8 mV, supply 1.48 mA), because the cascode drop
       fell with the reference and the csrc units neared triode again.

The figures of attempt 7 are from the CI run named in the README. The Q 6 cases at
slow_cold give the same figures with 8 and 12 uA, because iref now reaches only the
wake delay. Two variants of attempt 7 were run and not kept: a wake delay of 96 kohm
let the preset settle 10 mV further before run at slow_cold but made the wake there
207.3 ns, 10 ns longer in all, and a preset of 6 dump units gave the same wake with
the Q 6 start-up at tt 9 ns slower.

The wake at slow_cold keeps only 2.5 ns of margin. Its start from run overshoots to
about 250 mV and then dips below 90 % of the final amplitude, because run rises while
the preset is still about 35 mV above its standby level. The start from standby, with
the same preset settled, takes 81 ns at slow_cold.

The OTA's headroom is printed by every start-up, restart and wake run as
``ota_vds_mv``, the steady drain-source voltage of its input pair on the lower of its
two sides (vctl or the mirror node, less the tail node). The rows ``ota_headroom`` and
``ota_headroom_q6`` hold it at 200 mV or more at every corner, above the 0.17 V at
slow_cold and 0.19 V at tt that the kit's model gives the 4 by 8 um device at 2.5 uA
as its saturation voltage. With the OTA at 10 uA the Q 10 start-up at slow_cold had
179 mV. The Q 15 coil sits lowest on the control range and reads 177 mV at slow_cold,
which no row judges.

ready is now read in the Q 6 and Q 15 start-ups, which take osc_ctrl's RTL in d_cosim,
and every ready row holds it at least 50 ns after the amplitude has settled. The
shortest lead of the CI run was 102 ns (Q 15 at fast_hot).

The reference's own start is shown by the wake bench, which prints the reference's
current when run rises as a share of its final value (row ``reference_start``, at
least 98 %). A short kick (``xrefkick``) pulls the reference out of its zero-current
state and turns off once a copy of vbp's current lifts ``refon``.

Operating range
---------------

The datasheet states a coil Q of 6 to 15 and iref of 10 uA ±20 % at every corner.
Twelve more start-up runs do not fit CI's time, so ``make range`` records the whole
range outside CI. It runs, in this order:

1. ``startup_q6`` and ``startup_q15`` with iref at 8 and 12 uA at tt, slow_cold and
   fast_hot, twelve runs in one ``signoff sim`` with ``-j JOBS`` (4 unless you set
   ``JOBS``).
2. At each corner, ``wake`` and ``restart`` with coils of Q 6 and Q 15 at the iref
   end whose start-up settled later there (the longer of its two coils). A start-up
   that gives no figures counts as the later one. When both ends settle at the same
   time, or neither gives figures, both ends are run.
3. ``make qsweep``, the envelope model over coil Q and iref at each corner.
4. ``doc/range_table.py``, which writes the tables below and ``build/range/range.rst``.

The wake and restart decks keep the fixture's coil, so they take the Q 6 and Q 15
coils through ``--at rcoil=17.26,7.2``. signoff places its ``.param`` lines after
the deck, and ngspice takes the last one. The start-up benches set their own coil by
alterparam and take only ``--at iref``.

Amplitudes outside 70 to 130 mV (row ``amp``) and settling over 200 ns (row
``settle``) are printed in bold with the limit they miss. Figures outside the aim
of 75 to 125 mV and 180 ns are marked in words. signoff exits non-zero on a missed
row as well as on a failed run, so ``make range`` ignores its exit status and reads
each run's figures from its folder. A run that prints no figures, including a
start-up that never grows, is listed as failed to run with its reason under the
table, and ``make range`` then exits non-zero after writing the table. A missed limit
is recorded and does not fail the target.

The second table puts the model's steady amplitude and settling beside the start-up
runs. The model's settling is measured as in the start-up benches, from en rising
until the amplitude stays within 10 % of its final value. The difference is the
model's distance from the transistor figure in percent of the transistor figure,
printed in bold above 10 %.

Three runs checked the plumbing, the transistor runs with the core extracted, on
the working tree of the change that added the target (based on 107a7f0):

- ``signoff sim signoff/bucosc.toml startup_q15 --corner tt --samples 0 --at
  iref=12u`` read 116.4 mV, settled in 197.2 ns (over the 180 ns aim), 48 divider
  cycles and 0.577 mA.
- ``signoff sim signoff/bucosc.toml wake --corner tt --samples 0 --at rcoil=17.26
  --at iref=12u`` read 108.1 mV, settled in 92.1 ns, 50 divider cycles and 1.415 mA
  at 0.990 GHz. The run's deck ends with ``.param rcoil=17.26``, and its supply
  current is twice the 0.707 mA of the Q 10 start-up at tt in the README's run.
- ``python3 benches/model.py --qsweep`` on the folder of ``signoff sim
  signoff/bucosc.toml envelope --corner tt --samples 0`` (model, fitted to block
  benches on the drawn core) read 117.0 mV and 53.9 ns at Q 15 with 12 uA. That is
  0.6 % above the transistors' amplitude, but 73 % under their settling, so the
  model's settling is not a prediction of the transistors' yet. At Q 6 it read
  95.0 mV and 193.8 ns with 8 uA, and 112.3 mV and 116.9 ns with 12 uA. The cause
  of the settling gap was not looked for.

The envelope model reaches the settling band at Q 15 within a few nanoseconds of the
transistors, but the transistors then undershoot and the model does not. In the
transistor start-up at tt the OTA keeps pulling the control node down after the
amplitude has returned to its set point, the control node ends 16 mV below its final
level, and the amplitude dips to 67 mV before it recovers, so the transistors settle in
140 ns and the model in 80 ns. The cause is the OTA's degenerated PMOS mirror, whose
gate node has a pole near 14 ns and is parked at 1.07 V in standby against 0.72 V in
run. The model's OTA is a static tanh fitted at DC, so its pull-down stops as soon as
the detector reads the set point. This was found from the recorded transistor start-up
of the CI run of 20cf404 and from ``signoff sim signoff/bucosc.toml envelope --corner
tt --samples 0`` followed by ``python3 benches/model.py --qsweep``. A scratch copy of
the model with a 15 to 20 ns lag on the mirror load settled in 123 to 139 ns at Q 15.
The model was not mended: the lag would need its own fit from an AC run of the OTA,
and the settling time jumps by about 60 ns when the dip leaves the 10 % band, so the
model's settling stays a guide and not a prediction. Since the bias no longer follows
iref, the model's sweep gives the same figures at 8 and 12 uA. On the run of ca6aa8d
the model read 10.7 % above the transistors' amplitude with a Q 6 coil at tt, which
then grew slowly near its full-on bound. On the 2 pF tank sides (the table below, from
9c374bc) the model's amplitude is within 1.0 % of the transistors in every case, while
its settling is 30 to 53 % short with a Q 15 coil and 29 to 225 % long with a Q 6 coil,
which the transistors now start in 35 to 93 ns. The cause of the Q 6 gap was not looked
for, and the model was not changed.

.. range table: generated by doc/range_table.py, do not edit by hand

Generated from the run folders of ``make range on 9c374bc, its steps run side by side`` on 2026-12-26. The start-up figures come from the extracted core, schematic bias and slicer, osc_ctrl in d_cosim, the wake and restart figures from the extracted core, schematic bias and slicer, osc_ctrl's clock-pin cells as the clock's load, and the model figures from the envelope model, fitted to block benches at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 12 11 7 7 23 23 8 9

   * - Bench
     - Corner
     - Coil Q
     - iref
     - Amplitude (mV)
     - Settling (ns)
     - Divider cycles
     - Supply (mA)
   * - startup_q6
     - tt
     - 6
     - 8 uA
     - 103.7
     - 34.9
     - 48
     - 0.910
   * - startup_q6
     - tt
     - 6
     - 12 uA
     - 103.7
     - 34.9
     - 48
     - 0.914
   * - startup_q15
     - tt
     - 15
     - 8 uA
     - 106.8
     - 156.9
     - 47
     - 0.526
   * - startup_q15
     - tt
     - 15
     - 12 uA
     - 106.8
     - 156.9
     - 47
     - 0.530
   * - wake
     - tt
     - 6
     - 8 uA
     - 103.4
     - 148.3
     - 48
     - 0.909
   * - wake
     - tt
     - 6
     - 12 uA
     - 103.4
     - 153.5
     - 48
     - 0.913
   * - wake
     - tt
     - 15
     - 8 uA
     - 106.0
     - **226.5, misses 200**
     - 47
     - 0.526
   * - wake
     - tt
     - 15
     - 12 uA
     - 106.1
     - **223.3, misses 200**
     - 47
     - 0.530
   * - restart
     - tt
     - 6
     - 8 uA
     - 103.9
     - 90.8
     - 47
     - 0.911
   * - restart
     - tt
     - 6
     - 12 uA
     - 103.9
     - 90.8
     - 47
     - 0.915
   * - restart
     - tt
     - 15
     - 8 uA
     - 106.4
     - 130.8
     - 46
     - 0.526
   * - restart
     - tt
     - 15
     - 12 uA
     - 106.4
     - 130.8
     - 46
     - 0.530
   * - startup_q6
     - slow_cold
     - 6
     - 8 uA
     - 95.3
     - 52.7
     - 46
     - 0.832
   * - startup_q6
     - slow_cold
     - 6
     - 12 uA
     - 95.3
     - 52.7
     - 45
     - 0.836
   * - startup_q15
     - slow_cold
     - 15
     - 8 uA
     - 99.1
     - 155.7
     - 45
     - 0.470
   * - startup_q15
     - slow_cold
     - 15
     - 12 uA
     - 99.1
     - 155.7
     - 45
     - 0.474
   * - wake
     - slow_cold
     - 6
     - 8 uA
     - 95.2
     - 165.4
     - 45
     - 0.833
   * - wake
     - slow_cold
     - 15
     - 8 uA
     - 98.7
     - **253.6, misses 200**
     - 45
     - 0.469
   * - restart
     - slow_cold
     - 6
     - 8 uA
     - 95.4
     - 83.5
     - 45
     - 0.833
   * - restart
     - slow_cold
     - 15
     - 8 uA
     - 99.0
     - 111.5
     - 45
     - 0.470
   * - startup_q6
     - fast_hot
     - 6
     - 8 uA
     - 110.5
     - 92.8
     - 49
     - 0.991
   * - startup_q6
     - fast_hot
     - 6
     - 12 uA
     - 110.5
     - 92.8
     - 49
     - 0.995
   * - startup_q15
     - fast_hot
     - 15
     - 8 uA
     - 113.9
     - 146.7
     - 49
     - 0.615
   * - startup_q15
     - fast_hot
     - 15
     - 12 uA
     - 113.9
     - 146.7
     - 49
     - 0.619
   * - wake
     - fast_hot
     - 6
     - 8 uA
     - 110.7
     - 156.1
     - 50
     - 0.992
   * - wake
     - fast_hot
     - 6
     - 12 uA
     - 111.1
     - 167.1
     - 50
     - 0.997
   * - wake
     - fast_hot
     - 15
     - 8 uA
     - 113.9
     - 176.0
     - 49
     - 0.616
   * - wake
     - fast_hot
     - 15
     - 12 uA
     - 113.7
     - 169.9
     - 49
     - 0.619
   * - restart
     - fast_hot
     - 6
     - 8 uA
     - 110.6
     - 78.8
     - 50
     - 0.992
   * - restart
     - fast_hot
     - 6
     - 12 uA
     - 110.6
     - 78.8
     - 50
     - 0.996
   * - restart
     - fast_hot
     - 15
     - 8 uA
     - 115.0
     - 162.7
     - 50
     - 0.616
   * - restart
     - fast_hot
     - 15
     - 12 uA
     - 115.0
     - 162.7
     - 50
     - 0.620

The envelope model beside the start-up runs, with the model's difference in percent of the transistor figure:

.. list-table::
   :header-rows: 1
   :widths: 11 7 7 11 11 11 11 11 11

   * - Corner
     - Coil Q
     - iref
     - Amplitude (mV)
     - Model (mV)
     - Difference (%)
     - Settling (ns)
     - Model (ns)
     - Difference (%)
   * - tt
     - 6
     - 8 uA
     - 103.7
     - 104.2
     - +0.6
     - 34.9
     - 113.5
     - **+225.4**
   * - tt
     - 6
     - 12 uA
     - 103.7
     - 104.2
     - +0.6
     - 34.9
     - 113.5
     - **+225.4**
   * - tt
     - 15
     - 8 uA
     - 106.8
     - 107.2
     - +0.4
     - 156.9
     - 80.0
     - **-49.0**
   * - tt
     - 15
     - 12 uA
     - 106.8
     - 107.2
     - +0.4
     - 156.9
     - 80.0
     - **-49.0**
   * - slow_cold
     - 6
     - 8 uA
     - 95.3
     - 96.2
     - +1.0
     - 52.7
     - 102.2
     - **+93.8**
   * - slow_cold
     - 6
     - 12 uA
     - 95.3
     - 96.2
     - +1.0
     - 52.7
     - 102.2
     - **+93.8**
   * - slow_cold
     - 15
     - 8 uA
     - 99.1
     - 99.7
     - +0.6
     - 155.7
     - 73.5
     - **-52.8**
   * - slow_cold
     - 15
     - 12 uA
     - 99.1
     - 99.7
     - +0.6
     - 155.7
     - 73.5
     - **-52.8**
   * - fast_hot
     - 6
     - 8 uA
     - 110.5
     - 111.2
     - +0.6
     - 92.8
     - 119.5
     - **+28.7**
   * - fast_hot
     - 6
     - 12 uA
     - 110.5
     - 111.2
     - +0.6
     - 92.8
     - 119.5
     - **+28.7**
   * - fast_hot
     - 15
     - 8 uA
     - 113.9
     - 114.2
     - +0.3
     - 146.7
     - 102.3
     - **-30.2**
   * - fast_hot
     - 15
     - 12 uA
     - 113.9
     - 114.2
     - +0.3
     - 146.7
     - 102.3
     - **-30.2**

.. end of range table

The table above is from the 2 pF tank sides (``make range`` on a clean clone of
9c374bc, its steps run side by side: the start-up runs with ``JOBS=2`` at the lowest
priority beside CI, then wake and restart at each corner and the model sweep at each
corner, each with the command of the target, by hand and at once, once CI had ended).
Two Q 6 runs at tt ran past signoff's 30 minutes while CI held the processors and ran
again with the same ``signoff sim`` command limited to them; the table reads their
folders. At fast_hot both iref ends settled alike, so wake and restart ran at both.

Every start-up case of coil Q and iref at every corner reaches 95.3 to 113.9 mV and
settles within 156.9 ns, inside the aim of 75 to 125 mV and 180 ns, and the two iref
ends give the same figures. restart holds 200 ns with both coils (up to 162.7 ns, Q 15
at fast_hot). wake now holds 200 ns with the Q 6 coil at every corner (148.3 to
167.1 ns, against up to 212.0 ns on ca6aa8d) and with the Q 15 coil at fast_hot
(169.9 and 176.0 ns), but not with the Q 15 coil at tt (223.3 and 226.5 ns) and
slow_cold (253.6 ns). wake is therefore still held at Q 10 by its row, and the datasheet
gives these figures for the other coils. The model's agreement is given above the
table.

The record before, on ca6aa8d (1 pF tank sides and C3 at 1 pF): every start-up case
reached 91.3 to 113.9 mV and settled within 169.1 ns; restart held 200 ns (up to
186.6 ns); wake with the Q 15 coil took 200.7 to 255.9 ns at every corner and with the
Q 6 coil at fast_hot and 12 uA 212.0 ns.

Power-on clear
--------------

The wake node (80 kohm into 1 pF, charged whenever pd is low) tracks a supply ramp
slower than about 100 ns, so with en high and pd low run followed vdd up and osc_ctrl
was never cleared at power-up. The bias block now holds a power-on clear in a section
of its own: its output ``clear`` is high until vdd is valid, opens the wake node's
charge path (a 2 um PMOS in series with the pd switch) and discharges the node (a
1 um NMOS beside the pd reset), so run stays low and osc_ctrl stays cleared whatever
en and pd do.

Circuit. Two PMOS diodes in series (0.3 by 7.5 um each, the lower one in its own
well) pass a current that needs two PMOS thresholds. An 8-times mirror of the upper
diode (2.4 by 7.5 um) pulls the sense node up against six long NMOS in series
(0.15 by 40 um each) whose gates are at vdd, which need one NMOS threshold. Below the
threshold the NMOS wins by the difference of the thresholds, so the sense node is
low and an inverter holds ``clear`` at vdd; above it the mirror wins. A further half
of the mirror (1.2 by 7.5 um) joins through a switch once released, for about 40 mV
of hysteresis, and 50 fF holds the sense node low while a fast supply step lifts
the mirror's junctions. The detector stays on in power-down.

Choice of the comparison. In scratch decks of the detector alone (bare ngspice,
DC sweeps from 0 to 1.32 V at tt, ss at -20 C and ff at 85 C), the current of a
PMOS diode over an NMOS diode against a PMOS with its gate at vss differed by one
NMOS threshold only, which is near 0.04 V at fast_hot (at 50 nA a square): their
ratio stayed between 1.2 and 1.5 from 0.3 to 1.2 V there, and no sizing gave a
threshold at all three corners. Two PMOS diodes against an NMOS with its gate at
vdd differ by 2 V_Tp - V_Tn, and their ratio falls by a factor of 9 (fast_hot) to
100 (slow_cold) from 0.4 to 1.0 V. The threshold still follows the process and
temperature: 0.34 V at fast_hot to 0.87 V at slow_cold. The release must stay
under 1.0 V at slow_cold, which sets the mirror ratio, and fast_hot then releases
0.18 V above the flops' retention.

Inverted clear. The first deck of the final detector buffered the sense node with
two inverters, so its ``clear`` had the sense node's polarity, the hysteresis switch
closed while the clear was asserted and gave 2 mV of hysteresis. Fix: one inverter.

Current. The detector alone drew 0.18, 0.26 and 0.36 uA at 1.08, 1.2 and 1.32 V at
tt, and 0.48 uA at 1.32 V at fast_hot (scratch deck). A divider of 1 Mohm would have
drawn 1.4 uA, and rhigh for 5 Mohm would take about 2000 um of 0.5 um wide resistor,
against 240 um of 0.15 um wide NMOS here.

DC bench. ``benches/powerup_dc.sp`` sweeps the bias block's supply from 0 to
1.32 V and back in 2 mV steps at every corner, en tied to vdd and pd low through
1 kohm, and reads run against half the supply. The retention supply comes from two
of the kit's sg13g2_dfrbpq_1 flops (osc_ctrl's flops), clock and D low and reset
released, given 1 and 0 in their slave latches by ``.nodeset`` at 1.32 V. Their
supply is swept down first on its own, with the bias block unpowered: on the bias
block's supply the first operating point at 1.32 V needed source stepping, which lost
the given states, and both flops read 0 at the top. At slow_cold below about 0.25 V
the currents are under 1 pA, and a few isolated points of the bias block's sweep
converge only to a solution with run and ``clear`` near half the supply (even with
1 mV or 0.5 mV steps, ``rshunt`` or ``abstol=1e-15``), so the lowest supply from which
the clear holds run low is taken from the ramp, not the DC sweep.

Ramp bench. ``benches/powerup_ramp.sp`` ramps the supply of the bias block and
osc_ctrl's RTL view (``build/logic/osc_ctrl.spice``, d_cosim) from 0 over 1 us,
with en tied to vdd and pd low through 1 kohm, and a 1 GHz pulse of 30 ps edges
through 500 ohm into clk from the start, for 1.6 us. On a 1 us ramp every node sits
near half the supply until about 0.3 V, because the devices pass too little current
to move them, so run and ready are judged from where ``clear`` first stands within
10 % of the supply. The release lags the DC threshold by 230 to 300 ns on this ramp,
because the stack current charges the mirror's 230 fF of gate on its way to the
threshold: at slow_cold the clear lets go 33 ns after the supply reaches 1.08 V.
osc_ctrl's RTL view reads its inputs at half the corner's supply, so it cannot show
a flop that powers up in a wrong state; the DC rows hold the clear over the supplies
at which the kit's flops keep a state.

Figures, schematic bias and kit cells, ``signoff sim signoff/bucosc.toml powerup_dc``
and ``powerup_ramp`` with ``--samples 0`` at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - flops' retention supply (V)
     - 0.127
     - 0.115
     - 0.157
   * - release going up (V)
     - 0.667
     - 0.869
     - 0.341
   * - assertion going down (V)
     - 0.625
     - 0.829
     - 0.309
   * - ramp: supply where the clear stands firm (V)
     - 0.441
     - 0.650
     - 0.225
   * - ramp: release (ns, supply in V)
     - 798.5 (0.958)
     - 1033.3 (1.08)
     - 566.5 (0.748)
   * - ramp: run up after the release (ns)
     - 68.5
     - 78.3
     - 58.9
   * - ramp: ready after the release (ns)
     - 327.0
     - 337.2
     - 318.1
   * - ramp: clk edges from run to ready
     - 259
     - 259
     - 260
   * - ramp: processor time (s)
     - 372.5
     - 376.6
     - 466.8

ready and run stayed low while the clear was asserted at every corner (0 ns high).
The 260 edges at fast_hot hold one edge more than at the other corners, because
run crosses half the ramping supply (0.41 V) 0.71 ns before it reaches the fixed
0.66 V at which osc_ctrl's RTL view reads it, and one clk edge falls between (read
from the same records; 0.12 ns and no edge at tt, none at slow_cold, where the
ramp has ended). The DC bench took 7.3 s at tt, 41.6 s at slow_cold and 3.2 s at
fast_hot of processor time on the committed deck, which gave the same figures as the
design runs. The ramp at tt ran for 1.4 us, before the deck was lengthened to 1.6 us
so that ready rises within the run at slow_cold; its figures are those of the
committed post script on that record, and the other two corners ran the committed
deck. Each ramp run takes about 6 to 8 minutes, most of it in d_cosim's cuts of the
time step at every clk edge.

Wake and power-down current after the change, ``signoff sim signoff/bucosc.toml
wake --corner X --samples 0``: ``wake_settle`` read 168.73 ns at tt, 190.99 ns at
slow_cold and 157.63 ns at fast_hot (168.7, 189.9 and 157.6 ns in the results table
of c117efe); the 1.1 ns at slow_cold is the series switch in the charge path.
``idd_off`` read 0.4724 uA at tt (0.2132 uA before), 0.2858 uA at slow_cold and
2.482 uA at fast_hot; its row holds at tt only, and no run before the change gives
the other two corners. The detector's own share at fast_hot is about 0.48 uA
(scratch deck above).

The start-up bench at tt (``signoff sim signoff/bucosc.toml startup --corner tt
--samples 0``), which starts from an operating point with the supply on, found the
clear released and started as before: settling 120.69 ns, amplitude 106.0 mV,
0.70688 mA running (0.7066 mA before, the detector's 0.3 uA) and 227.24 uA in
standby. The stretch row ``idd_stretch`` stays missed, by 6.9 uA.

Not run: a whole ``signoff run``; the ready, restart and start-up benches at
slow_cold and fast_hot and the start-up benches with other coils and iref; mismatch
of the detector; corners other than the three of the limits, except in the scratch
decks of the detector alone (release 0.616 V and assertion 0.562 V at ss and 85 C,
0.650 and 0.610 V at ff and -20 C); a ramp slower than 1 us, which the DC sweep stands
for; layout. The figures above are from the power-on clear's own commit, before the bias
reference of the section Bias over the iref tolerance. The CI run named in the README
ran every power-up row again on the final circuit: the release and reassertion
supplies are unchanged, ready rose 328.0, 338.2 and 318.1 ns after the release with
259 edges at every corner, and idd_off read 0.50 uA at tt.


Pierce ceiling with a Q 6 coil at ss, 1.08 V and 85 C
------------------------------------------------------

Failure: ``make crossings`` on ca6aa8d found that a Q 6 coil never starts at ss,
1.08 V and 85 C with either iref end (section Crossings). It was first read as the
full-on bound falling with the reference's temperature drift.

Runs (``signoff sim design/crossings.toml startup_q6 --corner ss_1v08_hot --samples 0
--at iref=8u``, core extracted, on scratch worktrees of c9e5cda; gate amplitude
measured here from each run's record):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ss, 1.08 V, 85 C
     - Other figures
   * - 1
     - control tail fed with 1.2, 1.3 and 1.4 reference units
     - no start with any; supply 1.384, 1.450 and 1.509 mA at 150 ns; the gate
       amplitude decays with a time constant of 62 to 65 ns from 60 to 160 ns in all
       three
     - ``idd_fullon`` at fast_hot 1.803, 1.876 and 1.942 mA
   * - 2
     - M1 a quarter wider (8 more 5 um fingers written into the extracted netlist of
       attempt 1 at 1.2 units, ngspice by hand)
     - no start; the decay did not change
     -
   * - 3
     - 1 pF more from each tank side to ground, C3 0.5 pF
     - 107.4 mV, settled in 112.0 ns, 0.980 mA
     - tt: 106.2 mV, 119.4 ns, 0.6665 mA; phase noise at fast_hot -113.4 dBc/Hz;
       ``wake_settle`` at slow_cold 204.0 ns (miss); OTA input pair 197 mV at
       slow_cold (miss)
   * - 3a to 3c
     - attempt 3 with the preset at 75, 67 and 60 % of the tail
     - not run
     - ``wake_settle`` at slow_cold 202.9, 201.8 and 200.7 ns (misses)
   * - 4
     - 0.5 pF more a side, C3 0.75 pF
     - 106.6 mV, 46.3 ns
     - ``wake_settle`` at slow_cold 203.7 ns (miss); OTA input pair 199.0 mV at slow_cold
   * - 5
     - attempt 3 with the control tail at 0.8 of a reference unit
     - 106.0 mV, 44.9 ns, 0.964 mA
     - ``wake_settle`` at slow_cold 199.57 ns; OTA input pair 209 mV at slow_cold;
       loop step overshoot 2.37 % at tt; Q 15 with 12 uA at fast_hot 113.9 mV, 157.9 ns
   * - 6
     - attempt 5 with the wake delay at 70 kohm
     - not run
     - ``wake_settle`` at slow_cold 195.1 ns (wake delay 67.7 ns)
   * - 7 (built)
     - attempt 6 with the preset at 67 %
     - 105.5 mV, 115.4 ns, 0.962 mA
     - see below

Cause: not the current. That more current and a wider M1 left the decay unchanged
pointed at the tank, and an AC analysis of the port that the coil sees settled it:
the whole oscillator at the crossing's operating point with the control node held at
vdd (full-on), an AC current between coil_g and coil_d, and the coil's admittance taken
out of the result (a scratch deck on the extracted netlist of attempt 1 at 1.2
units). The active side showed -1.487 mS at 0.963 GHz against the Q 6 coil's 1.542 mS
there, and -1.500 mS against 1.471 mS at ss, 1.08 V and -20 C, where the coil starts.
The impedance locus of the course notes (Low-power Radio
Design for the IoT, 10.1 Basic Oscillators, section Impedance Locus) gives the cause:
the negative resistance that the stage shows in series with the coil peaks at
R_c,max = 1 / (2 w C3 (1 + C3 / C12)), with C12 the series value of C1 and C2, at
Gm_opt = w (C1 + C2 + C1 C2 / C3), and a coil whose r is above it cannot oscillate at
any gm. With 1 pF each R_c,max is 27.5 ohm at 0.963 GHz before the device
capacitances and losses, and Gm_opt is 18 mS; M1 at full-on gives about 17 mS (its
32 fingers read 0.54 mS each at 290 ns in attempt 1 at 1.2 units), so it ran at the peak,
and once the device's own capacitance and output conductance are counted the peak
lay just under the Q 6 coil's loss where heat and the slow corner meet. With
C1 = C2 = 2 pF and C3 = 0.5 pF the same expression gives 110 ohm at 73 mS. With ideal
capacitors in the same deck the ratio of the active side's conductance to the coil's
at the crossing was 1.06 with C3 1 pF and no addition, 1.49 with 0.5 pF added a side
and C3 0.75 pF, 1.78 with 1 pF and 0.5 pF, 1.96 with 1.5 pF and 0.25 pF, and 2.08
with 2 pF and no C3; the resonance moved by at most 1.8 %.

Fix: the top level adds 1 pF from each tank side to ground (xc1top and xc2top,
25.77 um squares as C1 and C2) and C3 falls to 0.5 pF (18.2 um square). The coil sees
1.5 pF as before, so the frequency moved by 1.3 % at tt (0.9524 to 0.9400 GHz). The
drawn core is unchanged; the two capacitors stand beside it with C3. The oscillator now
needs less current: 0.6665 mA at tt against 0.7257 mA in attempt 3, and 0.6531 mA in the
CI run of 9c374bc, and the phase noise at fast_hot is -113.4 dBc/Hz against -107.3. Its larger pull on the
amplitude made the start overshoot more, to about 250 to 330 mV, and the loop then
undershoots by up to 45 %, so the wake at slow_cold ran over its 200 ns (attempts 3
and 4). The control tail at 0.8 of a reference unit lowers the full-on bound and
raises the control node's balance level, which also gives the OTA's input pair 209 mV
at slow_cold; the wake delay at 70 kohm (about 54 ns at tt, 68 ns at slow_cold) and
the preset at 67 % then left the wake at slow_cold 7 ns inside its limit. The
reference reached 99.96 % of its final value when run rose at slow_cold. The envelope
model's AC deck now reads every tank capacitor of the top level (``tank_lines`` in
``benches/model.py``, with its tests).

Figures of the built circuit at single corners (``signoff sim`` with ``--samples 0``,
core extracted, on the scratch worktree before its commit): Q 6 with 8 uA at
slow_cold 95.3 mV, 52.7 ns; Q 15 with 12 uA at fast_hot 113.9 mV, 146.7 ns; wake 165.1
ns at tt and 143.8 ns at fast_hot; restart at slow_cold 68.4 ns; loop step overshoot
2.60 % at slow_cold; ``idd_fullon`` at fast_hot with 12 uA 1.381 mA (1.631 mA before);
the power-up ramp at slow_cold ready 329.2 ns after the release with 259 edges; the
envelope model at tt within 0.32 % of the transistors. The whole CI run on the
commit is in the results table of the README.

Still missed: the OTA's input pair at ss with bcs passives, 1.08 V and -20 C reads
180.8 mV (180.6 mV before), against the 200 mV of ``ota_headroom``. There the
reference runs high over the low resistor values, the control stage passes only a
small share of its tail, and its gate, which is the OTA's output, sits at 449 mV over
a pair source at 268 mV. The 0.8 unit tail did not move it. Lifting it by 20 mV
through the tail alone takes a tail of about 0.6 units, which leaves a Q 6 coil at
ss, 1.08 V and 85 C too little current (it runs at 0.96 mA of a bound near 1.0 mA at
0.6 units, estimated from the 0.8 unit run, not simulated). The fix belongs in the
drawn core (the detector's level or the OTA's input pair) and was not made.

Not rerun on the new tank: the seeded-noise check of the phase-noise estimate
(``make pncheck``), whose reference Pierce in ``benches/pncheck_pierce.inc`` keeps
1 pF a side and C3 at 1 pF, so its record belongs to the earlier tank.

Power-up DC sweep at slow_cold after the wake resistor change
-------------------------------------------------------------

Failure: the CI run of 9c374bc (``bash .ci/run`` on a clean clone) ended SIGNOFF FAIL
with the three rows of the powerup_dc bench unmeasured: at slow_cold the sweep of the
supply down from 1.32 V found no operating point at its first point ("trouble with node
iref"). Every other row of the specification passed. The deck's down sweep was a second
DC analysis after the way up, and before the change it already took 67 s of processor
time at slow_cold against 6 s at tt.

Runs by hand on that run's deck (ngspice alone, slow_cold): an operating point at
1.32 V alone converged; the down sweep after ``reset`` passed 1.32 V but found no
operating point at 0.828 V, just past the clear's switch back; the same with the
down sweep first failed on the way up at 0.828 V; ``rshunt=1e12``, or 200 gmin and
source steps, did not help. A slow transient ramp down (13 mV/us) in place of the down
sweep ran, but the clear's nodes, which carry nanoamperes near the switch, lagged: it
asserted again at 0.551 V at tt against 0.625 V of the DC sweep, and not at all down
to 0.1 V at fast_hot, so it was not used.

Fix: the down sweep starts from a fresh operating point (``reset``) and steps 1 mV
(0.5 mV also ran). ``signoff sim signoff/bucosc.toml powerup_dc --corner
tt,slow_cold,fast_hot --samples 0`` on a scratch worktree: release 0.667, 0.869 and
0.341 V, reassertion 0.6245, 0.8295 and 0.3095 V (0.625, 0.829 and 0.309 V with the
2 mV steps of the earlier runs), and 149 s of processor time at slow_cold.
