* ==============================================================================
* hold.sp  vint held at its settle level for a small-signal run
* ==============================================================================

* The operating point is solved with settle high, where the R_p stack is
* shorted and ngspice solves the channel directly. vint is then held at that
* level through 1e22 H, a short at DC and over 6e16 Ohm at the lowest swept
* frequency, and settle returns to the bench's own level without a reset, so
* the next operating point starts from the settle one. A bench that keeps settle
* high needs no hold, since the settle switch ties vint to the amplifier.
* With vint_hold at 0 the hold's resistor rises to 1e18 Ohm, so the next
* operating point is the free channel's own DC state, with the current into
* vint carried by R_p.
vhold_vint  hold_vint     0    dc 0
rhold_vint  hold_vint     hold_vint_tap 1e15 noisy=0
lhold_vint  hold_vint_tap vint 1e22
vhold_level hold_level    0    dc {vint_hold}

.control
set num_threads=1
alterparam settle_start = 1
reset
op
let level_vint = v(vint)
let level_settle = v(settle_level)
let level_hold = v(hold_level)
if level_settle < 0.5
  alter vhold_vint dc = $&level_vint
  if level_hold > 0.5
    alter rhold_vint = 1
  else
    alter rhold_vint = 1e18
  end
  alter vsettle_source dc = $&level_settle
end
.endc
