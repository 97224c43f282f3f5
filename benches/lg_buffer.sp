* ==============================================================================
* lg_buffer.sp  Phase margin of the buffer, broken at its feedback
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out return vint channel_loops

.include benches/hold.sp
.include benches/loop_probe.sp
.end
