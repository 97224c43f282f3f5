* ==============================================================================
* channel_gain.sp  Transistor channel gain at 1 kHz from the tissue source
* ==============================================================================

.include header.spice
.include cells.spice
.include benches/fixture.sp
.param input_ac = 1

xchannel vdd 0 in vref vpr iref lfp settle ovl under out out out out
+ vint sum vlp replica channel_loops

.include benches/hold.sp

.control
set num_threads=1
echo "result vint_level $&level_vint" >> results.txt
echo "result sum_level $&level_sum" >> results.txt
echo "result vlp_level $&level_vlp" >> results.txt
echo "result replica_level $&level_replica" >> results.txt
op
let out_offset = v(out) - v(vref)
let reference = v(vref)
echo "result out_offset $&out_offset" >> results.txt
echo "result reference_level $&reference" >> results.txt
ac lin 1 1k 1k
let gain = vdb(out)
echo "result gain_1k_db $&gain" >> results.txt
.endc
.end
