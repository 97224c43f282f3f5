* ==============================================================================
* range.sp  Recovery after a range change while the tone runs
* ==============================================================================

.include benches/fixture.sp
.param settle_start      = 1
.param settle_stop       = 10u
.param tone_amplitude    = 100u
.param settle_again      = 64m
.param lfp_toggle        = 1
.param lfp_toggle_time   = 65m
.param settle_again_stop = 1

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14 reltol=1e-4

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* settle falls at 10 us and the settle switch has opened by 60 ms. The control
* logic then raises settle 1 ms before the range change at 65 ms and holds it
* for 1.32 s, which would take this record past its CPU budget. The bench runs
* the first 25 ms of that settle, where the channel recovers; the channel
* model's range record carries the release at the end of the count.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(lfp)
tran 5u 90m 0 20u
wrdata range.txt v(out) v(vref) v(lfp)
.endc
.end
