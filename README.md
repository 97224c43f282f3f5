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
| `preamp` | folded-cascode OTA with a booster and a start-up, degenerated weak-inversion injection pair whose degeneration rises 16 times with `lfp`, rhigh divider, `C_band`, switched `C_lfp`; drawn by `layout/preamp.tcl` |
| `servo` | difference amplifier on `out` and `vref` with its gain resistor on a replica level, `R_p` stack into `C_int`, slowly opening PMOS settle switch across it whose gate rests 0.3 V over `drive`, minimum follower on `vint` with its drain held near `vint`, threshold-cancelling `R_lp` and `C_lp` into the injection gate, hold on `ovl` |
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

The figures below come from the `signoff run signoff/kedbandpreamp.toml` inside one `.ci/run` on a clean clone
with an empty HOME, at the commit that landed the present servo, with the preamp simulated from its extracted
layout (fingers joined) and the other blocks from their schematics. Each names its bench and corner, with +20 mV
of electrode offset unless the row names -20 mV. Every operating point is solved with `settle` high; the
transient benches release `settle` at 10 us and judge the free channel, and the small-signal benches hold `vint`
at its settle level, or hold nothing in the rows of the free DC state, which run at ff_hot and ff_hot_low alone
(section 5). A dash marks a run that gave no figure. At ss_cold with -20 mV `drive` sits within 0.12 V of `vdd`,
past the servo's range, and the operating points fall back to transient ones (design notes, S35). `lg_buffer`
skips the direct Newton iteration, without which its held point at ss_cold in the field-potential band fell back
likewise (design notes, C16).

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Bench |
|---|---|---|---|---|---|---|
| Tone gain at 1 kHz with supply square wave | 42 to 46 dB | 44.17 | 44.25 | 43.36 | 43.89 | `tone` |
| Tone gain, field-potential band (stretch) | 27 to 38 dB | 33.73 | 34.89 | 34.15 | 32.55 | `tone`, lfp 1 |
| Gain at 1 kHz, full band | 42 to 46 dB | 44.20 | 44.28 | 43.41 | 43.93 | `ac`, lfp 0 |
| Lower corner, full band | at most 1 Hz | 0.052 | 0.0053 | 0.80 | 0.56 | `ac`, lfp 0 |
| Lower corner, field-potential band | at most 1 Hz | 0.040 | 0.0040 | 0.79 | 0.54 | `ac`, lfp 1 |
| Lower corner with -20 mV electrode offset, full and field-potential band | at most 1 Hz | 0.039, 0.027 | -, - | 0.85, 1.10 | 0.58, 0.93 | `ac` |
| Lower corner at the free DC state, full band, +20 and -20 mV | at most 1 Hz | | | 0.98, 0.92 | 0.70, 0.70 | `ac`, `vint_hold` 0 |
| Lower corner at the free DC state, field-potential band, +20 and -20 mV | at most 1 Hz | | | 0.85, 1.16 | 0.59, 0.98 | `ac`, `vint_hold` 0 |
| Upper corner, full band | at least 7.3 kHz | 12.39 | 15.07 | 12.41 | 8.50 | `ac`, lfp 0 |
| Upper corner, field-potential band | 200 to 400 Hz | 321 | 388 | 351 | 242 | `ac`, lfp 1 |
| Input noise, 10 Hz to 7.5 kHz | at most 5 uV | 4.86 | 4.50 | 5.79 | 5.63 | `noise` |
| Supply rejection at 1 kHz | at least 50 dB | 56.56 | 57.77 | 50.92 | 53.07 | `psrr` |
| Power, full band | at most 60 uW | 52.6 | | | | `power`, lfp 0 |
| Power, field-potential band (stretch) | at most 15 uW | 13.5 | | | | `power`, lfp 1 |
| Output less `vref`, +20 and -20 mV electrode offset | within 50 mV | -2.7, -20.7 | -14.3, -36.7 | 26.5, 4.5 | 21.0, 1.0 | `offset`, 150 ms after release |
| Gain-loop margin, full band, settle low and high | at least 45 deg | 86.4, 63.8 | 86.1, 70.2 | 78.2, 60.7 | 72.6, 56.1 | `lg_main`, lfp 0 |
| Gain-loop margin, field-potential band, settle low and high | at least 45 deg | 89.1, 78.7 | 94.0, 81.7 | 83.9, 89.1 | 74.7, 84.2 | `lg_main`, lfp 1 |
| Servo-loop margin, full band, settle low and high | at least 45 deg | 87.0, 62.2 | 89.2, 68.5 | 77.8, 58.0 | 72.7, 53.3 | `lg_servo`, lfp 0 |
| Servo-loop margin, field-potential band, settle low and high | at least 45 deg | 86.8, 53.4 | 89.2, 58.0 | 81.3, 59.1 | 71.4, 54.2 | `lg_servo`, lfp 1 |
| Servo-loop margin with -20 mV, full band, settle low and high | at least 45 deg | 86.6, 70.5 | -, 86.1 | 79.1, 67.3 | 65.3, 64.8 | `lg_servo`, lfp 0 |
| Servo-loop margin with -20 mV, field-potential band, settle low and high | at least 45 deg | 87.8, 70.4 | -, - | 84.0, 49.5 | 66.6, 42.6 | `lg_servo`, lfp 1 |
| Servo-loop margin at the free DC state, full band, +20 and -20 mV | at least 45 deg | | | 72.3, 72.9 | 68.4, 59.6 | `lg_servo`, `vint_hold` 0 |
| Servo-loop margin at the free DC state, field-potential band, +20 and -20 mV | at least 45 deg | | | 76.9, 80.4 | 66.2, 65.4 | `lg_servo`, `vint_hold` 0 |
| Buffer margin, full band and field-potential band | at least 45 deg | 77.5, 67.6 | 83.6, 69.9 | 64.8, 63.3 | 79.2, 68.1 | `lg_buffer` |
| Power-up to `out` within 50 mV of `vref` | at most 50 ms | 14.6 | 14.2 | 20.5 | 37.3 | `startup` |
| Output step when settle falls, full and field-potential band (project row) | within 25 mV | 0.00, 1.25 | -0.03, 1.47 | 0.38, 1.18 | 1.07, 0.93 | `release` |
| Largest departure over 50 ms after settle falls, both bands (project row) | within 50 mV | 5.5, -8.2 | -15.4, -17.2 | 31.1, 1.5 | 29.0, 4.5 | `release` |
| Recovery after a 2 ms overload, +200 and -200 mV (project row) | at most 10 ms | 0.75, 3.45 | 1.35, 1.35 | 0.54, 13.35 | | `overload` |
| Recovery after a range change (project row), with settle still raised; the channel records again when the control logic lowers settle 1.32 s after the request | at most 10 ms | 2.7 | | | | `range` |
| Model's 1 kHz gain against the channel's | within 0.5 dB | 0.0008 | 0.0041 | - | 0.0052 | `model` |

The offset sigma over 30 mismatch samples at tt is 2.55 mV against a stretch limit of 10 mV. `make equilibrium`,
with the servo's capacitors scaled down 100 times and a 1 s record, ends with `out` at +5.6 and -12.6 mV from
`vref` at tt, -5.0 and -29.6 mV at ss_cold and +29.4 and +7.5 mV at ff_hot with +20 and -20 mV of electrode
offset, within 9.3 mV of the `offset` bench, which reads the channel 150 ms after release. The noise table
splits the noise by block and device group at each corner.

The same run gives the control logic's rows. Its reset test leaves no unknown output, the logic bench makes 30
checks around the channel model with no failure, and the stock flow routes the logic with no violation,
7998.6 ns of setup slack at the slow corner and 0.128 ns of hold slack at the fast one, both with a 5 % derate
(`logic`, `flow`, RTL and its routed netlist). The planted faults `divider_length` and `under_ignored` are
caught; `injection_reference` is not (section 4).

The drawn preamplifier alone (`signoff run signoff/preamp.toml`) has no DRC error, matches its schematic, and
passes its transconductance row from its extracted netlist. Its area is 77,691 um^2.

That `.ci/run` took 3566 s of wall time and 413 minutes of user CPU time on 8 cores, SIGNOFF OPEN for the
channel and SIGNOFF PASS for the drawn preamp. Its channel sign-off spent 3080 s in the benches and 458 s in the
fault checks, and the rows at -20 mV and at the free DC state add 40 runs to it. A `signoff run` of the same
channel outside CI took 57.4 minutes and gave the same figures but for `lg_buffer`, whose deck then still tried
the direct Newton iteration first. Each CI run prints its own time on its closing line.

## 4 Open items

At the four sign-off corners with +20 mV of electrode offset, the channel meets every binding row at tt and
ss_cold, and every loop margin, band edge, supply rejection, start-up and release row at each of those four
corners. With -20 mV, at the free DC state and at the crossings outside those corners it does not meet them
all. The open items are listed below.

1. Noise is 5.79 uV at ff_hot and 5.63 uV at ff_hot_low against 5 uV. The preamp and its bias give over 80 %
   of it (noise table, design notes P17).
2. After a -200 mV overload the output takes 13.35 ms to return within 50 mV at ff_hot, against 10 ms
   (design notes, S29).
3. The model bench gives no figure at ff_hot, where one of the preamp block's operating points falls back to
   a transient one (design notes, K11).
4. With -20 mV of electrode offset in the field-potential band at ff_hot, the lower corner is 1.10 Hz with
   `vint` held and 1.16 Hz at the free DC state, against 1 Hz. With settle high the servo's margin there is
   42.6 deg at ff_hot_low, against 45 deg (design notes, S33).
5. At ss_cold with -20 mV, `drive` sits within 0.12 V of `vdd`, past the servo's range, and five of the `ac`
   and `lg_servo` runs there give no figure (design notes, S35). No row judges the supply rejection with
   -20 mV, which a transient of the free channel outside the project's benches puts at 44.7 dB at ss_cold,
   against 50 dB, with the injection pair's tail out of headroom.
6. With -20 mV at ff_hot_low the field-potential band's upper edge is 197 Hz with `vint` held and 189 Hz at
   the free DC state, under its 200 Hz floor, and the full band's is 7.25 kHz at the free DC state, under
   7.3 kHz. No row judges the upper edge at -20 mV, and the cause is not yet worked out (design notes, S36).
7. The planted fault `injection_reference` cannot be drawn: the layout script finds no device for the port
   that the slip leaves bare (design notes, D8). It stays a listed miss.
8. `vpr` does not set `R_p`, no deadband stage was built, and the field-potential band does not lower `f_low`
   (design notes, S24, S28). The model's long records have not been run on the present channel, and the
   datasheet is not written.
9. make crossings has not been run on the present servo; its last results (design notes, section 7) are the
   first servo's; the field-potential band's upper edge fails its 400 Hz limit at ss, 1.32 V, 0 C.
10. `.ci/run` takes 59 minutes on 8 cores, against an aim of 30.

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
