# bucosc

bucosc is a 1 GHz amplitude-regulated Pierce LC oscillator on IHP SG13G2. It is the
local reference of a wearable's short-range radio and is specified for -105 dBc/Hz
at 1 MHz offset within 1.1 mA, from 1.08 to 1.32 V and -20 to 85 C.

A single sg13_lv NMOS sustains the tank on the weak-inversion side of moderate
inversion. A PMOS follower detector, AC-coupled to the gate node, and a replica of
three detector units on the same fixed bias measure the gate amplitude, and a
five-transistor OTA integrates their difference on its loop capacitor. The offset
between them is n·U_T·ln 1.5 from the replica's lower current density plus 14 mV of
rppd from the detector's own current. Every current of the IP comes from a V_GS over R
reference in the bias block, so that flat part is V_GS times a ratio of resistors and
falls with temperature while the ratio part rises, and neither follows iref, which
holds the bias only through the wake delay after power-down. The OTA output steers a
differential control stage whose tail is four units of 0.8 of the reference, set by a
unit under a quarter replica of the control stage so that the copies hold however low
the tail node sits, and a fast PMOS mirror copies that bounded control current 32
times into the drain of the sustaining device. The tank has 2 pF from each side to
ground (C1 and C2 in the core and 1 pF beside each) and C3 of 0.5 pF across the coil:
the loss that a Pierce stage can cancel at any transconductance rises as C3 falls
against C1 and C2, and with 1 pF everywhere a coil of Q 6 did not start at ss,
1.08 V and 85 C. The loop settles where the describing function balances the tank
loss, I_b/I_bcritmin = x·I_B0(x)/(2·I_B1(x)) with x = A/(n·U_T). A self-biased
slicer on the gate node turns the tank voltage into a CMOS clock for the divider, and
osc_ctrl, a small block of the kit's standard cells, raises ready 256 clock edges after
enable, once the amplitude has settled.

The datasheet (`doc/datasheet.rst`) is the user guide: pins, modes, operating
conditions, start-up and every result with the run that made it.

The coil (17.26 nH, 10.8 ohm series, Q = 10) stays off chip and is a lumped model
in every testbench.

```
                     coil (testbench model, off chip)
        coil_g o------/\/\/---UUUU------o coil_d
               |           C3           |
               +-----------||-----------+
  osc_core     |                        |
  +------------+------------------------+----------------+
  |  pkdet <---+---- sustain: M1, C1, C2 +<--- csrc <--+  |
  |  detector x1                          (x32 mirror) |  |
  |  replica  x3  --- vdet, vrep ---> ota ---- vctl ---+  |
  +------------+------------------------------------------+
               |                             ^ preset, vref, vcasc, vbn, vbp
  slicer <-----+                             |
    |                                      bias <--- iref, en, pd
    +--> clk --> divider, osc_ctrl --> ready
```

C1 and C2 (1 pF each) are in the drawn core; the top level adds 1 pF from coil_g and
from coil_d to ground beside them, and C3.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| coil_g, coil_d | analog | coil terminals at the gate and drain ends of the tank |
| iref | input | reference sink, 10 uA ±20 % drawn out of the pin, which holds the bias through the wake delay only (in every testbench a sink of exactly iref that falls to zero as the pin nears vss, with 1 Mohm and 1 pF beside it) |
| en | input | enable, active high |
| pd | input | power-down, active high, overrides en |
| clk | output | sliced clock into one divider flop |
| ready | output | clock qualified, high from 256 rising clk edges after run until en falls or pd rises |

| pd | en | State | Behaviour |
|---|---|---|---|
| 1 | x | off | every branch off, iref pin released, csrc cascodes at vdd, clk and ready low |
| 0 | 0 | standby | bias and preset on, csrc off at its cascode gate, control node held at the preset, slicer off, clk and ready low |
| 0 | 1 | run | preset released, oscillator, loop and slicer on, ready after 256 clk edges |

After pd falls, the bias block holds standby for a wake time of about 55 ns, so a
part that leaves power-down with en already high still starts from the preset.
osc_ctrl takes its enable from the same run, which a power-on clear in the bias
block holds low until the supply is valid, whatever en and pd do.

## Results

Only the figures below come from a run. The core (sustain, csrc, pkdet and ota with
C1 and C2) is drawn, and every transistor bench simulates it as the netlist that
`signoff` extracts from the layout with capacitance only, while bias and slicer stay
schematic. osc_ctrl runs as its RTL in d_cosim in the ready bench, and elsewhere as the
load of its clock-pin cells. The last column is signoff's own word for the
run. It reads schematic because bias, slicer and the standard cells have no layout of
their own here, and configured for the logic and flow rows, which simulate no
netlist. The model rows come from the envelope model, the logic rows from Icarus and
the flow rows from OpenROAD. The datasheet's table gives the same figures with what
each one simulated.

<!-- results table: generated by doc/results_table.py, do not edit by hand -->

Generated from the values of `bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of ca6aa8d` on 2026-12-26. The last column is signoff's word for the netlist of each row's run.

| Row | Figures by corner | Unit | Netlist |
|---|---|---|---|
| freq | 0.9524 (tt), 0.9134 (slow_cold), 0.9973 (fast_hot) | GHz | schematic |
| amp | 105.3 (tt), 97.3 (slow_cold), 112.3 (fast_hot) | mV | schematic |
| settle | 83.95 (tt), 80.72 (slow_cold), 120.4 (fast_hot) | ns | schematic |
| pn | -110.8 (tt), -111.4 (slow_cold), -107.3 (fast_hot) | dBc/Hz | schematic |
| idd | 0.7257 (tt) | mA | schematic |
| pushing | 0.0526 (tt) | % | schematic |
| duty | 49.97 to 51.28 (10 mismatch samples at tt) | % | schematic |
| duty_corners | 50.64 (tt), 50.57 (slow_cold), 50.71 (fast_hot) | % | schematic |
| pn_stretch | -110.8 (tt), -111.4 (slow_cold), -107.3 (fast_hot) | dBc/Hz | schematic |
| idd_stretch | 0.7257 (tt) | mA | schematic |
| function_tt | 47 (tt) | cycles | schematic |
| function | 47 (tt), 46 (slow_cold), 50 (fast_hot) | cycles | schematic |
| amp_mismatch | 101.5 to 108.8 (10 mismatch samples at tt) | mV | schematic |
| loop_stability | 1.82 (tt), 2.117 (slow_cold), 1.09 (fast_hot) | % | schematic |
| slicer_start | 16 (tt), 25 (slow_cold), 16 (fast_hot) | ns | schematic |
| model_agree | 0.8633 (tt), 1.182 (slow_cold), 1.464 (fast_hot) | % | schematic |
| model_q6 | 103.5 (tt), 95.19 (slow_cold), 110.4 (fast_hot) | mV | schematic |
| model_q15 | 107.6 (tt), 100.1 (slow_cold), 114.6 (fast_hot) | mV | schematic |
| logic_bench | 0 (tt) | failures | configured |
| logic_reset | 0 (tt) | outputs | configured |
| flow_violations | 0 (tt) | violations | configured |
| flow_slack_slow | 0.0702 (tt) | ns | configured |
| flow_slack_fast | 0.1171 (tt) | ns | configured |
| vds_min | 267.8 (tt), 359 (slow_cold), 167.7 (fast_hot) | mV | schematic |
| idd_every_corner | 0.7257 (tt), 0.658 (slow_cold), 0.8048 (fast_hot) | mA | schematic |
| control_margin | 481.2 (tt), 205.9 (slow_cold), 399 (fast_hot) | mV | schematic |
| ota_headroom | 481.2 (tt), 205.9 (slow_cold), 803.1 (fast_hot) | mV | schematic |
| ready_after_settle | 200.3 (tt), 219.7 (slow_cold), 150.6 (fast_hot) | ns | schematic |
| ready_in_run | 285.3 (tt), 300.5 (slow_cold), 270.9 (fast_hot) | ns | schematic |
| restart_settle | 109.5 (tt), 87.57 (slow_cold), 151.2 (fast_hot) | ns | schematic |
| wake_settle | 181.3 (tt), 197.5 (slow_cold), 144.7 (fast_hot) | ns | schematic |
| amp_q6 | 93.41 (tt), 91.25 (slow_cold), 103.8 (fast_hot) | mV | schematic |
| settle_q6 | 154.4 (tt), 121.3 (slow_cold), 146.2 (fast_hot) | ns | schematic |
| function_q6 | 50 (tt), 48 (slow_cold), 52 (fast_hot) | cycles | schematic |
| ota_headroom_q6 | 504.6 (tt), 221.2 (slow_cold), 840.4 (fast_hot) | mV | schematic |
| ready_after_settle_q6 | 125.3 (tt), 193.6 (slow_cold), 121.1 (fast_hot) | ns | schematic |
| ready_in_run_q6 | 279.7 (tt), 314.9 (slow_cold), 267.3 (fast_hot) | ns | schematic |
| amp_q15 | 106.9 (tt), 99.53 (slow_cold), 113.9 (fast_hot) | mV | schematic |
| settle_q15 | 140 (tt), 130.3 (slow_cold), 169.1 (fast_hot) | ns | schematic |
| function_q15 | 47 (tt), 45 (slow_cold), 49 (fast_hot) | cycles | schematic |
| ready_after_settle_q15 | 144.8 (tt), 168.7 (slow_cold), 102.2 (fast_hot) | ns | schematic |
| ready_in_run_q15 | 284.9 (tt), 299.1 (slow_cold), 271.3 (fast_hot) | ns | schematic |
| amp_q6_iref_low | 91.25 (slow_cold iref=8u) | mV | schematic |
| settle_q6_iref_low | 121.3 (slow_cold iref=8u) | ns | schematic |
| function_q6_iref_low | 48 (slow_cold iref=8u) | cycles | schematic |
| ready_q6_iref_low | 193.6 (slow_cold iref=8u) | ns | schematic |
| amp_q6_iref_high | 91.25 (slow_cold iref=12u) | mV | schematic |
| settle_q6_iref_high | 121.3 (slow_cold iref=12u) | ns | schematic |
| function_q6_iref_high | 48 (slow_cold iref=12u) | cycles | schematic |
| ready_q6_iref_high | 193.6 (slow_cold iref=12u) | ns | schematic |
| ota_headroom_q6_iref_high | 221.2 (slow_cold iref=12u) | mV | schematic |
| amp_q15_iref_high | 113.9 (fast_hot iref=12u) | mV | schematic |
| settle_q15_iref_high | 169.1 (fast_hot iref=12u) | ns | schematic |
| function_q15_iref_high | 49 (fast_hot iref=12u) | cycles | schematic |
| ready_q15_iref_high | 102.2 (fast_hot iref=12u) | ns | schematic |
| amp_iref_low | 105.3 (tt iref=8u) | mV | schematic |
| settle_iref_low | 83.95 (tt iref=8u) | ns | schematic |
| amp_iref_high | 105.3 (tt iref=12u) | mV | schematic |
| settle_iref_high | 83.95 (tt iref=12u) | ns | schematic |
| envelope_q6 | 110.4 (fast_hot) | mV | schematic |
| envelope_q15 | 114.6 (fast_hot) | mV | schematic |
| idd_fullon | 1.631 (tt iref=12u), 1.539 (slow_cold iref=12u), 1.616 (fast_hot iref=12u) | mA | schematic |
| idd_standby | 251.8 (tt), 249.1 (slow_cold), 232.5 (fast_hot) | uA | schematic |
| reference_start | 100.1 (tt), 99.97 (slow_cold), 101.9 (fast_hot) | % | schematic |
| idd_off | 0.5049 (tt) | uA | schematic |
| powerup_release | 0.667 (tt), 0.869 (slow_cold), 0.341 (fast_hot) | V | schematic |
| powerup_release_retention | 540 (tt), 754 (slow_cold), 184 (fast_hot) | mV | schematic |
| powerup_reassert | 498 (tt), 714 (slow_cold), 152 (fast_hot) | mV | schematic |
| powerup_ready_low | 0 (tt), 0 (slow_cold), 0 (fast_hot) | ns | schematic |
| powerup_run_low | 0 (tt), 0 (slow_cold), 0 (fast_hot) | ns | schematic |
| powerup_ready_edges | 259 (tt), 259 (slow_cold), 259 (fast_hot) | edges | schematic |
| powerup_ready_delay | 328 (tt), 338.2 (slow_cold), 318.1 (fast_hot) | ns | schematic |

<!-- end of results table -->

Every binding row holds at the three sign-off corners, and phase noise keeps 2.3 dB
of margin at fast_hot. The stretch row of -110 dBc/Hz holds at tt and slow_cold but
not at fast_hot, where the loop's own input noise leads, and the stretch row of
0.7 mA is missed at tt by 26 uA, about half of what osc_ctrl's divider flop draws
while it keeps running at clk after ready. Every project row holds at those corners,
including the three cases that bound the coil Q and iref range and the power-on
clear. The envelope model agrees with the transistors within 1.5 % at Q 10 at every
corner. Outside CI, `make range` held every start-up case of coil Q 6 and 15 with
iref at 8 and 12 uA at every corner within 91 to 114 mV and 170 ns, and restart
within 200 ns, while wake with a Q 15 coil takes up to 256 ns, so the wake row holds
the Q 10 coil. `make crossings` held every start-up row at the nine crossings of the
ranges except the OTA's headroom at ss with bcs passives (181 mV against 200 mV). A
coil of Q 6 does not start at ss, 1.08 V and 85 C, because the full-on bound falls
with temperature. Both misses stand in `signoff/pending` (design notes, sections
Operating range and Crossings).

![Drawn core](doc/osc_core_layout.png)

The drawn core, from `layout/osc_core.py`. M1 sits between C1 and C2, the 32 csrc
units and their cascodes form one array with the mirror input in its middle and
dummies at its ends, the detector and the replica units sit side by side in one
orientation, and the OTA pair is common-centroid. `signoff run signoff/osc_core.toml`
checks it for DRC, LVS and its wiring on the tank nodes, and `make rules` measures
the latch-up tie distance (LU.b) and the wide-metal spacing with the project's own
script.

![Start-up at tt](doc/startup_tt.png)

![Loop step at tt](doc/loopstep_tt.png)

The two plots come from the same run, drawn by `doc/plots.py` from the start-up and
loop-step waveforms at tt. The amplitude is half the peak-to-peak swing of coil_g in
each period, so the spike at enable is the gate node's DC step inside one period.

The phase-noise figure is an estimate, because ngspice has no periodic noise
analysis. The pnoise testbench adds three terms in power: Leeson's form with the
noise factor from `.noise` on the core held at its running currents, the loop's own
input noise converted through the frequency's sensitivity to the sustaining current,
and amplitude noise converted through df/dA, reduced by the amplitude's restoring
time from a held-current run. The noise currents of coil_g and coil_d enter the
noise factor weighted by their sensitivity into the coil's mode, from an AC run of
the held circuit. It prints each term. `make pncheck` compares the Leeson term with
long transients that carry seeded noise, and found it 0.9 to 1.5 dB optimistic (see
the design notes).

osc_ctrl (`rtl/osc_ctrl.sv`) divides clk by two in one flop and counts 128
half-rate edges behind an sg13g2_lgcp_1 clock gate, which shuts once ready is set.
en low or pd high clears it at once, and the release of the clear is synchronised by
two flops. The logic bench runs a self-checking Icarus testbench around a model of
the oscillator's clock (start-up delay, runt pulses at enable, 0.85 to 1.15 GHz) and
a reset test, each on the RTL and on its Yosys netlist. The flow bench takes the RTL
through the kit's stock OpenROAD flow (`flow/osc_ctrl/`) with a 0.87 ns clock, and
times the routed block at the slow and fast Liberty corners with a 5 % derate.

`make logic` writes osc_ctrl in two views for the transistor benches, both with the
cells on its clock up to the clock gate in transistors, because the whole netlist in
transistors made a start-up run more than three times as long. The ready bench and
the Q 6 and Q 15 start-ups, which read ready, run the RTL beside those cells in
ngspice's d_cosim, as do the power-up benches. Every other bench takes the clock-load view, which holds ready high through 1 Mohm as once
it is set, so the clock gate is shut as in the steady state that the benches measure.
d_cosim cuts the analog time step at every clk edge, and so took a 480 ns start-up run
at a 10 ps step from 3.7 to 6.8 minutes.

The envelope model (`model/bucosc_env.va`, compiled by OpenVAF) follows the gate
amplitude through the describing function, the detector law, the OTA and the
bounded control stage. The model bench fits its parameters to block benches at each
corner, runs it at coil Q of 6, 10 and 15, and compares it at Q 10 with the
transistor oscillator of the same corner. The envelope bench makes the same fits and
model runs without the transistor oscillator, so the model's planted fault reruns a
bench of about two minutes.

Figures that are not met yet, and parts that are not built yet, are listed in
`signoff/pending` with their best figure and reason. The design notes
(`doc/design_notes.rst`) keep each failure met while building, and the review table
(`doc/design_review.rst`) keeps the findings of the design review.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (with d_cosim and its Icarus
shim), KLayout, Magic, Netgen, Yosys, Icarus Verilog, OpenVAF, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3, and `signoff`, the project's
sign-off command. Two commands do all the set-up
and checking, and both install the Python packages of `requirements.txt` first:

```
make sim     # the whole oscillator at typical, with its figures
make check   # the tests of the sizing script and the measurements
```

`make sim` builds the gm/ID tables, prints the sizing report and runs the start-up
testbench at the typical corner through `signoff sim`. It says what it runs before the
simulation, which prints nothing for the 2 min 40 s that it took on one core here. `make signoff` runs every
configuration in `signoff/` whole, at every corner. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`, the list of figures not yet met and parts not yet
built.

`bash .ci/run` is the continuous-integration job. It installs its packages, builds the
tables, runs `make check`, runs `signoff run` on every configuration, prints the
processor time of each bench and fault, and prints `signoff/pending`. A whole run on a
clean clone of ca6aa8d on this machine (8 cores, empty HOME) took 2523 s, about 42
minutes, and ended with SIGNOFF PASS for bucosc and for osc_core. It ran beside the
long records of `make range` and `make crossings` at the lowest priority, so its wall
time is longer than on an idle machine. Its benches and faults took 254
processor-minutes, about 32 minutes on 8 cores if they packed perfectly, against 174
for c117efe (1508 s with little else running), so CI now misses the 30 minutes that
it aims at. The difference is the new benches' own runs: the three cases that bound
the range (three start-ups), osc_ctrl's RTL in the Q 6 and Q 15 start-ups for their
ready rows, the Q 10 iref rows and the two power-up benches, of which the 1.6 us
supply ramp with the RTL takes 22 processor-minutes. The table below comes from that
run. The two rows in `signoff/pending` are the project's own records outside CI
(the seeded-noise check of the phase-noise estimate and the OTA's headroom at one
crossing), and gate nothing there.

<!-- run-time table: generated by doc/run_times.py, do not edit by hand -->

Generated from the run folders of `bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of ca6aa8d`. Each figure is the processor time of one run, as the run printed it.

| Bench or fault | Runs | Processor time of each run (s) | Total (min) |
|---|---|---|---|
| startup | 15 | 195 (tt), 195 (slow_cold), 209 (fast_hot), 199 (tt_iref_12u), 196 (tt_iref_8u), 192 to 205 (10 samples at tt) | 49.7 |
| startup_q6 | 5 | 454 (tt), 337 (slow_cold), 517 (fast_hot), 340 (slow_cold_iref_12u), 325 (slow_cold_iref_8u) | 32.9 |
| startup_q15 | 4 | 470 (tt), 341 (slow_cold), 513 (fast_hot), 472 (fast_hot_iref_12u) | 29.9 |
| pnoise | 3 | 496 (tt), 484 (slow_cold), 526 (fast_hot) | 25.1 |
| powerup_ramp | 3 | 442 (tt), 384 (slow_cold), 476 (fast_hot) | 21.7 |
| model | 3 | 370 (tt), 411 (slow_cold), 389 (fast_hot) | 19.5 |
| ready | 3 | 346 (tt), 274 (slow_cold), 368 (fast_hot) | 16.5 |
| restart | 3 | 316 (tt), 302 (slow_cold), 331 (fast_hot) | 15.8 |
| loopstep | 3 | 275 (tt), 278 (slow_cold), 310 (fast_hot) | 14.4 |
| wake | 3 | 216 (tt), 212 (slow_cold), 235 (fast_hot) | 11.1 |
| pushing | 1 | 328 (tt) | 5.5 |
| envelope | 1 | 163 (fast_hot) | 2.7 |
| fullon | 3 | 47 (fast_hot_iref_12u), 49 (slow_cold_iref_12u), 49 (tt_iref_12u) | 2.4 |
| powerup_dc | 3 | 6 (tt), 67 (slow_cold), 3 (fast_hot) | 1.3 |
| flow | 1 | 54 (tt) | 0.9 |
| slicer | 3 | 14 (tt), 13 (slow_cold), 16 (fast_hot) | 0.7 |
| logic | 1 | 2 (tt) | 0.0 |
| fault doubled_detector_offset | 1 | 160 (envelope fast_hot) | 2.7 |
| fault slicer_midpoint_cap | 3 | 14 (slicer tt), 14 (slicer slow_cold), 15 (slicer fast_hot) | 0.7 |
| fault short_ready_count | 1 | 2 (logic tt) | 0.0 |
| fault halved_gm_crit | 0 | none, caught by a command | 0.0 |
| fault swapped_bessel | 0 | none, caught by a command | 0.0 |
| all | 63 | | 253.5 |

Wall time of signoff's check groups in its report: spec 2323 s, faults 164 s.

<!-- end of run-time table -->

`make table` rewrites the results tables of this page and of the datasheet from the
values of the last sign-off run, `make times RUN="..."` rewrites the run-time table
above from its run folders, and `make plots` redraws the plots. `make layout`
draws the core into `build/layout/osc_core.gds`, `make logic` writes osc_ctrl for the
transistor benches, `make model` compiles the envelope model and `make flow` takes
osc_ctrl through the stock flow into `build/flow`. Five records are too long for CI
and are make targets, with their results in the design notes: `make pncheck`,
`make mismatch` (50 samples at tt and 20 at each of slow_cold and fast_hot),
`make crossings` (the start-up and slicer benches at the crossings of the ranges,
and the three cases that bound the coil Q and iref range at two of them),
`make qsweep` (the envelope model over coil Q and iref at each corner) and
`make range` (start-up with coils of Q 6 and Q 15 and iref at 8 and 12 uA at each
corner, wake and restart with both coils at the iref end that settled later, and the
envelope model beside them).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: sustain, csrc, pkdet, ota, bias, slicer, osc_core, bucosc |
| `layout/` | the core's layout script, the wiring figure and the LU.b and wide-metal rule script |
| `design/` | gm/ID sweeps (`make gmid`), the sizing script (`make size`) and the crossings configuration |
| `benches/` | ngspice testbenches and the scripts that read their waveforms |
| `measure/` | waveform measurements shared by the scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `rtl/` | osc_ctrl in SystemVerilog, its synthesis script and the netlist writer for the transistor benches |
| `flow/` | the stock OpenROAD flow's configuration and constraints for osc_ctrl |
| `model/` | the envelope model of the regulated amplitude in Verilog-A |
| `tests/` | tests, the logic testbenches under `tests/logic/`, and deliberate test bugs under `tests/faults/` |
| `doc/` | design review, design notes, datasheet, and the generators of the results and run-time tables |
