* ==============================================================================
* power.sp  Mean power drawn from the channel supply
* ==============================================================================

.include benches/fixture.sp

.param settle_start = 1
.param settle_stop  = 10u

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops


* The idle current is taken from a transient, because a failed operating point would pass unseen.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(vdd)
tran 1u 200u
wrdata power.txt i(vsupply) v(vdd)
.endc
.end
