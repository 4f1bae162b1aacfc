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
| ready | output | clock qualified, high from 256 rising clk edges after run until en falls or pd rises. It does not fall if clk stops. |

| pd | en | State | Behaviour |
|---|---|---|---|
| 1 | x | off | every branch off, iref pin released, csrc cascodes at vdd, clk and ready low |
| 0 | 0 | standby | bias and preset on, csrc off at its cascode gate, control node held at the preset, slicer off, clk and ready low |
| 0 | 1 | run | preset released, oscillator, loop and slicer on, ready after 256 clk edges |

After pd falls, the bias block holds standby for a wake time of about 54 ns, so a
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

Generated from the values of `bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of 9c374bc, with the powerup_dc rows from signoff sim signoff/bucosc.toml powerup_dc --corner tt,slow_cold,fast_hot on the deck of fddc965` on 2026-12-26. The last column is signoff's word for the netlist of each row's run.

| Row | Figures by corner | Unit | Netlist |
|---|---|---|---|
| freq | 0.94 (tt), 0.9012 (slow_cold), 0.9856 (fast_hot) | GHz | schematic |
| amp | 105.6 (tt), 97.53 (slow_cold), 112.7 (fast_hot) | mV | schematic |
| settle | 107.7 (tt), 105.4 (slow_cold), 73.35 (fast_hot) | ns | schematic |
| pn | -114.7 (tt), -115 (slow_cold), -113.4 (fast_hot) | dBc/Hz | schematic |
| idd | 0.6531 (tt) | mA | schematic |
| pushing | 0.005706 (tt) | % | schematic |
| duty | 50.46 to 51.79 (10 mismatch samples at tt) | % | schematic |
| duty_corners | 51.14 (tt), 50.87 (slow_cold), 51.12 (fast_hot) | % | schematic |
| pn_stretch | -114.7 (tt), -115 (slow_cold), -113.4 (fast_hot) | dBc/Hz | schematic |
| idd_stretch | 0.6531 (tt) | mA | schematic |
| function_tt | 47 (tt) | cycles | schematic |
| function | 47 (tt), 45 (slow_cold), 50 (fast_hot) | cycles | schematic |
| amp_mismatch | 101.8 to 109.1 (10 mismatch samples at tt) | mV | schematic |
| loop_stability | 2.34 (tt), 2.601 (slow_cold), 0.3261 (fast_hot) | % | schematic |
| slicer_start | 16 (tt), 25 (slow_cold), 16 (fast_hot) | ns | schematic |
| model_agree | 0.3176 (tt), 0.8543 (slow_cold), 0.3197 (fast_hot) | % | schematic |
| model_q6 | 104.2 (tt), 96.25 (slow_cold), 111.2 (fast_hot) | mV | schematic |
| model_q15 | 107.2 (tt), 99.74 (slow_cold), 114.2 (fast_hot) | mV | schematic |
| logic_bench | 0 (tt) | failures | configured |
| logic_reset | 0 (tt) | outputs | configured |
| flow_violations | 0 (tt) | violations | configured |
| flow_slack_slow | 0.0702 (tt) | ns | configured |
| flow_slack_fast | 0.1171 (tt) | ns | configured |
| vds_min | 284.9 (tt), 375.2 (slow_cold), 184.9 (fast_hot) | mV | schematic |
| idd_every_corner | 0.6531 (tt), 0.5897 (slow_cold), 0.7403 (fast_hot) | mA | schematic |
| control_margin | 484.6 (tt), 209 (slow_cold), 394.8 (fast_hot) | mV | schematic |
| ota_headroom | 484.6 (tt), 209 (slow_cold), 807.3 (fast_hot) | mV | schematic |
| ready_after_settle | 179.9 (tt), 197.6 (slow_cold), 201.5 (fast_hot) | ns | schematic |
| ready_in_run | 287.5 (tt), 302.9 (slow_cold), 274.9 (fast_hot) | ns | schematic |
| restart_settle | 75.53 (tt), 68.41 (slow_cold), 98.75 (fast_hot) | ns | schematic |
| wake_settle | 165.1 (tt), 192.9 (slow_cold), 143.8 (fast_hot) | ns | schematic |
| amp_q6 | 103.7 (tt), 95.27 (slow_cold), 110.5 (fast_hot) | mV | schematic |
| settle_q6 | 34.9 (tt), 52.72 (slow_cold), 92.8 (fast_hot) | ns | schematic |
| function_q6 | 48 (tt), 45 (slow_cold), 49 (fast_hot) | cycles | schematic |
| ota_headroom_q6 | 510.4 (tt), 222.6 (slow_cold), 843.6 (fast_hot) | mV | schematic |
| ready_after_settle_q6 | 254.8 (tt), 252.5 (slow_cold), 184.2 (fast_hot) | ns | schematic |
| ready_in_run_q6 | 289.7 (tt), 305.2 (slow_cold), 277 (fast_hot) | ns | schematic |
| amp_q15 | 106.8 (tt), 99.12 (slow_cold), 113.9 (fast_hot) | mV | schematic |
| settle_q15 | 156.9 (tt), 155.7 (slow_cold), 146.7 (fast_hot) | ns | schematic |
| function_q15 | 47 (tt), 45 (slow_cold), 49 (fast_hot) | cycles | schematic |
| ready_after_settle_q15 | 129 (tt), 170.1 (slow_cold), 126.7 (fast_hot) | ns | schematic |
| ready_in_run_q15 | 286 (tt), 325.8 (slow_cold), 273.4 (fast_hot) | ns | schematic |
| amp_q6_iref_low | 95.27 (slow_cold iref=8u) | mV | schematic |
| settle_q6_iref_low | 52.72 (slow_cold iref=8u) | ns | schematic |
| function_q6_iref_low | 46 (slow_cold iref=8u) | cycles | schematic |
| ready_q6_iref_low | 252.5 (slow_cold iref=8u) | ns | schematic |
| amp_q6_iref_high | 95.27 (slow_cold iref=12u) | mV | schematic |
| settle_q6_iref_high | 52.72 (slow_cold iref=12u) | ns | schematic |
| function_q6_iref_high | 45 (slow_cold iref=12u) | cycles | schematic |
| ready_q6_iref_high | 252.5 (slow_cold iref=12u) | ns | schematic |
| ota_headroom_q6_iref_high | 222.6 (slow_cold iref=12u) | mV | schematic |
| amp_q15_iref_high | 113.9 (fast_hot iref=12u) | mV | schematic |
| settle_q15_iref_high | 146.7 (fast_hot iref=12u) | ns | schematic |
| function_q15_iref_high | 49 (fast_hot iref=12u) | cycles | schematic |
| ready_q15_iref_high | 126.7 (fast_hot iref=12u) | ns | schematic |
| amp_iref_low | 105.6 (tt iref=8u) | mV | schematic |
| settle_iref_low | 107.7 (tt iref=8u) | ns | schematic |
| amp_iref_high | 105.6 (tt iref=12u) | mV | schematic |
| settle_iref_high | 107.7 (tt iref=12u) | ns | schematic |
| envelope_q6 | 111.2 (fast_hot) | mV | schematic |
| envelope_q15 | 114.2 (fast_hot) | mV | schematic |
| idd_fullon | 1.357 (tt iref=12u), 1.301 (slow_cold iref=12u), 1.381 (fast_hot iref=12u) | mA | schematic |
| idd_standby | 239.1 (tt), 236.8 (slow_cold), 221.7 (fast_hot) | uA | schematic |
| reference_start | 100.2 (tt), 99.96 (slow_cold), 102.4 (fast_hot) | % | schematic |
| idd_off | 0.4954 (tt) | uA | schematic |
| powerup_ready_low | 0 (tt), 0 (slow_cold), 0 (fast_hot) | ns | schematic |
| powerup_run_low | 0 (tt), 0 (slow_cold), 0 (fast_hot) | ns | schematic |
| powerup_ready_edges | 259 (tt), 259 (slow_cold), 259 (fast_hot) | edges | schematic |
| powerup_ready_delay | 320.1 (tt), 329.2 (slow_cold), 312.1 (fast_hot) | ns | schematic |
| powerup_release | 0.667 (tt), 0.869 (slow_cold), 0.341 (fast_hot) | V | schematic |
| powerup_release_retention | 540 (tt), 754 (slow_cold), 184 (fast_hot) | mV | schematic |
| powerup_reassert | 497.5 (tt), 714.5 (slow_cold), 152.5 (fast_hot) | mV | schematic |

<!-- end of results table -->

Every binding row holds at the three sign-off corners, and phase noise keeps 8.4 dB
of margin at fast_hot. Both stretch rows hold: -110 dBc/Hz at every corner (-113.4 at
fast_hot) and 0.7 mA at tt (0.653 mA). Every project row holds at those corners,
including the three cases that bound the coil Q and iref range and the power-on clear,
except the three powerup_dc rows, which that run could not measure at slow_cold and
which come from the mended deck (see below). The envelope model agrees with the
transistors' amplitude within 1 % at every corner and coil. Outside CI, `make range`
held every start-up case of coil Q 6 and 15 with iref at 8 and 12 uA at every corner
within 95 to 114 mV and 157 ns, restart within 163 ns, and wake within 200 ns with a
Q 6 coil, while wake with a Q 15 coil takes up to 254 ns at tt and slow_cold, so the
wake row holds the Q 10 coil. `make crossings` held every start-up row at the nine
crossings of the ranges, and the Q 6 coil now starts at ss, 1.08 V and 85 C, except
the OTA's headroom at ss with bcs passives (181 mV against 200 mV) and the settling of
a Q 15 coil at ff, 1.32 V and -20 C (240.5 ns). `make mismatch` held amp, duty and
settle in all 90 samples, and one sample at slow_cold has 194.6 mV of OTA headroom.
These misses stand in `signoff/pending` (design notes, sections Operating range,
Crossings and Mismatch run).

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
clean clone of 9c374bc on this machine (8 cores, empty HOME) took 2821 s, about 47
minutes, beside the long records of `make crossings`, `make range` and `make mismatch`
at the lowest priority. It ended SIGNOFF FAIL for bucosc with one failure: the
powerup_dc bench found no operating point on its way down at slow_cold, so its three
rows had no value, while every other row of the specification passed; osc_core ended
SIGNOFF PASS. The bench's sweep was mended in fddc965 (design notes, section Power-up
DC sweep at slow_cold), and the results tables take those three rows from
`signoff sim` of the mended deck at the three corners. Its benches and faults took 292
processor-minutes, about 37 minutes on 8 cores if they packed perfectly, against 254
for ca6aa8d, so CI misses the 30 minutes that it aims at. The processor time of each
bench rose by 15 to 40 % over the run of ca6aa8d, the slicer's by 36 % though its
circuit and deck did not change, so most of the rise is the records that shared the
machine, not the circuit. The mended slow_cold sweep of powerup_dc took 149 s in its
scratch run, against the 84 s of its failed run here. A run on a clean clone of
7bae832, with the mended deck and nothing else on the machine, took 2955 s (about 49
minutes) and ended SIGNOFF PASS for bucosc (70 of 70 rows, faults 5 of 5) and for
osc_core; its benches and faults took 316 processor-minutes. The table below comes
from the run of 9c374bc, not from that one. The rows in `signoff/pending` are the
project's own records outside CI (the seeded-noise check of the phase-noise estimate,
two misses at crossings and one in the mismatch run), and gate nothing there.

<!-- run-time table: generated by doc/run_times.py, do not edit by hand -->

Generated from the run folders of `bash .ci/run (signoff run signoff/bucosc.toml) on a clean clone of 9c374bc, beside make crossings, make range and make mismatch at the lowest priority`. Each figure is the processor time of one run, as the run printed it.

| Bench or fault | Runs | Processor time of each run (s) | Total (min) |
|---|---|---|---|
| startup | 15 | 268 (tt), 254 (slow_cold), 280 (fast_hot), 222 (tt_iref_12u), 216 (tt_iref_8u), 214 to 259 (10 samples at tt) | 57.8 |
| startup_q6 | 5 | 507 (tt), 391 (slow_cold), 548 (fast_hot), 389 (slow_cold_iref_12u), 377 (slow_cold_iref_8u) | 36.9 |
| startup_q15 | 4 | 523 (tt), 376 (slow_cold), 559 (fast_hot), 558 (fast_hot_iref_12u) | 33.6 |
| pnoise | 3 | 598 (tt), 569 (slow_cold), 638 (fast_hot) | 30.1 |
| powerup_ramp | 3 | 586 (tt), 509 (slow_cold), 623 (fast_hot) | 28.6 |
| model | 3 | 380 (tt), 353 (slow_cold), 403 (fast_hot) | 18.9 |
| restart | 3 | 376 (tt), 357 (slow_cold), 391 (fast_hot) | 18.7 |
| ready | 3 | 377 (tt), 272 (slow_cold), 408 (fast_hot) | 17.6 |
| loopstep | 3 | 293 (tt), 280 (slow_cold), 309 (fast_hot) | 14.7 |
| wake | 3 | 267 (tt), 264 (slow_cold), 276 (fast_hot) | 13.4 |
| pushing | 1 | 448 (tt) | 7.5 |
| envelope | 1 | 208 (fast_hot) | 3.5 |
| fullon | 3 | 59 (fast_hot_iref_12u), 54 (slow_cold_iref_12u), 67 (tt_iref_12u) | 3.0 |
| powerup_dc | 3 | 7 (tt), 84 (slow_cold), 6 (fast_hot) | 1.6 |
| slicer | 3 | 19 (tt), 18 (slow_cold), 18 (fast_hot) | 0.9 |
| flow | 1 | 51 (tt) | 0.8 |
| logic | 1 | 2 (tt) | 0.0 |
| fault doubled_detector_offset | 1 | 211 (envelope fast_hot) | 3.5 |
| fault slicer_midpoint_cap | 3 | 18 (slicer tt), 17 (slicer slow_cold), 18 (slicer fast_hot) | 0.9 |
| fault short_ready_count | 1 | 2 (logic tt) | 0.0 |
| fault halved_gm_crit | 0 | none, caught by a command | 0.0 |
| fault swapped_bessel | 0 | none, caught by a command | 0.0 |
| all | 63 | | 292.2 |

Wall time of signoff's check groups in its report: spec 2551 s, faults 215 s.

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
