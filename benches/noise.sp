* ==============================================================================
* noise.sp  Input-referred noise of the channel
* ==============================================================================

.include benches/fixture.sp

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

.include benches/hold.sp

* Electrode and driver resistors carry noisy=0, so the figure is the amplifier's
* alone. The second run, with one summary point over the band, gives each
* device's share for the table by block.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vtissue dec 50 1 100k
setplot previous
wrdata noise.txt inoise_spectrum
set sqrnoise
noise v(out) vtissue dec 10 10 7.5k 1
print all > noise_summary.txt
.endc
.end
