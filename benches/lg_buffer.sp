* ==============================================================================
* lg_buffer.sp  Phase margin of the buffer, broken at its feedback
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out return vint channel_loops

* The held operating point at ss_cold in the field-potential band diverged in
* its direct Newton iteration and fell back to a transient one. Gmin stepping
* from the start solves it.
.options noopiter

.include benches/hold.sp
.include benches/loop_probe.sp
.end
