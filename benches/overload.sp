* ==============================================================================
* overload.sp  Recovery after a 2 ms, 200 mV input overload
* ==============================================================================

.include benches/fixture.sp
.param settle_start       = 1
.param settle_stop        = 10u
.param tone_amplitude     = 100u
.param overload_amplitude = 200m
.param overload_start     = 5m
.param overload_length    = 2m

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14 reltol=1e-4

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* The operating point is solved with settle high and settle falls 10 us into
* the record. settle stays low through the overload: the control logic's
* overload count is judged by the logic bench.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle) v(electrode_return)
tran 5u 25m 0 5u
let overload = v(electrode_return) - v(vref)
wrdata overload.txt v(out) v(vref) v(settle) overload
.endc
.end
