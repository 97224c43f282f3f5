* ==============================================================================
* tone.sp  Gain of a 1 kHz tone under supply square wave
* ==============================================================================

.include benches/fixture.sp
.param tone_amplitude   = 100u
.param square_amplitude = 25m
.param settle_start     = 1
.param settle_stop      = 10u
.param square_start     = 60m

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* The operating point is solved with settle high, and settle falls through its
* driver at 10 us. The settle switch opens slowly over about 30 ms, so the
* square wave starts at 60 ms and the record from 60 to 66 ms is the free
* channel's; the gain is read over its last 4 ms.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(tone) v(electrode_return)
tran 1u 66m 60m 5u
let tissue = v(tone) - v(electrode_return)
wrdata tone.txt v(out) tissue
.endc
.end
