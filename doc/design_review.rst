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

Unless a row names another run, each figure comes from one whole sign-off run of the channel (`signoff run
signoff/kedbandpreamp.toml`) on the servo of section 6. In that run every channel bench simulates the drawn
preamp from its extracted layout, with the fingers of each transistor joined (338 fingers into 43 transistors),
and the bias, servo, buffer and overload blocks from their schematics. The run took 28.2 minutes of wall time
and 139 minutes of CPU time on 8 cores and ended in SIGNOFF FAIL. Its benches solved their operating points with
gmin stepping off, and at ss_cold nearly every bench found none (design notes, C14). Its report gives a row's
figure only where the row passed, so the other figures below are those that each run of the same sign-off run
printed in its own log. A run that gave no figure is named with its reason. A figure of an earlier servo that no
run of the present channel replaces is marked "not yet run on the present servo".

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
     - `out` less `vref` at 60 ms of 1.10 and -16.87 mV at tt, 23.47 and 2.00 mV at ff_hot, and 18.60 and -0.68
       mV at ff_hot_low for +20 and -20 mV (`offset`, from the extracted preamp). At ss_cold no figure. With +20
       mV ngspice fell back to a transient operating point, and with -20 mV the transient stopped on a time step
       too small at `vref` 0.15 ms in. `tone` and `ac` in full band at ss_cold give no figure either, for want
       of an operating point.
   * - R2
     - At 70 C with cap_cmim 10 % high the input pair's gm falls to about 103 uS and the full-band edge lands
       near 6.1 kHz.
     - serious
     - `C_band` of about 11 pF sized at that case, and the corner ff_hot_low in CI.
     - Row `f_high_full` at ff_hot_low.
     - 6.52 kHz at ff_hot_low, under the 7.3 kHz limit (`ac`, lfp 0, from the extracted preamp). 9.76 kHz at tt
       and 9.82 kHz at ff_hot.
   * - R3
     - The usual corners cancel the field-potential edge's two main terms, so its true extremes are never run.
     - serious
     - `C_lfp` of about 21 pF, with fast cap_cmim at ss_cold and slow cap_cmim at ff_hot_low.
     - Row `f_high_lfp` at ss_cold and ff_hot_low.
     - 183 Hz at ff_hot_low, under the 200 Hz limit, and no figure at ss_cold, where the run found no
       operating point (`ac`, lfp 1, from the extracted preamp). 264 Hz at tt and 289 Hz at ff_hot.
   * - R4
     - At ff_hot the pseudo-resistance falls 25 to 50 times, so a 0.05 Hz typical corner moves to several Hz.
     - serious
     - Typical f_low of 0.01 to 0.015 Hz with 30 pF `C_int`, and an injection pair that scales with the input
       pair.
     - Row `f_low` at ff_hot, both ranges.
     - 0.80 Hz in full band and 0.81 Hz in the field-potential band at ff_hot (`ac`, from the extracted preamp).
       0.61 and 0.56 Hz at ff_hot_low, 0.038 and 0.030 Hz at tt.
   * - R5
     - Settle with the pseudo-resistor gates at `vss` gives megohms, and the servo crosses over above the band
       edge with almost no phase margin.
     - serious
     - Settle gate level from a replica branch in `bias`.
     - Rows `pm_main` and `pm_servo` with `settle` low and high, both ranges, every corner.
     - At least 60.4 deg for the gain loop in 12 of 16 runs and 56.7 deg for the servo loop in 11 of 16 runs,
       both least at ff_hot_low in full band with settle high (`lg_main`, `lg_servo`, from the extracted
       preamp). No figure in the eight runs at ss_cold, where five found no operating point and three fell back
       to a transient one, nor for the servo loop at ff_hot_low in full band with settle low, which fell back
       too.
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
     - No figure in any of the six runs (`overload`, from the extracted preamp). At tt after -200 mV `out` is
       still 190 mV over `vref` at the end of the record, 18 ms after the overload. At tt with +200 mV and at
       ff_hot with either sign the transient stopped on a time step too small at `vref` at an edge of the
       overload. At ss_cold neither run found an operating point.
   * - R8
     - A range change with a strong-inversion injection tail shifts `out` by about 1.6 V.
     - serious
     - Injection pair scaled with the input pair, and settle raised around the change.
     - `range` bench at tt.
     - 3.0 ms at tt (`range`, from the extracted preamp).
   * - R9
     - A 50 ms startup transient at a 1 us step takes about 10 minutes a corner.
     - serious
     - Startup bench of at most 30 ms without a forced small step.
     - CPU time of `tone` and `startup` at one corner, and of the whole CI run.
     - The whole sign-off run took 28.2 minutes of wall time and 139 minutes of CPU time on 8 cores. Its run
       folders' file times give 154 s of wall time for `tone` at tt and 74 s for `startup` at ss_cold, with
       every core busy. The CPU time of a single bench, and a clean-clone CI run, are not yet run on the
       present servo. With the extracted preamp's fingers unjoined, `tone` at tt took 12 minutes of CPU
       (design notes, C13).
   * - R10
     - The servo OTA's noise at `vint` would add about 19 uV^2 in band.
     - serious
     - Pseudo-resistor and cap_cmim low-pass between `vint` and the injection gate, and large injection devices.
     - Row `noise` at ff_hot_low.
     - 5.53 uV at ff_hot_low, over the 5 uV limit, with 0.35 uV^2 from the servo block, 20.4 from the preamp and
       8.0 from the bias block (`noise`, from the extracted preamp). 4.78 uV at tt and 5.56 uV at ff_hot, and no
       figure at ss_cold, where ngspice fell back to a transient operating point.
   * - R11
     - At ss_cold in the low half of the supply square wave a triode injection tail turns supply steps into a
       differential current.
     - serious
     - The weak-inversion injection pair leaves its tail in saturation.
     - Rows `psrr` and `tone` at ss_cold.
     - No figure at ss_cold, where `psrr` fell back to a transient operating point and `tone` found none (from
       the extracted preamp). Supply rejection of 56.6 dB at tt, 50.9 dB at ff_hot and 53.1 dB at ff_hot_low,
       and tone gain of 44.16, 43.35 and 43.87 dB there (`psrr`, `tone`).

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
     - `overload`, from the extracted preamp: at tt after -200 mV for 2 ms `out` is still 190 mV over `vref` 18
       ms after the overload, and the other five runs give no figure (R7). The logic bench makes 30 checks
       around the channel model and none fails, and with the `under` flag ignored it fails five (`logic`, RTL,
       and its planted fault).
   * - S2
     - At ff_hot the kT/C noise of the servo low-pass capacitor reaches the input through gm_inj/gm1 and can use
       up the noise limit alone.
     - serious
     - Lower gm_inj/gm1 by degenerating the injection pair, so that the reduction follows the low-pass, and
       give the low-pass capacitor its own area.
     - Row `noise` at ff_hot and ff_hot_low
     - 5.56 uV at ff_hot and 5.53 uV at ff_hot_low, of which the servo block gives 0.81 and 0.35 uV^2 (`noise`,
       from the extracted preamp). The servo's share no longer decides the row, the preamp and bias blocks do.
   * - S3
     - Binding rows could pass on the schematic preamplifier while the drawn one misses them.
     - serious
     - Every deck behind a binding row includes the `preamp` netlist extracted in the same run, fails without
       it, and labels its figures as extracted. Those rows stay open until then.
     - Configuration of the drawn `preamp`
     - Every channel bench of the whole run simulated the drawn preamp from its extraction, its 338 fingers
       joined into 43 transistors. The two planted faults that change the
       preamp schematic alone now fail in their build, where the extraction no longer matches the schematic,
       so they catch nothing (the run's fault check).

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
       and 0.81 Hz at ff_hot and 0.038 and 0.030 Hz at tt in full band and the field-potential band (`ac`, from
       the extracted preamp), and no figure at ss_cold, where neither run found an operating point. `out` less
       `vref` as for R1.
   * - F2
     - A fixed-gate `R_lp` spreads like `R_p`. At ff_hot_low its corner reaches 9 to 29 Hz, and at ss_cold the
       injection gates' leakage drops volts across it.
     - serious
     - `R_lp` and `R_z` gates from a replica that holds the corner near 1 Hz, with `vpr` setting `R_p` alone.
     - `noise` at ff_hot_low, `vlp` margin in `offset` at ss_cold
     - 5.53 uV at ff_hot_low with 0.35 uV^2 from the servo block (`noise`, from the extracted preamp). No `vlp`
       figure at ss_cold, where both `offset` runs fail (R1). Elsewhere `vlp` rests 109 to 150 mV under `vref`
       with +20 mV and from 15 mV under to 39 mV over it with -20 mV (`offset`).
   * - F3
     - At power-on with `R_z` unswitched, `C_int` relaxes over 0.16 to 0.53 s and both `C_lp` charge over 0.5
       to 2 s, so `vint` steps at release and `out` rails.
     - serious
     - `R_z` and both `R_lp` switch to a precharge level with `R_p` in settle, and a lasting `under` raises
       `settle` as `ovl` does.
     - `startup` (locked row, with the release figures), `range`
     - `startup`, from the extracted preamp: 9.2 ms at ss_cold and 17.5 ms at ff_hot. At tt and ff_hot_low the
       transient stopped on a time step too small at `vref`, 45 us and 2.6 us into the supply ramp, so no
       figure. `range` 3.0 ms at tt. The release figures are in section 6, L5.
   * - F4
     - At ff_hot in the field-potential band a fixed degeneration lets gm_inj/gm1 rise 2.3 to 2.5 times, and
       f_low reaches 1.2 Hz.
     - serious
     - Degeneration 16 times higher in the field-potential band, its extra part bypassed in full band.
     - `ac` f_low in both ranges
     - f_low in full band and the field-potential band of 0.038 and 0.030 Hz at tt, 0.80 and 0.81 Hz at ff_hot
       and 0.61 and 0.56 Hz at ff_hot_low (`ac`, from the extracted preamp). No figure at ss_cold, where neither
       run found an operating point.
   * - F5
     - The plan's noise budget is a third of what the first build's preamplifier measured without the servo,
       and names no change that buys the cut.
     - serious
     - Budget rebuilt from the measured breakdown, with filtered bias lines and a smaller R1 as the cuts.
     - `noise` at every corner with the table by device group
     - 4.78 uV at tt, 5.56 uV at ff_hot and 5.53 uV at ff_hot_low, no figure at ss_cold, where ngspice fell back
       to a transient operating point (`noise`, from the extracted preamp). At tt the table by block gives 16.0
       uV^2 to the preamp, 5.3 to the bias block and 0.20 to the servo. The table by device group is not yet run
       on the present servo.
   * - F6
     - A 1 Ohm pin cannot resolve 0.01 fA in double precision, and scaling the servo capacitors 1e4 times
       moves the low-pass pole into the crossover.
     - minor
     - A pin of 1e12 Ohm or more, ABSTOL 1e-19, GMIN 1e-18 or shown harmless, and a scale of at most 100.
     - The `equilibrium` make target against the benches' offsets
     - not yet run on the present servo. The `equilibrium` target is not part of the sign-off run. In that
       run no bench bisects or scales a capacitor, the small-signal benches hold `vint` alone through 1 Ohm
       and 1e22 H with ABSTOL of 1e-16 and GMIN of 1e-18, and the transient benches judge the free channel with
       ABSTOL of 1e-14.
   * - F7
     - The cap_cmim items add to 107 pF and 0.071 mm^2, not 80 pF.
     - minor
     - Total restated as about 110 pF.
     - The drawn floorplan
     - not yet drawn. By its schematic the servo of section 6 alone carries about 490 pF of cap_cmim, 0.33
       mm^2: `C_int` 150 pF, `C_lp` 300 pF and two 20 pF capacitors on the settle switch's gates.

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
     - `release`, from the extracted preamp: the output level steps at most 0.93 mV when settle falls and
       departs at most 28.2 mV from `vref` over the next 50 ms in the seven runs with a figure (section 6, L5).
       The eighth, at ss_cold in full band, fell back to a transient operating point. The `equilibrium` target
       is not yet run on the present servo (F6).
   * - L2
     - 89 % of the input noise power comes from the servo OTA's 0.09 um^2 input pair on its summing node.
     - serious
     - The servo compares `out` with `vref` directly and reaches the injection gate through a fixed low-pass.
     - `noise` at every corner with the table by device group
     - The servo block gives 0.20 uV^2 at tt, 0.81 at ff_hot and 0.35 at ff_hot_low, of 4.78, 5.56 and
       5.53 uV in all (`noise`, from the extracted preamp). No figure at ss_cold (F5).
   * - L3
     - The summing and replica nodes are set by tunnelling, and the tiny inputs give 20.7 mV of offset sigma.
     - serious
     - As for L2, with difference-amplifier inputs of 50 um^2 or more.
     - `offset` from the equilibrium, +20 and -20 mV, and `offset_sigma` over 30 samples
     - Offset sigma 1.01 mV over 30 of 30 samples at tt (`offset`, from the extracted preamp). `out` less `vref`
       with +20 and -20 mV as for R1.
   * - L4
     - 12 of 40 loop-gain runs and one offset run give no figure.
     - serious
     - As for L1, with one pinned node at most.
     - `lg_main`, `lg_servo` and `lg_buffer` at every corner, both ranges, settle low and high
     - 28 of 40 loop-gain runs and 6 of 8 offset runs give a figure (from the extracted preamp). Ten of the
       twelve loop-gain runs without one are at ss_cold, and the other two, at ff_hot_low, fell back to a
       transient operating point. Both offset runs without one are at ss_cold (R1).

6 Review of the third landing and of the servo's second revision
================================================================

The third landing showed why the revised servo could not be built. Its settle mode switched the noise
low-pass, which carries the injection gate's picoamperes, and its normal-mode state had to be found by
bisection on nodes that rest on femtoamperes. The plan's sections on the channel, the budgets, the servo modes
and the simulation method were revised again, so that only a switch across the `R_p` stack changes at release
and every operating point is solved with settle high. One reviewer who had no part in that revision read it
with the requirements and the kit facts of the tool notes, by hand calculation, and found G1 to G7. The
landing's own findings are L5 to L9. The channel now carries the servo built to this revision: a difference
amplifier on `out` and `vref`, the `R_p` stack with its settle switch, `C_int`, a follower on `vint`, and a
fixed low-pass `R_lp` and `C_lp` into the injection gate `vlp`.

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
     - No figure (`offset`, ss_cold, from the extracted preamp). With +20 mV ngspice fell back to a transient
       operating point, and with -20 mV the transient stopped on a time step too small at `vref` 0.15 ms in.
       At ss_cold only `startup`, which solves no operating point, and `release` in the field-potential band
       give a figure.
   * - G2
     - At ff_hot with +20 mV the input pair keeps the whole standing input, 45.5 mV with the gate current's
       drop, which unbalances its 10 uA tail by 4.6 uA. A 5 uA injection tail would have to steer 92 % of
       itself, its transconductance would fall to 22 % and the servo's DC gain to about 85, and at +50 mV no
       level of `vlp` would suffice.
     - serious
     - Injection tail of 10 uA, which steers the 4.6 uA with half of itself. Injection devices of W/L 720 and
       180 um^2, each degenerated by 22 kOhm, with the other gate on `vref`.
     - `offset` and `ac` at ff_hot, +20 mV, both ranges
     - `out` 23.47 mV over `vref` with `vlp` 109 mV under it in full band (`offset`, ff_hot, +20 mV, from the
       extracted preamp). Gain at 1 kHz 43.39 dB and f_low 0.80 Hz in full band, f_low 0.81 Hz and upper edge
       289 Hz in the field-potential band (`ac`, ff_hot, +20 mV).
   * - G3
     - At ff_hot_low with +20 mV, gm1 at 45.5 mV of standing input is 86 uS, which puts the full-band edge
       near 7.0 kHz by estimate. The first build measured 7.67 kHz there in its held state with +20 mV, so its
       `C_band` already covers the case, but the budget named only 20 mV.
     - serious
     - `C_band` of four 3.1 pF units and `C_lfp` of four 5.2 pF units in the run, unchanged from the first
       build. The budget now names the whole standing input.
     - `ac` at ff_hot_low, +20 mV, both ranges
     - Upper edge 6.52 kHz in full band and 183 Hz in the field-potential band, under their limits of 7.3 kHz
       and 200 Hz (`ac`, ff_hot_low, +20 mV, from the extracted preamp). The case holds on the drawn preamp.
   * - G4
     - At power-up at tt and ss_cold the settle loop saturates more than about a millivolt from its balance,
       and `vlp` slews through `R_lp` and `C_lp` over 0.4 to 1.6 s, far past the 50 ms start-up limit.
     - serious
     - No deadband stage was built. `C_lp` and `C_int` return to `vref`, which rises with the supply, so both
       nodes start near their levels and only the loop's own settling remains (design notes, S24).
     - `startup` at every corner
     - 9.2 ms at ss_cold and 17.5 ms at ff_hot (`startup`, from the extracted preamp). At tt and ff_hot_low the
       transient stopped on a time step too small at `vref`, 45 us and 2.6 us into the supply ramp, so no
       figure.
   * - G5
     - At ff_hot in the field-potential band with settle high, the servo crosses over at 255 to 550 Hz,
       against a band edge of 225 to 283 Hz inside its loop, with 31 to 45 deg of margin. A gain four times
       lower would leave `out` 85 mV from `vref`.
     - serious
     - The followers that set the gates of `R_lp` carry 0.5 nA in the field-potential band and 1.5 nA in full
       band, so `R_lp` is about four times higher in the field-potential band and the low-pass corner about
       four times lower. The switch follows `lfp`. The servo's DC gain, `R_p` and `C_int` are the same in both
       ranges.
     - `lg_servo` with settle high in the field-potential band at every corner, and `range`
     - 65.0 deg at 87 Hz at tt, 60.1 deg at 164 Hz at ff_hot and 57.6 deg at 128 Hz at ff_hot_low, and no
       figure at ss_cold, where ngspice fell back to a transient operating point (`lg_servo`, lfp 1, settle
       high, from the extracted preamp). `range` 3.0 ms at tt.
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
     - 92.4 and 92.1 deg at tt and 78.8 and 83.4 deg at ff_hot in full band and the field-potential band, and
       64.4 deg at ff_hot_low in the field-potential band (`lg_servo`, settle low, from the extracted preamp).
       No figure at ss_cold in either band or at ff_hot_low in full band, where ngspice fell back to a transient
       operating point.
   * - G7
     - At ff_hot gm_inj/gm1 reaches 0.31, so the leakage budget at `vint` is about 75 fA for 100 pF, not
       120 fA, and the stack's 24 to 55 fA and the follower's up to 14 fA use most of it.
     - minor
     - The stack's gates sit on its channel, where its gate current is near zero. One NMOS follower of
       0.3/4 um is the only small gate on `vint`. The PMOS settle switch of 0.3/0.13 um has its well on
       `drive`, beside an NMOS switch, and `C_int` is 150 pF.
     - `release` drift at ff_hot, both ranges
     - 28.2 mV in full band and -4.3 mV in the field-potential band at ff_hot, within 50 mV (`release`,
       from the extracted preamp).
   * - L5
     - Four servo attempts reached no state at every corner (design notes, S8 to S16). The plan's settle mode
       switched `R_lp`, so each release stepped `vlp` by the injection gate's leakage drop, and the settle loop
       oscillated at ff_hot.
     - serious
     - Only the switch across `R_p` changes at release, and `R_lp` and `C_lp` are fixed. The switch opens
       slowly: its PMOS gate rises by 0.25 nA from a 0.15/128 um PMOS into 20 pF over about 30 ms, and its
       NMOS gate falls by 0.3 nA into 20 pF, so the switch averages the 1 kHz tone on `drive` as it opens.
       With a fast switch the release caught `vint` at an arbitrary phase of its 0.28 V peak-to-peak ripple,
       and `out` drifted 551 mV in 50 ms (`release`, tt, schematic preamp).
     - `release` at every corner, both ranges
     - Step and largest departure in full band and the field-potential band (`release`, from the extracted
       preamp): -0.04 and 8.2 mV, -0.04 and -5.0 mV at tt, 0.13 and 28.2 mV, 0.93 and -4.3 mV at ff_hot, 0.45
       and 26.2 mV, 0.39 and 0.43 mV at ff_hot_low, and 0.22 and -10.5 mV at ss_cold in the field-potential
       band. The run at ss_cold in full band fell back to a transient operating point and gives no figure.
   * - L6
     - The settle-mode bisection took its decisions from points that ngspice solved only by its transient
       fallback, 16 of them in the `tone` run at ff_hot of the clean-clone CI run. At tt in the
       field-potential band it left `out` 0.357 V from `vref`, so 8 of 16 margin runs gave no figure.
     - serious
     - Every operating point is solved with settle high, with no bisection, and a transient fallback fails
       the bench. Transient benches release settle at 10 us, `release` at 2 ms, and judge the free channel:
       `tone` records from 60 to 66 ms, after the switch has opened, `offset` reads out at 60 ms and the
       overload comes at 65 ms. Small-signal benches hold `vint` alone at its settle level through 1e22 H.
     - every bench at every corner, both ranges
     - 61 of 89 runs of the channel benches give a figure, and 30 of 30 mismatch samples (from the extracted
       preamp). 20 of the 28 runs without one are at ss_cold, where 11 found no operating point, 8 fell back to
       a transient one and 1 stopped on a time step too small. Of the other eight, two at ff_hot_low fell back
       to a transient operating point, five stopped on a time step too small at `vref` (`startup` at tt and
       ff_hot_low, `overload` at tt and ff_hot), and one `overload` run ended with `out` outside its window.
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
     - Upper edge 264 Hz and f_low 0.030 Hz at tt in the field-potential band (`ac`, lfp 1, from the extracted
       preamp), and no figure at ss_cold, where the run found no operating point. Power 13.5 uW in the
       field-potential band at tt, within its 15 uW stretch limit (`power`, lfp 1). `model` gives no figure at
       any corner: its block run of the extracted preamp fails on a singular-matrix warning at the nodes between
       the extracted rhigh segments.
   * - L9
     - Every channel run prints an rhigh `vmax` warning for each resistor, unexplained since the first build.
     - minor
     - None. The kit's rhigh passes its body to a control terminal whose model warns far above any real
       level, and only discarded Newton trials reach it. The body on `vss` is correct (design notes, K10).
     - the design notes, K10
     - No run bears on the note. The warning still appears in 58 of the 89 channel runs' logs and in 17 of
       the 30 mismatch samples' logs.
