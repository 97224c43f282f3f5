.. ==============================================================================
.. design_notes.rst  Design failures met while building the channel
.. ==============================================================================

==================================
kedbandpreamp design notes
==================================

1 Scope
=======

Each note below is a failure that a simulation showed while the first cut of the channel was built, with its
cause and the fix that was made. Block runs were made on scratch benches around one block with ideal
neighbours. Channel runs were made with `signoff sim signoff/kedbandpreamp.toml BENCH --corner tt`.

2 Preamplifier
==============

The preamplifier notes are listed below in the order they were met.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - P1
     - Gain 43.0 dB with 20 dB of loop gain, block run at tt.
     - The lv NMOS has an intrinsic gain of only 30 to 50, so the fold side gave about 13 MOhm.
     - Fold cascodes lengthened to 3 um and a one-transistor booster on the output-side cascode gate. Loop
       gain rose to 56.6 dB and gain to 44.09 dB.
   * - P2
     - Gain 40.0 dB with `vref` fed through 10 kOhm, block run at tt.
     - The feedback current through R1 moves `vref` by about the input signal. The injection gate on `vref`
       sees that move while `vlp` stays still, and subtracts it.
     - The servo's low-pass capacitor returns to `vref`, so `vlp` follows the reference in band. The channel
       then gives 44.12 dB at 1 kHz (`ac`, tt).
   * - P3
     - Input noise 5.6 uVrms, block run at tt.
     - Flicker noise of the lv PMOS dominates even at 1 kHz.
     - Input devices of 1800 um^2, injection devices of 900 um^2, and longer sinks and loads.
   * - P4
     - A dead state with `cascode_p` at `vdd` and 0.23 uA drawn.
     - The bias loop through `cascode_p`, `bias_n` and back can rest with no current.
     - A 0.3/40 um PMOS from the `ibias` gate into `bias_n`, passing about 1 nA in operation. It starts at
       all four corners in a 20 us supply ramp.
   * - P5
     - Injection tail cascode 28 mV into triode at ss_cold.
     - PMOS sources and cascodes at W/L 4 and 8 left too little room at 1.08 V.
     - Sources at W/L 8, cascodes at W/L 16, injection pair at W/L 70. The margin is +10 mV.
   * - P6
     - Bias cascode in triode and the booster's fold level drifting over corners.
     - The self-biased low-voltage cascode in the `bias_n` branch had no room.
     - `bias_n` became a plain diode and the booster was sized at 2.7 times the sink current density.
   * - P7
     - The tone bench ran at 10 ns steps and took 15 minutes for 6 ms, with `out` jumping to 0.9 V after each
       edge of the supply square wave.
     - The booster loop rang after a 50 mV supply step, with its gate swinging from rail to rail.
     - 0.6 pF of cap_cmim on the booster gate. The tone bench then took 10 s and `out` moved 2 mV at the edge.

   * - P8
     - Upper corner 7.13 kHz in full band at ff_hot_low (`ac`), against at least 7.3 kHz.
     - `C_band` of 13.3 pF with cap_cmim 10 % high and gm1 lower at 70 C.
     - `C_band` of four 3.1 pF units. The corner is 7.62 kHz there, and the field-potential edge 240 to 311 Hz
       over ff_hot_low and ss_cold.
   * - P9
     - With the injection degeneration fixed, f_low rose from 0.0042 Hz in full band to 0.0110 Hz in the
       field-potential band at tt, and from 0.12 to 0.39 Hz at ff_hot (`ac`).
     - Both tails are divided by 16 in the field-potential band, so the fixed degeneration raised gm_inj/gm1.
     - Each side's degeneration became a 21 kOhm part in series with a 314 kOhm part that a PMOS switch
       bypasses in full band. f_low is now 0.0060 Hz in full band and 0.0066 Hz in the field-potential band
       (`ac`, tt, schematic). Current-source lengths went from 4 to 8 um and R1 from 10 to 5 kOhm in the same
       change. The channel noise rose from 15.0 to 17.0 uV at tt (`noise`, tt), which is not yet broken down
       by device.
   * - P10
     - Two dead states of the preamplifier in operating points of the whole channel with GMIN of 1e-18 (scratch
       runs at tt). In one, `cascode_p` rests at `vdd` and `bias_n` at 9 mV. In the other, both fold nodes sit
       at 1.18 V, and the gate current of each fold sink, 173 nA into a 57 um wide gate with its drain 0.93 V
       above it, holds `bias_n` at 0.25 V.
     - The start-up device of P4 lifts `bias_n` but not `cascode_n`, so the loop through `cascode_n` and
       `cascode_p` stays off. The second state is kept by tunnelling at the fold sinks' drain edges.
     - A start-up node, pulled up by a weak PMOS and down by an NMOS on `bias_n`, that pulls `cascode_p` down
       and lifts `bias_n` through a follower until `bias_n` is up (M38 to M41). With the changes of P9 and
       without it, the tone, ac, noise and psrr benches found no state at ss_cold and ff_hot_low in the whole
       run. With it, tone gives 44.12 dB at ss_cold and 43.76 dB at ff_hot_low (`tone`, schematic).
   * - P11
     - Gain near zero after the injection tail was doubled to 10 uA (preamp block run at tt).
     - The fold sinks carried 9.5 uA, the sum of the input pair's 5 uA, the injection pair's 2.5 uA and the
       cascode branch's 2 uA, so the folding nodes starved.
     - Fold sinks of 72/36 um, 12 uA each.
   * - P12
     - The injection tail cascode M21 sits 51 mV in triode at ss_cold with the first sizes and 79 mV after the
       tail was doubled (preamp block run).
     - A 0.45 V injection gate, 0.34 V of source-gate voltage, the degeneration drop and two saturated devices
       exceed 1.08 V.
     - Injection devices of W/L 720 recover about 45 mV. Open: block supply rejection at ss_cold falls to
       42 dB at -18 mV of standing input.
   * - P13
     - A steering sweep with the input on `vref` stopped short of 4.6 uA at ff_hot.
     - The fold cascode starved, `fold_left` rose and M22 entered triode.
     - Steering is measured with the injection drains held at their balanced levels. At +46 mV of standing input
       the pair balances the folding nodes with `vlp` 142 mV under its reference at ff_hot.
   * - P14
     - Preamp noise rose from 13.3 to 20.0 uV^2 at tt when the injection tail was doubled (block `.noise`).
     - Flicker of the injection devices, the 4/0.13 um range switches, the narrow R3 and R4 under 5 uA, and
       of M1 through the tail imbalance.
     - Injection devices of 180 um^2, switches of 15/0.5 um, 4 um wide R3 and R4, M1 of 64/16 um, and R1 halved
       to 2.5 kOhm with R2 at 400 kOhm. The block gives 13.5 uV^2 at tt and 15.6 uV^2 at ff_hot_low, and
       16.4 and 18.1 uV^2 with the bias block.
   * - P15
     - With the sinks and the `bias_n` unit both at L of 48 um the start-up stayed on at ss_cold in the
       field-potential band, and with the sinks alone at 48 um they ran 8 to 10 % high.
     - Length changes the mirror ratio at these current densities.
     - All sinks keep L of 36 um.
   * - P16
     - RC filters on the bias gate lines were not used.
     - M16 and M20 have about 5100 um^2 of gate, which at ff_hot draws about 2 nA (kit gate current scaled, not
       simulated), so a series rhigh must stay under about 1 MOhm and a corner under 10 Hz needs nanofarads.
     - None. The bias block's current noise remains 2.9 uV^2 at tt.

   * - P17
     - The `noise` row is missed at ff_hot and ff_hot_low, 5.72 and 5.60 uV against 5 uV, and met at tt and
       ss_cold with 4.84 and 4.49 uV (whole run, extracted preamp).
     - The preamp gives 22.4 uV^2 and its bias 5.6 uV^2 at ff_hot, the input pair 6.8 and the injection pair
       5.5 uV^2 of it (noise table). The servo's minimum follower, chosen for its gate current (S26), adds
       2.4 uV^2 there.
     - Two attempts on the preamp (P14, which took its block from 20.0 to 13.5 uV^2 at tt, and the injection
       tail and switch sizes with it) and one study (P16, filters on the bias lines, not usable) are recorded.
       The row stays pending with its best figure, 5.60 uV at ff_hot_low.
   * - P18
     - With -20 mV of electrode offset at ss_cold the supply rejection at 1 kHz was 44.91 dB in full band
       (`psrr_square`), and in the field-potential band the `tone` and `release` runs found no settle
       operating point (signoff sim runs).
     - The servo lifts `vlp` 84 mV above `vref` there, and the injection tail node rose to 0.98 V on 1.08 V.
       The tail source M20 kept 86 mV and its cascode M21 13 mV, both out of saturation, so the tail current
       followed the supply and the pair's steering made it differential. In the field-potential band the
       starved tail lost its Gm and the servo ran to its rail.
     - M21 removed, M20 cut to 7 units (220 um), R3 and R4 at 19 kOhm and R5 and R6 at 15 times R3, so that
       the pair's Gm stays and the tail node sits near 0.92 V. Three attempts are recorded (signoff sim runs
       unless named). The first gave 57.08 dB at ss_cold with -20 mV, but the fold branches took the 1.5 uA
       that the injection no longer drew, the gain loop in the field-potential band lost gain (midband 43.74
       to 43.30 dB at ss_cold) and that band's upper edge rose from 387.6 to 406.9 Hz there. The second put R5
       and R6 back at their old length, 407.0 Hz (scratch run). The third cut the fold sinks from 72 to
       64.2 um, so the fold branches keep their current. In the whole run the rejection with -20 mV is 70.93,
       61.93, 64.74 and 64.24 dB at tt, ss_cold, ff_hot and ff_hot_low, and noise fell from 5.79 to 5.07 uV at
       ff_hot. With 7 units the pair's linear range is smaller, and at ff_hot_low with -20 mV in the
       field-potential band f_low rose from 0.93 to 1.06 Hz with `vint` held and from 0.98 to 1.09 Hz free,
       the upper edge fell from 197 to 182 Hz, and the held full-band `ac` and `lg_servo` runs there lost their
       operating points; `overload` after +200 mV at ss_cold stops on a time step too small. These stay open.

3 Bias and buffer
=================

The notes of the bias block and the buffer are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - B1
     - Settle-level sink current 4.7 times too high.
     - A single 0.3 um wide device carries far more current than its W/L predicts.
     - A stack of four 0.3/95 um devices, the lower half shorted in full band.
   * - B2
     - Bias outputs 10 % high at ff_hot.
     - With L of 2 um the mains ran so deep in weak inversion that the reference cascode went into triode.
     - Mains at L of 8 um. The outputs are 2.6 % high at ff_hot.
   * - B3
     - `ipreamp` 41 % high in the field-potential band at ff_hot.
     - The switched-off groups leaked when only their cascode gates were pulled low.
     - The main gates and a shared source switch are pulled off too. The error is 2 %.
   * - B4
     - Buffer output kicked 26 mV by a 50 mV supply step.
     - The Miller capacitor tied the PMOS second-stage gate to `out` while its source moved with `vdd`.
     - First stage folded down to `vss` and an NMOS second stage. The kick is 0.7 mV.
   * - B5
     - Indirect compensation through the load cascode peaked 10 dB near 10 MHz.
     - The inner loop through the cascode had almost no phase margin.
     - Dropped for the Miller compensation of B4.
   * - B6
     - `ioverload` 10 % high at a longer L.
     - Current does not scale as 1/L between 8 and 10 um.
     - Back to four 0.8 um fingers at L of 8 um.

4 Servo and overload
====================

The notes of the servo and the overload comparator are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - S1
     - Integrator stuck at its rail in a block run.
     - Gate tunnelling of a 0.3/4 um NMOS input, about 0.5 pA, through the 1e13 Ohm replica stack pulled the
       input to 0.2 V.
     - Input L of 0.3 um, 0.09 um^2 of gate.
   * - S2
     - Output error of about 130 mV.
     - The input drains sat at different voltages, so their gate-drain tunnelling differed by femtoamperes.
     - A symmetric OTA with both input drains on diodes and the output made by mirrors.
   * - S3
     - Low-pass offset of +59 mV with a DC gain of 0.21.
     - Tunnelling of a wide gate-line PMOS into `vlp`.
     - A back-to-back pair of diode-connected PMOS in place of the gate-line device.
   * - S4
     - In the channel, `out` railed high with `vint` at 0 V and `vlp` 0.4 V above it.
     - The injection pair's gates leak about 75 pA at tt. The first low-pass pair had about 1.2e10 Ohm, which
       drops that current by about 0.9 V.
     - Pair widened to 10 um, 0.56 GOhm at tt. The corner rises to about 16 Hz, which lets servo noise into
       the band (section 5).
   * - S5
     - After settle fell, `out` ran from 0.45 V to 1.05 V within 5 ms in the tone bench.
     - A bypass switch shorted the low-pass while settle was high. When it opened, the 75 pA through the pair
       stepped `vlp` by about 40 mV, and the servo needs seconds to answer.
     - Bypass removed, so the low-pass drops the same in both modes. `out` then moves by about 8 mV a
       millisecond after release. The settle-mode loop lost its phase margin (section 5).

   * - S6
     - Input noise 13.0 uV at tt and a phase margin of 4.9 deg with settle high (`noise`, `lg_servo`, tt).
       At ss_cold the pair reached 5e10 Ohm and the leakage dropped volts across it.
     - The servo OTA's noise reached the input with gm_inj/gm1 of 0.5, through a low-pass whose corner the
       75 pA of gate leakage held near 16 Hz. That pole also sat inside the settle-mode loop, which crosses
       over near 150 Hz.
     - Injection devices cut from 900 to 90 um^2, so they leak under 10 pA, and degenerated by 22 kOhm of
       rhigh, so gm_inj/gm1 is about 0.2. The pseudo-resistor pair became a 100 kOhm rhigh isolation resistor,
       and the low-pass is now the OTA's output pole on `C_lp`. The replica capacitor returns to `vref`. The
       margins with settle high rose to at least 73 deg at tt, and the noise rose to 19.0 uV.
   * - S7
     - Input noise 19.0 uV at tt (`noise`, tt).
     - Flicker noise of the servo OTA's 1 um^2 mirror devices.
     - Mirrors of 64 um^2. The noise is 15.0 uV at tt. What is left is mostly the 0.09 um^2 input pair, which
       must stay small for its gate leakage. Open.
   * - S8
     - A second servo, drawn to the revised plan, latched with `out` at its upper rail in every pinned
       operating point (scratch runs at tt).
     - Its PMOS inputs drove an NMOS mirror, so the drive node rose with `out` and the servo loop was
       positive.
     - NMOS inputs, with the drive node on the `out` side.
   * - S9
     - With NMOS inputs (10/5 um), a gain of about 10 from a diode at the drive node, stacks of four 0.15/4 um
       PMOS with gates at 1.0 V, a replica stack from the amplifier's balance node, NMOS followers and
       two-device low-passes with their own replicas, the bisection on `vint` ended with the pin at 0.2 fA but
       both injection gates at 18 mV and `out` 140 mV above `vref` (scratch runs at tt).
     - Every operating point of that bisection failed gmin and source stepping and was taken from ngspice's
       transient fallback, which runs only 10 us. The servo's capacitor nodes never left their starting
       levels, so the state, and the pin's small current, were the solver's and not the circuit's.
     - A failed operating point must stop the bench, not end in the fallback. Open.
   * - S10
     - Gate current of minimum-width stacks, four devices with both ends held at 0.45 V (scratch runs):
       0.15/10 um at ff and 70 C gives 5 fA with the gates on the channel, 112 fA at 50 mV above it and 304 fA
       at 0.2 V above it, with 2.0e10, 1.3e11 and 2.8e12 Ohm. 0.15/0.5 um gives nearly the same current.
     - The current enters at the gate edges, so it scales with width, not with gate area.
     - Stacks at minimum width and a length chosen for resistance alone. With the gates on the channel the
       stack is 50 times too low at ff_hot for f_low under 0.5 Hz with a loop gain of 200.
   * - S11
     - In the forward-biased state the stack passes almost nothing of the drive. Four 0.15/4 um PMOS with gates
       at 1.0 V into 40 pF and a follower gate (scratch run at tt) let `vint` float to 50 mV under the gates,
       and 0.2 V at the drive moved `vint` by 15 mV. The same held at ff and 70 C with the gates at 0.70 V.
     - Gate-edge current pins `vint` near `vpr`, so the DC gain from drive to `vint` is 0.04 to 0.07, and the
       servo's loop gain falls by the same factor.
     - Neither state of the plan serves. With the gates at or below the channel, f_low of 1 Hz at ff_hot needs
       four devices of about 0.15/650 um. A gate level that tracks the stack's channel, from a replica of the
       drive node, would keep the stack on its channel with one `vpr` setting its offset. Open.
   * - S12
     - A fully differential servo (scratch design at tt) showed that the injection pair needs `vlp` about
       0.16 V under `vlp_reference` at +20 mV of electrode offset and 0.04 V over it at -20 mV, with the
       reference gate at 0.35 to 0.45 V.
     - gm_inj/gm1 of about 0.2 turns the input pair's 36 mV of offset and leakage drop into a wide swing at
       the injection gates, and so at `vint`.
     - A larger gm_inj/gm1, nearer the 0.5 of the first review, would cut the swing to about 85 mV. Open.
   * - S13
     - A third servo (scratch design) used PMOS stacks whose gates follow their own channel level into a Miller
       integrator, a low-pass of the same kind and a follower on each injection gate. On a swept `vint` pin
       it found its balance with `out` within 12 mV of `vref` at tt, ff_hot and ff_hot_low, but ngspice solved
       few single operating points of it and none at ss_cold (C8 to C11).
     - The design followed from these scratch measurements. The 90 um^2 injection gates leak 37 pA at 0.4 V
       and 227 pA at 0.25 V at tt, and 200 to 885 pA at ff_hot, five to twenty times the plan's figure, so
       no low-pass resistor can feed them. An NMOS of 1/4 um conducts 85 to 154 pA at tt and 1.5 to 2.8 nA at
       ff_hot with its gate on its source, so a current-mode integrator of about 100 fA of output, which
       f_low of 0.4 Hz on 40 pF needs, cannot be made of mirrors. A stack gate driven by an NMOS follower from
       the stack's channel cancels the two thresholds: four 0.15/4 um PMOS at 2 nA gave 3.3e9 Ohm at ff_hot,
       1.3e10 at tt and 2.9e10 at ss_cold. A follower whose drain sits near its gate leaks 1.3 to 1.7 pA at
       ff_hot for 30 um^2, against -8 to -0.9 pA with the drain on `vdd`.
     - The channel keeps the first cut's servo. The tracking gate and the followers with held drains are the
       starting point of the next attempt. Open.
   * - S14
     - After power-up, with `settle` high for 20 ms, `out` falls to its lower rail within 0.5 ms and stays
       0.32 V under `vref` to the end of the 30 ms record at tt, ff_hot and ff_hot_low (`startup`). At ss_cold
       it settles in 16.7 ms and steps 16.7 mV at the release.
     - With `out` near 0.1 V the settle level `vset`, about 0.28 V, lies above the input stack's channel, so
       the stack is off and the settle-mode loop has no path to pull the integrator back.
     - Open. With the stack gates on `vss` for the whole settle time, `out` swung between its rails within
       5 ms, and with `vss` only while `under` is high the transient stopped on a time step too small at
       4.2 ms (scratch runs at tt). With a lower settle level, from a replica diode of 0.3/8 um in place of
       2 x 0.3/2 um, the channel reached its window by 5 ms at tt and 10 ms at ff_hot, but `out` stepped
       about +47 mV when settle fell and drifted to +81 mV (tt) and +191 mV (ff_hot) by 30 ms, the drift of
       the first cut's free servo (review L1). A stack gate that tracks its channel (S13) would keep the path.
   * - S15
     - A -200 mV input overload of 2 ms at ss_cold leaves `out` 167 mV over `vref` 13 ms after it ends, while
       a +200 mV one recovers in 0.5 ms (`overload`, ss_cold).
     - Below the window `under` rises but does not hold the servo, so the integrator runs through the overload
       and must then unwind at its normal-mode rate.
     - Open. The control logic must raise `settle` when `under` lasts, as the plan asks.
   * - S16
     - A fourth servo (scratch design) reached its settle-mode balance after power-up at tt, with `out` within
       25 mV of `vref`, but not at the other corners, and its normal-mode state was not solved (scratch runs).
       It used a difference amplifier whose outputs are centred on `vref` by rhigh loads, an `R_p` stack of four
       0.15/200 um PMOS whose gates follow the drive node by `vpr` less `vref`, `C_int` of 80 pF, a PMOS
       follower on `vint`, a low-pass whose two 0.15/60 um PMOS take their gates from a replica diode on the
       follower's output, an NMOS follower on each injection gate with its drain held, and a pair of switches
       that ties `vint` to the drive node while `settle` is high.
     - These scratch measurements bind the next attempt. A stack of four 0.15 um wide devices whose gates lie
       above its channel returns gate current out of each end, 1.6, 0.22 and 24 fA at 20 mV and 4.0, 0.60 and
       55 fA at 50 mV (tt, ss_cold, ff_hot), linear in the offset. A minimum NMOS follower with its drain near
       its gate draws 1.1, 0.4 and 3.4 fA out of `vint`, and with its drain 0.3 V above the gate it pushes
       1.4, 0.03 and 13.7 fA in. A minimum PMOS follower pushes 14, 5.5 and 29 fA in. With a tracking gate the
       net current at `vint` must flow in, or the stack saturates and `vint` collapses (pinned runs at tt, `out`
       79 mV under `vref`). Every pinned operating point with `out` inside its window fell back to the transient
       operating point while the injection gates sat near 0.65 V, because the injection tail then leaves
       saturation, and solved once the chain was recentred near 0.45 V. In settle the chain's swing (the signal
       gate 0.14 V under its reference) was too small at ss_cold, and the settle loop oscillated by 150 mV at
       ff_hot and ff_hot_low with a difference-amplifier gain of about 20.
     - Open. The next attempt keeps the tracking gate, the PMOS follower and the recentred chain, lowers the
       settle-mode gain and widens the chain's swing. The channel keeps the first cut's servo.
   * - S17
     - After `settle` falls, `out` rises by 100 to 170 mV within 20 ms at tt while `vint` holds still
       (scratch startup run with the fourth servo). In the same run `in` rises by 1.0 mV from 5 to 39 ms.
     - The input pair's gate current, 123 pA at tt, 56 pA at ss_cold, 307 pA at ff_hot and 300 pA at
       ff_hot_low (preamp operating point with the input on `vref`), flows into `in` from power-up and
       charges the electrode's 3100 pF through its 85 MOhm with a 0.26 s time constant. Through 85 MOhm these
       currents move the input by 10.5 mV (tt) to 26 mV (ff_hot), 1.7 to 4.2 V at `out`, which a servo corner
       under 1 Hz cannot follow over a 0.26 s time constant. The same current at ss_cold predicts about 27 mV
       over the first cut's 10 ms release record, near its measured 29.5 mV.
     - Open. The startup and release rows need either a settle time of about a second, a servo that tracks
       the electrode during the first second, or an input gate current ten times smaller.
   * - S18
     - The `model` bench finds no balance of the preamp block in the field-potential band at tt and ss_cold,
       and at ff_hot_low the fitted settle loop of that band crosses over at 2.1 Hz, against about 47 Hz in
       full band. Around the model with those parameters, 10 of the logic bench's 30 checks fail.
     - At a sixteenth of its bias the preamp's start-up circuit does not release: its `startup` node sits
       near 0.52 V, `cascode_p` is pulled to 36 mV and both folding nodes stay under 0.15 V (block run at
       tt, the current into `vo1` stays negative over 0.2 V either side of the input). This is also the
       likely cause of the benches' missing states in that band at tt and ss_cold.
     - With M38 lengthened from 10 to 40 um and M39 widened from 1 to 4 um, in the schematic and the
       layout, the `startup` node sat at 8 to 230 mV at a sixteenth of the bias over the four corners, full
       band was unchanged (preamp block runs), the drawn preamp passed its own sign-off, and the `ac` bench gave
       261 Hz in the field-potential band at tt and the `power` bench 6.9 uW there. In the same whole run the
       `tone` bench lost its held state at ff_hot_low, a row met before, so the change was taken back then.
       It is restored now that the benches judge the free channel. The node releases at every corner but
       ss_cold in the field-potential band, where it rests at 0.25 V with the currents within 2 % (preamp
       block runs).
   * - S19
     - A fifth servo, built to the revised plan with a PMOS follower and NMOS-follower low-pass gates, latched
       with `out` at its upper rail in the settle-mode operating point at every corner (scratch runs).
     - The injection gate leaks 5 to 100 pA into `vlp`. A pseudo-resistor stack whose gates follow one of its
       ends saturates at the current of the device at that end, 10 to 70 pA at these levels, so `vlp` floated
       up on the gate current and the servo could not pull it down.
     - The low-pass became twelve NMOS of 0.15/40 um whose gates sit a PMOS follower's source-gate voltage above
       `vlp`. As `vlp` rises above the follower output, every device turns on harder, so the stack carries the
       gate current with a drop of 15 to 40 mV and cannot latch. The PMOS follower's threshold tracks the NMOS
       stack's, and R_lp stays near 5e8 to 7e8 Ohm at the four corners.
   * - S20
     - The settle-mode operating point failed at ss_cold and ff_hot_low with the `R_p` stack's gates on `drive`
       (scratch runs), and solved at every corner with the stack removed.
     - The three inner nodes of the stack rest on femtoamperes with its gates on its channel.
     - In settle the stack's gates are pulled to `vss` as well as being shorted by the switch, so its inner
       nodes have a DC path. They return to `drive` in normal mode.
   * - S21
     - With the gain resistor returned to `vref`, small-signal benches that held `vint` at its settle level found
       `out` 0.1 to 0.45 V from `vref` in their second operating point (scratch `ac` runs).
     - The gain resistor's current moved `vref` through its 10 kOhm feed, and with `vint` held that closed a
       positive DC loop of gain about 7 through the injection pair.
     - The gain resistor returns to `level`, a PMOS and NMOS follower pair from `vref` that draws nothing from
       it, and the hold is taken against `vref`.
   * - S22
     - The held second operating point of the small-signal benches still falls back to ngspice's transient
       operating point at tt and ff_hot, and with settle high and `vint` held it fails too (scratch `ac` runs),
       while the same channel without the hold solves at every corner.
     - Not found. `itl1` of 1000, more gmin and source steps, and a shunt of 1e16 Ohm on every node did not
       help.
     - Open. Each bench stops on the fallback, so those rows give no figure there.
   * - S23
     - The difference amplifier of the plan, with NMOS inputs and the gain resistor returned to a replica of
       the follower chain, left `drive` under its input pair's floor at ff_hot (scratch runs).
     - With a 0.2 to 0.24 V chain shift the replica level lay 0.25 V above `vref`, and the injection gate's drop
       across a threshold-tracking low-pass pulls the follower down by up to 0.12 V at ff_hot.
     - NMOS inputs of 10/8 um, a PMOS mirror, a single NMOS follower of 0.3/2 um on `vint`, and the gain
       resistor on a level near `vref`. The settle-mode offset with +20 mV of electrode offset is 0.8, -8.1,
       20.9 and 17.1 mV at tt, ss_cold, ff_hot and ff_hot_low (scratch operating points).
   * - S24
     - No deadband stage was built for power-up.
     - `C_lp` and `C_int` return to `vref`, which rises with the supply, so both nodes start near their levels
       and only the loop's own settling remains.
     - None. The `startup` bench judges it.

   * - S25
     - With the tone running, the `release` bench found `out` 29.9 mV off at the release and 551 mV off
       50 ms later at tt in full band (schematic preamp, this servo with a fast settle switch).
     - In settle `vint` follows `drive`, which carries the tone at the difference amplifier's gain of about
       11, a ripple of 0.28 V peak to peak. A switch that opens in a microsecond keeps `vint` at whatever
       phase of that ripple it held, up to 60 mV from its mean, and the low-pass carries that step to `vlp`
       and out at the injection path's gain of about 20.
     - The switch gates move slowly, the PMOS gate up from 0.25 nA into 20 pF and the NMOS gate down from
       0.3 nA into 20 pF, so the switch passes through the range where it and `C_int` average the tone.
       The same bench then gave a step of 0.04 mV and a drift of 9.8 mV at tt, -7.9 mV at ss_cold and
       35.6 mV at ff_hot in full band (schematic preamp), and 8.2 mV at tt from the extracted preamp. The
       switch is open about 30 ms after `settle` falls, so the `tone`, `offset` and `overload` benches
       read the channel after 60 ms.
   * - S26
     - The `equilibrium` target's free channel at tt, with +20 mV of electrode offset, ended 52.7 mV under
       `vref` with `drive` at 1.06 V, against about +1 mV in the benches.
     - The 0.3/4 um NMOS follower on `vint`, its drain on `vdd`, drew 0.2 to 0.4 pA from its gate. With
       `drive` above `vint` the `R_p` stack, its gates on `drive`, returns only its saturation current of a
       few femtoamperes, so the loop ran `drive` to its rail and `vint` sagged 3 mV, which the injection path
       carries to `out` at about 20 times.
     - The follower is a minimum 0.15/0.13 um device. With it, and with the NMOS settle switch removed, the
       same target ended at +3.3 mV at tt (scratch run), the net current at `vint` pushing in, the direction
       the stack returns by conducting forward. Its sink is 1.2 nA, since at 60 nA its gate-source voltage
       left `drive` at its ceiling at ss_cold with -20 mV of electrode offset. With the NMOS switch back
       (S27) the target ends at +13.7 mV at tt (S30).
   * - S27
     - With the NMOS settle switch removed, the `startup` bench stopped on a time step too small at `vref`
       3 us into the supply ramp at tt and ff_hot_low.
     - While the supply ramps, `drive` sits under the PMOS switch's threshold and `vint` floats on `C_int`.
     - The NMOS switch stays, its gate on `settle`, so it opens at once at the release while the PMOS switch
       opens slowly. `startup` then gave 11.1 ms at tt and 27.3 ms at ff_hot_low.
   * - S28
     - The servo's normal-mode margin in the field-potential band at ff_hot_low fell to 47.9 deg, and the
       `ac` bench found 2.8 dB of peaking at 1.4 Hz there.
     - `lfp` lowered the current that sets the `R_lp` gates three times, so `f_lp` fell about three times
       while `f_low` did not.
     - The step is now 1.5 times, 1 nA in both ranges and 0.5 nA more in full band. The margin rose to
       53.8 deg, and with the follower's sink at 1.2 nA (S26) to 70.0 deg in the whole run, where the
       upper edge there is 254 Hz. Lowering `f_low` with `lfp` as well, by a switched capacitor on `vint`
       or a raised `R_p`, is not built.
   * - S29
     - After -200 mV the `overload` bench gave a recovery of 14.4 ms at ff_hot, against at most 10 ms, and
       5.1 ms at tt (whole run, extracted preamp), 14.85 and 5.35 ms with 100 us overload edges, and 12.35
       and 3.15 ms once `settle` rose after the control logic's 1 ms overload count instead of after 20 us
       (`signoff sim`).
     - Not traced. Below its window `out` raises `under`, which does not hold the servo, so the settle loop
       may drive `vlp` away through the overload and bring it back through `R_lp` alone.
     - Open.
   * - S30
     - `make equilibrium` ended at +13.7, -6.1 and +56.3 mV at tt, ss_cold and ff_hot with +20 mV of
       electrode offset, where the `offset` bench reads -0.5, -13.4 and +37.5 mV 150 ms after release.
     - Current pushed into `vint`, 0.94 pA at ff_hot with `vint` held at its settle level (scratch operating
       points with one device removed at a time): 0.61 pA from the PMOS settle switch, its gate on `vdd`,
       0.37 pA from the follower, its drain on `vdd`, and 0.02 pA drawn by the NMOS settle switch. The loop
       returns it through `R_p` with `drive` under `vint`, which moves `out` up by that drop over A_d.
     - The fix of S31 was taken back. The current is cut in S32.
   * - S31
     - A fix for S30 stopped the PMOS switch's gate about 0.4 V above `drive` with a diode-connected PMOS,
       made the switch 1 um long, cascoded the follower's drain from `level_up`, and took the hold from a
       fast inverter. The current at `vint` fell to 9 fA at tt and 88 fA at ff_hot, and `make equilibrium`
       ended at +2.5, -14.9 and +28.7 mV. The next whole run, though, lost the full band's upper edge at
       ff_hot_low (673 Hz), the gain and servo margins there in the field-potential band (41.5 and 42.0 deg),
       the `startup` run at tt (a time step too small at `vref` 3 us into the ramp), an `lg_buffer` run at
       ss_cold and the -200 mV `overload` run at ff_hot.
     - Not traced. Two drafts before it failed too: with the switch gate 0.25 V above `drive` the switch
       still conducted (2.5 pA at ff_hot), and with the cascode's gate a PMOS follower's voltage above
       `drive` the minimum follower's drain feedback carried `drive` to `follow`, bypassing `R_p`, and
       `f_low` rose to 8.3 Hz at ss_cold (`ac`).
     - Taken back. S32 cuts the current at its sources instead.
   * - S32
     - With -20 mV of electrode offset at ff_hot_low in the field-potential band, f_low was 3.46 Hz with
       11.4 dB of low-end peaking and a servo margin of 14.9 deg at the free channel's own DC state, and
       3.45 Hz with `vint` held. At ff_hot f_low reached 1.03 to 1.17 Hz at the free DC state.
     - Two paths beside `R_p`. With `drive` 0.28 V under `vdd`, the 0.3/0.13 um PMOS settle switch, its gate
       on `vdd`, conducted: such a switch passes 4.5e9 Ohm with its gate 0.2 V past its channel at ff and
       70 C (scratch device run). The 0.94 pA pushed into `vint` (S30) returned through `R_p` 80 to 100 mV
       forward biased, where its incremental resistance is far under its zero-bias value. The NMOS settle
       switch, gate on `vss`, drew 0.24 pA from `vint` at 0.8 V (scratch held operating point).
     - The PMOS switch is 0.15/1 um on a gate of its own, raised by 0.25 nA into 20 pF and clamped by a
       0.15/128 um PMOS diode, well on `vdd`, 0.3 V over `drive` at ff_hot and 0.45 V at ss_cold, or at
       `vdd` where `drive` nears it. The NMOS switch is removed. The follower's drain sits on a PMOS follower
       of `follow`, within 0.1 V of `vint`. Held at its settle level, `vint` takes 51 to 68 fA at ff_hot and
       ff_hot_low, 11 to 16 fA at tt and 2 fA at ss_cold, all pushed in (scratch held operating points).
       In the whole run the case above gives 0.98 Hz with 65.4 deg of margin at the free DC state and
       0.93 Hz with `vint` held, and every f_low at ff_hot_low is 0.54 to 0.98 Hz. The follower's noise at
       ff_hot rose from 2.4 to 3.1 uV^2, and the channel's from 5.72 to 5.79 uV (whole runs).
   * - S33
     - In the field-potential band at ff_hot with -20 mV of electrode offset, f_low stays over 1 Hz after
       S32, 1.10 Hz with `vint` held and 1.16 Hz at the free channel's own DC state. With settle high in
       that band the servo margin is 42.6 deg at ff_hot_low and 49.5 deg at ff_hot (whole run).
     - `vref` reaches the channel through its 10 kOhm feed and carries the signal current of R1 and R2,
       about 3.3 % of `out`. Below the low-pass corner `vlp` follows `vint`, and so `vref`, through the NMOS
       follower, whose body effect gives it a gain near 0.78, while the injection pair's other gate takes
       `vref` whole. The pair then feeds the difference back, and the channel's gain with the servo loop open
       falls about 5.5 dB under 2 Hz. With an ideal settle switch f_low was 0.99 Hz, and with the reference
       fed through 10 Ohm 0.32 Hz (scratch runs, f_low against the gain at 100 Hz).
     - Open, after three recorded attempts (scratch runs, free DC state, f_low against the gain at 100 Hz):
       a 0.15/10 um switch with a two-diode clamp gave 1.06 Hz, the 0.15/1 um switch 1.07 Hz, and `C_int`
       of 370 um square 1.00 Hz. A shorter settle switch is kept for the settle-mode margin, which the
       0.15/10 um switch cut to 36 deg at ff_hot. Two more attempts are recorded in S38.
   * - S34
     - With the NMOS settle switch removed, `startup` stopped on a time step too small 3.3 us into the supply
       ramp at tt, as in S27, whether its step was held under 2, 1 or 0.5 us, and whether it did depended on
       the order of the servo's devices in the netlist.
     - While `drive` sits under the PMOS switch's threshold, `vint` floats on `C_int`. A 1e12 Ohm resistor
       from `vint` to `drive` let the run pass and one of 1e14 Ohm did not (scratch runs). No NMOS can take
       the place of the switch during the ramp: with its gate on `vss` in normal mode it draws 40 to 240 fA
       from `vint` at ff_hot, and with its gate clamped 0.3 to 0.45 V under `drive` 35 to 100 fA (scratch
       held operating points), more than the stack returns.
     - The startup deck carries pacing edges every 25 ns over the first 20 us on a node of its own, so the
       solver takes short steps while the supply rises.
   * - S35
     - With the switch gate clamped by two stacked PMOS diodes, the held second operating point of
       `lg_servo` fell back to a transient one at ss_cold in full band and at ff_hot_low with -20 mV (whole
       run).
     - Where the clamp cannot reach its level, at ss_cold and where `drive` nears `vdd`, the gate rests at
       `vdd` and the node between the diodes rests on femtoamperes.
     - One diode, whose well on `vdd` raises its threshold to the level of the two. Both points then solved
       (scratch runs). The settle operating point of `offset` at ss_cold with -20 mV, where `drive` sits
       within 0.12 V of `vdd`, solved with the servo's devices in one netlist order and fell back to a
       transient one in another; the schematic keeps the order that solved.
   * - S36
     - With -20 mV of electrode offset at ff_hot_low the field-potential band's upper edge is 197 Hz with
       `vint` held and 189 Hz at the free DC state, under its 200 Hz floor, and the full band's is 7.25 kHz at
       the free DC state, under 7.3 kHz (whole run, `ac` runs of rows `f_low_negative` and `f_low_free`).
     - Not yet worked out. No row judges the upper edge with -20 mV.
     - Open.
   * - S37
     - With -20 mV of electrode offset at ss_cold, `drive` sits 0.12 V under `vdd` in full band, where the
       NMOS pass MPS from `drive` to the `R_p` gates is cut off, and the gates rested near 1.23 V in the
       settle operating point. Once the injection tail was mended (P18), the field-potential band there put
       `vint` at 1.037 V on 1.08 V, at the difference amplifier's ceiling, and the settle state left `out`
       93 mV under `vref` (scratch settle operating points).
     - `vint` sits a follower's gate-source voltage over `vlp`, 0.45 V for the minimum follower at 1.2 nA
       at ss_cold, and that band needs `vlp` 137 mV over `vref`, where the injection pair meets the
       preamp's own offset in that band as well as the electrode's.
     - A PMOS, MPT, on the inverted hold beside MPS, so the gates sit on `drive` at every level. The
       follower's shift is open after three recorded attempts (scratch settle operating points): a
       0.5/0.13 um follower with a quarter of the sink current put `vint` at 0.963 V and `out` 36 mV under
       `vref`, a 1/0.13 um follower 0.959 V and 35 mV, and a 2/0.13 um one 0.927 V and 31 mV. The 1/0.13 um
       follower went into a whole run, where after -200 mV at ff_hot it left `vint` 52 mV over its
       equilibrium once the settle switch had opened, and `out` drifted to +273 mV by the end of the
       `overload` record, where the minimum follower recovers in 14.85 ms (scratch runs of the deck). The
       minimum follower stays, and a lower sink would slow `vlp` downwards. With MPT and its inverter at the
       end of the servo's netlist, the held operating point of `lg_servo` at ss_cold in full band with settle
       low fell back to a transient one, as in S35; placed after MPU it solves (scratch runs).
   * - S38
     - After S33 the lower corner stayed over 1 Hz in the field-potential band with -20 mV of electrode offset,
       1.05 and 1.06 Hz at ff_hot and ff_hot_low with `vint` held and 1.13 and 1.09 Hz at the free DC state, and
       the settle-mode servo margin there was 41.4 deg at ff_hot_low (whole run after P18).
     - The follower's body effect of S33. Two tests on the `ac` deck at ff_hot with -20 mV at the free DC state
       bear it out (scratch runs). With the reference fed through 10 Ohm f_low was 0.83 Hz, and with the injection
       pair's reference gate on an ideal copy of `vref` at 0.78 times its movement, 1.72 Hz.
     - Open after two more recorded attempts, neither kept. First, a replica follower of `level_up` with a
       low-pass of its own into the injection pair's reference gate put that gate on the low-pass's resistance,
       and at ff_hot_low the servo's gain rose about three times, to f_low of 2.0 Hz with 4.7 dB of peaking
       (scratch runs). Second, MF with its body on its source in an isolated p-well (the kit's isolbox, n-well on
       `follower_drain`), RG cut to 250 um (A_d about 8) for the settle-mode margin, and MRN 5 um wide for the
       middle of the new `vint` range. Its whole run (60 min) met the rows of S32 and S33 wherever it gave a
       figure: f_low at most 0.81 Hz with `vint` held and 0.76 Hz free, 46.7 deg settle high at ff_hot_low, and
       `out` 48.9 mV under `vref` at ss_cold in the field-potential band, against 93 mV (S37). But 10 of its runs
       found no operating point or stopped on a time step too small in the isolbox's well diode: two `ac` runs and
       two `lg_main` runs at ff_hot, three `lg_servo` runs at tt, `model` at tt and two `overload` runs. With A_d
       at 8 the largest departure after release reached 50.6 mV at ff_hot in full band, and noise 5.14 uV there
       (servo 3.0 uV^2 against 2.2). RG of 262 um gave 49.1 mV and 45.5 deg (scratch runs of that run's decks).
       With the n-well on `follow` six of the seven failed `ac`, `lg_main` and `lg_servo` decks of that run were
       run again and solved (f_low 0.93 Hz at ff_hot in the field-potential band with -20 mV, free), but
       `overload` after +200 mV at tt still stopped on a time step too small, in the well's diode to the
       substrate, 6 us into the overload's edge, and with the n-well on `vdd` it stopped there too (scratch runs).
       The servo keeps its follower with its body on `vss`.

5 Simulation
============

The channel-level notes that concern the benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - C1
     - No operating point for the channel, and ngspice fell back to a transient one with the preamplifier in
       its dead state.
     - With reltol of 1e-4 Newton cannot close on nodes that rest on femtoampere currents, even with settle
       high.
     - Default reltol. The channel then solves with settle high.
   * - C2
     - No operating point with settle low, whatever the options.
     - With the gates on `vpr` the summing and replica nodes are set by tunnelling currents alone.
     - The small-signal benches first find the settle-mode state (C5), then hold the servo's state nodes
       through 1e22 H while settle takes the bench's level. A bench whose log shows a transient operating
       point after the hold fails.
   * - C3
     - Tone gain read 45.5 dB where the small-signal gain was 44.1 dB.
     - `out` drifts about 8 mV a millisecond after settle is released, and a ramp leaks into the Fourier sum.
     - The tone is fitted together with a straight line over whole periods.
   * - C4
     - With settle high the operating point failed at ss_cold, at tt and 0 C, and at ss and 27 C, and which
       runs failed changed with node order alone (the channel against its loops view).
     - Newton fails while the servo OTA and its settle-mode input stack sit in their linear region. In scratch
       runs the channel solved once the input stack's gates were tied to `vss`, or the stacks were replaced by
       100 MOhm resistors. Options, KLU, node sets, longer and ramped transient operating points and an ideal
       settle level did not help, and a power-up transient stopped on a time step too small at `vref`.
     - The bisection of C5. Every bench instantiates the loops view.
   * - C5
     - The bisection of C4 found no balanced state at ff_hot_low in full band, nor at ss_cold in some runs.
     - At ff_hot_low `out` jumps from 0.38 V to 1.0 V within 27 uV of `vlp`, and the points below the jump
       fail. Whether the jump is the circuit's or the solver's is not known yet.
     - The settle-mode state is found by bisection on `vlp`, held through 1 Ohm, until `vint` equals `vlp`.
       The bench fails where the bisection leaves `out` more than 100 mV from `vref`. Open.
   * - C6
     - A bisection on the `vint` pin stayed in one dead state of P10 for every later trial (scratch runs at tt).
     - ngspice starts each `op` of a control loop from the last solution, so one dead state holds every later
       trial. Node sets did not move it.
     - A failed operating point must stop the bisection (S9). The start-up of P10 removed the dead states in
       the channel benches. Open.
   * - C7
     - With the extracted preamplifier in every channel bench, the whole run had passed 38 minutes before its
       loop-gain benches ended, against a 30 minute aim for the whole of CI. In that run tone gave 11.8 dB
       at ff_hot, with `out` at its upper rail in the held state, and ff_hot_low found no operating point.
       At tt it gave 44.00 dB of tone gain, 44.07 dB at 1 kHz, a 9.77 kHz upper edge, 57.8 dB of supply
       rejection and 17.8 uV of noise.
     - The extracted netlist adds many capacitor nodes to every operating point of the settle-mode bisection,
       and the held state is as fragile as with the schematic (C4, C5).
     - The channel configuration simulated the schematic preamplifier until the servo rework removed the
       bisection. It now simulates the extracted one in every bench, with its fingers joined (C13), and the
       whole run takes 30 minutes.
   * - C8
     - A servo alone, with ideal sources on `out` and `vref`, found no operating point (scratch runs at tt).
     - The kit's cap_cmim model puts 55 mOhm in series with its first terminal. On a node of 1e12 Ohm or
       more the conductance ratio of about 1e13 is lost in the elimination.
     - The second terminal goes on the high-impedance node: `C_int` and the replica capacitor of the servo.
       The servo alone then solves.
   * - C9
     - The scratch servo alone solved at tt but not at ss_cold with ABSTOL of 1e-19.
     - The current tolerance lies under what the solver resolves beside the milliampere branches.
     - ABSTOL of 1e-16 solves it. At tt 1e-19, 1e-17 and 1e-16 gave the same node voltages to ten digits,
       so the looser tolerance adds nothing there.
   * - C10
     - The power-up transient of `startup` stopped on a time step too small at `vref`, at 21 us at tt and
       147 us at ff_hot.
     - The channel's fast nodes switch while the supply ramps, with the default reltol and a 10 us step.
     - reltol of 1e-4 in that bench and a largest step of 2 us. Every corner then runs, in 18 to 30 s.
   * - C11
     - In a control loop, an operating point that starts from the last solution failed at levels where a fresh
       run of the same deck solved (scratch runs at tt and ff_hot).
     - ngspice begins Newton, gmin and source stepping from the previous solution.
     - `reset` before each trial gives a fresh start, but reads the circuit again, about 4 s a point. Not yet
       used by the benches.
   * - C12
     - With the overload applied through a new source in series with the tissue source, every bench at ff_hot_low
       lost its state, tone included, and one offset run ran for 20 minutes (`.ci/run` on a clean clone).
     - The extra node changed the order in which ngspice eliminates the circuit, and the held state at ff_hot_low
       solves only on some orders (C4, C5).
     - The overload rides on the electrode offset source as a piecewise-linear term, so no bench gains a node.
   * - C13
     - With the extracted preamp, the `tone` bench took 12 minutes of CPU at tt against 27 s on the schematic
       preamp.
     - Magic writes every finger as its own transistor, 338 in all against 43 in the schematic.
     - `layout/merge_fingers.py` joins the fingers that share model, length, gate, bulk and the pair of
       source and drain nets into one transistor with the summed width and junctions, and the benches
       simulate that netlist, capacitances unchanged. The same bench then took 53 s.
   * - C14
     - Decks with no tone took 10 ms of CPU for every 4 us of record, and each operating point about 45 s
       (an `offset` mismatch sample at tt).
     - The square-wave source kept its 1 ns edges at zero amplitude, and each edge restarted the time step.
       The operating point reached gmin stepping down to 1e-18, 32,000 iterations.
     - The square wave has one edge when its amplitude is zero, and the same sample's transient ran ten
       times faster. Source stepping alone found the same operating point at tt in 11 s, but failed at
       ss_cold in every bench of the next whole run, so the operating point keeps gmin stepping.
   * - C15
     - The `overload` bench stopped on a time step too small at the overload's onset, at tt with +200 mV and
       at ss_cold with -200 mV.
     - The 200 mV step reached the input in 1 us, and the servo's hold pulled the `R_p` gates to `vdd` in
       nanoseconds.
     - The hold's pull-up is a 0.15/20 um device, which takes about 10 us, and the overload's edges take
       100 us. The first gave 1.2 ms at tt in the whole run, and with the longer edges the second gave
       2.0 ms at ss_cold (`signoff sim`).
   * - C16
     - With the servo of S32, `lg_buffer` at ss_cold in the field-potential band found no held operating
       point and fell back to a transient one that failed (whole run), though `ac` solved the same
       circuit at the same corner.
     - The two decks differ only by the loop break's zero sources, which change the order of elimination,
       and the held state solves only on some orders (C4, C5, C12). Neither the direct Newton iteration
       nor the gmin and source stepping after it converged.
     - `lg_buffer` skips the direct iteration (`noopiter`) and starts with gmin stepping. All eight of its
       runs then solved, within 0.06 deg of the margins of the same whole run (scratch runs of its decks).

6 Layout
========

The notes of the drawn preamplifier, made with `make layout` and checked with
`signoff run signoff/preamp.toml`, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - D1
     - Every device generation in the first layout script failed with "wrong # args".
     - A procedure of the script named `units` replaced Magic's own command, which the kit's generators call.
     - No procedure is named after a Magic command.
   * - D2
     - Cells landed off their computed places.
     - After another cell was loaded, `box position` was refused, and `getcell` aligned the cell by a bounding
       box that differs from `box values`.
     - The box is set explicitly before `getcell CELL child 0 0`.
   * - D3
     - pSD.i and pSD.j errors at the gates, which Magic's own rules do not flag.
     - A gate contact on one end only.
     - Contacts on both ends, with the script's own via on the upper one.
   * - D4
     - M1.b on the 0.15 um start-up device M38.
     - The generator puts the gate contact's Metal1 0.09 um from the strips.
     - Poly coverage of 50 for fingers under 0.3 um.
   * - D5
     - Wrong finger widths, seven fingers for 90 um in 12.
     - Integer division in Tcl.
     - Division in floating point.
   * - D6
     - The block widened to 400 um when M1 of 64/16 um was placed as its own segment in the tail row.
     - A long device in a row of short ones.
     - M1 moved to the loads row. The area is 77,691 um^2.

   * - D7
     - With the drawn preamp, the full band's upper edge at ff_hot_low fell to 6.52 kHz and the
       field-potential band's to 183 Hz (whole run, extracted preamp), from 7.53 kHz and 207 Hz on the
       schematic.
     - The drawn `vo1`, with the bottom plates of the switched `C_lfp`, adds about 2 pF to `C_band`.
     - `C_band` is four 2.5 pF units and `C_lfp` four 4.4 pF units. The whole run of the present channel
       then gave 8.85 kHz and 254 Hz at ff_hot_low (`ac`, extracted preamp).
   * - D8
     - With the preamp simulated from its layout, both planted circuit faults stopped in their build, since
       the patched schematic no longer matched the drawn preamp.
     - A slip in the schematic alone is caught by LVS before any bench runs.
     - The patches now make the same slip in the layout's device table. `divider_length` builds. The
       `injection_reference` slip leaves the port `vlp_reference` with no device, and the layout script,
       which labels each port on a track of its net, stops there; that fault stays a listed miss.

7 Crossings
===========

`make crossings` ran the `tone`, `ac` and `lg_buffer` benches once at each crossing of supply, temperature and
process that the sign-off corners leave out, with the schematic netlists and the first cut's servo. Each run
took the settle-mode state held through 1e22 H, as in the sign-off run. The whole target took 21 minutes of
wall time and 26.5 minutes of CPU. The table gives each figure, and "no state" where the bisection or the
operating point failed.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 22 15 15

   * - Crossing
     - Tone, dB
     - `ac` full band: gain dB, f_low Hz, f_high kHz
     - `ac` field-potential band: gain dB, f_low Hz, f_high Hz
     - Buffer margin, full band
     - Buffer margin, field-potential band
   * - ss, 1.32 V, 0 C
     - 44.13
     - 44.15, 0.00027, 12.63
     - no state
     - no state
     - no state
   * - ss, 1.08 V, 70 C
     - 44.05
     - 44.08, 0.023, 8.41
     - no state
     - 82.1 deg
     - 70.3 deg
   * - ff, 1.32 V, 0 C
     - 43.84
     - no state
     - no state
     - no state
     - no state
   * - ff, 1.08 V, 0 C
     - 44.12
     - 44.14, 0.0038, 9.18
     - no state
     - no state
     - no state
   * - tt, 1.08 V, 70 C
     - 44.00
     - 44.02, 0.040, 8.21
     - 29.73, 0.032, 280
     - 81.7 deg
     - 69.1 deg
   * - ss, 1.08 V, 0 C, fast rhigh, slow cap_cmim
     - 43.93
     - 43.97, 0.00062, 10.26
     - no state
     - no state
     - no state
   * - ff, 1.32 V, 70 C, slow rhigh, slow cap_cmim
     - 43.66
     - 43.68, 1.04, 7.79
     - 30.56, 0.14, 298
     - 81.3 deg
     - 68.2 deg

Every figure that exists meets its row but one: f_low in full band reaches 1.04 Hz at ff, 1.32 V, 70 C with
slow passives, against at most 1 Hz. There the servo's pseudo-resistors are at their lowest and the slow
cap_cmim lowers `C_int`, and the sign-off corner ff_hot, with fast passives, gives no state in full band. The
servo rework must size f_low at this crossing. The runs with no state fail as the sign-off corners do.

With the drawn preamp extracted, the field-potential band's upper edge failed its 400 Hz limit at ss and ff,
1.32 V, 0 C, with rhigh wcs at ss and bcs at ff and cap_cmim bcs at both (`ss_cold_high` and `ff_cold_high` of
`sweeps/sweeps.toml`), on the preamp before its injection tail change (P18): 409.0 and 400.9 Hz with +20 mV of
electrode offset and `vint` held, where ss_cold at 1.08 V gave 388 Hz (one `ac` run at each crossing on the
previous preamp and servo, and the first whole run of 2026-12-25). On the present preamp and servo the same
runs give 396.1 and 397.2 Hz, within 1 % of the limit. `make crossings` has not been run on the present servo,
so the table above still holds the first servo's figures.

8 Control logic and model
=========================

The notes of the control logic, its flow and the channel model are listed below. Each comes from the runs of
the `logic`, `flow` and `model` benches while they were built (`signoff sim`, one bench at a time).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - K1
     - OpenROAD stopped on signal 11 while the flow script read its slack and violation counts.
     - The fanout checker is not set up in a fresh session, and `max_fanout_violation_count` reads it.
     - The readout reports the slew, capacitance and fanout violators first.
   * - K2
     - A gate-level reset test would not run in Icarus.
     - Icarus rejects the kit's cell models (an `ifnone` with an edge-sensitive path), and without their
       specify blocks the `delayed_*` nets stay undriven, so every flip-flop reads X.
     - Open. The reset test runs on the RTL only.
   * - K3
     - Stray lines of a command bench's output were taken as figures.
     - `signoff` reads every `NAME=VALUE` line that a command prints.
     - The scripts send all but their figure lines to logs.
   * - K4
     - The model's noise fit gave a negative white term.
     - The servo's noise falls faster than 1/f near the top of the band.
     - The white term comes from the floor and the flicker term from the power over 10 Hz to 7.5 kHz, so the
       model's `.noise` gives the blocks' figure.
   * - K5
     - The model's operating point latched with `ovl` high.
     - The hold stopped the servo outright, so its state had no DC level of its own in the operating point.
     - A hold slows the servo and leaves its DC balance where it is.
   * - K6
     - A gain error of 0.12 to 0.21 dB at ff_hot_low.
     - The input gate current drops across the electrode, changes sign with range, and the divider's current
       moves `vref` through the 10 kOhm reference driver.
     - The electrode is in the preamp block, and the model carries the input bias of each range, the divider
       resistance and the reference gain. The error is 0.037 dB.
   * - K7
     - The model's f_low came out 10 times low.
     - The servo's small-signal behaviour depends on millivolts across its stacks.
     - The servo block takes `out`, `vref` and its state levels from the channel deck.
   * - K8
     - With any supply dependence in the model's input current, the model's AC gain fell to about -3 dB
       (OpenVAF with ngspice).
     - Not found.
     - The input bias current is constant, so the model does not show the gate current switching on at
       power-up. Open.
   * - K9
     - The logic bench released the power-on settle 15 cycles early and read its overload timer short.
     - The bridge from the analog clock passed an unknown level inside each 5 ns edge, and Icarus counted
       0 to x and x to 1 as two rising edges.
     - The clock is a digital oscillator. The whole 4.02 s sequence with the 1.32 s counts then runs in about
       65 s of CPU, and all 30 checks pass around the model.
   * - K10
     - ngspice prints an rhigh `vmax` warning in every channel run.
     - The kit's rhigh passes its body to the r3_cmc control terminal, whose model warns when |V(i1,c)| passes
       `vmax`, 9.9e9 V by default. Only discarded Newton trials reach that. The count moved with the
       convergence path and stayed with the body on `vdd`.
     - None. The body on `vss`, the substrate, is correct.
   * - K11
     - The `model` bench gives no value at ss_cold and ff_hot (whole run, extracted preamp).
     - At ss_cold the servo block deck, with `vint` held and `settle` high, finds no operating point. At
       ff_hot one of the preamp block deck's bisection points falls back to a transient operating point.
     - Open. At tt and ff_hot_low the fitted model's 1 kHz gain lies within 0.0008 and 0.0051 dB of the
       channel's.
