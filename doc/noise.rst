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

The figures below come from one `signoff run signoff/kedbandpreamp.toml` (`noise` bench, every corner), the
whole run of the present channel, with the preamp simulated from its extracted layout, each transistor's fingers
joined, and the other blocks from their schematics. The operating point is solved with `settle` high, and `vint`
is then held at its settle level through 1e22 H with `settle` low. The preamp's devices are grouped by the nets
of their terminals in the extracted netlist, and its resistors by their drawn pieces.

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
     - 3.37
     - 3.69
     - 2.75
     - 4.65
   * - Preamp input pair
     - 5.88
     - 5.38
     - 6.84
     - 6.88
   * - Preamp injection pair
     - 2.33
     - 1.44
     - 3.76
     - 2.37
   * - Preamp fold sinks
     - 2.37
     - 2.08
     - 2.87
     - 2.89
   * - Preamp bias mirrors, cascodes, booster and start-up
     - 1.28
     - 1.30
     - 1.74
     - 2.34
   * - Preamp PMOS loads
     - 1.28
     - 1.11
     - 1.56
     - 1.58
   * - Preamp OTA tail
     - 0.52
     - 0.40
     - 0.83
     - 0.83
   * - Preamp injection tail
     - 0.12
     - 0.05
     - 0.41
     - 0.25
   * - Preamp injection degeneration, R3 to R6 with the range switches
     - 0.38
     - 0.26
     - 0.81
     - 0.51
   * - Preamp R1 and R2
     - 0.27
     - 0.32
     - 0.22
     - 0.35
   * - `servo`, nearly all its follower
     - 0.78
     - 0.44
     - 2.22
     - 1.09
   * - `buffer`
     - 0.001
     - 0.001
     - 0.001
     - 0.002
   * - Total, uVrms
     - 4.46
     - 4.20
     - 5.07
     - 5.04

3 Reading
=========

The row is met at tt and ss_cold and missed by 0.07 and 0.04 uVrms at ff_hot and ff_hot_low. The preamp and
its bias give 85 to 91 % of the power, and the input pair 27 to 30 % of it. The injection pair's share
is largest at ff_hot, 3.76 uV^2, and the servo's, nearly all its minimum follower on `vint`, 2.22 uV^2 there.
