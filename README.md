# kedbandpreamp

kedbandpreamp is one DC-coupled recording channel for an implantable multichannel neural recording chip on
IHP SG13G2. Every device is sg13_lv, on a 1.08 to 1.32 V rail shared with the multiplexer and ADC logic, from
0 to 70 C. The electrode drives the gate of a PMOS-input folded-cascode preamplifier directly. A subthreshold
servo integrator with PMOS pseudo-resistors takes the place of input capacitors and removes the electrode's DC
offset by injecting a current into the preamplifier's folding nodes. Cascoded bias mirrors with a range pin
give a low-power field-potential band, and a two-stage Miller buffer drives the 2 pF column line.

The whole channel is built from transistors and the kit's passives. Its servo compares `out` with `vref` in a
difference amplifier and integrates through a pseudo-resistor stack onto `C_int`; in settle a switch shorts
that stack, so the state at the end of settle is the normal state. The preamplifier is drawn in Magic, passes
DRC and LVS, and every channel bench simulates its extracted netlist. Sections 3 and 4 say what is met and
what is open.

## 1 Block diagram

The diagram below shows the signal path and the two loops.

```
  tissue                                  preamp                            buffer
  vref --[+20 mV]--[200k]--[3100p||85M]--- in ---|+ \                         |\
                                                  |  OTA >-- vo1 --+-----------| >-----+--- out
                                            +----|- /   ^          |           |/      |    2 pF
                                            |     injection pair  C_band              |
                                           inn          ^         + lfp: C_lfp         |
                                            +--- R2 ----|----------------------------- +
                                           R1           |                              |
                                            |     low-pass <- follower <- vint <- R_p <- difference <--+
                                          vref    (R_lp, C_lp)             C_int  (settle   amplifier
                                                                                   switch)  on vref
```

The leaf cells are xschem schematics in `cells/`, one block a file. `cells/channel.spice` joins them with
estimated wire loads between the blocks. The injection pair's other gate, `vlp_reference`, is tied to `vref`.

| Cell | Contents |
|---|---|
| `bias` | cascoded NMOS sinks from `iref`, range scaling by `lfp`, settle gate level from a replica |
| `preamp` | folded-cascode OTA with a booster and a start-up, degenerated weak-inversion injection pair on an uncascoded tail, whose degeneration rises 16 times with `lfp`, rhigh divider, `C_band`, switched `C_lfp`; drawn by `layout/preamp.tcl` |
| `servo` | difference amplifier on `out` and `vref` with its gain resistor on a replica level, `R_p` stack into `C_int`, slowly opening PMOS settle switch across it whose gate rests 0.3 V over `drive`, minimum follower on `vint` with its drain held near `vint`, threshold-cancelling `R_lp` and `C_lp` into the injection gate, `R_p` gates on `drive` through an NMOS and a PMOS pass, hold on `ovl` |
| `buffer` | two-stage Miller follower for 2 pF |
| `overload` | window comparator on `out`: `ovl` above the window, `under` below it |

The channel's pins are listed below.

| Pin | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `in` | input | electrode |
| `vref` | input | 0.45 V: electrode return, gain foot, servo target, injection reference |
| `vpr` | input | 0.66 V at every corner; not connected in this servo, whose `R_p` gates sit on `drive` |
| `iref` | input | 1.0 uA into the pin, counted in channel power |
| `lfp` | input | 0 full band, `vdd` field-potential band |
| `settle` | input | `vdd` shorts the `R_p` stack and overrides the hold; after it falls the switch opens over about 30 ms |
| `ovl` | output | `out` is above its window and the servo holds |
| `under` | output | `out` is below its window; it does not hold the servo |
| `out` | output | column line and ADC, 2 pF |

## 2 Tools and commands

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem,
Magic, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, and the IHP
SG13G2 kit under `PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until
then the run ends in SIGNOFF OPEN, and every open item stands in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells and runs the `tone`, `ac` and `noise` benches at tt, printing their figures |
| `make test` | the measurement tests, the preamplifier's layout, then `signoff run` whole on each configuration in `signoff/`, then the open items |

`.ci/run` installs what the project uses and calls `make test`. `signoff/kedbandpreamp.limits.toml` is the
project's copy of the locked limits. `signoff/kedbandpreamp.toml` judges the whole channel, and
`signoff/preamp.toml` judges the drawn preamplifier alone (DRC, LVS and one row on its extracted netlist).
`make layout` draws the preamplifier into `build/layout/`, extracts it, and joins each transistor's fingers
(`layout/merge_fingers.py`) into the netlist that the channel's benches simulate; `make layout_plot` renders
the layout's picture. `make crossings` runs the block benches at the crossings of supply, temperature and
process outside CI, through `sweeps/sweeps.toml`; its results are in the design notes, section 7.
`make equilibrium` runs the free channel for 1 s at tt, ss_cold and ff_hot with the servo's `C_int` and
`C_lp` scaled down 100 times (`sweeps/equilibrium.toml`), so that the normal-mode loop reaches its own DC
state; it is outside CI and signs nothing off.

The control logic is `rtl/control.sv`, a 100 kHz synchronous design with a range synchroniser, a settle
sequencer and an overload timer that takes both `ovl` and `under`. The `logic` bench runs its reset test in
Icarus and then drives the channel model through ngspice's `d_cosim`, and `flow/run_flow.sh` takes it through
the stock OpenROAD flow at the slow and fast corners with a 5 % derate. `make logic_rtl` runs its own sequence
bench in Icarus. The Verilog-A model is `models/channel_model.va`. The `model` bench fits it at each corner from
runs of the leaf cells, and `make model_records` runs the long records on it outside CI.

The benches are plain ngspice decks in `benches/`. `benches/fixture.sp` holds the electrode, the supply with its
square wave, the reference driver of 10 kOhm, the control drivers and the load. `benches/measure.py` takes the
figures from what the decks write, and `tests/test_measure.py` holds its known-answer tests.

## 3 Results

The figures below come from one whole `signoff run signoff/kedbandpreamp.toml` of the present channel, after
the injection tail change (design notes, P18), with the preamp simulated from its extracted layout (fingers
joined) and the other blocks from their schematics. Each names its bench and corner, with +20 mV of electrode
offset unless the row names -20 mV. Every operating point is solved with `settle` high; the transient benches
release `settle` at 10 us, or at 1 ms in `psrr_square`, and judge the free channel, and the small-signal benches
hold `vint` at its settle level, or hold nothing in the rows of the free DC state, which run at ff_hot and
ff_hot_low alone (section 5). A dash marks a run that gave no figure: at ff_hot_low with -20 mV in full band the
held operating points of `ac` and of `lg_servo` with settle low fall back to transient ones, `overload` after
+200 mV at ss_cold stops on a time step too small at the overload's onset, and the `model` bench's preamp block
finds no operating point at ff_hot and ff_hot_low. The rows of the field-potential band with -20 mV run at ss_cold
alone, where the servo's range is least. `lg_buffer` skips the direct Newton iteration, without which its held
point at ss_cold in the field-potential band fell back likewise (design notes, C16).

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Bench |
|---|---|---|---|---|---|---|
| Tone gain at 1 kHz with supply square wave | 42 to 46 dB | 44.14 | 44.28 | 43.15 | 43.79 | `tone` |
| Tone gain, field-potential band (stretch) | 27 to 38 dB | 33.81 | 35.02 | 34.21 | 32.61 | `tone`, lfp 1 |
| Gain at 1 kHz, full band | 42 to 46 dB | 44.17 | 44.31 | 43.21 | 43.83 | `ac`, lfp 0 |
| Lower corner, full band | at most 1 Hz | 0.047 | 0.0051 | 0.65 | 0.51 | `ac`, lfp 0 |
| Lower corner, field-potential band | at most 1 Hz | 0.040 | 0.0042 | 0.74 | 0.42 | `ac`, lfp 1 |
| Lower corner with -20 mV electrode offset, full and field-potential band | at most 1 Hz | 0.039, 0.027 | 0.0027, 0.00092 | 0.83, 1.05 | -, 1.06 | `ac` |
| Lower corner at the free DC state, full band, +20 and -20 mV | at most 1 Hz |  |  | 0.81, 0.89 | 0.60, 0.68 | `ac`, `vint_hold` 0 |
| Lower corner at the free DC state, field-potential band, +20 and -20 mV | at most 1 Hz |  |  | 0.80, 1.13 | 0.59, 1.08 | `ac`, `vint_hold` 0 |
| Upper corner, full band | at least 7.3 kHz | 12.48 | 15.08 | 12.82 | 8.78 | `ac`, lfp 0 |
| Upper corner, field-potential band | 200 to 400 Hz | 318 | 378 | 351 | 271 | `ac`, lfp 1 |
| Input noise, 10 Hz to 7.5 kHz | at most 5 uV | 4.46 | 4.20 | 5.07 | 5.04 | `noise` |
| Supply rejection at 1 kHz | at least 50 dB | 57.41 | 59.38 | 50.43 | 53.21 | `psrr` |
| Supply rejection at 1 kHz with -20 mV, free channel | at least 50 dB | 70.93 | 61.93 | 64.74 | 64.24 | `psrr_square` |
| Power, full band | at most 60 uW | 48.4 |  |  |  | `power`, lfp 0 |
| Power, field-potential band (stretch) | at most 15 uW | 13.1 |  |  |  | `power`, lfp 1 |
| Output less `vref`, +20 and -20 mV electrode offset | within 50 mV | -2.2, -20.6 | -14.5, -36.1 | 28.2, 3.3 | 21.7, 0.1 | `offset`, 150 ms after release |
| Gain-loop margin, full band, settle low and high | at least 45 deg | 86.3, 65.7 | 85.7, 70.5 | 79.0, 66.1 | 74.3, 60.9 | `lg_main`, lfp 0 |
| Gain-loop margin, field-potential band, settle low and high | at least 45 deg | 88.2, 77.8 | 92.1, 79.3 | 83.8, 89.4 | 75.1, 84.6 | `lg_main`, lfp 1 |
| Servo-loop margin, full band, settle low and high | at least 45 deg | 87.2, 64.2 | 89.2, 69.0 | 79.5, 63.7 | 74.6, 58.1 | `lg_servo`, lfp 0 |
| Servo-loop margin, field-potential band, settle low and high | at least 45 deg | 86.9, 53.3 | 89.2, 56.3 | 81.9, 60.9 | 70.9, 54.9 | `lg_servo`, lfp 1 |
| Servo-loop margin with -20 mV, full band, settle low and high | at least 45 deg | 86.8, 71.4 | 89.6, 85.6 | 79.8, 69.5 | -, 66.3 | `lg_servo`, lfp 0 |
| Servo-loop margin with -20 mV, field-potential band, settle low and high | at least 45 deg | 87.9, 70.3 | 98.3, 96.3 | 84.1, 49.3 | 64.3, 41.4 | `lg_servo`, lfp 1 |
| Servo-loop margin at the free DC state, full band, +20 and -20 mV | at least 45 deg |  |  | 74.7, 74.1 | 71.3, 60.4 | `lg_servo`, `vint_hold` 0 |
| Servo-loop margin at the free DC state, field-potential band, +20 and -20 mV | at least 45 deg |  |  | 77.7, 81.3 | 67.3, 63.7 | `lg_servo`, `vint_hold` 0 |
| Buffer margin, full band and field-potential band | at least 45 deg | 77.5, 67.5 | 83.6, 70.0 | 64.8, 63.4 | 79.2, 68.2 | `lg_buffer` |
| Power-up to `out` within 50 mV of `vref` | at most 50 ms | 14.9 | 14.0 | 21.9 | 37.5 | `startup` |
| Output step when settle falls, full and field-potential band (project row) | within 25 mV | 0.04, 1.22 | -0.03, 1.63 | 0.59, 1.12 | 1.30, 0.91 | `release` |
| Largest departure over 50 ms after settle falls, both bands (project row) | within 50 mV | 5.8, -7.9 | -15.5, -16.8 | 33.0, 1.1 | 29.6, 3.3 | `release` |
| Recovery after a 2 ms overload, +200 and -200 mV (project row) | at most 10 ms | 0.64, 3.65 | -, 1.35 | 0.54, 14.85 |  | `overload` |
| Recovery after a range change (project row), with settle still raised; the channel records again when the control logic lowers settle 1.32 s after the request | at most 10 ms | 2.8 |  |  |  | `range` |
| Model's 1 kHz gain against the channel's | within 0.5 dB | 0.0003 | 0.0029 | - | - | `model` |
| Field-potential band with -20 mV: upper corner (project row) | 200 to 400 Hz |  | 383 |  |  | `ac`, lfp 1 |
| Field-potential band with -20 mV: tone gain (project row) | 27 to 38 dB |  | 35.25 |  |  | `tone`, lfp 1 |
| Field-potential band with -20 mV: output less `vref` (project row) | within 50 mV |  | -93.3 |  |  | `offset`, lfp 1 |
| Field-potential band with -20 mV: output step and largest departure after settle falls (project rows) | within 25 and 50 mV |  | -0.19, -93.2 |  |  | `release`, lfp 1 |
| Field-potential band with -20 mV: gain-loop margin, settle low and high (project row) | at least 45 deg |  | 92.4, 92.4 |  |  | `lg_main`, lfp 1 |
| Field-potential band with -20 mV: buffer margin (project row) | at least 45 deg |  | 73.9 |  |  | `lg_buffer`, lfp 1 |

The offset sigma over 30 mismatch samples at tt is 2.88 mV against a stretch limit of 10 mV. `make equilibrium`
has not been run on the present preamp; on the previous one, with the servo's capacitors scaled down 100 times
and a 1 s record, it ended with `out` at +5.6 and -12.6 mV from `vref` at tt, -5.0 and -29.6 mV at ss_cold and
+29.4 and +7.5 mV at ff_hot with +20 and -20 mV of electrode offset, within 9.3 mV of that channel's `offset`
bench. The noise table splits the noise by block and device group at each corner.

The same run gives the control logic's rows. Its reset test leaves no unknown output, the logic bench makes 30
checks around the channel model with no failure, and the stock flow routes the logic with no violation,
7998.6 ns of setup slack at the slow corner and 0.128 ns of hold slack at the fast one, both with a 5 % derate
(`logic`, `flow`, RTL and its routed netlist). Its fault check stopped, since the planted faults' patches no
longer applied to the changed preamp files. With the patches made again, the fault check of the `.ci/run`
named below caught `divider_length` and `under_ignored`, and `injection_reference` stays a listed miss
(section 4).

The drawn preamplifier alone (`signoff run signoff/preamp.toml`) has no DRC error, matches its schematic, and
passes its transconductance row from its extracted netlist. Its area is 75,641 um^2.

The whole run above took 57.4 minutes of wall time on 8 cores, 3375 s of it in the spec stage. The last
`.ci/run` on a clean clone with an empty HOME whose time was recorded here, at the commit that adds design note
S38 to the present channel, took 3101 s, 2774 s of it in the channel's spec stage, with SIGNOFF OPEN for the
channel, every open item listed, and SIGNOFF PASS for the drawn preamp. Each CI run prints its own time on its
closing line.

## 4 Open items

At the four sign-off corners with +20 mV of electrode offset, the channel meets every binding row at tt and
ss_cold, and every loop margin, band edge, supply rejection, start-up and release row at each of those four
corners. With -20 mV of electrode offset it meets the supply rejection at every corner. With -20 mV elsewhere,
at the free DC state and at the crossings outside those corners it does not meet every row. The open items are
listed below.

1. Noise is 5.07 uV at ff_hot and 5.04 uV at ff_hot_low against 5 uV. The preamp and its bias give 85 % of it
   and more (noise table, design notes P17).
2. After a -200 mV overload the output takes 14.85 ms to return within 50 mV at ff_hot, against 10 ms, and after
   +200 mV at ss_cold the `overload` run stops on a time step too small (design notes, S29 and P18).
3. The model bench gives no figure at ff_hot and ff_hot_low, where one of the preamp block's operating points
   falls back to a transient one (design notes, K11). The model's defaults are the previous preamp's fit.
4. With -20 mV of electrode offset in the field-potential band the lower corner is 1.05 Hz at ff_hot and 1.06 Hz
   at ff_hot_low with `vint` held, and 1.13 and 1.09 Hz at the free DC state, against 1 Hz. With settle high the
   servo's margin there is 41.4 deg at ff_hot_low, against 45 deg, and in full band at ff_hot_low the held `ac`
   and `lg_servo` runs give no figure (design notes, S33, S38 and P18).
5. In the field-potential band at ss_cold with -20 mV, `vint` sits at 1.037 V on 1.08 V, at the difference
   amplifier's ceiling, and `out` rests 93 mV under `vref` (`offset` and `release`), against 50 mV (design
   notes, S37).
6. With -20 mV at ff_hot_low the field-potential band's upper edge is 182 Hz with `vint` held and 178 Hz at the
   free DC state, under its 200 Hz floor. Only the row at ss_cold judges the upper edge at -20 mV, and the cause
   at ff_hot_low is not yet worked out (design notes, S36 and P18).
7. The planted fault `injection_reference` cannot be drawn: the layout script finds no device for the port
   that the slip leaves bare (design notes, D8). It stays a listed miss.
8. `vpr` does not set `R_p`, no deadband stage was built, and the field-potential band does not lower `f_low`
   (design notes, S24, S28). The model's long records have not been run on the present channel, and the
   datasheet is not written.
9. `make crossings` has not been run on the present servo, and its last results (design notes, section 7) are
   the first servo's. The field-potential band's upper edge, which failed its 400 Hz limit at ss and ff,
   1.32 V, 0 C on the preamp before its injection tail change (409.0 and 400.9 Hz), is 396.1 and 397.2 Hz there
   on the present one, within 1 % of the limit (two `ac` runs with +20 mV and `vint` held).
10. `.ci/run` took 52 minutes on 8 cores on the present channel, against an aim of 30.

`signoff/pending` lists each open item with its reason.

## 5 Simulation method

Every bench solves its operating point with `settle` high. The `R_p` stack is then shorted, the servo is
proportional, and ngspice solves the channel directly, with GMIN of 1e-18 S so that the solver's own
conductances stay off `vint`, and ABSTOL of 1e-16 A, or 1e-14 A in the transient benches, whose free channel
took sub-microsecond steps throughout at 1e-16 A. A bench whose operating point falls back to ngspice's transient one
fails. The transient benches then let `settle` fall through its driver at 10 us and judge the free channel,
with no pin anywhere. The settle switch opens over about 30 ms, so `tone`, `offset`, `overload` and `range` do
their work after 60 ms. The small-signal benches (`ac`, `noise`, `psrr` and the loop-gain benches) hold
`vint` alone at its settle level through 1e22 H, a short at DC and open at every swept frequency, and set
`settle` to their own level. With `vint_hold` at 0 (rows `f_low_free` and `pm_servo_free`) they hold
nothing and solve the free channel's own DC state with `settle` low, in which `R_p` carries the current pushed
into `vint`. `release` bounds the step and drift between the settle state and the free
channel at every corner, and `make equilibrium` gives the free channel's own DC state.

## 6 Documents

The design review keeps each review of the plan and of the landings, with the run that covers each case. The
design notes keep each design failure met while building, with its cause and fix. The noise table gives the
channel's noise by block and device group at each corner.
