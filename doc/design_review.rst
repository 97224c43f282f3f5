.. ==============================================================================
.. design_review.rst  Faults found in the channel plan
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
and a review of the first landing those of section 5.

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
     - `out` less `vref` of -2.2 and -4.8 mV at tt and -1.3 and -5.0 mV at ss_cold for +20 and -20 mV, and
       no state at ff_hot and ff_hot_low (`offset`). Tone gain 44.12 dB and gain 44.16 dB at ss_cold
       (`tone`, `ac`).
   * - R2
     - At 70 C with cap_cmim 10 % high the input pair's gm falls to about 103 uS and the full-band edge lands
       near 6.1 kHz.
     - serious
     - `C_band` of about 11 pF sized at that case, and the corner ff_hot_low in CI.
     - Row `f_high_full` at ff_hot_low.
     - no state at ff_hot_low in full band in the last run (`ac`). The first build's preamplifier gave
       7.62 kHz there.
   * - R3
     - The usual corners cancel the field-potential edge's two main terms, so its true extremes are never run.
     - serious
     - `C_lfp` of about 21 pF, with fast cap_cmim at ss_cold and slow cap_cmim at ff_hot_low.
     - Row `f_high_lfp` at ss_cold and ff_hot_low.
     - 283 Hz at ff_hot_low, and no state at ss_cold (`ac`, lfp 1). The first build's preamplifier gave
       311 Hz at ss_cold.
   * - R4
     - At ff_hot the pseudo-resistance falls 25 to 50 times, so a 0.05 Hz typical corner moves to several Hz.
     - serious
     - Typical f_low of 0.01 to 0.015 Hz with 30 pF `C_int`, and an injection pair that scales with the input
       pair.
     - Row `f_low` at ff_hot, both ranges.
     - 0.29 Hz in the field-potential band, and no state in full band (`ac`, ff_hot)
   * - R5
     - Settle with the pseudo-resistor gates at `vss` gives megohms, and the servo crosses over above the band
       edge with almost no phase margin.
     - serious
     - Settle gate level from a replica branch in `bias`.
     - Rows `pm_main` and `pm_servo` with `settle` low and high, both ranges, every corner.
     - At least 77.1 deg for the gain loop and 51.0 deg for the servo loop wherever a figure exists
       (`lg_main`, `lg_servo`); 12 of those 32 runs give no state.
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
     - `overload`, schematic: at ss_cold `out` is back within 50 mV 0.50 ms after a +200 mV overload. At tt
       and ff_hot the channel is not within its window after power-up (design notes, S14), so no figure.
   * - R8
     - A range change with a strong-inversion injection tail shifts `out` by about 1.6 V.
     - serious
     - Injection pair scaled with the input pair, and settle raised around the change.
     - `range` bench at tt.
     - `range`, schematic: no figure, since at tt the channel does not settle after power-up (design notes,
       S14).
   * - R9
     - A 50 ms startup transient at a 1 us step takes about 10 minutes a corner.
     - serious
     - Startup bench of at most 30 ms without a forced small step.
     - CPU time of `tone` and `startup` at one corner, and of the whole CI run.
     - `tone` 43.1 s of CPU at tt (`signoff sim`), and the whole CI run 1037 s wall and 110 CPU minutes on 8
       cores (`.ci/run` on a clean clone, before `overload` and `range` were added). `startup`, 30 ms from power-up with a 2 us largest step, 30.0 s of
       CPU at tt (its run folder's deck rerun by hand).
   * - R10
     - The servo OTA's noise at `vint` would add about 19 uV^2 in band.
     - serious
     - Pseudo-resistor and cap_cmim low-pass between `vint` and the injection gate, and large injection devices.
     - Row `noise` at ff_hot_low.
     - 17.0 uV at tt and 15.9 uV at ss_cold, no state at ff_hot_low (`noise`). The servo block gives over
       90 % of the power (the table by block in doc/noise.rst).
   * - R11
     - At ss_cold in the low half of the supply square wave a triode injection tail turns supply steps into a
       differential current.
     - serious
     - The weak-inversion injection pair leaves its tail in saturation.
     - Rows `psrr` and `tone` at ss_cold.
     - 58.4 dB and 44.12 dB at ss_cold (`psrr`, `tone`)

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
       low rail. There `ovl` is low, nothing raises `settle`, and the stack returns `vint` over minutes to hours.
     - serious
     - `overload` also flags `out` below its window on the pin `under`, which does not hold the servo.
       `control` must feed that flag to its overload timer and keep `settle` high until `out` has stayed
       inside both limits for the settle count.
     - `overload` bench, both signs, and the logic bench of `control`
     - `under` at -145 mV from `vref` at tt in a block run. `overload` at ss_cold, schematic: after -200 mV
       for 2 ms `out` is still 167 mV over `vref` at the end of the record (design notes, S15). The logic
       bench is not built.
   * - S2
     - At ff_hot the kT/C noise of the servo low-pass capacitor reaches the input through gm_inj/gm1 and can use
       up the noise limit alone.
     - serious
     - Lower gm_inj/gm1 by degenerating the injection pair, so that the reduction follows the low-pass, and
       give the low-pass capacitor its own area.
     - Row `noise` at ff_hot and ff_hot_low
     - The case holds. The injection gates' leakage bounds any pseudo-resistor low-pass, so the pair was
       degenerated to gm_inj/gm1 of about 0.2 and the low-pass became the servo OTA's output pole. The noise is
       17.0 uV at tt, and ff_hot gives no state (`noise`).
   * - S3
     - Binding rows could pass on the schematic preamplifier while the drawn one misses them.
     - serious
     - Every deck behind a binding row includes the `preamp` netlist extracted in the same run, fails without
       it, and labels its figures as extracted. Those rows stay open until then.
     - Configuration of the drawn `preamp`
     - The preamplifier is drawn and passes DRC and LVS alone (`signoff run signoff/preamp.toml`). The
       channel's rows still simulate its schematic (design note C7).

4 Review of the revised servo
=============================

The first build showed the servo of the plan wrong, so its sections on the channel, the budgets, the servo
modes and the simulation method were revised and read again, from the requirements and the revised plan
alone, by hand calculation. The cases are listed below. The servo of the revised plan is not yet in the
channel, so most of its tests have not run. The figures that exist come from the first cut's servo or from
scratch runs named in the design notes.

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
     - not yet run on the revised servo. Scratch runs (design notes S10 and S11) show that neither state
       serves as sized: the first passes 0.04 to 0.07 of the drive to `vint`, the second needs devices about
       0.65 mm long at ff_hot. A fourth scratch design with gates that follow the drive node (design
       note S16) works only where the net current at `vint` flows in, 5.5 to 29 fA from a PMOS follower.
   * - F2
     - A fixed-gate `R_lp` spreads like `R_p`. At ff_hot_low its corner reaches 9 to 29 Hz, and at ss_cold the
       injection gates' leakage drops volts across it.
     - serious
     - `R_lp` and `R_z` gates from a replica that holds the corner near 1 Hz, with `vpr` setting `R_p` alone.
     - `noise` at ff_hot_low, `vlp` margin in `offset` at ss_cold
     - not yet run on a valid operating point (design note S9).
   * - F3
     - At power-on with `R_z` unswitched, `C_int` relaxes over 0.16 to 0.53 s and both `C_lp` charge over 0.5
       to 2 s, so `vint` steps at release and `out` rails.
     - serious
     - `R_z` and both `R_lp` switch to a precharge level with `R_p` in settle, and a lasting `under` raises
       `settle` as `ovl` does.
     - `startup` (locked row, with the release figures), `range`
     - `startup` on the first cut's servo, schematic: 16.6 ms at ss_cold with a 16.7 mV step at the release.
       At tt, ff_hot and ff_hot_low `out` stays about 0.32 V under `vref` to the end of the 30 ms record
       (design notes, S14). The servo of this fix is not built and `range` is not built.
   * - F4
     - At ff_hot in the field-potential band a fixed degeneration lets gm_inj/gm1 rise 2.3 to 2.5 times, and
       f_low reaches 1.2 Hz.
     - serious
     - Degeneration 16 times higher in the field-potential band, its extra part bypassed in full band.
     - `ac` f_low in both ranges
     - f_low of 0.0060 Hz in full band at tt and 0.29 Hz in the field-potential band at ff_hot (`ac`, whole
       run); 0.0066 Hz in the field-potential band at tt in a single run (`signoff sim ... ac --corner tt`).
       The first build's fixed degeneration gave 0.0042 against 0.0110 Hz at tt.
   * - F5
     - The plan's noise budget is a third of what the first build's preamplifier measured without the servo,
       and names no change that buys the cut.
     - serious
     - Budget rebuilt from the measured breakdown, with filtered bias lines and a smaller R1 as the cuts.
     - `noise` at every corner with the table by device group
     - 17.0 uV at tt and 15.9 uV at ss_cold, no state at ff_hot and ff_hot_low (`noise`). The preamplifier
       with its bias gives 15.8 uV^2 at tt (doc/noise.rst).
   * - F6
     - A 1 Ohm pin cannot resolve 0.01 fA in double precision, and scaling the servo capacitors 1e4 times
       moves the low-pass pole into the crossover.
     - minor
     - A pin of 1e12 Ohm or more, ABSTOL 1e-19, GMIN 1e-18 or shown harmless, and a scale of at most 100.
     - The `equilibrium` make target against the benches' offsets
     - not yet run. A scratch bisection through 1e12 Ohm at tt closed to 0.2 fA, but on ngspice's transient
       fallback, so that figure means nothing (design note S9). Pinned points of the fourth scratch servo
       solved without the fallback once its injection gates sat near 0.45 V (design note S16).
   * - F7
     - The cap_cmim items add to 107 pF and 0.071 mm^2, not 80 pF.
     - minor
     - Total restated as about 110 pF.
     - The drawn floorplan
     - not yet drawn

5 Review of the first landing
=============================

The first build was read as at a design review, from its netlists, decks and waveforms, and its main job was
run on a clean clone. The findings are listed below. Each stays open until the revised servo is in the
channel.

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
     - `startup` at ss_cold, schematic: the output level steps 16.7 mV when settle falls and departs at most
       29.5 mV from `vref` over the next 10 ms. No release figure at tt and ff_hot, where the channel does not
       settle after power-up. The `equilibrium` target is not built, and the other benches still start from
       the held settle state. The input pair's gate current, 56 to 307 pA over the corners, charges the
       electrode for 0.26 s after power-up and sets a release drift of its own (design note S17).
   * - L2
     - 89 % of the input noise power comes from the servo OTA's 0.09 um^2 input pair on its summing node.
     - serious
     - The servo compares `out` with `vref` directly and reaches the injection gate through a fixed low-pass.
     - `noise` at every corner with the table by device group
     - not yet fixed. The servo block gives 265.6 of the 17.0 uV squared at tt (`noise`).
   * - L3
     - The summing and replica nodes are set by tunnelling, and the tiny inputs give 20.7 mV of offset sigma.
     - serious
     - As for L2, with difference-amplifier inputs of 50 um^2 or more.
     - `offset` from the equilibrium, +20 and -20 mV, and `offset_sigma` over 30 samples
     - not yet fixed. Offset sigma 19.9 mV over 29 of 30 samples at tt (`offset`).
   * - L4
     - 12 of 40 loop-gain runs and one offset run give no figure.
     - serious
     - As for L1, with one pinned node at most.
     - `lg_main`, `lg_servo` and `lg_buffer` at every corner, both ranges, settle low and high
     - not yet fixed. 22 of 40 loop-gain runs and 4 of 8 offset runs give a figure in the last run.
