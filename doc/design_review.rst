Design review
=============

The plan of bucosc was reviewed before any circuit was drawn, by working concrete
failing cases through it at the worst corner. The table keeps each finding, what
was done about it and the run that shows it. A case marked open is still listed
in ``signoff/pending``.

A second reading of the plan added the cases W1 to W3. Nothing was simulated in
that reading, so each case was first run here on the shortest bench that shows it.

The first whole transistor circuit was then reviewed again, on its netlists and
waveforms and on short runs with the coil, iref and tank loss moved. Its findings
are R15 to R21. Figures in their rows are schematic, from ``signoff sim`` runs of
the named bench at the named corner. A review of the finished circuit, which worked
cases through the whole stated range of coil Q and iref and through power-up, added
R22 to R24. Their figures are from runs with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sustaining device leaves saturation at its current peak, because the
       drain valley meets the gate peak and falls below 2 U_T at fast_hot.
     - serious
     - M1 is sized at the lowest inversion coefficient that keeps the fast_hot
       valley above 2 U_T, and the sizing script prints the valley per corner.
     - ``startup.vds_min_mv`` at every corner (project row ``vds_min``), sizing report
   * - R2
     - A very weak M1 is so wide that its C_gd takes the frequency under 0.85 GHz
       with cap_cmim at wcs.
     - serious
     - M1 is 160 um at 0.13 um and runs near an inversion coefficient of 0.5, and
       its overlap is counted across the coil. The sizing script prints the node
       capacitances and 0.89 GHz with cap_cmim at wcs.
     - sizing report, ``startup.f_ghz`` at slow_cold
   * - R3
     - With the control node parked at vdd in standby, Cc slews for up to 460 ns
       after enable.
     - serious
     - csrc is turned off at its cascode gate in standby and the control node is
       held at a preset from a replica of the control stage. A reservoir on the
       cascode bias makes the current step on at enable, which kicks the tank.
     - ``startup.settle_ns`` at every corner, ``restart.settle_ns`` (project row)
   * - R4
     - The phase-noise estimate left out the loop's own noise.
     - serious
     - The estimate adds the Leeson term, the loop's input noise converted through
       the bias current, and amplitude noise converted through df/dA.
     - ``pnoise`` prints each term
   * - R5
     - Slicing coil_d gives up to 58% duty, because of its second harmonic.
     - serious
     - The slicer taps coil_g, and its load is counted in the coil_g budget.
     - ``startup.duty_pct`` at every corner and in ten mismatch samples
   * - R6
     - A real detector unit leaves the exponential law, so the replica ratio of
       the ideal law puts the amplitude above 130 mV at 85 C.
     - serious
     - The sizing script prints the balance of 1 to 4 units at each corner from the
       unit's own characteristic. With this unit 3 to 4 units would balance at
       160 to 200 mV, so the replica is one unit with a flat 40 mV offset in rppd. The
       plan's range of 3.5 to 4 is not held, for that reason.
     - sizing report, ``startup.amp_mv`` at slow_cold and fast_hot
   * - R7
     - A free-running osc_ctrl counter draws about 175 uA.
     - minor
     - An sg13g2_lgcp_1 stops the counter's clock, and the clear's synchroniser
       behind it, once ready is set. The divider flop keeps running at clk, because a
       gate on clk missed timing at the slow corner. osc_ctrl draws about 48 uA after
       ready in a scratch deck, against 20 uA in the plan.
     - ``startup.idd_ma`` at tt, measured after ready, and the design notes
   * - R8
     - A whole sign-off run is long on two cores.
     - minor
     - Benches start at 20 ns and last 360 to 600 ns at a 10 ps step, and the
       circuit faults are aimed at the short slicer and envelope benches. osc_ctrl's
       clocked cells are in transistors, because the whole netlist in transistors
       took a start-up run from 6.5 to 22.4 minutes, and its RTL runs in d_cosim in
       the ready bench alone.
     - the measured run time in the README
   * - R9
     - The envelope model cannot start from zero amplitude.
     - minor
     - A seed term in the model: the enable step lifts the amplitude by a fixed
       1 mV kick, as the reservoir's current step kicks the tank.
     - ``model.amp_q6_mv`` and ``model.amp_q15_mv``, started from zero at each corner
   * - R10
     - Long-channel V_T0 puts every DC level of M1 about 0.2 V too low.
     - serious
     - Every DC level comes from the gm/ID tables at 0.13 um at the three corners.
     - ``make gmid``, sizing report, ``startup.f_ghz``
   * - R11
     - At slow_cold the current source had 0.47 V and the OTA output could not go
       low enough, so nothing oscillated.
     - critical
     - csrc works with 0.45 V across it, and its current no longer depends on how
       low the OTA output can go.
     - ``startup`` at slow_cold
   * - R12
     - A PMOS current source set by its gate voltage alone runs away at fast_hot
       and latches the loop at 6 mA.
     - critical
     - The control current is the tail of a differential stage made of four iref
       units, mirrored 32 times through a cascoded input, so the full-on current
       is fixed by the reference. With the control node held at vdd in a scratch
       operating point, M1 carries 1.49 mA at tt, 1.31 mA at slow_cold and
       1.41 mA at fast_hot. With no oscillation the loop itself rests at 0.91 mA
       at slow_cold, since the detector nears vdd; start-up there is unaffected.
     - project rows ``idd_every_corner`` and ``control_margin``; the full-on
       figures are from a scratch run, not a sign-off row
   * - R13
     - The replica ratio of 5 gives 125 to 146 mV in a full loop.
     - serious
     - One replica unit at L = 0.15 um with a flat offset. The spread over the
       corners came mostly from the OTA offset (see R14), and the design notes
       record three attempts.
     - ``startup.amp_mv`` at slow_cold and fast_hot
   * - R14
     - An OTA output device in triode leaves 14 mV at the OTA input.
     - minor
     - The OTA gain is only about 25 with this kit's short devices, so the
       control stage steers around a copy of the OTA load. The loop then balances
       with the OTA output at its mirror level, in saturation, at every corner.
     - ``startup.amp_mv`` at every corner, ``startup.ctl_margin_mv``
   * - W1
     - Leaving power-down with en already high skips the preset of standby.
     - serious
     - The bias block holds standby for a wake time after pd falls (100 kohm of
       rppd into 1 pF, about 70 ns, now 80 kohm and about 55 ns), and en only acts after it.
     - ``wake.settle_ns`` at every corner (project row ``wake_settle``)
   * - W2
     - The csrc main gate cannot be both a diode node of the bounded mirror and the
       loop's integrating node.
     - serious
     - Cc (1.5 pF) and the preset sit on the OTA output, ahead of a differential
       control stage whose tail is four iref units, and the csrc main gate is a
       diode node with a pole above 100 MHz.
     - ``startup.settle_ns``, ``loopstep.overshoot_pct``
   * - W3
     - Overshoot read in the last 100 ns misses the first, largest peak of a poorly
       damped loop.
     - serious
     - The loop-step figure takes the final amplitude from the last 100 ns and the
       deviation and overshoot from the step onward.
     - ``tests/test_waveform.py`` on a known ringing envelope, ``loopstep.overshoot_pct``
   * - R15
     - With a Q 6 coil (17.26 ohm) at slow_cold the oscillator never starts. The
       detector and replica sat on the gate DC, which rises with M1's V_GS, so
       their 10 uA units went into triode and the 40 mV offset fell to 17 mV.
     - critical
     - Both gates sit on one fixed bias (10 uA into 21 kohm, near 0.2 V), the
       detector's through 216 fF from coil_g and 10 kohm from the bias. The
       control node is preset where the control stage passes 92% of its tail,
       because a Q 6 coil needs 1.1 mA at tt before it grows and the OTA raises
       the control node only slowly. Q 6 now starts at every corner and settles
       within 193 ns, but its amplitude at slow_cold is 68.8 mV against the 70 mV
       of ``amp_q6``, which stays open in ``signoff/pending``.
     - project rows ``amp_q6``, ``settle_q6``, ``function_q6``, ``amp_q15``,
       ``settle_q15`` and ``function_q15`` at every corner
   * - R16
     - The amplitude followed iref one for one (165 mV at 20 uA, no settling at
       5 uA), because the whole offset was the IR drop of an iref copy.
     - serious
     - iref has a stated tolerance of ±20 %. The offset is now two parts: a
       density ratio of 1.5 between replica and detector (n U_T ln 1.5, about
       14 mV, independent of iref) and 14 mV of rppd from the detector's own
       10 uA (flat in temperature). A pure ratio of 2 held iref out entirely but
       spread the amplitude from 68 to 120 mV over the corners and coils.
     - project rows ``amp_iref_low``, ``settle_iref_low``, ``amp_iref_high`` and
       ``settle_iref_high`` at tt (8 and 12 uA)
   * - R17
     - The phase-noise estimate added the noise currents of coil_g and coil_d at
       full weight, as if they flowed across the coil.
     - serious
     - Each node's noise current is weighted by its sensitivity into the coil's
       mode, from an AC run of the held circuit at the carrier. The weights have
       a known-answer test on a bare tank, and ``make pncheck`` compares the
       estimate with seeded noise injected in long transients.
     - ``tests/test_pnoise.py``, ``make pncheck`` (design notes), ``pnoise.pn_1m_dbc``
       at every corner
   * - R18
     - Duty was gated under mismatch at tt only.
     - serious
     - The locked limits gained ``duty_corners``.
     - ``duty_corners`` at every corner, ``duty`` in ten samples
   * - R19
     - The full-on bound was shown only by a scratch run, and nothing read the
       current with the coil shorted.
     - serious
     - A bench with the coil shorted and en high, and a project row of at most
       2 mA on the supply current. Its first run on the extracted core read
       2.42 mA at fast_hot, because the vbn units copied their diode at a much
       lower drain voltage and the slicer idles at its trip point. The vbn diode's
       drain is now lifted by a follower and the slicer is smaller, which gives
       1.94, 1.51 and 1.12 mA at fast_hot, tt and slow_cold. That left the Q 6
       start-up at slow_cold at 68.8 mV, because the control tail sat at 0.2 V
       there; the tail now has its own reference unit under a replica of the
       control stage, which gives 1.39 and 1.94 mA at slow_cold and fast_hot and
       76.3 mV with Q 6 at slow_cold.
     - project row ``idd_fullon`` at every corner
   * - R20
     - The preset replica drew 60 uA in run, and the divider load drew from the
       IP's supply.
     - minor
     - The preset replica is switched off in run, and the divider load has its own
       supply in every bench. The start-up bench prints the standby current and
       the wake bench the power-down current, both from the transient. The
       power-down current first read 33 uA, from the cascode bias resistor and a
       bench sink that pulled the released pin below vss. Both are mended, and the
       row limits standby to 300 uA (182 uA at tt).
     - ``idd``, ``idd_stretch``, project rows ``idd_standby`` (every corner) and
       ``idd_off`` (tt)
   * - R21
     - The sizing script held a detector length of 0.13 um against 0.15 um in the
       netlist, and a coupling fitted to one run.
     - minor
     - The sizing script reads M1, the detector unit, the replica's density ratio
       and the flat offset from the netlists, and the coupling is named
       ``FITTED_DETECTOR_COUPLING`` with the run it was fitted to.
     - ``tests/test_size.py``
   * - R22
     - With a Q 6 coil and iref at 8 uA the oscillator never started at slow_cold
       (2.8 mV at 30 ns, 0.014 mV at 300 ns, supply flat at 1.144 mA), because the
       full-on bound was 4 × iref × 32. The same weakness left Q 6 with 12 uA at
       slow_cold settling in 271.4 ns (the OTA's input pair in triode) and Q 15 with
       12 uA at fast_hot at 132.2 mV (the flat offset an iref copy in rppd).
     - critical
     - Every current of the IP comes from a V_GS over R reference in the bias block,
       which falls with temperature as the bound needs, so the full-on bound, the
       detector offset, the cascode drop and the OTA follow neither iref nor the
       resistor's corner. iref only holds vbp through the wake delay. The OTA runs at
       5 uA for headroom at 1.08 V. At the crossing of ss, 1.08 V and 85 C a Q 6 coil
       still did not start at any current: the loss that a Pierce stage can cancel
       peaks whatever gm, and with 1 pF at each side and across the coil that peak lay
       under the coil's loss there. The top level now adds 1 pF from each tank side to
       ground and C3 is 0.5 pF, which keeps the frequency; the control tail is 0.8 of a
       reference unit, the preset starts it at 67 % and the wake delay is 70 kohm, so
       the larger start overshoot still settles in time. Each attempt is in the design
       notes. The wake at slow_cold keeps 7.1 ns of its 200 ns.
     - project rows ``amp``, ``settle``, ``function`` and ``ready`` for Q 6 with 8 and
       12 uA at slow_cold and Q 15 with 12 uA at fast_hot, ``ota_headroom`` and
       ``ota_headroom_q6`` at every corner, ``idd_fullon`` with 12 uA at every corner,
       ``reference_start``, ``make range`` and ``make crossings`` (design notes)
   * - R23
     - osc_ctrl was not cleared at power-up on a supply ramp slower than about
       100 ns: the wake node (80 kohm into 1 pF, charged whenever pd is low) tracked
       vdd, so run followed vdd up and the flops started in any state.
     - serious
     - A power-on clear in the bias block (two PMOS thresholds against one NMOS
       threshold, about 40 mV of hysteresis) opens the wake node's charge path and
       discharges it until vdd is valid, whatever en and pd do. It stays on in
       power-down and draws about 0.26 uA at tt.
     - project rows ``powerup_release``, ``powerup_release_retention``,
       ``powerup_reassert`` (DC sweep up and down) and ``powerup_ready_low``,
       ``powerup_run_low``, ``powerup_ready_edges``, ``powerup_ready_delay`` (1 us
       ramp), every corner
   * - R24
     - The datasheet promised ready at least 150 ns after settling at every corner,
       but ready_after_settle held it only above 0 ns, in the Q 10 bench alone.
     - minor
     - The Q 6 and Q 15 start-ups run osc_ctrl's RTL, every start-up row set holds
       ready at least 50 ns after settling, and the datasheet states that figure.
     - ``ready_after_settle``, ``ready_after_settle_q6``, ``ready_after_settle_q15``
       and the ready rows of the three bounding cases
   * - D1
     - A fast vdd step within range stopped clk with ready high, ready rose before
       settling on a ramping supply, and coil-pin capacitance can take f under
       0.85 GHz.
     - minor
     - Stated in the datasheet.
     - datasheet, Pins, Operating conditions, Start-up

Review of the revised plan
--------------------------

The plan for the operating range was read once more against its budgets, by
arithmetic on the measured run times and on the wake and power-up sequences.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A whole CI run took 62 to 65 minutes on 8 cores, against the 30 minutes
       that CI aims at, and twelve more start-up runs would add about 108
       CPU-minutes. The model's circuit fault reran the transistor oscillator.
     - serious
     - osc_ctrl's RTL runs only in the ready bench, the oscillator transients
       take a 10 ps step, the start-up, ready and wake runs are shorter, the
       detector deck takes a 10 ps step, and the model's fault reruns the
       envelope bench, which runs no oscillator. Each change was adopted after one
       run at each corner moved every figure by less than the tolerance in the
       design notes.
     - the run-time table in the README, generated from the CI run
   * - P2
     - wake and restart miss 200 ns with Q 6 and Q 15. wake settled about 100 ns
       after the start-up settle at slow_cold, so Q 6 there predicted 287 ns.
     - serious
     - ``make range`` records wake and restart with both coils at the worse iref
       end at each corner, and the datasheet states wake and restart for the Q 10
       coil and gives the recorded figures for the others.
     - ``make range`` (design notes), ``wake_settle`` and ``restart_settle``
   * - P3
     - A power-up row on a 1 us ramp accepts a clear that fails on slower ramps or
       never releases. An RC clear asserts on a 1 us ramp but not on a 100 us one,
       and a clear with a threshold above 1.08 V never releases, while ready staying
       low passes the row.
     - serious
     - The clear is a DC supply detector. A DC sweep up and down holds its release
       below 1.0 V and above the flops' retention supply, and the ramp row holds
       ready within the wake delay and 256 edges after the release.
     - ``powerup_release``, ``powerup_reassert``, ``powerup_ready_delay``
   * - P4
     - The clear against the power-down current and the wake delay. idd_off was
       0.21 uA of its 1 uA, and a detector gated by pd would add to a wake delay with
       9 ns left at slow_cold.
     - serious
     - The detector stays on in power-down within a 0.5 uA budget (about 0.26 uA at
       tt), so it adds nothing to the wake delay.
     - ``idd_off`` at tt, ``wake_settle`` at every corner
