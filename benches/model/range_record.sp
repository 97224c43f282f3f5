* ==============================================================================
* range_record.sp  Model range change while the tone runs
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param supply_start      = 1
.param settle_start      = 1
.param settle_stop       = 20m
.param tone_amplitude    = 100u
.param settle_again      = 24m
.param lfp_toggle        = 1
.param lfp_toggle_time   = 25m
.param settle_again_stop = 30m

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

* The transistor bench's sequence, from the model's own operating point.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(lfp)
tran 5u 40m 0 2u
wrdata range.txt v(out) v(vref) v(lfp)
.endc
.end
