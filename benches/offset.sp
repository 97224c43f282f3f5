* ==============================================================================
* offset.sp  Output offset of the free channel
* ==============================================================================

.include benches/fixture.sp
.param settle_start = 1
.param settle_stop  = 10u
* make equilibrium reads the free channel at 1 s instead, on a scaled servo
.param read_at      = 150m
.csparam read_at    = {read_at}

* This deck resolves currents to 1e-14 A, its operating point included. At
* 1e-16 A the free channel took sub-microsecond steps throughout.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* The operating point is solved with settle high; settle then falls and the
* free channel runs for read_at, past the settle switch's slow opening, before
* out less vref is read over 1 ms.
.control
set num_threads=1
save v(out) v(vref) v(vint) v(xchannel.vlp)
let read_end = read_at + 1m
tran 1m $&read_end
meas tran out_v  avg v(out)          from=$&read_at to=$&read_end
meas tran vref_v avg v(vref)         from=$&read_at to=$&read_end
meas tran vlp_v  avg v(xchannel.vlp) from=$&read_at to=$&read_end
let offset = 1000 * (out_v - vref_v)
let vlp_offset = 1000 * (vlp_v - vref_v)
echo "offset_mv = $&offset"
echo "vlp_offset_mv = $&vlp_offset"
.endc
.end
