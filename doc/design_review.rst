.. ==============================================================================
.. design_review.rst  Faults found in the channel plan and its builds
.. ==============================================================================

==========================================
kedbandpreamp design review of the plan
==========================================

1 Scope
=======

The plan was read before any design work by reviewers who had no part in it and who worked from the
requirements and the plan alone. They worked concrete cases by hand from the kit's numbers and ran no
simulation, so each failing case below is an estimate until its test has run. The plan already carries every
fix. A second reading of the plan added the cases of section 3, a review of the revised servo those of section 4,
a review of the first landing those of section 5, and a review of the third landing and of the servo's second
revision those of section 6.

Unless a row names another run, each figure comes from the first whole run of 2026-12-25 (`signoff run
signoff/kedbandpreamp.toml`) on the servo of section 6, before the preamp and servo changes of
row L11, whose figures come from the whole run after them. In that run every channel bench simulates
the drawn preamp from its extracted layout, with the fingers of each transistor joined (338 fingers into 43
transistors), and the bias, servo, buffer and overload blocks from their schematics. Every bench solves its
operating point with gmin stepping (design notes, C14). The run took 57.4 minutes of wall time on 8 cores,
2894 s of it in the spec stage and 548 s in the fault stage. Its CPU time was not measured. The spec stage
passed 22 of its 29 rows. It missed `noise`, `overload_recovery` and `f_low_free` on their figures,
`f_low_negative` and `pm_servo_negative` on their figures and on runs that gave none, and `model_gain` and
`pm_buffer` on runs that gave none. It met its three stretch rows. Its fault check followed (section 3, S1
and S3). Of the 133 runs of the channel benches 127 give a figure, and the `model` bench gives one at three of
its four corners, tt, ss_cold and ff_hot_low. The figures below are those that each run printed in its own
log, so a missed row's figures are given too. A run that gave no figure is named with its reason. Some rows
add figures of `make equilibrium` on the present channel (section 4, F6) and of scratch runs named in the
design notes. A row that keeps a figure of the previous whole run, on the servo before its last change (design
notes, S32), names that run. A figure of an earlier servo that no run of the present channel replaces is marked
"not yet run on the present servo".

2 Findings of the first review
==============================

Every finding of the first review was rated serious. The table below gives each failing case, the fix, the
test or run that covers it, and that run's figure once it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R1
     - At ss_cold a strong-inversion injection pair needs a quarter volt or more between its gates to take up
       a 20 mV electrode offset, so the servo saturates and `out` rails.
     - serious
     - Weak-inversion injection pair with a 5 uA tail and its fixed gate on `vref`.
     - `offset` bench at every corner, electrode offset +20 and -20 mV. Rows `tone` and `gain_1k` at ss_cold.
     - `out` less `vref` 150 ms after settle falls of -2.66 and -20.66 mV at tt, -14.31 and -36.71 mV at
       ss_cold, 26.47 and 4.49 mV at ff_hot, and 21.00 and 1.03 mV at ff_hot_low for +20 and -20 mV, all within
       50 mV (`offset`, from the extracted preamp). At ss_cold the tone gain is 44.25 dB and the gain at 1 kHz
       in full band 44.28 dB (`tone`, `ac`).
   * - R2
     - At 70 C with cap_cmim 10 % high the input pair's gm falls to about 103 uS and the full-band edge lands
       near 6.1 kHz.
     - serious
     - `C_band` of about 11 pF sized at that case, and the corner ff_hot_low in CI.
     - Row `f_high_full` at ff_hot_low.
     - 8.50 kHz at ff_hot_low, above the 7.3 kHz limit (`ac`, lfp 0, from the extracted preamp). 12.39 kHz at
       tt, 15.07 kHz at ss_cold and 12.41 kHz at ff_hot.
   * - R3
     - The usual corners cancel the field-potential edge's two main terms, so its true extremes are never run.
     - serious
     - `C_lfp` of about 21 pF, with fast cap_cmim at ss_cold and slow cap_cmim at ff_hot_low.
     - Row `f_high_lfp` at ss_cold and ff_hot_low.
     - 242 Hz at ff_hot_low and 388 Hz at ss_cold, inside the limits of 200 and 400 Hz (`ac`, lfp 1, from the
       extracted preamp). 321 Hz at tt and 351 Hz at ff_hot.
   * - R4
     - At ff_hot the pseudo-resistance falls 25 to 50 times, so a 0.05 Hz typical corner moves to several Hz.
     - serious
     - Typical f_low of 0.01 to 0.015 Hz with 30 pF `C_int`, and an injection pair that scales with the input
       pair.
     - Row `f_low` at ff_hot, both ranges.
     - 0.80 Hz in full band and 0.79 Hz in the field-potential band at ff_hot, under the 1 Hz limit (`ac`, from
       the extracted preamp). 0.56 and 0.54 Hz at ff_hot_low, 0.052 and 0.040 Hz at tt, and 0.0053 and 0.0040
       Hz at ss_cold. With -20 mV the field-potential band at ff_hot reaches 1.10 Hz (design notes, S33).
   * - R5
     - Settle with the pseudo-resistor gates at `vss` gives megohms, and the servo crosses over above the band
       edge with almost no phase margin.
     - serious
     - Settle gate level from a replica branch in `bias`.
     - Rows `pm_main` and `pm_servo` with `settle` low and high, both ranges, every corner.
     - At least 56.1 deg for the gain loop and 53.3 deg for the servo loop, both least at ff_hot_low in full
       band with settle high, against 45 deg (`lg_main`, `lg_servo`, from the extracted preamp). All 32 runs
       give a figure. With -20 mV the servo loop keeps 42.6 deg at ff_hot_low in the field-potential band with
       settle high (design notes, S33), and three of its four runs at ss_cold give no figure (section 6, L6).
   * - R6
     - Gate tunnelling of a wide PMOS servo input times a stack of 1e12 to 1e14 Ohm moves `out` by volts.
     - serious
     - Minimum-width NMOS servo inputs, and a replica stack and capacitor on the `vref` input.
     - `offset` bench at every corner.
     - as for R1
   * - R7
     - After a 2 ms overload of +200 mV the stack returns `vint` at femtoamperes, and `out` stays near `vss`
       for minutes.
     - serious
     - Comparator `overload` that freezes the servo while `out` is above its window, and a settle pulse from
       `control` if the flag lasts.
     - `overload` bench at tt, ss_cold and ff_hot.
     - Recovery after +200 and -200 mV of 0.75 and 3.45 ms at tt, 1.35 and 1.35 ms at ss_cold, and 0.54 and
       13.35 ms at ff_hot (`overload`, from the extracted preamp, overload edges of 100 us, `settle` raised
       after the control logic's 1 ms overload count). All six runs give a figure. The -200 mV run at ff_hot
       misses the 10 ms limit (design notes, S29).
   * - R8
     - A range change with a strong-inversion injection tail shifts `out` by about 1.6 V.
     - serious
     - Injection pair scaled with the input pair, and settle raised around the change.
     - `range` bench at tt.
     - 2.7 ms at tt (`range`, from the extracted preamp).
   * - R9
     - A 50 ms startup transient at a 1 us step takes about 10 minutes a corner.
     - serious
     - Startup bench of at most 30 ms without a forced small step.
     - CPU time of `tone` and `startup` at one corner, and of the whole CI run.
     - The whole run took 57.4 minutes of wall time on 8 cores, 48.2 minutes of it in the spec stage and
       9.1 minutes in the fault stage. Its CPU time was not measured. In the previous whole run the run
       folders' file times gave 151 s of wall time for `tone` at tt and 80 s for `startup` at ss_cold, with
       every core busy. The CPU time of a single bench, and a clean-clone CI run, are not yet run on the
       present servo. With the extracted preamp's fingers unjoined, `tone` at tt took 12 minutes of CPU
       (design notes, C13).
   * - R10
     - The servo OTA's noise at `vint` would add about 19 uV^2 in band.
     - serious
     - Pseudo-resistor and cap_cmim low-pass between `vint` and the injection gate, and large injection devices.
     - Row `noise` at ff_hot_low.
     - 5.63 uV at ff_hot_low, over the 5 uV limit, with 1.46 uV^2 from the servo block, 20.2 from the preamp and
       8.0 from the bias block (`noise`, from the extracted preamp). 4.86 uV at tt, 4.50 uV at ss_cold and
       5.79 uV at ff_hot.
   * - R11
     - At ss_cold in the low half of the supply square wave a triode injection tail turns supply steps into a
       differential current.
     - serious
     - The weak-inversion injection pair leaves its tail in saturation.
     - Rows `psrr` and `tone` at ss_cold.
     - Supply rejection of 57.8 dB and tone gain of 44.25 dB at ss_cold (`psrr`, `tone`, from the extracted
       preamp). Supply rejection of 56.6 dB at tt, 50.9 dB at ff_hot and 53.1 dB at ff_hot_low, against at
       least 50 dB, and tone gain of 44.17, 43.36 and 43.89 dB there.

3 Cases of the second reading
=============================

The second reading of the plan found three more cases. They are listed below with their status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - S1
     - After an overload that outlasts its count, or a lasting electrode shift of -10 mV, `out` can sit at the
       low rail. There `ovl` is low, nothing raises `settle`, and the stack returns `vint` over minutes to
       hours.
     - serious
     - `overload` also flags `out` below its window on the pin `under`, which does not hold the servo.
       `control` must feed that flag to its overload timer and keep `settle` high until `out` has stayed
       inside both limits for the settle count.
     - `overload` bench, both signs, and the logic bench of `control`
     - `overload`, from the extracted preamp: after -200 mV for 2 ms `out` is back within 50 mV of `vref` in
       3.45 ms at tt, 1.35 ms at ss_cold and 13.35 ms at ff_hot (R7). The logic bench makes 30 checks around
       the channel model and none fails (`logic`, RTL). The whole run's fault check catches the planted fault
       `under_ignored`, with which the logic bench failed five checks in the previous whole run.
   * - S2
     - At ff_hot the kT/C noise of the servo low-pass capacitor reaches the input through gm_inj/gm1 and can use
       up the noise limit alone.
     - serious
     - Lower gm_inj/gm1 by degenerating the injection pair, so that the reduction follows the low-pass, and
       give the low-pass capacitor its own area.
     - Row `noise` at ff_hot and ff_hot_low
     - 5.79 uV at ff_hot and 5.63 uV at ff_hot_low, of which the servo block gives 3.41 and 1.46 uV^2 (`noise`,
       from the extracted preamp). The servo's share no longer decides the row, the preamp and bias blocks do,
       with 22.4 and 5.6 uV^2 at ff_hot.
   * - S3
     - Binding rows could pass on the schematic preamplifier while the drawn one misses them.
     - serious
     - Every deck behind a binding row includes the `preamp` netlist extracted in the same run, fails without
       it, and labels its figures as extracted. Those rows stay open until then.
     - Configuration of the drawn `preamp`
     - Every channel bench of the whole run simulated the drawn preamp from its extraction, its 338 fingers
       joined into 43 transistors. The planted fault `divider_length` now makes its slip in the schematic and
       in the layout's device table, so it builds, and the whole run's fault check catches it. In the previous
       whole run it moved the tone gain to 37.9 to 38.6 dB, outside 42 to 46 dB at every corner.
       `injection_reference` cannot be drawn, since the layout script finds no device for the `vlp_reference`
       port that its slip leaves bare, so its build stops and it stays a listed miss (design notes, D8).

4 Review of the revised servo
=============================

The first build showed the servo of the plan wrong, so its sections on the channel, the budgets, the servo
modes and the simulation method were revised and read again, from the requirements and the revised plan
alone, by hand calculation. The cases are listed below. The servo of this revision was never built, and the
channel now carries the servo of its second revision (section 6), so the figures below come from that servo.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - F1
     - At ff_hot with the adverse 20 mV offset the correction moves every `R_p` device 100 mV against a fixed
       `vpr`, and f_low reaches 3 to 10 Hz. At tt and ss_cold any gate on `vint` passes more than the stack's
       linear current, so tunnelling, not `vpr`, sets `R_p`.
     - serious
     - Size for the forward-biased state, where `R_p` is about 4.4 UT over the current at `vint`, or make that
       current negligible at every corner, never in between.
     - `ac` f_low and `offset` at +20 and -20 mV, tt, ss_cold and ff_hot, both ranges
     - The stack is built with its gates on `drive` and `vpr` not connected, the zero-offset case. f_low of 0.80
       and 0.79 Hz at ff_hot, 0.052 and 0.040 Hz at tt and 0.0053 and 0.0040 Hz at ss_cold in full band and the
       field-potential band (`ac`, from the extracted preamp). With -20 mV it is 0.85 and 1.10 Hz at ff_hot and
       0.039 and 0.027 Hz at tt. At ss_cold with -20 mV `drive` sits within 0.12 V of `vdd`, past the servo's
       range, and neither run gives a figure (design notes, S35). `out` less `vref` as for R1.
   * - F2
     - A fixed-gate `R_lp` spreads like `R_p`. At ff_hot_low its corner reaches 9 to 29 Hz, and at ss_cold the
       injection gates' leakage drops volts across it.
     - serious
     - `R_lp` and `R_z` gates from a replica that holds the corner near 1 Hz, with `vpr` setting `R_p` alone.
     - `noise` at ff_hot_low, `vlp` margin in `offset` at ss_cold
     - 5.63 uV at ff_hot_low with 1.46 uV^2 from the servo block (`noise`, from the extracted preamp). The
       `vlp` levels of the whole run's `offset` bench were not read for this review. At the end of
       `make equilibrium` (F6) `vlp` rests 122 mV under `vref` with +20 mV and 85 mV over it with -20 mV at
       ss_cold, 111 and 109 mV under it with +20 mV at tt and ff_hot, and 39 mV over and 12 mV under it with
       -20 mV there.
   * - F3
     - At power-on with `R_z` unswitched, `C_int` relaxes over 0.16 to 0.53 s and both `C_lp` charge over 0.5
       to 2 s, so `vint` steps at release and `out` rails.
     - serious
     - `R_z` and both `R_lp` switch to a precharge level with `R_p` in settle, and a lasting `under` raises
       `settle` as `ovl` does.
     - `startup` (locked row, with the release figures), `range`
     - `startup`, from the extracted preamp: 14.6 ms at tt, 14.2 ms at ss_cold, 20.5 ms at ff_hot and 37.3 ms
       at ff_hot_low, within 50 ms. `range` 2.7 ms at tt. The release figures are in section 6, L5.
   * - F4
     - At ff_hot in the field-potential band a fixed degeneration lets gm_inj/gm1 rise 2.3 to 2.5 times, and
       f_low reaches 1.2 Hz.
     - serious
     - Degeneration 16 times higher in the field-potential band, its extra part bypassed in full band.
     - `ac` f_low in both ranges
     - f_low in full band and the field-potential band of 0.052 and 0.040 Hz at tt, 0.0053 and 0.0040 Hz at
       ss_cold, 0.80 and 0.79 Hz at ff_hot and 0.56 and 0.54 Hz at ff_hot_low, all under 1 Hz (`ac`, from the
       extracted preamp). With -20 mV the field-potential band at ff_hot reaches 1.10 Hz with `vint` held and
       1.16 Hz at the free DC state (design notes, S33).
   * - F5
     - The plan's noise budget is a third of what the first build's preamplifier measured without the servo,
       and names no change that buys the cut.
     - serious
     - Budget rebuilt from the measured breakdown, with filtered bias lines and a smaller R1 as the cuts.
     - `noise` at every corner with the table by device group
     - 4.86 uV at tt, 4.50 uV at ss_cold, 5.79 uV at ff_hot and 5.63 uV at ff_hot_low, against 5 uV (`noise`,
       from the extracted preamp). At tt the table by block gives 15.9 uV^2 to the preamp, 5.3 to the bias block
       and 0.92 to the servo. The table by device group is in the channel's noise document (kedbandpreamp noise
       by block and device group, section 2).
   * - F6
     - A 1 Ohm pin cannot resolve 0.01 fA in double precision, and scaling the servo capacitors 1e4 times
       moves the low-pass pole into the crossover.
     - minor
     - A pin of 1e12 Ohm or more, ABSTOL 1e-19, GMIN 1e-18 or shown harmless, and a scale of at most 100.
     - The `equilibrium` make target against the benches' offsets
     - `make equilibrium` on the present channel (extracted preamp, the servo's `C_int` and `C_lp` scaled down
       100 times, no pin on `vint`, ABSTOL of 1e-14, a 1 s record) ends with `out` less `vref` of +5.6 and
       -12.6 mV at tt, -5.0 and -29.6 mV at ss_cold and +29.4 and +7.5 mV at ff_hot for +20 and -20 mV of
       electrode offset. The `offset` bench of the whole run reads -2.66 and -20.66, -14.31 and -36.71, and
       26.47 and 4.49 mV there 150 ms after settle falls. The two agree within 9.3 mV at every corner and
       offset, and ff_hot's equilibrium lies inside the offset limit of 50 mV, with the current pushed into
       `vint` cut at its sources (design notes, S32). The target is not part of the sign-off run. In that run
       no bench bisects or scales a capacitor, the small-signal benches hold `vint` alone through 1 Ohm and
       1e22 H with ABSTOL of 1e-16 and GMIN of 1e-18, or hold nothing in the rows of the free DC state, and the
       transient benches judge the free channel with ABSTOL of 1e-14.
   * - F7
     - The cap_cmim items add to 107 pF and 0.071 mm^2, not 80 pF.
     - minor
     - Total restated as about 110 pF.
     - The drawn floorplan
     - not yet drawn. By its schematic the servo of section 6 alone carries about 490 pF of cap_cmim, 0.33
       mm^2, in `C_int` of 150 pF, `C_lp` of 300 pF and two gate capacitors of 20 pF on `settle_n` and
       `switch_gate`.

5 Review of the first landing
=============================

The first build was read as at a design review, from its netlists, decks and waveforms, and its main job was
run on a clean clone. The findings are listed below, with the figures of the present servo.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - L1
     - Every met row comes from a state found with `settle` high and then held through 1e22 H on four servo
       nodes. Released at tt, the free channel drifted +110 mV in 0.25 s and was still rising.
     - serious
     - Benches start from the normal-mode equilibrium, and every transient opens its pins before its record.
     - release figures of `startup`, and the `equilibrium` make target
     - `release`, from the extracted preamp: the output level steps at most 1.47 mV when settle falls and
       departs at most 31.1 mV from `vref` over the next 50 ms in all eight runs (section 6, L5). The
       `equilibrium` target ends with `out` 5.6, -5.0 and 29.4 mV from `vref` at tt, ss_cold and ff_hot with
       +20 mV and -12.6, -29.6 and 7.5 mV with -20 mV, against -2.66, -14.31 and 26.47 mV and -20.66, -36.71
       and 4.49 mV from the `offset` bench 150 ms after settle falls. The two agree within 9.3 mV, and every
       equilibrium lies inside the offset limit of 50 mV (F6).
   * - L2
     - 89 % of the input noise power comes from the servo OTA's 0.09 um^2 input pair on its summing node.
     - serious
     - The servo compares `out` with `vref` directly and reaches the injection gate through a fixed low-pass.
     - `noise` at every corner with the table by device group
     - The servo block gives 0.92 uV^2 at tt, 0.47 at ss_cold, 3.41 at ff_hot and 1.46 at ff_hot_low, of 4.86,
       4.50, 5.79 and 5.63 uV in all (`noise`, from the extracted preamp), nearly all of it from its minimum
       follower on `vint` (kedbandpreamp noise by block and device group, section 2).
   * - L3
     - The summing and replica nodes are set by tunnelling, and the tiny inputs give 20.7 mV of offset sigma.
     - serious
     - As for L2, with difference-amplifier inputs of 50 um^2 or more.
     - `offset` from the equilibrium, +20 and -20 mV, and `offset_sigma` over 30 samples
     - Offset sigma 2.55 mV over 30 of 30 samples at tt, against at most 10 mV (`offset`, from the extracted
       preamp). `out` less `vref` with +20 and -20 mV as for R1, and against the equilibrium as for F6.
   * - L4
     - 12 of 40 loop-gain runs and one offset run give no figure.
     - serious
     - As for L1, with one pinned node at most.
     - `lg_main`, `lg_servo` and `lg_buffer` at every corner, both ranges, settle low and high
     - 60 of the 64 loop-gain runs and all 8 offset runs give a figure (from the extracted preamp). The four
       without are three `lg_servo` runs at ss_cold with -20 mV and `lg_buffer` at ss_cold in the
       field-potential band (section 6, L6). With `lg_buffer` skipping the direct Newton iteration, that deck
       gives 69.9 deg, and all eight of its decks come within 0.06 deg of the run's margins (scratch runs,
       design notes, C16). The least margins are 56.1 deg for the gain loop, 53.3 deg for the servo loop with
       +20 mV and 42.6 deg with -20 mV (design notes, S33), and 63.3 deg for the buffer.

6 Review of the third landing and of the servo's second revision
================================================================

The third landing showed why the revised servo could not be built. Its settle mode switched the noise
low-pass, which carries the injection gate's picoamperes, and its normal-mode state had to be found by
bisection on nodes that rest on femtoamperes. The plan's sections on the channel, the budgets, the servo modes
and the simulation method were revised again, so that only a switch across the `R_p` stack changes at release
and every operating point is solved with settle high. One reviewer who had no part in that revision read it
with the requirements and the kit facts of the tool notes, by hand calculation, and found G1 to G7. The
landing's own findings are L5 to L11. The channel now carries the servo built to this revision, with its
later changes (design notes, S32 to S35). It has a difference amplifier on `out` and `vref`, the `R_p` stack
with a PMOS settle switch on a gate of its own, `C_int`, a minimum follower on `vint` whose drain is held near
`vint`, and a fixed low-pass `R_lp` and `C_lp` into the injection gate `vlp`.

The table below gives each case with its fix as built, the run that covers it and that run's figure.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 15 15

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
     - Figure
   * - G1
     - At ss_cold with slow rhigh, a difference amplifier loaded by resistors drops twice its gain over gm/Id
       across the load at any current, about 0.8 V for a gain of 10. `drive` then rests near 0 V, the input
       pair leaves saturation and `out` rails. Sized for headroom instead, the gain falls to 4 to 7 and `out`
       rests about 70 mV from `vref`.
     - serious
     - NMOS inputs of 4/20 um on `out` and `vref` with a PMOS mirror load, so `drive` carries no standing
       drop. The gain resistor, 960 kOhm of rhigh, returns to a level made from `vref` by two followers, which
       draw nothing from it. The gain is about 11 in both modes.
     - `offset` at +20 and -20 mV, ss_cold
     - `out` 14.31 mV under `vref` with +20 mV and 36.71 mV under it with -20 mV, within 50 mV (`offset`,
       ss_cold, from the extracted preamp). With -20 mV `drive` sits within 0.12 V of `vdd` there, past the
       servo's range, so the two `ac` runs and three of the four `lg_servo` runs give no figure (design notes,
       S35). `model` gives a gain error of 0.0041 dB at ss_cold.
   * - G2
     - At ff_hot with +20 mV the input pair keeps the whole standing input, 45.5 mV with the gate current's
       drop, which unbalances its 10 uA tail by 4.6 uA. A 5 uA injection tail would have to steer 92 % of
       itself, its transconductance would fall to 22 % and the servo's DC gain to about 85, and at +50 mV no
       level of `vlp` would suffice.
     - serious
     - Injection tail of 10 uA, which steers the 4.6 uA with half of itself. Injection devices of W/L 720 and
       180 um^2, each degenerated by 22 kOhm, with the other gate on `vref`.
     - `offset` and `ac` at ff_hot, +20 mV, both ranges
     - `out` 26.47 mV over `vref`, within 50 mV (`offset`, ff_hot, +20 mV, from the extracted preamp), against
       29.4 mV at the equilibrium, where `vlp` rests 109 mV under `vref` (F6). Gain at 1 kHz 43.41 dB and f_low
       0.80 Hz in full band, f_low 0.79 Hz and upper edge 351 Hz in the field-potential band (`ac`, ff_hot,
       +20 mV).
   * - G3
     - At ff_hot_low with +20 mV, gm1 at 45.5 mV of standing input is 86 uS, which puts the full-band edge
       near 7.0 kHz by estimate. The first build measured 7.67 kHz there in its held state with +20 mV, so its
       `C_band` already covers the case, but the budget named only 20 mV.
     - serious
     - `C_band` of four 2.5 pF units and `C_lfp` of four 4.4 pF units, since the drawn `vo1` adds about 2 pF
       (design notes, D7). The budget now names the whole standing input.
     - `ac` at ff_hot_low, +20 mV, both ranges
     - Upper edge 8.50 kHz in full band and 242 Hz in the field-potential band, above their limits of 7.3 kHz
       and 200 Hz (`ac`, ff_hot_low, +20 mV, from the extracted preamp). The case holds on the drawn preamp
       with +20 mV. With -20 mV the field-potential band's edge is 197 Hz with `vint` held and 189 Hz at the
       free DC state, and the full band's 7.25 kHz at the free DC state, under their limits (`ac`, rows
       `f_low_negative` and `f_low_free`). No row judges the upper edge at -20 mV.
   * - G4
     - At power-up at tt and ss_cold the settle loop saturates more than about a millivolt from its balance,
       and `vlp` slews through `R_lp` and `C_lp` over 0.4 to 1.6 s, far past the 50 ms start-up limit.
     - serious
     - No deadband stage was built. `C_lp` and `C_int` return to `vref`, which rises with the supply, so both
       nodes start near their levels and only the loop's own settling remains (design notes, S24).
     - `startup` at every corner
     - 14.6 ms at tt, 14.2 ms at ss_cold, 20.5 ms at ff_hot and 37.3 ms at ff_hot_low, within the 50 ms limit
       (`startup`, from the extracted preamp).
   * - G5
     - At ff_hot in the field-potential band with settle high, the servo crosses over at 255 to 550 Hz,
       against a band edge of 225 to 283 Hz inside its loop, with 31 to 45 deg of margin. A gain four times
       lower would leave `out` 85 mV from `vref`.
     - serious
     - The followers that set the gates of `R_lp` carry 1 nA in the field-potential band and 1.5 nA in full
       band, so `R_lp` is higher and the low-pass corner lower in the field-potential band. A step of three
       times left 47.9 deg of normal-mode margin at ff_hot_low in that band (design notes, S28). The switch
       follows `lfp`. The servo's DC gain, `R_p` and `C_int` are the same in both ranges.
     - `lg_servo` with settle high in the field-potential band at every corner, and `range`
     - 53.4 deg at 149 Hz at tt, 58.0 deg at 147 Hz at ss_cold, 59.1 deg at 180 Hz at ff_hot and 54.2 deg at
       148 Hz at ff_hot_low (`lg_servo`, lfp 1, settle high, from the extracted preamp). With -20 mV it is
       49.5 deg at 264 Hz at ff_hot and 42.6 deg at 227 Hz at ff_hot_low, under 45 deg (design notes, S33).
       `range` 2.7 ms at tt.
   * - G6
     - At ss_cold the servo's DC gain is 1.6 times its ff_hot value, so a ratio of the low-pass corner to
       f_low of 1.7 at ff_hot becomes 1.06 there, about 53 deg of margin.
     - minor
     - `R_p` is four PMOS of 0.15/800 um whose gates sit on `drive`, so the stack is off on its channel and
       its resistance comes from length. `R_lp` is two parallel stacks of twelve NMOS of 0.15/100 um whose
       gates come from PMOS followers of each end, so the followers' thresholds cancel the stacks' and `R_lp`
       spreads far less than `R_p` over the corners. `C_int` is 150 pF and `C_lp` 300 pF. The loop's margin is
       checked at every corner.
     - `lg_servo` with settle low at every corner, both ranges
     - 87.0 and 86.8 deg at tt, 89.2 and 89.2 deg at ss_cold, 77.8 and 81.3 deg at ff_hot, and 72.7 and 71.4
       deg at ff_hot_low in full band and the field-potential band (`lg_servo`, settle low, from the extracted
       preamp). With -20 mV the least is 65.3 deg, and at the free DC state 59.6 deg, both at ff_hot_low in
       full band.
   * - G7
     - At ff_hot gm_inj/gm1 reaches 0.31, so the leakage budget at `vint` is about 75 fA for 100 pF, not
       120 fA, and the stack's 24 to 55 fA and the follower's up to 14 fA use most of it.
     - minor
     - The stack's gates sit on its channel, where its gate current is near zero. One minimum NMOS follower
       of 0.15/0.13 um, biased at 1.2 nA, is the only gate on `vint`, and its drain sits on a PMOS follower of
       `follow`, within 0.1 V of `vint`. A follower of 0.3/4 um drew 0.2 to 0.4 pA from `vint` (design notes,
       S26). The PMOS settle switch of 0.15/1 um has its well on `drive` and a gate of its own, clamped by a
       0.15/128 um PMOS diode 0.3 V over `drive` at ff_hot. There is no NMOS switch, and `C_int` is 150 pF
       (design notes, S32).
     - `release` drift at ff_hot, both ranges
     - 31.1 mV in full band and 1.5 mV in the field-potential band at ff_hot, within 50 mV (`release`, from
       the extracted preamp). The current at `vint` is not a figure of any bench. Held at its settle level,
       `vint` takes 51 to 68 fA at ff_hot and ff_hot_low, all pushed in (scratch held operating points,
       design notes, S32). At ff_hot `make equilibrium` ends 29.4 mV from `vref` with +20 mV (F6).
   * - L5
     - Four servo attempts reached no state at every corner (design notes, S8 to S16). The plan's settle mode
       switched `R_lp`, so each release stepped `vlp` by the injection gate's leakage drop, and the settle loop
       oscillated at ff_hot.
     - serious
     - Only the switch across `R_p` changes at release, and `R_lp` and `C_lp` are fixed. The PMOS switch
       opens slowly. Its gate `switch_gate` rises by 0.25 nA from a 0.15/128 um PMOS into 20 pF over about
       30 ms, so it averages the 1 kHz tone on `drive` as it opens. There is no NMOS switch, and the startup
       deck paces its steps while the supply ramps (design notes, S32, S34). With a fast switch the release
       caught `vint` at an arbitrary phase of its 0.28 V peak-to-peak ripple, and `out` drifted 551 mV in
       50 ms (`release`, tt, schematic preamp).
     - `release` at every corner, both ranges
     - Step and largest departure in full band and the field-potential band (`release`, from the extracted
       preamp): 0.00 and 5.5 mV, 1.25 and -8.2 mV at tt, -0.03 and -15.4 mV, 1.47 and -17.2 mV at ss_cold,
       0.38 and 31.1 mV, 1.18 and 1.5 mV at ff_hot, and 1.07 and 29.0 mV, 0.93 and 4.5 mV at ff_hot_low. Every
       run meets the limits of 25 mV on the step and 50 mV on the departure.
   * - L6
     - The settle-mode bisection took its decisions from points that ngspice solved only by its transient
       fallback, 16 of them in the `tone` run at ff_hot of the clean-clone CI run. At tt in the
       field-potential band it left `out` 0.357 V from `vref`, so 8 of 16 margin runs gave no figure.
     - serious
     - Every operating point is solved with settle high and gmin stepping, with no bisection, and a transient
       fallback fails the bench. Transient benches release settle at 10 us, `release` at 2 ms, and judge the
       free channel: `tone` records from 60 to 66 ms, after the switch has opened, `offset` reads out at 150 ms
       and the overload comes at 65 ms. Small-signal benches hold `vint` alone at its settle level through
       1e22 H.
     - every bench at every corner, both ranges
     - 127 of 133 runs of the channel benches give a figure, and 30 of 30 mismatch samples (from the extracted
       preamp). Five of the six without are the two `ac` runs and three `lg_servo` runs at ss_cold with -20 mV,
       where `drive` sits within 0.12 V of `vdd`, past the servo's range, and the operating point falls back to
       a transient one (design notes, S35). The sixth, `lg_buffer` at ss_cold in the field-potential band, fell
       back likewise, and skipping the direct Newton iteration solves its deck (design notes, C16). The `model`
       bench gives a figure at tt, ss_cold and ff_hot_low. At ff_hot its preamp block's full-band operating
       point fell back to a transient one (design notes, K11).
   * - L7
     - The input pair's gate current, 56 to 307 pA, recharges the electrode's 3100 pF through 85 MOhm for
       0.26 s after power-up and after a range change, which moves `out` by volts where settle ended at 20 ms
       (design notes, S17).
     - serious
     - `control` holds settle for 1.32 s, 132000 cycles, after power-on and around a range change.
     - `logic` checks of the counts, and the model's power-up and range records
     - 30 checks around the channel model with the 1.32 s counts, none failed, and no unknown output after
       reset (`logic`, RTL). The model's power-up and range records are not yet run on the present servo.
   * - L8
     - The preamp's start-up circuit does not release at a sixteenth of the bias at tt and ss_cold (design
       notes, S18). Its fix had been taken back only because the held state then failed at ff_hot_low.
     - serious
     - The fix is restored in the schematic and the layout: M38 of 0.15/40 um and M39 of 4/1 um, with the
       injection tail at 10 uA.
     - `ac` and `power` in the field-potential band at tt and ss_cold, and `model`
     - Upper edge 321 Hz and f_low 0.040 Hz at tt and 388 Hz and 0.0040 Hz at ss_cold in the field-potential
       band (`ac`, lfp 1, from the extracted preamp). Power 13.5 uW in the field-potential band at tt, within
       its 15 uW stretch limit (`power`, lfp 1). `power` runs at tt alone, so there is no figure at ss_cold.
       `model` gives a gain error of 0.0008 dB at tt, 0.0041 dB at ss_cold and 0.0052 dB at ff_hot_low, against
       at most 0.5 dB, and its preamp block finds its field-potential balance at tt and ss_cold. Its block runs
       of the extracted preamp pass over a recovered singular-matrix warning at the nodes between the extracted
       rhigh segments. It gives no figure at ff_hot, where the preamp block's full-band operating point fell
       back to a transient one.
   * - L9
     - Every channel run prints an rhigh `vmax` warning for each resistor, unexplained since the first build.
     - minor
     - None. The kit's rhigh passes its body to a control terminal whose model warns far above any real
       level, and only discarded Newton trials reach it. The body on `vss` is correct (design notes, K10).
     - the design notes, K10
     - No run bears on the note. The warning still appears in 127 of the 133 channel runs' logs, all but the
       four `startup` runs, the failed `lg_servo` run at ss_cold with -20 mV in the field-potential band with
       settle high, and `release` at ss_cold in the field-potential band, and in 29 of the 30 mismatch
       samples' logs.
   * - L10
     - At ff_hot_low with -20 mV, the settle switch and 0.94 pA into `vint` shunted and biased `R_p`: 3.46 Hz,
       14.9 deg.
     - serious
     - Design notes, S32
     - `f_low_negative`, `f_low_free`, `pm_servo_negative`, `pm_servo_free`
     - 0.98 Hz, 65.4 deg. Open, 42.6 deg settle high, 1.16 Hz at ff_hot (design notes, S33, S38).
   * - L11
     - ss_cold, -20 mV: injection tail without headroom, 44.9 dB supply rejection.
     - serious
     - Design notes, P18 and S37
     - `psrr_negative`, `*_lfp_cold`
     - 61.9 dB. Open: field band `out` -93 mV there, f_low 1.06 Hz at ff_hot_low.
