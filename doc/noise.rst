.. ==============================================================================
.. noise.rst  Input-referred noise of the channel by block and device group
.. ==============================================================================

==============================================
kedbandpreamp noise by block and device group
==============================================

1 Method
========

The `noise` bench runs `.noise` from the tissue source to `out` twice. The first run gives the input-referred
density, whose integral from 10 Hz to 7.5 kHz is the row's figure. The second run has one summary point over
the same band and lists each device's integrated input-referred power. The electrode and driver resistors are
noiseless, so the figure is the amplifier's alone. The summary point integrates a coarser grid, so the groups'
sum lies a few percent under the figure.

The figures below come from one `signoff run signoff/kedbandpreamp.toml` (`noise` bench, every corner), with
the preamp simulated from its extracted layout, each transistor's fingers joined, and the other blocks from
their schematics. The operating point is solved with `settle` high, and `vint` is then held at its settle
level through 1e22 H with `settle` low. The preamp's devices are grouped by the nets of their terminals in the
extracted netlist. The preamp's groups come from the whole run before the servo's last change, whose preamp
total differs from this run's by at most 0.02 uV^2 at each corner. The other rows and the totals come from
this run.

2 Results
=========

The table gives each group's share of the input-referred noise power in uV^2, and the total in uVrms. The
limit is 5 uVrms at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Group
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
   * - `bias`, the bias block
     - 5.25
     - 5.05
     - 5.64
     - 7.95
   * - Preamp input pair
     - 5.88
     - 5.38
     - 6.84
     - 6.88
   * - Preamp injection pair
     - 2.65
     - 1.46
     - 5.47
     - 2.91
   * - Preamp fold sinks
     - 2.74
     - 2.43
     - 3.28
     - 3.29
   * - Preamp cascodes, booster and start-up
     - 1.92
     - 1.82
     - 2.82
     - 3.55
   * - Preamp PMOS loads
     - 1.36
     - 1.18
     - 1.62
     - 1.63
   * - Preamp OTA tail
     - 0.52
     - 0.40
     - 0.83
     - 0.83
   * - Preamp injection tail
     - 0.14
     - 0.04
     - 0.75
     - 0.23
   * - Preamp injection degeneration
     - 0.28
     - 0.21
     - 0.36
     - 0.36
   * - Preamp R1
     - 0.27
     - 0.32
     - 0.22
     - 0.35
   * - Preamp other resistors, R2 included
     - 0.14
     - 0.11
     - 0.18
     - 0.18
   * - `servo`, nearly all its follower
     - 0.92
     - 0.47
     - 3.41
     - 1.46
   * - `buffer`
     - 0.001
     - 0.001
     - 0.001
     - 0.002
   * - Total, uVrms
     - 4.86
     - 4.50
     - 5.79
     - 5.63

3 Reading
=========

The row is met at tt and ss_cold and missed by 0.79 and 0.63 uVrms at ff_hot and ff_hot_low. The preamp and
its bias give over 80 % of the power at every corner. At ff_hot the bias block's share comes mostly from its
reference device M1 (2.8 uV^2) and the preamp's full-band mirror M9 (2.6 uV^2). The servo's share is nearly
all its minimum follower on `vint`, 3.1 uV^2 at ff_hot. The injection pair's share doubles from tt to ff_hot.
