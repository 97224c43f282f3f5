* ==============================================================================
* overload_record.sp  Model recovery from a 200 mV input overload
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param supply_start       = 0
.param settle_start       = 1
.param settle_stop        = 1.32
.param tone_amplitude     = 100u
.param overload_amplitude = 200m
.param overload_start     = 1.325
.param overload_length    = 2m

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

* The transistor bench's sequence from power-up, with the control logic's
* power-on count of 1.32 s. Settle stays low through the overload, as in that
* bench, so the figure leaves out the overload timer.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(settle) v(electrode_return)
tran 10u 1.34 0 10u
let overload = v(electrode_return) - v(vref)
wrdata overload.txt v(out) v(vref) v(settle) overload
.endc
.end
