* ==============================================================================
* overload.sp  Recovery from a 200 mV input overload of 2 ms
* ==============================================================================

.include benches/fixture.sp
.param supply_start       = 0
.param settle_start       = 1
.param settle_stop        = 20m
.param tone_amplitude     = 100u
.param overload_amplitude = 200m
.param overload_start     = 25m
.param overload_length    = 2m

.options reltol=1e-4

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* The channel starts from power-up as in the startup bench, so no operating
* point is solved and nothing is held.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle) v(electrode_return)
tran 5u 40m 0 2u
let overload = v(electrode_return) - v(vref)
wrdata overload.txt v(out) v(vref) v(settle) overload
.endc
.end
