* ==============================================================================
* tone.sp  Gain of a 1 kHz tone under supply square wave
* ==============================================================================

.include benches/fixture.sp
.param tone_amplitude   = 100u
.param square_amplitude = 25m
.param settle_start     = 1
.param settle_stop      = 10u

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* The operating point is solved with settle high, and settle falls through its
* driver 10 us into the record, so the free channel is measured.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(tone) v(electrode_return)
tran 1u 6m 0 2u
let tissue = v(tone) - v(electrode_return)
wrdata tone.txt v(out) tissue
.endc
.end
