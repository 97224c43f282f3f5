* ==============================================================================
* offset.sp  Output offset of the free channel
* ==============================================================================

.include benches/fixture.sp
.param settle_start = 1
.param settle_stop  = 10u

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* The operating point is solved with settle high; settle then falls and the
* free channel runs for 150 ms, past the settle switch's slow opening, before
* out less vref is read.
.control
set num_threads=1
save v(out) v(vref) v(vint) v(xchannel.vlp)
tran 1m 151m
meas tran out_v  avg v(out)          from=150m to=151m
meas tran vref_v avg v(vref)         from=150m to=151m
meas tran vlp_v  avg v(xchannel.vlp) from=150m to=151m
let offset = 1000 * (out_v - vref_v)
let vlp_offset = 1000 * (vlp_v - vref_v)
echo "offset_mv = $&offset"
echo "vlp_offset_mv = $&vlp_offset"
.endc
.end
