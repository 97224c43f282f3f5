* ==============================================================================
* range.sp  Range change while the tone runs
* ==============================================================================

.include benches/fixture.sp
.param supply_start      = 0
.param settle_start      = 1
.param settle_stop       = 20m
.param tone_amplitude    = 100u
.param settle_again      = 24m
.param lfp_toggle        = 1
.param lfp_toggle_time   = 25m
.param settle_again_stop = 30m

.options reltol=1e-4

xchannel vdd 0 in vref vpr iref lfp settle ovl under out channel

* Settle is raised 1 ms before the range changes and held 5 ms after it, as the
* control logic sequences a change. The channel starts from power-up.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(lfp)
tran 5u 40m 0 2u
wrdata range.txt v(out) v(vref) v(lfp)
.endc
.end
