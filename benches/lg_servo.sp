* ==============================================================================
* lg_servo.sp  Phase margin of the servo loop, broken at its input
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out return out vint channel_loops

.include benches/hold.sp
.include benches/loop_probe.sp
.end
