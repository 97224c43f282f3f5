.. ==============================================================================
.. noise.rst  Input-referred noise of the channel by block
.. ==============================================================================

=============================
kedbandpreamp noise by block
=============================

1 Method
========

The `noise` bench runs `.noise` from the tissue source to `out` twice. The first run gives the input-referred
density, whose integral from 10 Hz to 7.5 kHz is the row's figure. The second run has one summary point over
the same band, and `benches/measure.py` adds each device's integrated input-referred power into the block that
holds it. The electrode and driver resistors are noiseless, so the figure is the amplifier's alone. The
summary point integrates a coarser grid, so the blocks' sum differs from the figure by a few percent.

The figures below come from one `signoff run signoff/kedbandpreamp.toml` over the schematic netlists of the
leaf cells. Like every bench of this run, the noise bench starts
from the settle-mode state held through 1e22 H, not from the channel's normal-mode equilibrium.

2 Results
=========

The table gives each block's share of the input-referred noise power in uV^2 and the total in uVrms. The limit
is 5 uVrms at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
   * - `servo`
     - 265.6
     - 231.4
     - no figure
     - 133.1
   * - `preamp`
     - 14.0
     - 12.4
     - no figure
     - 16.6
   * - `bias`
     - 1.8
     - 2.5
     - no figure
     - 1.1
   * - `buffer`
     - 0.002
     - 0.001
     - no figure
     - 0.003
   * - Total, uVrms
     - 17.0
     - 15.9
     - no figure
     - 12.4

At ff_hot ngspice found no operating point, so the bench gives no figure there. The ff_hot_low column comes from
the run after the servo's high-impedance nodes moved to the capacitors' second terminals (design notes, C8),
which gave that corner its first state in this bench.

3 Reading
=========

The servo block gives over 90 % of the noise power at tt and ss_cold, most of it, in the first build's device
breakdown, from its OTA's 0.09 um^2 input pair. The preamplifier with
its bias is at 15.8 uV^2 at tt, which is 4.0 uVrms, the plan's budget for the whole channel. The servo of the
revised plan, which compares `out` with `vref` through large inputs and reaches the injection gates through a
fixed low-pass, is what must remove the servo's share.
