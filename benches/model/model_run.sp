* ==============================================================================
* model_run.sp  Channel model gain, band edges, noise and supply rejection
* ==============================================================================

.control
pre_osdi channel_model.osdi
.endc

.include header.spice
.include benches/fixture.sp
.include model_parameters.spice
.param input_ac = 1

nchannel vdd 0 in vref vpr iref lfp settle ovl under out channel_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let balance = v(out) - v(vref)
echo "result balance $&balance" >> results.txt

* gain and supply path at 1 kHz, full band
ac lin 1 1k 1k
let gain = vdb(out)
echo "result gain_1k_db $&gain" >> results.txt
alter vtissue acmag = 0
alter vsupply acmag = 1
ac lin 1 1k 1k
let supply_gain = vdb(out)
echo "result supply_gain_1k_db $&supply_gain" >> results.txt
alter vsupply acmag = 0
alter vtissue acmag = 1

* band, both ranges
ac dec 20 1e-6 1e6
wrdata model_ac_full.txt v(out)
noise v(out) vtissue dec 50 1 100k
setplot previous
wrdata model_noise.txt inoise_spectrum
alterparam lfp = 1
reset
ac dec 20 1e-6 1e6
wrdata model_ac_lfp.txt v(out)
.endc
.end
