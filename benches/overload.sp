* ==============================================================================
* overload.sp  Recovery after a 2 ms, 200 mV input overload
* ==============================================================================

.include benches/fixture.sp
.param settle_start       = 1
.param settle_stop        = 10u
.param tone_amplitude     = 100u
.param overload_amplitude = 200m
.param overload_start     = 65m
.param overload_length    = 2m
.param settle_again       = {overload_start + 1.02m}
.param settle_again_stop  = {overload_start + overload_length + 6m}

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14 reltol=1e-4

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* The operating point is solved with settle high and settle falls 10 us into
* the record. The overload comes at 65 ms, once the settle switch has opened.
* settle then follows the control logic's overload timer: it rises when the
* overload has lasted its 1 ms count, two 10 us clocks of synchroniser later,
* and falls 6 ms after the overload ends, the 5 ms settle count after out is
* back inside its window. The record runs 37 ms past that release, through the
* switch's slow opening. The logic bench judges the timer itself.
.control
set num_threads=1
set wr_singlescale
* twelve digits, since the overload's onset takes steps under 1e-10 s
set numdgt=12
set wr_vecnames
save v(out) v(vref) v(settle) v(electrode_return)
tran 5u 110m 0 20u
let overload = v(electrode_return) - v(vref)
wrdata overload.txt v(out) v(vref) v(settle) overload
.endc
.end
