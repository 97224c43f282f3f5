* ==============================================================================
* equilibrium.sp  Free channel's own DC state, servo capacitors scaled
* ==============================================================================

.include benches/fixture.sp
.param settle_start = 1
.param settle_stop  = 10u

* This deck resolves currents to 1e-14 A, its operating point included.
.options abstol=1e-14

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

* Run by make equilibrium alone, on a servo whose C_int and C_lp are scaled
* down 100 times, so that the normal-mode loop settles within the record. The
* operating point is solved with settle high; settle falls at 10 us and the
* free channel runs for 1 s, a hundred times 10 ms of the unscaled servo.
.control
set num_threads=1
save v(out) v(vref) v(xchannel.vlp)
tran 1m 1
meas tran out_v  avg v(out)          from=0.99 to=1
meas tran vref_v avg v(vref)         from=0.99 to=1
meas tran vlp_v  avg v(xchannel.vlp) from=0.99 to=1
let offset = 1000 * (out_v - vref_v)
let vlp_offset = 1000 * (vlp_v - vref_v)
echo "offset_mv = $&offset"
echo "vlp_offset_mv = $&vlp_offset"
.endc
.end
