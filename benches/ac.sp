* ==============================================================================
* ac.sp  Channel gain and band edges from the tissue source
* ==============================================================================

.include benches/fixture.sp
.param input_ac = 1

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

.include benches/hold.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 1e-6 1e7
wrdata ac.txt v(out)
.endc
.end
