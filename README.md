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
| `servo` | difference amplifier on `out` and `vref` with its gain resistor on a replica level, `R_p` stack into `C_int`, slowly opening settle switch across it, minimum follower on `vint`, threshold-cancelling `R_lp` and `C_lp` into the injection gate, hold on `ovl` |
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

The figures below come from one `signoff run signoff/kedbandpreamp.toml` of the present channel, with the
preamp simulated from its extracted layout (fingers joined) and the other blocks from their schematics. Each
names its bench and corner. Every operating point is solved with `settle` high; the transient benches release
`settle` at 10 us and judge the free channel, and the small-signal benches hold `vint` at its settle level
(section 5). A dash marks a run that gave no figure. The overload figures come from `signoff sim
signoff/kedbandpreamp.toml overload` at each corner after the overload's edges were lengthened to 100 us
(design notes, C15) and `settle` was made to rise, as the control logic raises it, once the overload has
lasted its 1 ms count. The `offset` bench now takes time steps of up to 1 ms; at tt it then reads -0.65 and
-19.21 mV (`signoff sim`), against -0.45 and -18.97 mV with 50 us steps in the whole run.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Bench |
|---|---|---|---|---|---|---|
| Tone gain at 1 kHz with supply square wave | 42 to 46 dB | 44.17 | 44.25 | 43.36 | 43.89 | `tone` |
| Tone gain, field-potential band (stretch) | 27 to 38 dB | 33.73 | 34.88 | 34.15 | 32.55 | `tone`, lfp 1 |
| Gain at 1 kHz, full band | 42 to 46 dB | 44.20 | 44.28 | 43.41 | 43.93 | `ac`, lfp 0 |
| Lower corner, full band | at most 1 Hz | 0.037 | 0.0057 | 0.80 | 0.54 | `ac`, lfp 0 |
| Lower corner, field-potential band | at most 1 Hz | 0.029 | 0.0047 | 0.81 | 0.50 | `ac`, lfp 1 |
| Upper corner, full band | at least 7.3 kHz | 12.39 | 15.07 | 12.44 | 8.85 | `ac`, lfp 0 |
| Upper corner, field-potential band | 200 to 400 Hz | 322 | 388 | 352 | 254 | `ac`, lfp 1 |
| Input noise, 10 Hz to 7.5 kHz | at most 5 uV | 4.84 | 4.49 | 5.72 | 5.60 | `noise` |
| Supply rejection at 1 kHz | at least 50 dB | 56.57 | 57.77 | 50.95 | 53.08 | `psrr` |
| Power, full band | at most 60 uW | 52.6 | | | | `power`, lfp 0 |
| Power, field-potential band (stretch) | at most 15 uW | 13.5 | | | | `power`, lfp 1 |
| Output less `vref`, +20 and -20 mV electrode offset | within 50 mV | -0.5, -19.0 | -13.4, -36.1 | 37.5, 10.4 | 26.6, 3.4 | `offset`, 150 ms after release |
| Gain-loop margin, full band, settle low and high | at least 45 deg | 86.4, 66.7 | 86.1, 72.0 | 79.6, 66.9 | 75.2, 69.5 | `lg_main`, lfp 0 |
| Gain-loop margin, field-potential band, settle low and high | at least 45 deg | 91.5, 80.2 | 94.9, 82.9 | 84.6, 91.1 | 74.0, 86.6 | `lg_main`, lfp 1 |
| Servo-loop margin, full band, settle low and high | at least 45 deg | 89.2, 65.0 | 90.1, 70.2 | 79.3, 64.1 | 75.0, 66.3 | `lg_servo`, lfp 0 |
| Servo-loop margin, field-potential band, settle low and high | at least 45 deg | 89.2, 54.9 | 90.2, 59.1 | 82.6, 60.9 | 70.0, 56.4 | `lg_servo`, lfp 1 |
| Buffer margin, full band and field-potential band | at least 45 deg | 77.3, 67.4 | 83.5, 69.8 | 64.5, 63.0 | 78.4, 68.0 | `lg_buffer` |
| Power-up to `out` within 50 mV of `vref` | at most 50 ms | 14.4 | 14.2 | 22.0 | 39.6 | `startup` |
| Output step when settle falls, full and field-potential band (project row) | within 25 mV | 0.02, 1.21 | -0.04, 1.42 | 0.38, 1.12 | 1.03, 0.89 | `release` |
| Largest departure over 50 ms after settle falls, both bands (project row) | within 50 mV | 5.9, -6.7 | -14.8, -16.6 | 34.1, 4.6 | 30.6, 6.0 | `release` |
| Recovery after a 2 ms overload, +200 and -200 mV (project row) | at most 10 ms | 0.75, 3.15 | 1.35, 1.35 | 0.55, 12.35 | | `overload`, `signoff sim` |
| Recovery after a range change (project row) | at most 10 ms | 2.5 | | | | `range` |
| Model's 1 kHz gain against the channel's | within 0.5 dB | 0.0008 | - | - | 0.0051 | `model` |

The offset sigma over 30 mismatch samples at tt is 3.05 mV against a stretch limit of 10 mV. `make equilibrium`,
with the servo's capacitors scaled down 100 times and a 1 s record, ends at +13.7, -6.1 and +56.3 mV at tt,
ss_cold and ff_hot with +20 mV of electrode offset, 14.2, 7.3 and 18.9 mV from the `offset` bench, which reads
the channel 150 ms after release. The noise table splits the noise by block and device group at each corner.

The same run gives the control logic's rows. Its reset test leaves no unknown output, the logic bench makes 30
checks around the channel model with no failure, and the stock flow routes the logic with no violation,
7998.6 ns of setup slack at the slow corner and 0.128 ns of hold slack at the fast one, both with a 5 % derate
(`logic`, `flow`, RTL and its routed netlist). The planted faults `divider_length` and `under_ignored` are
caught; `injection_reference` is not (section 4).

The drawn preamplifier alone (`signoff run signoff/preamp.toml`) has no DRC error, matches its schematic, and
passes its transconductance row from its extracted netlist. Its area is 77,691 um^2.

The whole `signoff run signoff/kedbandpreamp.toml` took 30.2 minutes of wall time and 190 minutes of CPU time
on 8 cores, 23.7 minutes of it in the benches; the 30 `offset` mismatch samples, then run with 50 us steps,
were the largest share. The
longest single bench run is `tone` in the field-potential band at tt, about 3 minutes of CPU time. `.ci/run`
on a clean clone with an empty HOME took 1879 s of wall time and 188 minutes of CPU time on 8 cores at the
commit that took the leakage fix back (SIGNOFF OPEN for the channel, SIGNOFF PASS for the drawn preamp). Each
CI run prints its own time on its closing line.

## 4 Open items

The channel meets every binding row at tt and ss_cold, and every loop margin, band edge, supply rejection,
start-up and release row at every corner. The open items are listed below.

1. Noise is 5.72 uV at ff_hot and 5.60 uV at ff_hot_low against 5 uV. The preamp and its bias give over 85 %
   of it (noise table, design notes P17).
2. After a -200 mV overload the output takes 12.35 ms to return within 50 mV at ff_hot, against 10 ms
   (design notes, S29).
3. The model bench gives no figure at ss_cold and ff_hot, where one of its block decks finds no operating
   point (design notes, K11).
4. The free channel's own DC state, from `make equilibrium`, lies 14.2 and 18.9 mV from the `offset` bench at
   tt and ff_hot, and at ff_hot 56.3 mV from `vref`, past the offset limit. The current pushed into `vint`,
   0.94 pA at ff_hot from the settle switch's gate and the follower's drain, is the cause; a fix that cut it
   to 88 fA broke other rows and was taken back (design notes, S30, S31).
5. The planted fault `injection_reference` cannot be drawn: the layout script finds no device for the port
   that the slip leaves bare (design notes, D8). It stays a listed miss.
6. `vpr` does not set `R_p`, no deadband stage was built, and the field-potential band does not lower `f_low`
   (design notes, S24, S28). The crossings and the model's long records have not been run on the present
   channel, and the datasheet is not written.
7. `.ci/run` takes 31 minutes on 8 cores, against an aim of 30.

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
`settle` to their own level. `release` bounds the step and drift between the settle state and the free
channel at every corner, and `make equilibrium` gives the free channel's own DC state.

## 6 Documents

The design review keeps each review of the plan and of the landings, with the run that covers each case. The
design notes keep each design failure met while building, with its cause and fix. The noise table gives the
channel's noise by block and device group at each corner.
