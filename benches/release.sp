* ==============================================================================
* release.sp  Output step and drift when settle falls
* ==============================================================================

.include benches/fixture.sp
.param settle_start   = 1
.param settle_stop    = 2m
.param tone_amplitude = 100u

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* The operating point is solved with settle high and the tone runs for 2 ms
* before settle falls, so the record holds whole periods on both sides.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle)
tran 20u 53m 0 20u
wrdata release.txt v(out) v(vref) v(settle)
.endc
.end
