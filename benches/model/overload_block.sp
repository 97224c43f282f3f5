* ==============================================================================
* overload_block.sp  Window comparator thresholds, rising and falling
* ==============================================================================

.include header.spice
.include cells.spice

.param reference_level = 0.45

* ------------------------------------------------------------------------------
* Bias and overload comparator between ideal sources
* ------------------------------------------------------------------------------
vsupply     vdd   0    dc {vdd}
vreference  vref  0    dc {reference_level}
iref_source vdd   iref dc 1u
vlfp        lfp   0    dc 0
vsinks      sinks 0    dc {vdd - 0.4}
xbias vdd 0 iref vref lfp sinks sinks sinks ioverload vset bias

vout out vref dc 0
xoverload vdd 0 out vref ovl under ioverload overload

.csparam supply = {vdd}
.csparam half = {vdd / 2}

* ------------------------------------------------------------------------------
* Sweeps away from vref and back, each from the last point
* ------------------------------------------------------------------------------
.control
set num_threads=1
let top = supply - 0.45
dc vout 0 $&top 1m
meas dc overload_set when v(ovl)=half rise=1
echo "result overload_set $&overload_set" >> results.txt
dc vout $&top 0 -1m
meas dc overload_clear when v(ovl)=half fall=1
echo "result overload_clear $&overload_clear" >> results.txt
dc vout 0 -0.45 -1m
meas dc under_set when v(under)=half rise=1
echo "result under_set $&under_set" >> results.txt
dc vout -0.45 0 1m
meas dc under_clear when v(under)=half fall=1
echo "result under_clear $&under_clear" >> results.txt
.endc
.end
