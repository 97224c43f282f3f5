* ==============================================================================
* psrr_square.sp  Supply rejection at 1 kHz from the free channel
* ==============================================================================

.include benches/fixture.sp
.param square_amplitude = 25m
.param square_period    = 1m
.param settle_start     = 1
.param settle_stop      = 1m

* Currents resolve to 1e-14 A here, as in the tone deck.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* Where the held small-signal run finds no operating point, the free channel
* still has one, so this deck takes the rejection from two transients. Each
* starts from the settle operating point and settle falls at 1 ms. The first
* runs the 50 mV peak-to-peak square wave on vdd alone, the second the 100 uV
* 1 kHz tone alone. Both records span 40 to 60 ms after the release.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(tone) v(electrode_return)
* A first operating point gives the transient's its starting guess. From the
* kit's defaults alone it failed at ss_cold with -20 mV, where a second try
* from the first's result converged.
op
tran 1u 61m 41m 5u
wrdata psrr_square_supply.txt v(out) v(vdd)
alter @vsquare[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vtissue[sin] = [ 0 100u 1k ]
tran 1u 61m 41m 5u
let tissue = v(tone) - v(electrode_return)
wrdata psrr_square_tone.txt v(out) tissue
.endc
.end
