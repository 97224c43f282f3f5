* ==============================================================================
* startup_record.sp  Model power-up and release, two seconds long
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param supply_start   = 0
.param settle_start   = 1
.param settle_stop    = 1.32
.param tone_amplitude = 100u

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

* The transistor startup bench's sequence with the control logic's power-on
* count of 1.32 s, run on to 2 s. The input pair's gate current charges the
* electrode's 3100 pF through 85 MOhm with a time constant of 0.26 s.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle)
tran 10u 2 0 10u
wrdata startup.txt v(out) v(vref) v(settle)
.endc
.end
