* ==============================================================================
* channel_gain.sp  Transistor channel gain and servo states of both ranges
* ==============================================================================

.include header.spice
.include cells.spice
.include benches/fixture.sp
.param input_ac = 1

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out vint channel_loops

.include benches/hold.sp

.control
set num_threads=1

* settle-mode state in full band, solved by the hold
let out_settle = v(out) - v(vref)
let reference = v(vref)
let vlp_settle = v(xchannel.vlp)
echo "result vint_level $&level_vint" >> results.txt
echo "result out_settle $&out_settle" >> results.txt
echo "result reference_settle $&reference" >> results.txt
echo "result vlp_settle $&vlp_settle" >> results.txt

* normal-mode state, vint held
op
let out_offset = v(out) - v(vref)
let reference = v(vref)
echo "result out_offset $&out_offset" >> results.txt
echo "result reference_level $&reference" >> results.txt

ac lin 1 1k 1k
let gain = vdb(out)
echo "result gain_1k_db $&gain" >> results.txt

* settle-mode state in the field-potential band
* The reset takes back the hold's changes, so vint is free again as in the hold's
* own operating point. The held normal state of this band is not solved at
* every corner, so the servo block takes the settle state for both modes.
alterparam lfp = 1
reset
op
let vint_level = v(vint)
let out_settle = v(out) - v(vref)
let reference = v(vref)
let vlp_settle = v(xchannel.vlp)
echo "result vint_level_lfp $&vint_level" >> results.txt
echo "result out_settle_lfp $&out_settle" >> results.txt
echo "result reference_settle_lfp $&reference" >> results.txt
echo "result vlp_settle_lfp $&vlp_settle" >> results.txt
.endc
.end
