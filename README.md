# kedbandpreamp

kedbandpreamp is one DC-coupled recording channel for an implantable multichannel neural recording chip on
IHP SG13G2. Every device is sg13_lv, on a 1.08 to 1.32 V rail shared with the multiplexer and ADC logic, from
0 to 70 C. The electrode drives the gate of a PMOS-input folded-cascode preamplifier directly. A subthreshold
servo integrator with PMOS pseudo-resistors takes the place of input capacitors and removes the electrode's DC
offset by injecting a current into the preamplifier's folding nodes. Cascoded bias mirrors with a range pin
give a low-power field-potential band, and a two-stage Miller buffer drives the 2 pF column line.

This is a first cut. The whole channel is built from transistors and the kit's passives, and it amplifies its
tone at every corner. The preamplifier is drawn in Magic and passes DRC and LVS. The servo of the revised plan,
which must replace the first cut's servo, is not built yet. Sections 3 and 4 say what is met and what is open.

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
                                            |     low-pass <- vint <- integrator <-----+
                                          vref                         (pseudo-R, C_int, replica)
```

The leaf cells are xschem schematics in `cells/`, one block a file. `cells/channel.spice` joins them with
estimated wire loads. The injection pair's reference gate is tied to `vref` in the channel until the revised
servo drives it.

| Cell | Contents |
|---|---|
| `bias` | cascoded NMOS sinks from `iref`, range scaling by `lfp`, settle gate level from a replica |
| `preamp` | folded-cascode OTA with a booster and a start-up, degenerated weak-inversion injection pair whose degeneration rises 16 times with `lfp`, rhigh divider, `C_band`, switched `C_lfp`; drawn by `layout/preamp.tcl` |
| `servo` | subthreshold OTA integrator, pseudo-resistor stacks, `C_int`, replica input, output low-pass, three-level gate switch |
| `buffer` | two-stage Miller follower for 2 pF |
| `overload` | window comparator on `out`: `ovl` above the window, `under` below it |

The channel's pins are listed below.

| Pin | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `in` | input | electrode |
| `vref` | input | 0.45 V: electrode return, gain foot, servo target, injection reference |
| `vpr` | input | pseudo-resistor gate in normal operation, 0.66 V at every corner |
| `iref` | input | 1.0 uA into the pin, counted in channel power |
| `lfp` | input | 0 full band, `vdd` field-potential band |
| `settle` | input | `vdd` for fast settle, which overrides hold |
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
`make layout` draws the preamplifier into `build/layout/`, and `make layout_plot` renders
`doc/preamp_layout.png`. `make crossings` runs the block benches at the crossings of supply, temperature and
process outside CI, through `sweeps/sweeps.toml`; its results are in section 7 of `doc/design_notes.rst`.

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

The figures below come from one `signoff run signoff/kedbandpreamp.toml` over the schematic netlists of the
leaf cells. Each names its bench and corner. Every bench but `startup`, `overload` and `range` starts from the
settle-mode state held through 1e22 H (section 5), not from the channel's normal-mode equilibrium. Those three
ramp the supply from 0 V, hold settle high for 20 ms, and judge the output's mean over each 1 kHz tone period.
`overload` drives 200 mV of either sign into the electrode for 2 ms at 25 ms, and `range` flips `lfp` at 25 ms
with settle raised from 24 to 30 ms. A dash marks a run that found no state, or, for those three, a channel
that did not settle.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Bench |
|---|---|---|---|---|---|---|
| Tone gain at 1 kHz with supply square wave | 42 to 46 dB | 44.02 | 44.12 | 43.54 | 43.76 | `tone` |
| Gain at 1 kHz, full band | 42 to 46 dB | 44.04 | 44.16 | - | 43.75 | `ac`, lfp 0 |
| Lower corner, full band | at most 1 Hz | 0.0060 | 0.00027 | - | 0.133 | `ac`, lfp 0 |
| Lower corner, field-potential band | at most 1 Hz | - | - | 0.29 | 0.134 | `ac`, lfp 1 |
| Upper corner, full band | at least 7.3 kHz | 10.18 | 12.57 | - | 7.67 | `ac`, lfp 0 |
| Upper corner, field-potential band | 200 to 400 Hz | - | - | 367 | 283 | `ac`, lfp 1 |
| Input noise, 10 Hz to 7.5 kHz | at most 5 uV | 17.0 | 15.9 | - | 12.4 | `noise` |
| Supply rejection at 1 kHz | at least 50 dB | 57.95 | 58.42 | - | 56.47 | `psrr` |
| Power, full band | at most 60 uW | 37.2 | | | | `power`, lfp 0 |
| Power, field-potential band (stretch) | at most 15 uW | - | | | | `power`, lfp 1 |
| Gain-loop margin, full band, settle low and high | at least 45 deg | 86.7, 78.6 | 85.8, 77.1 | - | - | `lg_main`, lfp 0 |
| Gain-loop margin, field-potential band, settle low and high | at least 45 deg | - | - | 111.6, 110.3 | 107.4, 106.5 | `lg_main`, lfp 1 |
| Servo-loop margin, full band, settle low and high | at least 45 deg | 92.7, 72.7 | 93.6, 71.3 | - | - | `lg_servo`, lfp 0 |
| Servo-loop margin, field-potential band, settle low and high | at least 45 deg | - | - | 93.9, 82.9 | 91.6, 83.8 | `lg_servo`, lfp 1 |
| Buffer margin, full band | at least 45 deg | 79.6 | 86.0 | 68.1 | - | `lg_buffer`, lfp 0 |
| Buffer margin, field-potential band | at least 45 deg | - | - | 62.9 | 69.0 | `lg_buffer`, lfp 1 |
| Power-up to `out` within 50 mV of `vref` | at most 50 ms | - | 16.6 | - | - | `startup` |
| Output step when settle falls (project row) | within 25 mV | - | 16.7 | - | | `startup` |
| Largest departure after settle falls (project row) | within 50 mV | - | 29.5 | - | | `startup` |
| Recovery after a 2 ms overload, +200 and -200 mV (project row) | at most 10 ms | - | 0.50, - | - | | `overload` |
| Recovery after a range change (project row) | at most 10 ms | - | | | | `range` |

The `offset` bench gives `out` less `vref` of -2.2 mV at tt and -1.3 mV at ss_cold for an electrode offset of
+20 mV. The -20 mV runs at those corners and every run at ff_hot and ff_hot_low end in a transient operating
point after the hold. Over 30 mismatch samples at tt one stops on a time step too small and one ends at
+724 mV, and the other 28 give a sigma of 20.9 mV against a stretch limit of 10 mV. `doc/noise.rst` splits
the noise by block.

The same run gives the control logic's rows. Its reset test leaves no unknown output, and the stock flow
routes it with no violation, 7998.9 ns of setup slack at the slow corner and 0.124 ns of hold slack at the fast
one, both with a 5 % derate (`logic`, `flow`, RTL and its routed netlist). Around the model, with its default
parameters from the ff_hot_low fit, the logic bench makes 30 checks and 10 of them fail (section 4). The
model's 1 kHz gain is within 0.037 dB of the transistor channel's at ff_hot_low (`model`, model against
schematic). At tt and ss_cold its preamp block finds no balance in the field-potential band, and at ff_hot the
channel deck finds no held state, so those three runs give no figure.

The drawn preamplifier alone (`signoff run signoff/preamp.toml`) has no DRC error, matches its schematic, and
gives a transconductance from `in` to `vo1` of 136.5 uS at tt, 148.8 at ss_cold, 120.1 at ff_hot and 120.0 at
ff_hot_low against at least 105 uS, all from its extracted netlist. Its area is 70,372 um^2.

The longest single bench run is `tone` at tt, 43.1 s of CPU time (`signoff sim signoff/kedbandpreamp.toml
tone --corner tt`); `startup` at tt took 30.0 s, the four `lg_servo` runs at tt 107.6 s together and `noise`
at tt 38.7 s. `.ci/run` on a clean clone with an empty HOME took 1017 s of wall time and 121 minutes of CPU
time on 8 cores at the commit that added the control logic, its flow and the model. Nearly all of it
is the two `signoff run`s. Each CI run prints its own time on its closing line.

## 4 Open items

The channel meets its tone row at every corner and its power row, and every loop margin that has a figure.
Five faults stand out.

1. The first cut's servo is wrong for a DC-coupled channel. Its figures come from a state found with settle
   high and then held. Released at tt, the free channel drifted +110 mV in 0.25 s and was still rising, and
   its 0.09 um^2 input pair gives over 90 % of the noise, 17.0 uV at tt against 5 uV. After power-up it
   leaves `out` at its lower rail at tt, ff_hot and ff_hot_low (S14). The servo of the revised plan is not
   built yet: three drafts and two studies reached no working state at every corner (`doc/design_notes.rst`,
   S8 to S13 and S16).
2. The input pair's gate current, 56 to 307 pA over the corners, charges the electrode's 3100 pF through its
   85 MOhm for 0.26 s after power-up, which moves `out` by volts unless the servo follows it. This binds the
   startup and release rows whatever the servo (S17).
3. At ff_hot in full band, and at tt and ss_cold in the field-potential band, the benches find no state
   (section 5), so those rows give no figure.
4. The binding rows still simulate the schematic preamplifier. With the extracted one, the whole run took more
   than 38 minutes.

5. In the field-potential band the preamplifier's start-up circuit does not release at tt and ss_cold (S18),
   so the model bench finds no balance there, and around the model's ff_hot_low fit the logic bench misses
   10 of its 30 checks, because the output is still off its window where they read it (S17, S18).

The planted circuit fault that moves a figure of the model is not built yet. `signoff/pending` lists each
open item with its reason.

## 5 Simulation method

ngspice finds no operating point with the pseudo-resistor gates on `vpr`, where the servo's nodes rest on
femtoampere currents, and with settle high it finds one only in some runs. Every bench therefore first finds
the settle-mode state by bisection on `vlp`, held through 1 Ohm, until `vint` equals `vlp`. It then holds the
servo's state nodes `vint`, `sum`, `vlp` and `replica` through 1e22 H, which is a short at DC and open at every
frequency swept, and sets settle to the bench's level. In a transient the held inductors carry their operating
currents, at most a few picoamperes. The figures are therefore those of the channel just after settle falls.
A bench fails where the bisection leaves `out` more than 100 mV from `vref`, or where ngspice falls back to a
transient operating point after the hold.

## 6 Documents

`doc/design_review.rst` keeps the review of the plan, of the revised servo and of the first landing, with the
runs that cover each case. `doc/design_notes.rst` keeps each design failure met while building, with its cause
and fix. `doc/noise.rst` gives the channel's noise by block. `doc/preamp_layout.png` shows the drawn
preamplifier.
