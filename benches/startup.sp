* ==============================================================================
* startup.sp  Power-up with settle high to the output's window
* ==============================================================================

.include benches/fixture.sp
.param supply_start   = 0
.param settle_start   = 1
.param settle_stop    = 1
.param tone_amplitude = 100u

* The power-up ramp switches fast nodes while the supply rises, so the step is
* bounded and the tolerances are those of an ordinary transient.
.options reltol=1e-4 abstol=1e-12 gmin=1e-12

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* Pacing edges every 25 ns over the first 20 us, on a node of their own. While
* drive sits under the settle switch's threshold, vint floats on C_int, and
* without them the run stopped on a time step too small 3.3 us into the ramp at
* tt, with steps held under 2, 1 or 0.5 us alike.
vpace pace 0 pulse(0 1 0 10n 10n 40n 100n 200)
rpace pace 0 1k

* No operating point is solved: at zero time every source is at 0 V, and the
* supply, reference, vpr and iref ramp up in 10 us with settle driven high, as the
* control logic holds it for its power-on count.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle)
tran 5u 60m 0 2u
wrdata startup.txt v(out) v(vref) v(settle)
.endc
.end
