* ==============================================================================
* psrr.sp  Input-referred supply rejection at 1 kHz
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

.include benches/hold.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
alter vtissue acmag = 1
alter vsupply acmag = 0
ac dec 20 100 10k
wrdata psrr_input.txt v(out)
alter vtissue acmag = 0
alter vsupply acmag = 1
ac dec 20 100 10k
wrdata psrr_supply.txt v(out)
.endc
.end
