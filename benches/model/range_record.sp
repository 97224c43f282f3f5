* ==============================================================================
* range_record.sp  Model range change while the tone runs
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param supply_start      = 0
.param settle_start      = 1
.param settle_stop       = 1.32
.param tone_amplitude    = 100u
.param settle_again      = 1.324
.param lfp_toggle        = 1
.param lfp_toggle_time   = 1.32401
.param settle_again_stop = 2.64401

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

* The transistor bench's sequence from power-up, with the control logic's
* counts: settle for 1.32 s after power-up, raised again 10 us before the range
* changes and held 1.32 s after it, then 0.66 s of recording.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(lfp)
tran 10u 3.3 0 10u
wrdata range.txt v(out) v(vref) v(lfp)
.endc
.end
