* ==============================================================================
* field_record.sp  Model field potential in the field-potential band
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param supply_start = 0
.param settle_start = 1
.param settle_stop  = 20m
.param lfp          = 1
.param field_amplitude = 0.5m
.param field_period    = 100m
.param record_length   = 520m

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

.csparam field_amplitude = {field_amplitude}
.csparam field_frequency = {1 / field_period}
.csparam record_length   = {record_length}

* The tissue source's tone is retuned to the field potential.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vtissue[sin] = [ 0 $&field_amplitude $&field_frequency ]
save v(out) v(vref) v(tone) v(electrode_return)
tran 50u $&record_length 0 50u
let tissue = v(tone) - v(electrode_return)
wrdata field.txt v(out) tissue
.endc
.end
