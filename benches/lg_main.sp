* ==============================================================================
* lg_main.sp  Phase margin of the gain loop, broken at R2
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out return out out vint channel_loops

.include benches/hold.sp
.include benches/loop_probe.sp
.end
